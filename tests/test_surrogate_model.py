# Gaussian-process surrogate

import math
import re

import numpy as np
import pytest
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel

from pinmargin.liberty.model import ConstraintTable
from pinmargin.surrogate.model import (
    BOUND_MARGIN, Surrogate, SurrogateError, check_bounds, features, fit_errors, fit_surrogate,
)
from pinmargin.surrogate.plan import CORNERS, Box, PlanPoint, sampling_plan, unseen_plan

DATA = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
CLOCK = (5.0, 12.5, 30.0, 75.0, 180.0)
BOX = Box((DATA[0], DATA[-1]), (CLOCK[0], CLOCK[-1]), 60.0, 40.0)
COUNT = 48
PLAN_SEED = 20
UNSEEN_SEED = 21
NOISE_SEED = 22
NOISE_PS = 0.05
RANDOM_STATE = 0
RESTARTS = 1

# The fit reaches 0.089 ps at the unseen points
UNSEEN_LIMIT_PS = 0.15


def setup_ps(point) -> float:
    # Bend the response a little along every input, because one linear in all four drives the signal variance to 1e3
    return (20.0 + 8.0 * math.tanh(0.3 * (math.log(point.data_ps) - 3.5))
            - 4.0 * math.tanh(0.3 * (math.log(point.clock_ps) - 3.0))
            + 3.0 * math.tanh(0.3 * (point.nmos_mv / 30.0 - 1.0))
            + 2.0 * math.tanh(0.3 * (point.pmos_mv / 20.0 - 1.0)))


@pytest.fixture(scope="module")
def plan():
    return sampling_plan(BOX, COUNT, PLAN_SEED)


@pytest.fixture(scope="module")
def values(plan):
    noise = np.random.default_rng(NOISE_SEED).normal(0.0, NOISE_PS, len(plan))
    return [setup_ps(point) + float(step) for point, step in zip(plan, noise)]


@pytest.fixture(scope="module")
def unseen(plan):
    return unseen_plan(BOX, 16, UNSEEN_SEED, DATA, CLOCK, plan)


def fit(plan, values, random_state: int = RANDOM_STATE, restarts: int = RESTARTS, **bounds) -> Surrogate:
    surrogate = fit_surrogate(plan, values, BOX, COUNT, random_state, restarts, NOISE_PS, **bounds)
    print(f"fitted {surrogate.count} points: {surrogate.kernel_text}")
    return surrogate


@pytest.fixture(scope="module")
def surrogate(plan, values):
    return fit(plan, values)


# Fit and predict

def test_fit_predicts_unseen_points(surrogate, unseen):
    errors = fit_errors(surrogate, unseen, [setup_ps(point) for point in unseen])
    print(f"largest error at {len(unseen)} unseen points: {max(map(abs, errors)):.4f} ps")
    assert len(errors) == 16
    assert max(map(abs, errors)) < UNSEEN_LIMIT_PS


def test_fit_is_deterministic(surrogate, plan, values, unseen):
    again = fit(plan, values)
    rows = [point.coordinates for point in unseen]
    assert again.kernel_text == surrogate.kernel_text
    assert np.array_equal(again.predict(rows), surrogate.predict(rows))


def test_hyperparameters_are_reported(surrogate):
    print(f"length scales {surrogate.length_scales}, noise level {surrogate.noise_level:.3g}")
    assert surrogate.count == COUNT
    assert list(surrogate.length_scales) == ["data slew", "clock slew", "NMOS shift", "PMOS shift"]
    assert all(isinstance(scale, float) and scale > 0 for scale in surrogate.length_scales.values())
    assert 0 < surrogate.noise_level < 0.1
    assert "Matern" in surrogate.kernel_text and "WhiteKernel" in surrogate.kernel_text


def test_fit_errors_are_prediction_minus_value(surrogate, unseen):
    predicted = surrogate.predict([point.coordinates for point in unseen]).tolist()
    low = fit_errors(surrogate, unseen, [value - 0.25 for value in predicted])
    high = fit_errors(surrogate, unseen, [value + 0.25 for value in predicted])
    print(f"errors against values 0.25 ps low: {low[0]:.3f}, high: {high[0]:.3f}")
    assert low == pytest.approx([0.25] * len(unseen), abs=1e-9)
    assert high == pytest.approx([-0.25] * len(unseen), abs=1e-9)


def test_fit_errors_need_matching_finite_values(surrogate, unseen):
    print("expecting bad values to fail")
    with pytest.raises(SurrogateError, match="16 points but 15 values"):
        fit_errors(surrogate, unseen, [0.0] * 15)
    with pytest.raises(SurrogateError, match="value nan at point \\(188.7, 7.75, 40.321, 10.373\\)"):
        fit_errors(surrogate, unseen[:1], [math.nan])
    with pytest.raises(SurrogateError, match="no points to compare"):
        fit_errors(surrogate, [], [])


# Fill a table

