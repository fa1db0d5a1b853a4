import hashlib
import itertools
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import leastsq, nnls

from gale import regions as rg
from gale.bench import QUANTITIES_OF, RATIOS, SLEWS

QUANTITIES = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
DELAYS = {"cell_rise", "cell_fall"}

# in-sample target of a region
TARGET_PCT = 2.0
TARGET_NS = 0.001
# the specification's bound on unseen points and Liberty tables
BOUND_PCT = 5.0
BOUND_NS = 0.002

# Delays are fitted as delay + DELAY_SHIFT * slew. The input ramp starts 0.83 slew before its 50 % point,
# so this sum stays positive even where a slow input gives a negative 50 % delay, which a_i >= 0 cannot.
DELAY_SHIFT = 1.0

SLEW_EXPONENT = (-3.0, 3.0)
RATIO_EXPONENT = (-3.0, 3.0)
SIZE_EXPONENT = (-3.0, 3.0)
EXP_RATE = 20.0
MAX_NFEV = 200
TERMS = 2
MAX_TERMS = 3

SOURCES = [Path(__file__).resolve().parent / name for name in ("fit.py", "regions.py")]


class FitError(Exception):
    pass


def error_ratio(model, reference, pct, ns):
    """|model - reference| over the allowed error max(pct of |reference|, ns); 1 is on the limit."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    allowed = np.maximum(pct / 100.0 * np.abs(reference), ns)
    return np.abs(model - reference) / allowed


def worst_index(ratios):
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise FitError("no finite errors to pick the worst from")
    return int(np.argmax(ratios))


# FUNCTION CLASS

def _width(size):
    return 4 if size is None else 5


def terms(params, s, h, size=None):
    """Columns a, b, c, e and, for a family fitted over driving size, d: a s^b h^c exp(e s) W^d."""
    p = np.asarray(params, dtype=float).reshape(-1, _width(size))
    a, b, c, e = p[:, 0:1], p[:, 1:2], p[:, 2:3], p[:, 3:4]
    out = a * np.power(s, b) * np.power(h, c) * np.exp(e * s)
    if size is not None:
        out = out * np.power(size, p[:, 4:5])
    return out


def model(params, s, h, size=None):
    arrays = [np.asarray(v, dtype=float) for v in ((s, h) if size is None else (s, h, size))]
    arrays = np.broadcast_arrays(*arrays)
    flat = [v.ravel() for v in arrays]
    return terms(params, flat[0], flat[1], flat[2] if size is not None else None).sum(axis=0).reshape(arrays[0].shape)


def jacobian(params, s, h, size=None):
    width = _width(size)
    p = np.asarray(params, dtype=float).reshape(-1, width)
    base = np.power(s, p[:, 1:2]) * np.power(h, p[:, 2:3]) * np.exp(p[:, 3:4] * s)
    if size is not None:
        base = base * np.power(size, p[:, 4:5])
    t = p[:, 0:1] * base
    columns = []
    for k in range(p.shape[0]):
        columns += [base[k], t[k] * np.log(s), t[k] * np.log(h), t[k] * s]
        if size is not None:
            columns.append(t[k] * np.log(size))
    return np.array(columns).T


def _bounds(k):
    low = [0.0, SLEW_EXPONENT[0], RATIO_EXPONENT[0], 0.0] * k
    high = [np.inf, SLEW_EXPONENT[1], RATIO_EXPONENT[1], EXP_RATE] * k
    return low, high


# The search runs on raw parameters that keep every bound by construction (a = exp, exponents through
# tanh, e = square), so MINPACK's unbounded Levenberg-Marquardt can serve. It is several times faster
# here than the bounded trust-region method.

def _span(limits):
    return 0.5 * (limits[1] - limits[0]), 0.5 * (limits[1] + limits[0])


def _limited(width):
    columns = [(1, SLEW_EXPONENT), (2, RATIO_EXPONENT)]
    return columns + [(4, SIZE_EXPONENT)] if width == 5 else columns


def to_raw(params, width=4):
    p = np.asarray(params, dtype=float).reshape(-1, width)
    raw = np.empty_like(p)
    raw[:, 0] = np.log(np.maximum(p[:, 0], 1e-30))
    for column, limits in _limited(width):
        half, middle = _span(limits)
        raw[:, column] = np.arctanh(np.clip((p[:, column] - middle) / half, -0.999999, 0.999999))
    raw[:, 3] = np.sqrt(np.clip(p[:, 3], 0.0, EXP_RATE))
    return raw.ravel()


def from_raw(raw, width=4):
    r = np.asarray(raw, dtype=float).reshape(-1, width)
    p = np.empty_like(r)
    p[:, 0] = np.exp(np.clip(r[:, 0], -700, 700))
    for column, limits in _limited(width):
        half, middle = _span(limits)
        p[:, column] = middle + half * np.tanh(r[:, column])
    p[:, 3] = np.minimum(r[:, 3] ** 2, EXP_RATE)
    return p.ravel()


class RawProblem:
    """The model on fixed points in raw parameters, with the logarithms of the points worked out once.
    Each term is exp(ln a + b ln s + c ln h + e s + d ln W), so a term costs one exp."""

    def __init__(self, s, h, size=None):
        self.s = np.asarray(s, dtype=float)
        columns = [np.log(self.s), np.log(np.asarray(h, dtype=float))]
        if size is not None:
            columns.append(np.log(np.asarray(size, dtype=float)))
        self.logs = np.array(columns)
        self.width = _width(size)
        limited = _limited(self.width)
        self.columns = [column for column, _ in limited]
        self.half = np.array([_span(limits)[0] for _, limits in limited])
        self.middle = np.array([_span(limits)[1] for _, limits in limited])
        self.last = None

    def _split(self, raw):
        # MINPACK asks for the Jacobian at the point whose residual it has just taken
        if self.last is not None and np.array_equal(self.last[0], raw):
            return self.last[1]
        r = np.asarray(raw, dtype=float).reshape(-1, self.width)
        slopes = np.tanh(r[:, self.columns])
        rate = np.minimum(r[:, 3] ** 2, EXP_RATE)
        power = r[:, 0:1] + (self.middle + self.half * slopes) @ self.logs + rate[:, None] * self.s
        split = (r, np.exp(np.minimum(power, 700.0)), self.half * (1 - slopes ** 2))
        self.last = (np.array(raw, dtype=float), split)
        return split

    def value(self, raw):
        return self._split(raw)[1].sum(axis=0)

    def jacobian(self, raw):
        r, terms, chain = self._split(raw)
        out = np.empty((r.shape[0], self.width, self.s.size))
        out[:, 0] = terms
        out[:, self.columns] = terms[:, None, :] * self.logs[None, :, :] * chain[:, :, None]
        out[:, 3] = terms * self.s * np.where(r[:, 3] ** 2 < EXP_RATE, 2 * r[:, 3], 0.0)[:, None]
        return out.reshape(-1, self.s.size).T


def raw_jacobian(raw, s, h, size=None):
    return RawProblem(s, h, size).jacobian(raw)


def loglinear_start(s, h, y):
    """One term, linear in the logarithms: ln y = ln a + b ln s + c ln h + e s."""
    matrix = np.column_stack([np.ones_like(s), np.log(s), np.log(h), s])
    coef, *_ = np.linalg.lstsq(matrix, np.log(y), rcond=None)
    return [math.exp(coef[0]), coef[1], coef[2], max(coef[3], 0.0)]


# Dictionary of exponent triples (b, c, e). The a_i of a fixed set of triples are linear, so a
# non-negative least-squares pass over the dictionary finds starts that a local search alone misses.
DICTIONARY = [(b, c, e) for b in (0.0, 0.5, 1.0, 1.5, 2.0, 3.0)
              for c in (-2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5) for e in (0.0, 2.0)]


def dictionary_start(s, h, y, allowed, k):
    low, high = _bounds(1)
    triples = [t for t in DICTIONARY if all(low[n + 1] <= t[n] <= high[n + 1] for n in range(3))]
    columns = np.array([np.power(s, b) * np.power(h, c) * np.exp(e * s) for b, c, e in triples]).T
    weighted = columns / allowed[:, None]
    target = y / allowed
    coef, _ = nnls(weighted, target, maxiter=50 * len(triples))
    chosen = [n for n in np.argsort(-coef * columns.mean(axis=0)) if coef[n] > 0][: 2 * k + 2]
    if len(chosen) < k:
        chosen += [n for n in range(len(triples)) if n not in chosen][: k - len(chosen)]
    best = None
    for subset in itertools.combinations(chosen, k):
        part, norm = nnls(weighted[:, subset], target)
        if best is None or norm < best[0]:
            best = (norm, subset, part)
    _, subset, part = best
    start = []
    for n, a in zip(subset, part):
        start += [max(a, 1e-9), *triples[n]]
    return start


def _starts(s, h, y, allowed, k, warm, size=None):
    """Starts in the order they are tried: the first warm start, the dictionary start and, with no warm
    start, the log-linear one. Each is worked out only when the one before missed the target."""
    width = _width(size)

    def shaped(start):
        if size is not None and len(start) == 4 * k:
            # the size exponent starts at 0: a gate of twice the size at twice the load is about as fast
            start = np.insert(np.reshape(start, (-1, 4)), 4, 0.0, axis=1).ravel()
        return np.asarray(start, dtype=float)[: width * k]

    if warm:
        yield shaped(list(warm)[0])
    yield shaped(dictionary_start(s, h, y, allowed, k))
    if not warm:
        one = loglinear_start(s, h, y)
        first = [one[0] * 0.9, one[1], one[2], one[3]]
        for _ in range(k - 1):
            first += [one[0] * 0.1, 0.0, 1.0, 0.0]
        yield shaped(first)


def fit_region(s, h, q, shift, k=TERMS, warm=(), size=None):
    s, h, q = (np.asarray(v, dtype=float) for v in (s, h, q))
    size = None if size is None else np.asarray(size, dtype=float)
    width = _width(size)
    y = q + shift * s
    if np.any(y <= 0):
        raise FitError("shifted quantity is not positive; the shift does not cover this surface")
    allowed = np.maximum(TARGET_PCT / 100 * np.abs(q), TARGET_NS)

    problem = RawProblem(s, h, size)
    weight = 1 / allowed

    def raw_residual(raw):
        return (problem.value(raw) - y) * weight

    def raw_jac(raw):
        return problem.jacobian(raw) * weight[:, None]

    best = None
    for start in _starts(s, h, y, allowed, k, [w for w in warm if len(w) == width * k], size):
        try:
            with np.errstate(over="ignore", invalid="ignore"):
                raw, *_ = leastsq(raw_residual, to_raw(start, width), Dfun=raw_jac, full_output=True,
                                  maxfev=MAX_NFEV, ftol=1e-8, xtol=1e-8, gtol=1e-8)
        except (ValueError, FloatingPointError):
            continue
        residual = raw_residual(raw)
        if not np.all(np.isfinite(residual)):
            continue
        cost = float(residual @ residual)
        if best is None or cost < best[0]:
            best = (cost, from_raw(raw, width))
        # a start that meets the target everywhere ends the search
        if np.max(np.abs(residual)) <= 1:
            break
    if best is None:
        raise FitError("every start failed")
    best_x = best[1]
    fitted = model(best_x, s, h, size) - shift * s
    ratios = error_ratio(fitted, q, TARGET_PCT, TARGET_NS)
    relative = np.abs(fitted - q) / np.maximum(np.abs(q), 1e-12)
    return {
        "params": best_x.reshape(-1, width).tolist(),
        "terms": k,
        "worst_ratio": float(ratios.max()),
        "worst_pct": float(100 * relative[worst_index(ratios)]),
        "median_pct": float(100 * np.median(relative)),
    }


# SURFACES

def grid_values(rows, quantity, ratios=RATIOS, slews=SLEWS):
    """rows of one vector and load kind -> q[slew index][ratio index]."""
    table = np.full((len(slews), len(ratios)), np.nan)
    for row in rows:
        a = _axis_index(slews, row["slew"], "slew")
        b = _axis_index(ratios, row["ratio"], "ratio")
        table[a, b] = row[quantity]
    if np.isnan(table).any():
        raise FitError(f"{quantity}: training grid is incomplete ({int(np.isnan(table).sum())} points missing)")
    return table


def _axis_index(axis, value, name):
    for index, point in enumerate(axis):
        if abs(point - value) <= 1e-9 * max(1.0, abs(point)):
            return index
    raise FitError(f"{name} {value} is not a training point")


def fit_surface(tables, quantity, name="4x4", ratios=RATIOS, slews=SLEWS):
    """tables: (driving size or None, q[slew index][ratio index]) for each member of the fit."""
    shift = DELAY_SHIFT if quantity in DELAYS else 0.0
    sized = tables[0][0] is not None
    width = 5 if sized else 4
    slew_points, ratio_points = rg.lattice_indices(name, ratios, slews)
    lowest = rg.low_k(ratios)
    bounds_s, bounds_h = rg.tile_bounds(name, lowest, slews)
    fitted = {}
    out = []
    for i, j in rg.regions(name, lowest):
        sa, sb = slew_points[i], slew_points[i + 2]
        ha, hb = ratio_points[j], ratio_points[j + 2]
        ss, hh = np.meshgrid(np.array(slews[sa: sb + 1]), np.array(ratios[ha: hb + 1]), indexing="ij")
        s_all = np.concatenate([ss.ravel()] * len(tables))
        h_all = np.concatenate([hh.ravel()] * len(tables))
        q_all = np.concatenate([table[sa: sb + 1, ha: hb + 1].ravel() for _, table in tables])
        w_all = np.concatenate([np.full(ss.size, size) for size, _ in tables]) if sized else None
        warm = [np.ravel(fitted[n]["params"]).tolist() for n in ((i - 1, j), (i, j - 1)) if n in fitted]
        result = fit_region(s_all, h_all, q_all, shift, TERMS, warm, w_all)
        if result["worst_ratio"] > 1:
            extra = [0.5, 0.5, 0.0, 0.0][: width - 1]
            three = fit_region(s_all, h_all, q_all, shift, MAX_TERMS,
                               [p + [p[0] * 0.01] + extra for p in warm + [np.ravel(result["params"]).tolist()]],
                               w_all)
            if three["worst_ratio"] < result["worst_ratio"]:
                result = three
        pruned = None
        if quantity in DELAYS:
            for size, _ in tables:
                values = model(np.ravel(result["params"]), ss, hh, size) - shift * ss
                pruned = pruned or rg.prune_reason(values)
        result.update(i=i, j=j, box=list(rg.region_box(bounds_s, bounds_h, i, j)), pruned=pruned)
        fitted[(i, j)] = result
        out.append(result)
    return {"quantity": quantity, "shift": shift, "lattice": name, "bounds_slew": bounds_s,
            "bounds_logh": bounds_h, "sizes": [size for size, _ in tables] if sized else None, "regions": out}


def surface_worst(surface, tables, ratios=RATIOS, slews=SLEWS):
    """The worst training point against the target (share, %, ps), and the worst share of the bound."""
    worst, bound = None, 0.0
    for size, table in tables:
        values = evaluate(surface, *np.meshgrid(slews, ratios, indexing="ij"), size=size)
        errors = error_ratio(values, table, TARGET_PCT, TARGET_NS)
        relative = np.abs(values - table) / np.abs(table)
        index = np.unravel_index(worst_index(errors.ravel()), errors.shape)
        found = (float(errors[index]), float(100 * relative[index]), float(1e3 * abs(values[index] - table[index])))
        if worst is None or found[0] > worst[0]:
            worst = found
        bound = max(bound, float(np.max(error_ratio(values, table, BOUND_PCT, BOUND_NS))))
    return (*worst, bound)


def fit_quantity(tables, quantity, ratios=RATIOS, slews=SLEWS):
    rungs = rg.ladder(ratios, slews)
    if not rungs:
        raise FitError(f"{quantity}: no lattice has all its bounds on these training axes")
    surface, worst = None, None
    for name in rungs:
        if worst is not None and worst[0] <= 1:
            break
        finer = fit_surface(tables, quantity, name, ratios, slews)
        finer_worst = surface_worst_safe(finer, tables, ratios, slews)
        if surface is None or (finer_worst is not None and (worst is None or finer_worst[0] < worst[0])):
            surface, worst = finer, finer_worst
    if worst is not None:
        surface["in_sample"] = {"worst_ratio": worst[0], "worst_pct": worst[1], "worst_ps": worst[2],
                                "bound_share": worst[3],
                                "median_pct": float(np.median([r["median_pct"] for r in surface["regions"]]))}
    else:
        surface["in_sample"] = None
    return surface


def surface_worst_safe(surface, tables, ratios=RATIOS, slews=SLEWS):
    try:
        return surface_worst(surface, tables, ratios, slews)
    except rg.OutOfRange:
        return None


def pruned_set(surface):
    return {(r["i"], r["j"]) for r in surface["regions"] if r["pruned"]}


def evaluate(surface, s, h, size=None):
    sizes = surface.get("sizes")
    if sizes:
        if size is None:
            raise rg.OutOfRange(f"surface of a family over sizes {sizes} needs a driving size")
        if not min(sizes) * (1 - 1e-9) <= size <= max(sizes) * (1 + 1e-9):
            raise rg.OutOfRange(f"driving size {size:.6g} um is outside the fitted range {min(sizes)} to "
                                f"{max(sizes)} um")
    else:
        size = None
    s = np.asarray(s, dtype=float)
    h = np.asarray(h, dtype=float)
    shape = np.broadcast(s, h).shape
    s, h = np.broadcast_to(s, shape).ravel(), np.broadcast_to(h, shape).ravel()
    if np.any(h <= 0):
        raise rg.OutOfRange(f"load ratio {h[h <= 0][0]:.6g} is not positive")
    logh = np.log10(h)
    try:
        weights = rg.plane_weights(s, logh, surface["bounds_slew"], surface["bounds_logh"], pruned_set(surface))
    except rg.OutOfRange as error:
        bad_s = s[(s < surface["bounds_slew"][0] - 1e-12) | (s > surface["bounds_slew"][-1] + 1e-12)]
        bad_h = h[(logh < surface["bounds_logh"][0] - 1e-12) | (logh > surface["bounds_logh"][-1] + 1e-12)]
        if bad_s.size:
            raise rg.OutOfRange(f"slew {bad_s[0]:.6g} ns is outside the fitted range "
                                f"{surface['bounds_slew'][0]} to {surface['bounds_slew'][-1]} ns") from None
        if bad_h.size:
            raise rg.OutOfRange(f"load ratio {bad_h[0]:.6g} is outside the fitted range "
                                f"{10 ** surface['bounds_logh'][0]:.4g} to {10 ** surface['bounds_logh'][-1]:.4g}") from None
        raise rg.OutOfRange(str(error)) from None
    total = np.zeros_like(s)
    for (k, region) in enumerate(surface["regions"]):
        active = weights[k] > 0
        if np.any(active):
            total[active] += weights[k][active] * model(np.ravel(region["params"]), s[active], h[active], size)
    return (total - surface["shift"] * s).reshape(shape)


# CELL

def fit_key(rows):
    digest = hashlib.sha256()
    for path in SOURCES:
        digest.update(path.read_bytes())
    # which quantities a surface group fits is set in bench.py, outside the sources above
    digest.update(json.dumps(QUANTITIES_OF, sort_keys=True).encode())
    digest.update(json.dumps(rows, sort_keys=True).encode())
    return digest.hexdigest()


def fit_cell(rows, cache_dir=None):
    """rows of results/CORNER/CELL.csv -> list of surfaces with their keys. Rows that carry a driving size
    (the members of a family) are fitted together, with the size as a third variable."""
    key = fit_key(rows)
    if cache_dir:
        path = Path(cache_dir) / f"{key}.json"
        if path.exists():
            return json.loads(path.read_text())
    groups = {}
    for row in rows:
        name = (row["output"], row["input"], row["timing_type"], row["vector"], row["when"], row["sense"], row["load"])
        groups.setdefault(name, {}).setdefault(row.get("size"), []).append(row)
    surfaces = []
    for (output, pin, kind, vector, when, sense, load), members in groups.items():
        ratios = ratio_axis(members)
        slews = slew_axis(members)
        for quantity in QUANTITIES_OF[kind]:
            tables = [(size, grid_values(member, quantity, ratios, slews))
                      for size, member in sorted(members.items(), key=lambda m: m[0] or 0)]
            surface = fit_quantity(tables, quantity, ratios, slews)
            surface.update(output=output, input=pin, timing_type=kind, vector=vector, when=when, sense=sense,
                           load=load)
            surfaces.append(surface)
    if cache_dir:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(surfaces))
    return surfaces


def ratio_axis(members):
    """The load ratios that the rows of one surface were trained on, the same for every member of a family."""
    axes = {tuple(sorted({round(row["ratio"], 12) for row in rows})) for rows in members.values()}
    if len(axes) != 1:
        raise FitError("the members of a family were trained on different load ratios")
    axis = list(axes.pop())
    if len(axis) < 3:
        raise FitError(f"a surface needs at least three load ratios, got {len(axis)}")
    return axis


def slew_axis(members):
    """The slews that the rows of one surface were trained on, the same for every member of a family."""
    axes = {tuple(sorted({round(row["slew"], 12) for row in rows})) for rows in members.values()}
    if len(axes) != 1:
        raise FitError("the members of a family were trained on different slews")
    return list(axes.pop())


MODEL_KEYS = ["cell", "corner", "c_in", "lightest_load_pf", "family", "drive_size", "not_built", "surfaces"]
SURFACE_KEYS = ["output", "input", "timing_type", "vector", "when", "sense", "load", "quantity", "shift", "lattice",
                "bounds_slew", "bounds_logh", "regions"]
REGION_KEYS = ["i", "j", "box", "params", "terms", "worst_ratio", "pruned"]


def write_model(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))


def read_model(path):
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: garbled model file ({error})") from None
    _require(data, MODEL_KEYS, path)
    for surface in data["surfaces"]:
        _require(surface, SURFACE_KEYS, path)
        if (surface["lattice"] not in rg.LATTICES or
                len(surface["regions"]) != len(rg.lattice_of(surface["bounds_slew"], surface["bounds_logh"]))):
            raise FitError(f"{path}: surface {surface['input']}/{surface['quantity']} has "
                           f"{len(surface['regions'])} regions for a lattice of {surface['lattice']}")
        for region in surface["regions"]:
            _require(region, REGION_KEYS, path)
            params = np.asarray(region["params"], dtype=float)
            width = 5 if surface.get("sizes") else 4
            if params.ndim != 2 or params.shape[1] != width or not np.all(np.isfinite(params)):
                raise FitError(f"{path}: region {region['i']},{region['j']} has garbled parameters")
    return data


def _require(data, keys, path):
    if not isinstance(data, dict):
        raise FitError(f"{path}: garbled model file")
    missing = [key for key in keys if key not in data]
    if missing:
        raise FitError(f"{path}: garbled model file, {', '.join(missing)} missing")
