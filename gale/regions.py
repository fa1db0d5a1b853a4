import numpy as np

from gale.bench import RATIOS, SLEWS, stretch

# Slew tile bounds are given in ns and load-ratio bounds as the k of 10^(k/12), so every bound is a
# training point of the axes that hold it. The ladder is tried in order, on the rungs whose bounds the
# load's axis holds. The finer rungs split the load-ratio axis at every training point, because output
# slew at light load and fast input bends more sharply than two terms follow across wider tiles.
# Below h = 1 an axis reaches down to its lightest load, low_k, in tiles of the rung's own step; the
# lowest tile takes what is left over, between half a step and one and a half.
SIX = [0.02, 0.26, 0.42, 0.66, 0.82, 1.06, 1.2]
LATTICES = {
    "4x4": {"slew": [0.02, 0.34, 0.66, 0.98, 1.2], "ratio": [0, 6, 12, 18, 24], "step": 6},
    "6x6": {"slew": SIX, "ratio": [0, 4, 8, 12, 16, 20, 24], "step": 4},
    "6x12": {"slew": SIX, "ratio": list(range(0, 25, 2)), "step": 2},
    "6x24": {"slew": SIX, "ratio": list(range(25)), "step": 1},
    "10x12": {"slew": [0.02, 0.03, 0.045, 0.065, 0.1] + SIX[1:], "ratio": list(range(0, 25, 2)), "step": 2},
    "22x4": {"slew": [round(0.02 + 0.005 * k, 4) for k in range(17)] + SIX[1:], "ratio": [0, 6, 12, 18, 24],
             "step": 6},
}
# Where the load-ratio rungs still miss, 10x12 splits the slew axis at every training slew below 0.1 ns
# as well, because output slew bends there too (the a221oi_1 C1 slews missed by 1.6 ps at 0.1 ns on 6x12).
# The last rung splits it every 5 ps up to 0.1 ns, for the disable delay, which turns over in slew there
# (finding B13). Only the disable bench trains on those slews, so no other quantity can take that rung.
LADDER = ["4x4", "6x6", "6x12", "6x24", "10x12", "22x4"]


def _index(axis, value, label):
    for index, point in enumerate(axis):
        if abs(point - value) <= 1e-9 * max(1.0, abs(point)):
            return index
    raise ValueError(f"tile bound {label} {value:.6g} is not a training point")


def slew_index(value, slews=SLEWS):
    return _index(slews, value, "slew")


def low_k(ratios):
    """The k of 10^(k/12) of an axis's lightest load, 0 or below."""
    k = 12 * np.log10(ratios[0])
    if abs(k - round(k)) > 1e-6 or round(k) > 0:
        raise ValueError(f"lightest load ratio {ratios[0]:.6g} is not 10^(k/12) for a k of 0 or below")
    return int(round(k))


def ratio_bounds(name, lowest=0):
    """Load-ratio tile bounds of a rung as k of 10^(k/12), reaching down to k = lowest."""
    lattice = LATTICES[name]
    step = lattice["step"]
    tiles = max(1, round(-lowest / step)) if lowest < 0 else 0
    light = [lowest] + [-step * n for n in range(tiles - 1, 0, -1)] if tiles else []
    return light + list(lattice["ratio"])


def slew_bounds(name, slews=SLEWS):
    """The slew tile bounds of a rung on a training axis, stretched from the first release's span to the axis's
    own."""
    return [stretch(value, (slews[0], slews[-1])) for value in LATTICES[name]["slew"]]


def lattice_indices(name, ratios=RATIOS, slews=SLEWS):
    return ([slew_index(value, slews) for value in slew_bounds(name, slews)],
            [_index(ratios, 10 ** (k / 12), "load ratio") for k in ratio_bounds(name, low_k(ratios))])


def ladder(ratios=RATIOS, slews=SLEWS):
    """The rungs whose bounds are all training points of these axes."""
    out = []
    for name in LADDER:
        try:
            lattice_indices(name, ratios, slews)
        except ValueError:
            continue
        out.append(name)
    return out


PRUNE_PS = 0.5
PRUNE_PCT = 0.5


class OutOfRange(Exception):
    pass