def test_table_matches_predict_at_the_grid(surrogate):
    table = surrogate.table(DATA, CLOCK, 30.0, 20.0)
    grid = [(data_ps, clock_ps, 30.0, 20.0) for data_ps in DATA for clock_ps in CLOCK]
    print(f"table at 30 mV, 20 mV: first row {table.values[0]}")
    assert isinstance(table, ConstraintTable)
    assert table.index_1 == DATA and table.index_2 == CLOCK
    assert len(table.values) == len(DATA) and all(len(row) == len(CLOCK) for row in table.values)
    assert all(type(value) is float for row in table.values for value in row)
    assert [value for row in table.values for value in row] == surrogate.predict(grid).tolist()
    assert table.values[2][3] == pytest.approx(surrogate.predict([(20.0, 75.0, 30.0, 20.0)])[0], abs=1e-9)


def test_table_follows_the_response(surrogate):
    # Check the setup rises along the data slew and falls along the clock slew, as the made-up response does
    values = surrogate.table(DATA, CLOCK, 0.0, 0.0).values
    print(f"corner values: {values[0][0]:.2f}, {values[-1][0]:.2f}, {values[0][-1]:.2f} ps")
    assert values[-1][0] > values[0][0] > values[0][-1]


@pytest.mark.parametrize("index_1, index_2, nmos_mv, pmos_mv, message", [
    (DATA, (5.0,), 0.0, 0.0, "index_2 needs at least 2 points"),
    ((10.0, 5.0), CLOCK, 0.0, 0.0, "index_1 is not strictly increasing at 10.0, 5.0"),
    (DATA, CLOCK, None, 0.0, "nmos_mv = None is not a finite number"),
    (DATA, CLOCK, 0.0, math.nan, "pmos_mv = nan is not a finite number"),
    (DATA, CLOCK, 60.01, 0.0, "point \\(5.0, 5.0, 60.01, 0.0\\) lies outside the box"),
    ((4.0, 5.0), CLOCK, 0.0, 0.0, "point \\(4.0, 5.0, 0.0, 0.0\\) lies outside the box"),
])
def test_bad_table_fails(surrogate, index_1, index_2, nmos_mv, pmos_mv, message):
    print(f"expecting: {message}")
    with pytest.raises(SurrogateError, match=message):
        surrogate.table(index_1, index_2, nmos_mv, pmos_mv)


# Scale the inputs

def test_features_scale_the_box_to_the_unit_cube():
    scaled = features(BOX, [(5.0, 5.0, 0.0, 0.0), (320.0, 180.0, 60.0, 40.0), (40.0, 30.0, 30.0, 10.0)])
    print(f"scaled corners and middle: {scaled.tolist()}")
    assert scaled[0].tolist() == [0.0, 0.0, 0.0, 0.0]
    assert scaled[1].tolist() == [1.0, 1.0, 1.0, 1.0]
    assert scaled[2] == pytest.approx([0.5, 0.5, 0.5, 0.25])


def test_features_allow_rounding_at_the_box_ends():
    scaled = features(BOX, [(320.0 * (1 + 5e-10), 5.0 * (1 - 5e-10), -1e-9, 40.0 * (1 + 5e-10))])
    print(f"just over the box ends: {scaled.tolist()}")
    assert scaled[0] == pytest.approx([1.0, 0.0, 0.0, 1.0], abs=1e-8)


@pytest.mark.parametrize("coordinates, message", [
    ([(4.99, 30.0, 10.0, 10.0)], "point \\(4.99, 30.0, 10.0, 10.0\\) lies outside the box"),
    ([(40.0, 180.01, 10.0, 10.0)], "point \\(40.0, 180.01, 10.0, 10.0\\) lies outside the box"),
    ([(40.0, 30.0, -0.001, 10.0)], "point \\(40.0, 30.0, -0.001, 10.0\\) lies outside the box"),
    ([(40.0, 30.0, 10.0, 40.001)], "point \\(40.0, 30.0, 10.0, 40.001\\) lies outside the box"),
    ([(320.0 * (1 + 2e-9), 30.0, 10.0, 10.0)], "lies outside the box"),
    ([(40.0, 30.0, math.nan, 10.0)], "point \\(40.0, 30.0, nan, 10.0\\) is not 4 finite numbers"),
    ([(40.0, 30.0, None, 10.0)], "point \\(40.0, 30.0, nan, 10.0\\) is not 4 finite numbers"),
    ([(40.0, math.inf, 10.0, 10.0)], "point \\(40.0, inf, 10.0, 10.0\\) is not 4 finite numbers"),
    ([(40.0, 30.0, 10.0)], "coordinates of shape \\(1, 3\\) are not rows of 4 numbers"),
    ((40.0, 30.0, 10.0, 10.0), "coordinates of shape \\(4,\\) are not rows of 4 numbers"),
    ([], "coordinates of shape \\(0,\\) are not rows of 4 numbers"),
    ([("40 ps", 30.0, 10.0, 10.0)], "are not rows of 4 numbers"),
])
def test_predict_outside_the_box_or_garbled_fails(surrogate, coordinates, message):
    print(f"expecting: {message}")
    with pytest.raises(SurrogateError, match=message):
        surrogate.predict(coordinates)


# Reject bad training data

