# Surrogate sampling plan

import math
import warnings

import pytest

from pinmargin.characterize.unseen import MAX_DRAWS
from pinmargin.surrogate.plan import (
    CORNERS, Box, PlanError, PlanPoint, box_corners, sampling_plan, unit_point, unseen_plan,
)

DATA = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
CLOCK = (5.0, 12.5, 30.0, 75.0, 180.0)
BOX = Box((DATA[0], DATA[-1]), (CLOCK[0], CLOCK[-1]), 60.0, 40.0)
SEED = 20
UNSEEN_SEED = 21
COUNT = 48


def plan(count: int = COUNT, seed: int = SEED, box: Box = BOX) -> list[PlanPoint]:
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        points = sampling_plan(box, count, seed)
    print(f"{count} points with seed {seed}: {[point.coordinates for point in points[CORNERS:CORNERS + 2]]} ...")
    return points


def unseen(count: int, seed: int = UNSEEN_SEED, taken=(), index_1=DATA, index_2=CLOCK) -> list[PlanPoint]:
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        points = unseen_plan(BOX, count, seed, index_1, index_2, taken)
    print(f"{count} unseen points with seed {seed}: {[point.coordinates for point in points[:2]]} ...")
    return points


def inside(point: PlanPoint, box: Box = BOX) -> bool:
    return (box.data_ps[0] <= point.data_ps <= box.data_ps[1] and box.clock_ps[0] <= point.clock_ps <= box.clock_ps[1]
            and 0.0 <= point.nmos_mv <= box.nmos_mv and 0.0 <= point.pmos_mv <= box.pmos_mv)


# Draw the training points

def test_same_seed_gives_the_same_plan():
    assert plan() == plan()


def test_seed_fixes_the_stream():
    # Pin the points, which change if scipy changes its Sobol scrambling
    assert [point.coordinates for point in plan()[CORNERS:CORNERS + 3]] == [
        (7.02, 10.45, 17.293, 32.002), (301.13, 125.43, 52.783, 12.926), (101.77, 14.23, 13.915, 23.153)]


def test_other_seed_gives_other_points():
    first, second = plan(seed=SEED), plan(seed=SEED + 1)
    assert first[:CORNERS] == second[:CORNERS]
    assert not {point.coordinates for point in first[CORNERS:]} & {point.coordinates for point in second[CORNERS:]}


def test_plan_is_corners_then_one_sobol_block():
    points = plan()
    origins = [point.origin for point in points]
    print(f"origins: {origins.count('corner')} corners, {origins.count('sobol')} Sobol")
    assert origins == ["corner"] * CORNERS + ["sobol"] * (COUNT - CORNERS)
    assert points[:CORNERS] == box_corners(BOX)
    assert len({point.coordinates for point in points}) == COUNT


def test_corners_sit_exactly_on_the_box_ends():
    corners = box_corners(Box((5.004, 317.3), (4.7, 183.9), 57.3, 41.1))
    print(f"first and last corner: {corners[0].coordinates}, {corners[-1].coordinates}")
    assert corners[0].coordinates == (5.004, 4.7, 0.0, 0.0)
    assert corners[1].coordinates == (5.004, 4.7, 0.0, 41.1)
    assert corners[2].coordinates == (5.004, 4.7, 57.3, 0.0)
    assert corners[4].coordinates == (5.004, 183.9, 0.0, 0.0)
    assert corners[8].coordinates == (317.3, 4.7, 0.0, 0.0)
    assert corners[-1].coordinates == (317.3, 183.9, 57.3, 41.1)
    assert {point.origin for point in corners} == {"corner"}


@pytest.mark.parametrize("box", [BOX, Box((5.004, 317.3), (4.7, 183.9), 57.3, 41.1)])
def test_points_lie_inside_the_box_and_are_rounded(box):
    points = plan(box=box)
    for point in points:
        assert inside(point, box), f"{point} lies outside {box}"
    for point in points[CORNERS:]:
        assert round(point.data_ps, 2) == point.data_ps and round(point.clock_ps, 2) == point.clock_ps
        assert round(point.nmos_mv, 3) == point.nmos_mv and round(point.pmos_mv, 3) == point.pmos_mv


def test_fewer_points_are_the_start_of_more():
    assert plan(17) == plan(COUNT)[:17]
    assert plan(COUNT) == plan(80)[:COUNT]


def test_point_properties():
    point = plan()[CORNERS]
    assert point.slews == (7.02, 10.45)
    assert point.shifts == (17.293, 32.002)
    assert point.coordinates == point.slews + point.shifts