def tile_bounds(name, lowest=0, slews=SLEWS):
    if name not in LATTICES:
        raise ValueError(f"no lattice {name}")
    return slew_bounds(name, slews), [k / 12 for k in ratio_bounds(name, lowest)]


def regions(name, lowest=0):
    """Region (i, j) covers slew tiles i, i+1 and load-ratio tiles j, j+1."""
    return lattice_of(*tile_bounds(name, lowest))


def lattice_of(bounds_s, bounds_h):
    return [(i, j) for i in range(len(bounds_s) - 2) for j in range(len(bounds_h) - 2)]


def region_box(bounds_s, bounds_h, i, j):
    return bounds_s[i], bounds_s[i + 2], bounds_h[j], bounds_h[j + 2]


def smoothstep(u):
    return 3 * u * u - 2 * u * u * u


def axis_weights(x, bounds):
    """Weight of each region along one axis, shape (regions, len(x)). Columns add up to 1."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    bounds = np.asarray(bounds, dtype=float)
    tiles = len(bounds) - 1
    span = 1e-9 * (bounds[-1] - bounds[0])
    if np.any(x < bounds[0] - span) or np.any(x > bounds[-1] + span):
        bad = x[(x < bounds[0] - span) | (x > bounds[-1] + span)][0]
        raise OutOfRange(f"{bad:.6g} lies outside {bounds[0]:.6g} to {bounds[-1]:.6g}")
    x = np.clip(x, bounds[0], bounds[-1])
    tile = np.clip(np.searchsorted(bounds, x, side="right") - 1, 0, tiles - 1)
    u = (x - bounds[tile]) / (bounds[tile + 1] - bounds[tile])
    rise = smoothstep(u)
    weights = np.zeros((tiles - 1, len(x)))
    columns = np.arange(len(x))
    # tile k is shared by region k-1 (fading out) and region k (fading in)
    left = tile - 1
    has_left = left >= 0
    has_right = tile <= tiles - 2
    both = has_left & has_right
    weights[left[both], columns[both]] = 1 - rise[both]
    weights[tile[both], columns[both]] = rise[both]
    only_left = has_left & ~has_right
    weights[left[only_left], columns[only_left]] = 1.0
    only_right = ~has_left & has_right
    weights[tile[only_right], columns[only_right]] = 1.0
    return weights


def plane_weights(s, logh, bounds_s, bounds_h, pruned=()):
    """Weights of every region at each point, shape (regions, points); pruned regions hand theirs on."""
    ws = axis_weights(s, bounds_s)
    wh = axis_weights(logh, bounds_h)
    cover = lattice_of(bounds_s, bounds_h)
    weights = np.array([ws[i] * wh[j] for i, j in cover])
    if pruned:
        keep = np.array([(i, j) not in pruned for i, j in cover])
        covered = weights > 0
        weights = weights * keep[:, None]
        total = weights.sum(axis=0)
        holes = total <= 0
        if np.any(holes):
            first = int(np.argmax(holes))
            raise OutOfRange(f"point slew {np.atleast_1d(s)[first]:.4g} ns, log h {np.atleast_1d(logh)[first]:.4g} "
                             f"lies in a hole left by pruned regions")
        # Pruned weight goes to the remaining regions that cover the same point, in proportion.
        weights = np.where(covered, weights / total, 0.0)
    return weights


# PRUNING

def _beyond(drop, value):
    return drop > PRUNE_PS * 1e-3 + PRUNE_PCT / 100 * abs(value)


def prune_reason(delay):
    """delay[slew index][ratio index] of a region's model on its training points, in ns."""
    delay = np.asarray(delay, dtype=float)
    for a in range(delay.shape[0]):
        for b in range(delay.shape[1] - 1):
            if _beyond(delay[a, b] - delay[a, b + 1], delay[a, b]):
                return f"delay falls by {1e3 * (delay[a, b] - delay[a, b + 1]):.2f} ps as h rises"
    for b in range(delay.shape[1]):
        turns = 0
        direction = 0
        anchor = delay[0, b]
        for a in range(1, delay.shape[0]):
            step = delay[a, b] - anchor
            if not _beyond(abs(step), anchor):
                continue
            sign = 1 if step > 0 else -1
            if direction and sign != direction:
                turns += 1
            direction = sign
            anchor = delay[a, b]
        if turns > 1:
            return f"delay changes direction {turns} times along slew"
    return None
