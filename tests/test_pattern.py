# ----------------------------------------------------------------------------
# test_pattern.py: common-centroid and in-order patterns, their refusals
# ----------------------------------------------------------------------------

import pytest

from daptile.arrays.pattern import (PatternError, centroid, choose_grid, common_centroid,
                                    in_order)

CORE = ({"mn1": 1, "mn2": 8}, 3, 3)
MIRROR = ({name: 2 for name in ("mp1", "mp2", "mpo", "mpb0", "mpb1",
                                "mpsf", "mpnc", "mppc", "mpbf")}, 3, 6)


def centre(rows, columns):
    return ((rows - 1) / 2, (columns - 1) / 2)


def counts(grid):
    found = {}
    for line in grid:
        for name in line:
            if name is not None:
                found[name] = found.get(name, 0) + 1
    return found


def twinned(grid):
    rows, columns = len(grid), len(grid[0])
    return all(grid[r][c] == grid[rows - 1 - r][columns - 1 - c]
               for r in range(rows) for c in range(columns))


def reversed_order(units):
    return dict(reversed(list(units.items())))


def side_by_side(grid):
    return [(r, c) for r, line in enumerate(grid) for c in range(len(line) - 1)
            if line[c] is not None and line[c] == line[c + 1]]


# ----------------------------------------------------------------------------
# Centroid
# ----------------------------------------------------------------------------

def test_centroid_of_hand_grids():
    assert centroid([["a", "b"], ["b", "a"]], "a") == (0.5, 0.5)
    assert centroid([["a", "a"], [None, "b"]], "a") == (0.0, 0.5)
    assert centroid([["a", "a"], [None, "b"]], "b") == (1.0, 1.0)


def test_centroid_of_absent_device():
    with pytest.raises(PatternError, match="mn3"):
        centroid([["mn1", "mn2"]], "mn3")


# ----------------------------------------------------------------------------
# vref patterns
# ----------------------------------------------------------------------------

def test_core_pattern():
    units, rows, columns = CORE
    grid = common_centroid(units, rows, columns)
    assert grid[1][1] == "mn1"
    assert counts(grid) == units
    assert twinned(grid)
    for device in units:
        assert centroid(grid, device) == centre(rows, columns)


def test_mirror_pattern():
    units, rows, columns = MIRROR
    grid = common_centroid(units, rows, columns)
    assert counts(grid) == units
    assert twinned(grid)
    for device in units:
        assert centroid(grid, device) == centre(rows, columns)


def test_mirror_interleaving():
    # Point symmetry makes (1, 2) and (1, 3) of a 3 by 6 grid twins, so that
    # centre pair is the one side-by-side pair that any pattern must have.
    units, rows, columns = MIRROR
    grid = common_centroid(units, rows, columns)
    assert side_by_side(grid) == [(1, 2)]


# ----------------------------------------------------------------------------
# Grid shapes
# ----------------------------------------------------------------------------

SHAPES = [
    ({"a": 2, "b": 2},                   2, 2),
    ({"a": 4, "b": 2, "c": 2},           2, 4),
    ({"a": 1, "b": 2, "c": 2},           1, 5),
    ({"a": 2},                           1, 4),
    ({"a": 1},                           1, 1),
    ({"a": 8, "b": 4, "c": 4},           4, 4),
    ({"a": 1, "b": 8, "c": 16},          5, 5),
    ({"a": 6, "b": 6},                   4, 6),
    ({"a": 1, "b": 4},                   3, 3),
    ({"a": 2, "b": 2, "c": 2, "d": 2},   2, 5),
]


@pytest.mark.parametrize("units, rows, columns", SHAPES)
def test_shape_is_common_centroid(units, rows, columns):
    grid = common_centroid(units, rows, columns)
    assert len(grid) == rows and all(len(line) == columns for line in grid)
    assert counts(grid) == units
    assert twinned(grid)
    for device in units:
        assert centroid(grid, device) == centre(rows, columns)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

REFUSED = [
    ({"a": 3},                 3, 3, "odd count of 3"),
    ({"a": 2, "b": 5},         3, 3, "odd count of 5"),
    ({"a": 1, "b": 2},         2, 3, "no centre cell"),
    ({"a": 1, "b": 2},         3, 2, "no centre cell"),
    ({"a": 1, "b": 1},         3, 3, "both need the centre"),
    ({"a": 10},                3, 3, "10 units do not fit"),
    ({"a": 0},                 3, 3, "has 0 units"),
    ({"a": 2, "b": -2},        3, 3, "has -2 units"),
    ({"a": 2},                 0, 3, "no cells"),
    ({"a": 2},                 3, 0, "no cells"),
    ({"a": 2},                 -1, 3, "no cells"),
]


@pytest.mark.parametrize("units, rows, columns, reason", REFUSED)
def test_refused(units, rows, columns, reason):
    with pytest.raises(PatternError, match=reason):
        common_centroid(units, rows, columns)


def test_pattern_error_is_value_error():
    assert issubclass(PatternError, ValueError)


@pytest.mark.parametrize("full, over, rows, columns", [
    ({"a": 1, "b": 8},          {"a": 1, "b": 8, "c": 1},   3, 3),
    ({"a": 4, "b": 4},          {"a": 4, "b": 4, "c": 1},   2, 4),
    ({"a": 6},                  {"a": 6, "b": 1},           1, 6),
])
def test_full_grid_fits_one_more_does_not(full, over, rows, columns):
    grid = common_centroid(full, rows, columns)
    assert all(name is not None for line in grid for name in line)
    with pytest.raises(PatternError, match="do not fit"):
        common_centroid(over, rows, columns)


