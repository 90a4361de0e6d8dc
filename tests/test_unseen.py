# Unseen-point check of constraint tables

import math
import warnings

import pytest

from pinmargin.characterize.unseen import (
    ABSOLUTE_PS, RELATIVE, UnseenError, table_at, unseen_error, unseen_points, worst_unseen,
)
from pinmargin.liberty.model import ConstraintTable, Table
from pinmargin.liberty.table import TableError, interpolate

DATA = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
CLOCK = (5.0, 12.5, 30.0, 75.0, 180.0)
SEED = 20


def draw(count: int, seed: int = SEED, index_1=DATA, index_2=CLOCK):
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        points = unseen_points(count, index_1, index_2, seed)
    print(f"{count} points with seed {seed}: {points[:4]}{' ...' if count > 4 else ''}")
    return points


# Draw points

def test_same_seed_gives_the_same_points():
    assert draw(12) == draw(12)


def test_seed_fixes_the_stream():
    # Pin the points, which change if scipy changes its Sobol scrambling or the seed is passed as rng instead
    assert draw(4) == [(7.02, 10.45), (51.01, 115.03), (146.04, 28.02), (20.08, 58.34)]


def test_other_seed_gives_other_points():
    first, second = draw(12, seed=SEED), draw(12, seed=SEED + 1)
    assert not set(first) & set(second)


@pytest.mark.parametrize("count", [1, 3, 12, 16, 17, 100])
def test_points_lie_inside_the_box_and_off_the_grid(count):
    points = draw(count)
    assert len(points) == len(set(points)) == count
    for x, y in points:
        assert DATA[0] < x < DATA[-1] and CLOCK[0] < y < CLOCK[-1]
        assert x not in DATA and y not in CLOCK
        assert round(x, 2) == x and round(y, 2) == y


def test_fewer_points_are_the_start_of_more():
    assert draw(5) == draw(12)[:5] == draw(64)[:5]


def test_points_spread_in_log_scale():
    points = draw(64)

    # Count the points below the geometric middle of each axis, which a linear spread would rarely reach
    below = (sum(x < math.sqrt(DATA[0] * DATA[-1]) for x, _ in points),
             sum(y < math.sqrt(CLOCK[0] * CLOCK[-1]) for _, y in points))
    print(f"points below the log middle: {below}")
    assert all(28 <= count <= 36 for count in below)


def test_points_on_the_grid_are_skipped():
    # Fill the box with even hundredths, so only odd hundredths are off the grid
    fine = tuple(round(5.0 + 0.02 * step, 2) for step in range(11))
    points = draw(20, index_1=fine, index_2=fine)
    for point in points:
        for value in point:
            assert round(value * 100) % 2 == 1, f"{point} lies on the grid"


def test_box_one_step_wide_holds_one_point():
    assert draw(1, index_1=(5.0, 5.02), index_2=(7.0, 7.02)) == [(5.01, 7.01)]
    with pytest.raises(UnseenError, match="only 1 of 2 points off the grid"):
        unseen_points(2, (5.0, 5.02), (7.0, 7.02), SEED)


@pytest.mark.parametrize("count, index_1, index_2, seed, message", [
    (0, DATA, CLOCK, SEED, "count = 0 must be at least 1"),
    (-4, DATA, CLOCK, SEED, "count = -4 must be at least 1"),
    (12.0, DATA, CLOCK, SEED, "count = 12.0 must be a whole number"),
    (True, DATA, CLOCK, SEED, "count = True must be a whole number"),
    (12, DATA, CLOCK, None, "seed = None must be a whole number"),
    (12, DATA, CLOCK, -1, "seed = -1 must be 0 or more"),
    (12, (5.0,), CLOCK, SEED, "index_1 needs at least 2 points"),
    (12, DATA, (30.0, 12.5), SEED, "index_2 is not strictly increasing at 30.0, 12.5"),
    (12, (0.0,) + DATA[1:], CLOCK, SEED, "index_1 holds 0.0, but a transition must be a positive number"),
    (12, DATA, (5.0, math.nan), SEED, "index_2 holds nan"),
    (12, DATA, "5, 75", SEED, "index_2 needs at least 2 points"),
    (12, (5.0, 5.01), CLOCK, SEED, "only 0 of 12 points off the grid"),
])
def test_bad_draw_fails(count, index_1, index_2, seed, message):
    print(f"expecting: {message}")
    with pytest.raises(UnseenError, match=message):
        unseen_points(count, index_1, index_2, seed)


# Score one point

@pytest.mark.parametrize("table, bisection, ratio", [
    # Below 40 ps the 2 ps floor is the allowance
    (12.0, 10.0, 1.0),
    (8.0, 10.0, 1.0),
    (12.01, 10.0, 1.005),
    (7.99, 10.0, 1.005),
    (2.0, 0.0, 1.0),
    (-2.01, 0.0, 1.005),
    (41.0, 39.0, 1.0),
    (37.0, 39.0, 1.0),
    (41.01, 39.0, 1.005),

    # At 40 ps both allowances are 2 ps and above it 5 % of the bisection value is
    (42.0, 40.0, 1.0),
    (52.5, 50.0, 1.0),
    (47.5, 50.0, 1.0),
    (52.51, 50.0, 1.004),
    (84.0, 80.0, 1.0),
    (84.01, 80.0, 1.0025),
    (-84.0, -80.0, 1.0),
    (-75.99, -80.0, 1.0025),
    (80.0, 80.0, 0.0),
])
def test_unseen_error_at_and_just_past_the_limit(table, bisection, ratio):
    found = unseen_error(table, bisection)
    print(f"table {table} ps against bisection {bisection} ps: {found}")
    assert found == pytest.approx(ratio, rel=1e-9)
    assert (found <= 1.0) == (ratio <= 1.0)


