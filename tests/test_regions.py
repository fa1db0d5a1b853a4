import itertools

import numpy as np
import pytest

from gale.regions import (
    LADDER,
    PRUNE_PCT,
    PRUNE_PS,
    OutOfRange,
    axis_weights,
    lattice_of,
    low_k,
    ratio_bounds,
    plane_weights,
    prune_reason,
    region_box,
    tile_bounds,
)


def probe_points(bounds):
    """Tile bounds (shared edges and both range ends) and tile centres."""
    bounds = np.asarray(bounds)
    return np.concatenate([bounds, (bounds[:-1] + bounds[1:]) / 2])


def margin(delay):
    return PRUNE_PS * 1e-3 + PRUNE_PCT / 100 * delay


# AXIS WEIGHTS

@pytest.mark.parametrize("name", LADDER)
@pytest.mark.parametrize("axis", [0, 1])
def test_axis_weights_add_up(name, axis):
    bounds = tile_bounds(name)[axis]
    weights = axis_weights(probe_points(bounds), bounds)
    assert weights.shape[0] == len(bounds) - 2
    assert np.all(weights >= 0)
    assert weights.sum(axis=0) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("name", LADDER)
def test_range_ends(name):
    for bounds in tile_bounds(name):
        axis_weights([bounds[0], bounds[-1]], bounds)
        span = bounds[-1] - bounds[0]
        for outside in (bounds[0] - 1e-6 * span, bounds[-1] + 1e-6 * span):
            with pytest.raises(OutOfRange, match="outside"):
                axis_weights([bounds[1], outside], bounds)


# PLANE WEIGHTS

@pytest.mark.parametrize("name", LADDER)
def test_plane_weights_add_up(name):
    bounds_s, bounds_h = tile_bounds(name)
    s, logh = [], []
    for i, j in lattice_of(bounds_s, bounds_h):
        s0, s1, h0, h1 = region_box(bounds_s, bounds_h, i, j)
        for x, y in itertools.product((s0, (s0 + s1) / 2, s1), (h0, (h0 + h1) / 2, h1)):
            s.append(x)
            logh.append(y)
    weights = plane_weights(s, logh, bounds_s, bounds_h)
    assert weights.sum(axis=0) == pytest.approx(1.0, abs=1e-12)


def test_pruned_weights_handed_on():
    bounds_s, bounds_h = tile_bounds("4x4")
    cover = lattice_of(bounds_s, bounds_h)

    # point inside the tile that regions (0,0), (0,1), (1,0) and (1,1) share, off its centre
    s = bounds_s[1] + 0.3 * (bounds_s[2] - bounds_s[1])
    logh = bounds_h[1] + 0.8 * (bounds_h[2] - bounds_h[1])
    full = plane_weights(s, logh, bounds_s, bounds_h)[:, 0]
    pruned = plane_weights(s, logh, bounds_s, bounds_h, {(1, 1)})[:, 0]

    kept = [cover.index(region) for region in [(0, 0), (0, 1), (1, 0)]]
    assert pruned[cover.index((1, 1))] == 0
    assert pruned.sum() == pytest.approx(1.0, abs=1e-12)
    assert pruned[kept] == pytest.approx(full[kept] / full[kept].sum(), rel=1e-12)


def test_hole_left_by_pruning():
    bounds_s, bounds_h = tile_bounds("4x4")

    # only region (0,0) covers the first tile
    s = (bounds_s[0] + bounds_s[1]) / 2
    logh = (bounds_h[0] + bounds_h[1]) / 2
    with pytest.raises(OutOfRange, match="hole"):
        plane_weights([s], [logh], bounds_s, bounds_h, {(0, 0)})
    plane_weights([s], [logh], bounds_s, bounds_h, {(0, 1), (1, 0), (1, 1)})


# PRUNING

def test_fall_with_load_ratio():
    delay = 0.1
    past = delay - 1.01 * margin(delay)
    short = delay - 0.99 * margin(delay)
    assert prune_reason([[delay, past]]) == f"delay falls by {1e3 * (delay - past):.2f} ps as h rises"
    assert prune_reason([[past, delay]]) is None
    assert prune_reason([[delay, short]]) is None
    assert prune_reason([[short, delay]]) is None


def test_direction_changes_along_slew():
    one_turn = [[0.10, 0.12], [0.20, 0.22], [0.10, 0.12], [0.10 + 0.9 * margin(0.10), 0.12]]
    two_turns = [[0.10, 0.12], [0.20, 0.22], [0.10, 0.12], [0.20, 0.22]]
    assert prune_reason(one_turn) is None
    assert "2 times" in prune_reason(two_turns)


def test_monotone_positive_surface_passes():
    slews = np.array([0.02, 0.1, 0.18, 0.26, 0.34])[:, None]
    ratios = np.array([1.0, 1.47, 2.15, 3.16, 4.64])[None, :]
    rising = 0.01 + 0.03 * ratios * (1 + slews) + 0.2 * slews
    assert prune_reason(rising) is None
    assert prune_reason(0.5 - 0.3 * slews + 0.01 * ratios) is None


# LIGHT LOADS

def test_light_tiles_reach_the_lightest_load():
    assert ratio_bounds("4x4") == [0, 6, 12, 18, 24]
    assert ratio_bounds("4x4", -16) == [-16, -12, -6, 0, 6, 12, 18, 24]
    assert ratio_bounds("4x4", -15) == [-15, -6, 0, 6, 12, 18, 24]
    assert ratio_bounds("4x4", -4) == [-4, 0, 6, 12, 18, 24]
    assert ratio_bounds("6x12", -4)[:3] == [-4, -2, 0]
    bounds_s, bounds_h = tile_bounds("6x6", -16)
    assert bounds_h[0] == pytest.approx(-16 / 12) and len(lattice_of(bounds_s, bounds_h)) == 5 * 9


def test_low_k_refuses_an_axis_off_the_steps():
    assert low_k([10 ** (-3 / 12), 1.0]) == -3
    with pytest.raises(ValueError, match="not 10"):
        low_k([0.5, 1.0])
    with pytest.raises(ValueError, match="not 10"):
        low_k([10 ** (1 / 12), 1.0])


def test_tile_bounds_stretch_with_the_training_axis():
    from gale.bench import kit_slews

    sky = kit_slews((0.01, 1.5))
    bounds = tile_bounds("6x6", 0, sky)[0]
    assert bounds[0] == sky[0] and bounds[-1] == sky[-1] and bounds[1] in sky
    assert tile_bounds("6x6")[0] == [0.02, 0.26, 0.42, 0.66, 0.82, 1.06, 1.2]