def test_tiny_box_runs_out_of_points():
    # Leave one rounding step free on each slew axis and two on each shift axis, so 4 Sobol points fit
    box = Box((5.004, 5.016), (7.004, 7.016), 0.0014, 0.0014)
    points = plan(CORNERS + 4, box=box)
    assert {point.slews for point in points[CORNERS:]} == {(5.01, 7.01)}
    with pytest.raises(PlanError, match=f"only 4 of 5 sobol points after {MAX_DRAWS} draws"):
        sampling_plan(box, CORNERS + 5, SEED)


@pytest.mark.parametrize("count, seed, message", [
    (16, SEED, "count = 16 must be at least 17"),
    (0, SEED, "count = 0 must be at least 17"),
    (48.0, SEED, "count = 48.0 must be a whole number"),
    (True, SEED, "count = True must be a whole number"),
    (COUNT, True, "seed = True must be a whole number"),
    (COUNT, None, "seed = None must be a whole number"),
    (COUNT, -1, "seed = -1 must be 0 or more"),
])
def test_bad_plan_fails(count, seed, message):
    print(f"expecting: {message}")
    with pytest.raises(PlanError, match=message):
        sampling_plan(BOX, count, seed)


def test_seventeen_points_hold_one_sobol_point():
    points = plan(17)
    assert [point.origin for point in points].count("sobol") == 1


# Map a unit point

def test_unit_point_scales_slews_in_log_and_shifts_linearly():
    point = unit_point(BOX, [0.5, 0.5, 0.5, 0.25], "sobol")
    print(f"middle of the box: {point.coordinates}")
    assert point.coordinates == (40.0, 30.0, 30.0, 10.0)
    assert point.data_ps == round(math.sqrt(DATA[0] * DATA[-1]), 2)


def test_unit_point_rounds():
    point = unit_point(BOX, [0.1, 0.2, 1 / 3, 2 / 3], "unseen")
    print(f"rounded point: {point.coordinates}")
    assert point.coordinates == (7.58, 10.24, 20.0, 26.667)


@pytest.mark.parametrize("unit, origin, message", [
    ([0.5, 0.5, 0.5], "sobol", "must be 4 numbers in \\[0, 1\\]"),
    ([0.5, 0.5, 0.5, 1.0000001], "sobol", "must be 4 numbers in \\[0, 1\\]"),
    ([0.5, -1e-9, 0.5, 0.5], "sobol", "must be 4 numbers in \\[0, 1\\]"),
    ([0.5, math.nan, 0.5, 0.5], "sobol", "must be 4 numbers in \\[0, 1\\]"),
    ("0.5", "sobol", "must be 4 numbers in \\[0, 1\\]"),
    ([0.5, 0.5, 0.5, 0.5], "grid", "origin 'grid' must be one of corner, sobol, unseen"),
])
def test_bad_unit_point_fails(unit, origin, message):
    print(f"expecting: {message}")
    with pytest.raises(PlanError, match=message):
        unit_point(BOX, unit, origin)


# Check the box

@pytest.mark.parametrize("arguments, message", [
    (((320.0, 5.0), (5.0, 180.0), 60.0, 40.0), "data_ps = \\(320.0, 5.0\\) must have its low end below its high end"),
    (((5.0, 5.0), (5.0, 180.0), 60.0, 40.0), "data_ps = \\(5.0, 5.0\\) must have its low end below"),
    (((5.0, 320.0), (0.0, 180.0), 60.0, 40.0), "clock_ps = \\(0.0, 180.0\\) must be two positive numbers"),
    (((5.0, 320.0), (5.0, math.nan), 60.0, 40.0), "clock_ps = \\(5.0, nan\\) must be two positive numbers"),
    (((True, 320.0), (5.0, 180.0), 60.0, 40.0), "data_ps = \\(True, 320.0\\) must be two positive numbers"),
    (((5.0, 80.0, 320.0), (5.0, 180.0), 60.0, 40.0), "data_ps = \\(5.0, 80.0, 320.0\\) must be two"),
    ((("5", "320"), (5.0, 180.0), 60.0, 40.0), "data_ps = \\('5', '320'\\) must be two positive numbers"),
    (((5.0, 320.0), (5.0, 180.0), 0.0, 40.0), "nmos_mv = 0.0 must be a positive number"),
    (((5.0, 320.0), (5.0, 180.0), 60.0, -40.0), "pmos_mv = -40.0 must be a positive number"),
    (((5.0, 320.0), (5.0, 180.0), math.nan, 40.0), "nmos_mv = nan must be a positive number"),
    (((5.0, 320.0), (5.0, 180.0), 60.0, math.inf), "pmos_mv = inf must be a positive number"),
    (((5.0, 320.0), (5.0, 180.0), True, 40.0), "nmos_mv = True must be a positive number"),
])
def test_bad_box_fails(arguments, message):
    print(f"expecting: {message}")
    with pytest.raises(PlanError, match=message):
        Box(*arguments)