def test_no_device_is_refused():
    with pytest.raises(PatternError, match="no device"):
        common_centroid({}, 3, 3)


# ----------------------------------------------------------------------------
# Grid chosen when not given
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("units, grid", [
    ({"ma": 2, "mb": 2}, (2, 2)),
    ({"ma": 1, "mb": 8}, (3, 3)),
    ({"ma": 1, "mb": 4}, (1, 5)),
    ({"ma": 2, "mb": 8}, (2, 5)),
    ({f"m{k}": 2 for k in range(6)}, (3, 4)),
    ({"ma": 1, "mb": 2, "mc": 4, "md": 6}, (1, 13)),
    ({"ma": 1}, (1, 1)),
])
def test_choose_grid(units, grid):
    assert choose_grid(units) == grid
    pattern = common_centroid(units, *grid)
    assert counts(pattern) == units and twinned(pattern)


def test_choose_grid_takes_the_square_of_equal_area():
    assert choose_grid({"ma": 8, "mb": 8}) == (4, 4)
    assert choose_grid({"ma": 8, "mb": 10}) == (3, 6)


@pytest.mark.parametrize("units, message", [
    ({}, "no device to place"),
    ({"ma": 3}, "device ma has an odd count of 3"),
    ({"ma": 1, "mb": 1}, "both need the centre"),
    ({"ma": 0}, "0 units have no grid"),
])
def test_choose_grid_refused(units, message):
    with pytest.raises(PatternError, match=message):
        choose_grid(units)


# ----------------------------------------------------------------------------
# Unequal counts in both orders
# ----------------------------------------------------------------------------

UNEQUAL = [
    {"ma": 1, "mb": 8},
    {"ma": 2, "mb": 8},
    {"ma": 1, "mb": 4},
    {"ma": 2, "mb": 4, "mc": 6},
    {"ma": 1, "mb": 2, "mc": 4, "md": 6},
    {"ma": 8, "mb": 10},
]


@pytest.mark.parametrize("units", UNEQUAL)
@pytest.mark.parametrize("matched", [True, False])
def test_choose_grid_does_not_follow_the_order(units, matched):
    grid = choose_grid(units, matched)
    assert choose_grid(reversed_order(units), matched) == grid
    place = common_centroid if matched else in_order
    for order in (units, reversed_order(units)):
        assert counts(place(order, *grid)) == units


@pytest.mark.parametrize("units", UNEQUAL)
def test_choose_grid_is_the_least_that_holds_the_units(units):
    for order in (units, reversed_order(units)):
        rows, columns = choose_grid(order)
        for smaller in range(1, rows * columns):
            for shape_rows in range(1, smaller + 1):
                if smaller % shape_rows:
                    continue
                with pytest.raises(PatternError):
                    common_centroid(order, shape_rows, smaller // shape_rows)


@pytest.mark.parametrize("units", UNEQUAL)
def test_unmatched_grid_is_no_greater_than_matched(units):
    for order in (units, reversed_order(units)):
        rows, columns = choose_grid(order, matched=False)
        assert rows * columns == sum(units.values())
        matched = choose_grid(order)
        assert rows * columns <= matched[0] * matched[1]


# ----------------------------------------------------------------------------
# Units in order
# ----------------------------------------------------------------------------

def test_in_order_fills_row_by_row():
    grid = in_order({"ma": 3, "mb": 1, "mc": 2}, 2, 4)
    assert grid == [["ma", "ma", "ma", "mb"], ["mc", "mc", None, None]]


def test_in_order_keeps_the_order_given():
    units = {f"m{k}": 1 for k in range(8)}
    assert in_order(units, 2, 4) == [["m0", "m1", "m2", "m3"], ["m4", "m5", "m6", "m7"]]
    assert in_order(reversed_order(units), 2, 4) == [["m7", "m6", "m5", "m4"],
                                                     ["m3", "m2", "m1", "m0"]]


@pytest.mark.parametrize("units, grid", [
    ({"ma": 1, "mb": 1, "mc": 1, "md": 1}, (2, 2)),
    ({f"m{k}": 1 for k in range(8)}, (2, 4)),
    ({"ma": 3}, (1, 3)),
    ({"ma": 3, "mb": 2}, (1, 5)),
    ({"ma": 3, "mb": 3}, (2, 3)),
    ({"ma": 5, "mb": 4}, (3, 3)),
    ({f"m{k}": 1 for k in range(7)}, (1, 7)),
    ({"ma": 1}, (1, 1)),
])
def test_choose_grid_unmatched(units, grid):
    assert choose_grid(units, matched=False) == grid
    assert grid[0] <= grid[1]
    assert counts(in_order(units, *grid)) == units


@pytest.mark.parametrize("units, rows, columns, reason", [
    ({"ma": 5},            2, 2, "5 units do not fit"),
    ({"ma": 0},            2, 2, "has 0 units"),
    ({"ma": 2, "mb": -1},  2, 2, "has -1 units"),
    ({"ma": 2},            0, 2, "no cells"),
    ({},                   2, 2, "no device"),
])
def test_in_order_refused(units, rows, columns, reason):
    with pytest.raises(PatternError, match=reason):
        in_order(units, rows, columns)


@pytest.mark.parametrize("units, message", [
    ({}, "no device to place"),
    ({"ma": 0}, "0 units have no grid"),
    ({"ma": 2, "mb": 0}, "device mb has 0 units"),
])
def test_choose_grid_unmatched_refused(units, message):
    with pytest.raises(PatternError, match=message):
        choose_grid(units, matched=False)