def test_fewer_points_than_planned_fail(plan, values):
    print("expecting 47 of 48 points to fail")
    with pytest.raises(SurrogateError, match="47 points, fewer than the plan's 48"):
        fit_surrogate(plan[:-1], values[:-1], BOX, COUNT, RANDOM_STATE, RESTARTS, NOISE_PS)


@pytest.mark.parametrize("bad", [math.nan, None, math.inf, "21.3", True])
def test_bad_value_fails_naming_the_point(plan, values, bad):
    broken = list(values)
    broken[CORNERS] = bad
    message = f"value {bad!r} at point {plan[CORNERS].coordinates} is not a finite number"
    print(f"expecting: {message}")
    with pytest.raises(SurrogateError, match=re.escape(message)):
        fit_surrogate(plan, broken, BOX, COUNT, RANDOM_STATE, RESTARTS, NOISE_PS)


@pytest.mark.parametrize("points, values_ps, random_state, restarts, message", [
    ("plan", "values", True, RESTARTS, "random_state = True must be a whole number"),
    ("plan", "values", -1, RESTARTS, "random_state = -1 must be 0 or more"),
    ("plan", "values", RANDOM_STATE, 1.0, "restarts = 1.0 must be a whole number"),
    ("plan", "values", RANDOM_STATE, -1, "restarts = -1 must be 0 or more"),
    ("plan", "short", RANDOM_STATE, RESTARTS, "48 points but 47 values"),
    ("plan", None, RANDOM_STATE, RESTARTS, "points and values_ps must be lists"),
    ("tuples", "values", RANDOM_STATE, RESTARTS, "has no coordinates"),
    ("outside", "values", RANDOM_STATE, RESTARTS, "point \\(330.0, 5.0, 0.0, 0.0\\) lies outside the box"),
])
def test_bad_fit_arguments_fail(plan, values, points, values_ps, random_state, restarts, message):
    named = {
        "plan": plan,
        "tuples": [point.coordinates for point in plan],
        "outside": [PlanPoint(330.0, 5.0, 0.0, 0.0, "corner")] + plan[1:],
        "values": values,
        "short": values[:-1],
        None: None,
    }
    print(f"expecting: {message}")
    with pytest.raises(SurrogateError, match=message):
        fit_surrogate(named[points], named[values_ps], BOX, COUNT, random_state, restarts, NOISE_PS)


# Check the hyperparameter bounds

@pytest.mark.parametrize("bounds, message", [
    ({"length_scale_bounds": (0.5, 0.6)}, "the length scale of the clock slew = 0.6 has hit its upper bound 0.6"),
    ({"constant_bounds": (1e-3, 1e-2)}, "the signal variance = 0.01 has hit its upper bound 0.01"),
])
def test_fit_at_a_bound_fails(plan, values, bounds, message):
    print(f"expecting: {message}")
    with pytest.raises(SurrogateError, match=message):
        fit(plan, values, restarts=0, **bounds)


def kernel(length_scales, noise_level: float = 1e-4):
    return (ConstantKernel(1.0, (1e-3, 1e3)) * Matern(length_scale=length_scales, length_scale_bounds=(0.5, 2.0))
            + WhiteKernel(noise_level, (1e-12, 1e-1)))


@pytest.mark.parametrize("step, hit", [(BOUND_MARGIN * 0.99, True), (BOUND_MARGIN * 1.01, False)])
def test_bound_margin_at_both_ends(step, hit):
    # Put the PMOS length scale just inside or just outside the margin of each bound
    for scale in (0.5 * math.exp(step), 2.0 * math.exp(-step)):
        model = kernel([1.0, 1.0, 1.0, scale])
        print(f"PMOS length scale {scale:.5f}: {'hit' if hit else 'clear'}")
        if hit:
            with pytest.raises(SurrogateError, match="the length scale of the PMOS shift = .* has hit its"):
                check_bounds(model)
        else:
            check_bounds(model)


def test_bound_check_names_the_first_hit():
    model = kernel([0.5, 1.0, 2.0, 1.0], noise_level=1e-12)
    print(f"kernel at three bounds: {model}")
    with pytest.raises(SurrogateError, match="the length scale of the data slew = 0.5 has hit its lower bound 0.5"):
        check_bounds(model)


# Hold the white noise at the bisection's spread

def test_noise_is_held_at_the_given_spread(surrogate, values):
    expected = NOISE_PS**2 / float(np.var(values))
    print(f"noise level {surrogate.noise_level:.4g}, expected {expected:.4g}")
    assert surrogate.noise_level == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("noise_ps", [0.0, -0.05, float("nan"), None])
def test_noise_must_be_positive(plan, values, noise_ps):
    print(f"noise_ps = {noise_ps!r}")
    with pytest.raises(SurrogateError, match="noise_ps"):
        fit_surrogate(plan, values, BOX, COUNT, RANDOM_STATE, RESTARTS, noise_ps)


def test_equal_values_leave_nothing_to_fit(plan):
    print("48 values of 12.5 ps")
    with pytest.raises(SurrogateError, match="leaves nothing to fit"):
        fit_surrogate(plan, [12.5] * len(plan), BOX, COUNT, RANDOM_STATE, RESTARTS, NOISE_PS)
