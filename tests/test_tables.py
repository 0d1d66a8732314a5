"""Interpolation and grid refinement"""

import math

import pytest

from gucap import tables

# Bilinear interpolation

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 11.0],
          [5.0, 13.0, 29.0]]


def test_bilinear_off_grid_first_cell():
    # u = (1.5 - 1) / (2 - 1) = 0.5 and v = (12 - 10) / (20 - 10) = 0.2 between 1, 2 (row 1) and 3, 7 (row 2)
    # 0.5 * 0.8 * 1 + 0.5 * 0.8 * 3 + 0.5 * 0.2 * 2 + 0.5 * 0.2 * 7 = 0.4 + 1.2 + 0.2 + 0.7 = 2.5
    assert tables.bilinear(INDEX_1, INDEX_2, VALUES, 1.5, 12.0) == pytest.approx(2.5, abs=1e-12)


def test_bilinear_in_last_interval_of_both_axes():
    # u = (3.5 - 2) / (4 - 2) = 0.75 and v = (25 - 20) / (40 - 20) = 0.25 between 7, 11 (row 2) and 13, 29 (row 3)
    # 0.25 * 0.75 * 7 + 0.75 * 0.75 * 13 + 0.25 * 0.25 * 11 + 0.75 * 0.25 * 29
    # = 1.3125 + 7.3125 + 0.6875 + 5.4375 = 14.75
    value = tables.bilinear(INDEX_1, INDEX_2, VALUES, 3.5, 25.0)
    print(f"bilinear at (3.5, 25) = {value:g}, 14.75 by the sum above")
    assert value == pytest.approx(14.75, abs=1e-12)


def test_bilinear_off_grid_in_one_axis_only():
    # on row 2 (index_1 = 2) between loads 20 and 40, 7 + (30 - 20) / 20 * (11 - 7) = 9
    assert tables.bilinear(INDEX_1, INDEX_2, VALUES, 2.0, 30.0) == pytest.approx(9.0, abs=1e-12)
    # on load 40 between slews 2 and 4, 11 + (3 - 2) / 2 * (29 - 11) = 20
    assert tables.bilinear(INDEX_1, INDEX_2, VALUES, 3.0, 40.0) == pytest.approx(20.0, abs=1e-12)


def test_bilinear_on_every_grid_point():
    for i, first in enumerate(INDEX_1):
        for j, second in enumerate(INDEX_2):
            assert tables.bilinear(INDEX_1, INDEX_2, VALUES, first, second) == VALUES[i][j]


@pytest.mark.parametrize("first, second", [(0.999, 15.0), (4.001, 15.0), (1.5, 9.99), (1.5, 40.01)])
def test_point_outside_index_fails(first, second):
    with pytest.raises(tables.TableError, match="outside the index"):
        tables.bilinear(INDEX_1, INDEX_2, VALUES, first, second)


def test_short_index_fails():
    with pytest.raises(tables.TableError, match="two points"):
        tables.bracket([1.0], 1.0)


# Refinement

SLEWS = [10.0, 20.0, 40.0, 80.0]
LOADS = [1.0, 2.0, 4.0]


def drive(grid, delay, passes=tables.PASSES, limit_pct=5, limit_ps=2):
    """The refined grid and every round of requests, with delay(round, state, slew, load) as the simulator."""
    generator = tables.refine(grid, limit_pct, limit_ps, passes)
    rounds = []
    asked = generator.send(None)
    while True:
        rounds.append(list(asked))
        answers = [delay(len(rounds), state, slew, load) for state, slew, load in asked]
        try:
            asked = generator.send(answers)
        except StopIteration as stop:
            return stop.value, rounds


def every_kind(value):
    return {kind: value for kind in tables.KINDS}


def plane(slew, load):
    return 20 + 0.5 * slew + 3 * load


def test_linear_delay_adds_no_point():
    grid = tables.Grid(2, list(SLEWS), list(LOADS))
    grid, rounds = drive(grid, lambda _, state, slew, load: every_kind(plane(slew, load) + state))
    print(f"linear: {len(rounds)} rounds, {grid.checked} midpoint runs at the end")
    assert (grid.slews, grid.loads) == (SLEWS, LOADS)
    assert grid.misses == []
    # the first grid, one pass that finds nothing, then the closing check
    assert len(rounds) == 3
    assert grid.checked == 2 * (len(SLEWS) - 1 + len(LOADS) - 1)


def test_bend_splits_only_its_interval():
    # put a kink at 30 ps, whose midpoint misses by 20 ps
    grid = tables.Grid(1, list(SLEWS), list(LOADS))
    grid, rounds = drive(grid, lambda _, state, slew, load: every_kind(plane(slew, load) + 2 * abs(slew - 30)))
    print(f"bend: slews {grid.slews}, loads {grid.loads}, {len(rounds)} rounds")
    # the first grid, one pass and its new row, a pass that finds nothing, then the closing check
    assert len(rounds) == 5
    assert grid.slews == [10.0, 20.0, 30.0, 40.0, 80.0]
    assert grid.loads == LOADS
    assert grid.misses == []
    assert not grid.missing()
    assert grid.values[(0, 30.0, 1.0)]["cell_rise"] == pytest.approx(plane(30.0, 1.0))


def test_bend_in_load_splits_only_its_interval():
    grid = tables.Grid(1, list(SLEWS), list(LOADS))
    grid, _ = drive(grid, lambda _, state, slew, load: every_kind(plane(slew, load) + 20 * abs(load - 3)))
    assert grid.slews == SLEWS
    assert grid.loads == [1.0, 2.0, 3.0, 4.0]
    assert grid.misses == []