def test_box_takes_lists_and_whole_numbers():
    box = Box([5, 320], [5, 180], 60, 40)
    print(f"box from lists: {box}")
    assert box == BOX
    assert isinstance(box.data_ps, tuple) and isinstance(box.nmos_mv, float)


# Draw the unseen points

def test_unseen_points_are_off_the_grid_and_inside_the_box():
    points = unseen(16)
    assert len({point.coordinates for point in points}) == 16
    for point in points:
        assert point.origin == "unseen"
        assert point.data_ps not in DATA and point.clock_ps not in CLOCK
        assert inside(point)


def test_unseen_stream_is_fixed():
    assert unseen(16) == unseen(16)
    assert [point.coordinates for point in unseen(2)] == [
        (188.7, 7.75, 40.321, 10.373), (26.73, 102.55, 17.474, 36.253)]


def test_unseen_points_skip_taken_points():
    # Skip the first 8 points of the stream by handing them in as taken
    first = unseen(8)
    assert unseen(8, taken=first) == unseen(16)[8:]
    assert unseen(8, taken=[point.coordinates for point in first]) == unseen(16)[8:]


def test_unseen_points_avoid_the_training_plan():
    training = {point.coordinates for point in plan()}
    points = unseen(64, seed=SEED, taken=plan())
    assert not training & {point.coordinates for point in points}


def test_unseen_points_on_the_grid_are_skipped():
    # Fill the box with even hundredths, so only odd hundredths are off the grid
    fine = tuple(round(5.0 + 0.02 * step, 2) for step in range(11))
    box = Box((fine[0], fine[-1]), (fine[0], fine[-1]), 60.0, 40.0)
    points = unseen_plan(box, 20, UNSEEN_SEED, fine, fine)
    print(f"slews on a fine grid: {[point.slews for point in points[:4]]}")
    for point in points:
        for value in point.slews:
            assert round(value * 100) % 2 == 1, f"{point} lies on the grid"


@pytest.mark.parametrize("count, index_1, index_2, taken, message", [
    (0, DATA, CLOCK, (), "count = 0 must be at least 1"),
    (2.0, DATA, CLOCK, (), "count = 2.0 must be a whole number"),
    (4, (4.99,) + DATA[1:], CLOCK, (), "index_1 runs from 4.99 to 320.0 ps, outside the box 5.0 to 320.0 ps"),
    (4, DATA, CLOCK[:-1] + (180.01,), (), "index_2 runs from 5.0 to 180.01 ps, outside the box 5.0 to 180.0 ps"),
    (4, (5.0,), CLOCK, (), "index_1 needs at least 2 points"),
    (4, DATA, (30.0, 12.5), (), "index_2 is not strictly increasing at 30.0, 12.5"),
    (4, DATA, (5.0, math.nan), (), "index_2 holds nan"),
    (4, DATA, CLOCK, None, "taken = None must be a list of points"),
    (4, DATA, CLOCK, [(5.0, 5.0, 0.0)], "taken holds \\(5.0, 5.0, 0.0\\), which is not a point of 4 numbers"),
    (4, DATA, CLOCK, [(5.0, 5.0, 0.0, None)], "taken holds \\(5.0, 5.0, 0.0, None\\)"),
])
def test_bad_unseen_plan_fails(count, index_1, index_2, taken, message):
    print(f"expecting: {message}")
    with pytest.raises(PlanError, match=message):
        unseen_plan(BOX, count, UNSEEN_SEED, index_1, index_2, taken)


def test_unseen_seed_must_be_whole_and_not_negative():
    print("expecting two bad seeds to fail")
    with pytest.raises(PlanError, match="seed = -1 must be 0 or more"):
        unseen_plan(BOX, 4, -1, DATA, CLOCK)
    with pytest.raises(PlanError, match="seed = False must be a whole number"):
        unseen_plan(BOX, 4, False, DATA, CLOCK)