def test_unseen_error_switches_allowance_both_ways():
    # Use the floor below 40 ps, where 5 % would fail the same error
    assert unseen_error(41.0, 39.0) == 1.0
    assert abs(41.0 - 39.0) / (RELATIVE * 39.0) > 1.0

    # Use 5 % above 40 ps, where the floor would fail the same error
    assert unseen_error(52.5, 50.0) == 1.0
    assert abs(52.5 - 50.0) / ABSOLUTE_PS > 1.0


def test_unseen_error_takes_other_limits():
    assert unseen_error(110.0, 100.0, relative=0.1, absolute=5.0) == 1.0
    assert unseen_error(6.0, 0.0, relative=0.1, absolute=5.0) == pytest.approx(1.2)


@pytest.mark.parametrize("arguments, message", [
    ((math.nan, 10.0), "table_value = nan is not a finite number"),
    ((10.0, math.inf), "bisection_value = inf is not a finite number"),
    ((None, 10.0), "table_value = None"),
    ((10.0, 10.0, 0.0), "relative = 0.0 must be a positive number"),
    ((10.0, 10.0, 0.05, 0.0), "absolute = 0.0 must be a positive number"),
    ((10.0, 10.0, 0.05, -2.0), "absolute = -2.0 must be a positive number"),
])
def test_bad_unseen_error_fails(arguments, message):
    with pytest.raises(UnseenError, match=message):
        unseen_error(*arguments)


# Pick the worst point

LOW = ((20.31, 44.87), 10.5, 10.0)
HIGH = ((97.12, 8.63), 13.0, 10.0)


@pytest.mark.parametrize("rows", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_unseen_in_both_orders(rows):
    ratio, point = worst_unseen(rows)
    print(f"rows {rows}: worst {ratio} at {point}")
    assert (ratio, point) == (1.5, HIGH[0])


@pytest.mark.parametrize("rows", [
    [((6.41, 71.5), 103.0, 100.0), ((150.2, 19.77), 12.5, 10.0)],
    [((150.2, 19.77), 12.5, 10.0), ((6.41, 71.5), 103.0, 100.0)],
])
def test_worst_unseen_is_the_ratio_not_the_difference(rows):
    # Pick 2.5 ps over a 2 ps allowance ahead of 3 ps over a 5 ps allowance
    ratio, point = worst_unseen(rows)
    assert (ratio, point) == (1.25, (150.2, 19.77))


def test_worst_unseen_tie_keeps_the_first():
    rows = [((9.5, 40.1), 12.0, 10.0), ((88.8, 6.2), 8.0, 10.0)]
    assert worst_unseen(rows) == (1.0, (9.5, 40.1))
    assert worst_unseen(rows[::-1]) == (1.0, (88.8, 6.2))


@pytest.mark.parametrize("rows, message", [
    ([], "no unseen points to compare"),
    (None, "no unseen points to compare"),
    ([((9.5, 40.1), 12.0)], "must be \\(point, table_value, bisection_value\\)"),
    ([LOW, ((9.5, 40.1), math.nan, 10.0)], "table_value = nan"),
])
def test_bad_worst_unseen_fails(rows, message):
    with pytest.raises(UnseenError, match=message):
        worst_unseen(rows)


# Look the table up

HOLD = ConstraintTable(DATA[:3], CLOCK[:3], ((-1.5, -3.0, -6.25), (-2.0, -4.5, -8.0), (-3.5, -6.0, -11.0)))


def test_table_at_looks_up_a_constraint_table():
    for point in draw(8, index_1=HOLD.index_1, index_2=HOLD.index_2):
        value = table_at(HOLD, point)
        assert value == interpolate(Table(HOLD.index_1, HOLD.index_2, HOLD.values), *point)
        assert -11.0 < value < -1.5
    assert table_at(HOLD, (10.0, 12.5)) == -4.5


def test_table_at_scores_a_draw():
    # Score a made-up bisection that sits 0.5 ps above the table everywhere except one point
    points = draw(16, index_1=HOLD.index_1, index_2=HOLD.index_2)
    far = points[11]
    rows = [(point, table_at(HOLD, point), table_at(HOLD, point) + (2.5 if point == far else 0.5))
            for point in points]
    assert worst_unseen(rows) == (pytest.approx(1.25), far)


def test_table_at_outside_the_table_fails():
    with pytest.raises(TableError, match="index_1 query 4.99 lies outside 5.0 to 20.0"):
        table_at(HOLD, (4.99, 12.5))
    with pytest.raises(UnseenError, match="expected a ConstraintTable or Table, got tuple"):
        table_at(HOLD.values, (10.0, 12.5))