def crossing_states(_, state, slew, load):
    """Two states, each linear, that cross between 10 and 20 ps: their largest is a V the grid cannot follow."""
    rising, falling = 4 * slew - 40, 60 - 2 * slew
    return every_kind(plane(0, load) + (rising if state == 0 else falling))


@pytest.mark.parametrize("order", [0, 1], ids=["rising state first", "falling state first"])
def test_unconditioned_arc_splits_where_the_states_cross(order):
    # at 10 and 20 ps the larger state gives 40 ps more, at 15 ps only 30 ps more
    grid = tables.Grid(2, list(SLEWS), list(LOADS), unconditioned=True)
    delay = crossing_states if order == 0 else (lambda round_, state, slew, load: crossing_states(round_, 1 - state, slew, load))
    grid, rounds = drive(grid, delay, passes=1)
    print(f"crossing states, order {order}: slews {grid.slews}, {len(grid.misses)} misses left")
    assert 15.0 in grid.slews
    assert set(grid.slews) - set(SLEWS) == {15.0}


def test_unconditioned_arc_miss_is_named():
    # without a pass the closing check finds the unconditioned arc's miss alone
    grid = tables.Grid(2, list(SLEWS), list(LOADS), unconditioned=True)
    grid, _ = drive(grid, crossing_states, passes=0)
    named = {(miss.state, miss.point[0]) for miss in grid.misses}
    print(f"misses: {sorted(named, key=str)}")
    assert named == {(None, 15.0)}
    miss = grid.misses[0]
    assert miss.table == pytest.approx(plane(0, miss.point[1]) + 40)
    assert miss.simulated == pytest.approx(plane(0, miss.point[1]) + 30)


def test_pin_without_an_unconditioned_arc_ignores_the_crossing():
    # each state alone is linear, and no arc holds their largest
    grid = tables.Grid(2, list(SLEWS), list(LOADS), unconditioned=False)
    grid, rounds = drive(grid, crossing_states, passes=1)
    print(f"crossing states without an unconditioned arc: slews {grid.slews}, {len(grid.misses)} misses")
    assert grid.slews == SLEWS
    assert grid.misses == []


@pytest.mark.parametrize("passes", [1, 2])
def test_passes_are_capped(passes):
    # keep missing at every scale
    grid = tables.Grid(1, list(SLEWS), list(LOADS))
    grid, rounds = drive(grid, lambda _, state, slew, load: every_kind(math.exp(slew / 8) + load), passes=passes)
    print(f"{passes} passes: {len(rounds)} rounds, slews {grid.slews}, {len(grid.misses)} misses left")
    # the first grid, then per pass its midpoints and its new points, then the closing check
    assert len(rounds) == 1 + 2 * passes + 1
    assert len(grid.slews) > len(SLEWS)
    assert grid.misses


def just_past_bound(table, share, floor, outside):
    """A simulated value whose miss against table is just past (or just inside) the larger of share and floor."""
    factor = 1.001 if outside else 0.999
    by_share = table / (1 - share * factor)
    if share * by_share >= floor:
        return by_share
    return table + floor * factor


@pytest.mark.parametrize("outside", [True, False], ids=["just past", "just inside"])
@pytest.mark.parametrize("scale", [4.0, 0.1], ids=["5% governs", "2 ps governs"])
def test_closing_check_against_whole_bound(outside, scale):
    target = {}

    def delay(round_, state, slew, load):
        values = every_kind(scale * plane(slew, load))
        # move one midpoint in the closing round only, after the passes found nothing
        if round_ == 3 and not target:
            target["point"] = (state, slew, load)
            target["table"] = values["cell_rise"]
            values["cell_rise"] = just_past_bound(values["cell_rise"], 0.05, 2.0, outside)
            target["simulated"] = values["cell_rise"]
        return values

    grid = tables.Grid(1, list(SLEWS), list(LOADS))
    grid, rounds = drive(grid, delay)
    assert len(rounds) == 3 and target
    miss = abs(target["table"] - target["simulated"])
    bound = tables.bound(target["simulated"], 5, 2)
    print(f"midpoint {target['point']}: table {target['table']:.4g} ps, ngspice {target['simulated']:.4g} ps, "
          f"miss {miss:.4g} ps against {bound:.4g} ps; {len(grid.misses)} misses")
    assert (miss > bound) == outside
    assert (bound > 2.0) == (scale > 1)
    assert (grid.slews, grid.loads) == (SLEWS, LOADS)
    if outside:
        assert len(grid.misses) == 1
        found = grid.misses[0]
        assert (found.state, found.kind, found.point) == (0, "cell_rise", target["point"][1:])
        assert found.table == pytest.approx(target["table"])
        assert found.simulated == target["simulated"]
    else:
        assert grid.misses == []


def test_drive_runs_generators_in_lockstep():
    grids = {key: tables.Grid(1, list(SLEWS), list(LOADS)) for key in ("linear", "bend")}
    shapes = {"linear": lambda slew, load: plane(slew, load),
              "bend": lambda slew, load: plane(slew, load) + 2 * abs(slew - 30)}
    generators = {key: tables.refine(grid, 5, 2) for key, grid in grids.items()}
    batches = []

    def runner(requests):
        batches.append(len(requests))
        return [every_kind(shapes[key](slew, load)) for key, (_, slew, load) in requests]

    finished = tables.drive(generators, runner)
    print(f"lockstep batches {batches}")
    assert finished["linear"].slews == SLEWS
    assert finished["bend"].slews == [10.0, 20.0, 30.0, 40.0, 80.0]
