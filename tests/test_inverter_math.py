# Inverter check arithmetic tests

import math

import numpy as np
import pytest

from pinmargin.inverter import (
    InverterError,
    InverterResult,
    gain_curve,
    peak_by_parabola,
    predicted_shift,
    samples,
    sqrt_current_slope,
)

STEP_V = 5e-4
SWEEP_V = np.arange(0, 41) * STEP_V


def parabola(x, vertex, height=30.0, curvature=4e5):
    return height - curvature * (x - vertex) ** 2


# Parabolic peak

@pytest.mark.parametrize("vertex", [
    0.01013, 0.00987, STEP_V * 0.52, SWEEP_V[-2] + STEP_V * 0.48,
], ids=["right of sample", "left of sample", "second sample", "last but one sample"])
def test_vertex_off_grid(vertex):
    assert peak_by_parabola(SWEEP_V, parabola(SWEEP_V, vertex)) == pytest.approx(vertex, abs=1e-12)


def test_largest_on_first_sample_refused():
    gain = parabola(SWEEP_V, STEP_V * 0.48)

    with pytest.raises(InverterError, match="largest gain lies on the first sample"):
        peak_by_parabola(SWEEP_V, gain)


def test_largest_on_last_sample_refused():
    gain = parabola(SWEEP_V, SWEEP_V[-2] + STEP_V * 0.52)

    with pytest.raises(InverterError, match="largest gain lies on the last sample"):
        peak_by_parabola(SWEEP_V, gain)


@pytest.mark.parametrize("gain", [
    [0.0, 1.0, 5.0, 3.0, 4.0, 0.0],
    [0.0, 4.0, 3.0, 5.0, 1.0, 0.0],
    [4.0, 0.0, 5.0, 3.0, 1.0, 0.0],
])
def test_top_three_not_neighbours_refused(gain):
    x = np.arange(6) * STEP_V

    with pytest.raises(InverterError, match="are not neighbours"):
        peak_by_parabola(x, np.array(gain))


def test_flat_top_refused():
    x = np.arange(7) * STEP_V

    with pytest.raises(InverterError):
        peak_by_parabola(x, np.array([0.0, 1.0, 3.0, 3.0, 3.0, 1.0, 0.0]))


def test_missing_gain_refused():
    gain = parabola(SWEEP_V, 0.01013)
    gain[20] = math.nan

    with pytest.raises(InverterError):
        peak_by_parabola(SWEEP_V, gain)


# Gain curve

def test_gain_of_straight_transfer():
    vin, gain = gain_curve(SWEEP_V, 0.7 - 2.0 * SWEEP_V)

    assert vin == pytest.approx(SWEEP_V[1:-1])
    assert gain == pytest.approx(np.full(SWEEP_V.size - 2, 2.0))


def test_gain_peak_of_smooth_transfer():
    vout = 0.35 - 0.35 * np.tanh(40 * (SWEEP_V - 0.0101))
    vin, gain = gain_curve(SWEEP_V, vout)

    assert peak_by_parabola(vin, gain) == pytest.approx(0.0101, abs=2e-5)


@pytest.mark.parametrize("relative", [5e-4, -5e-4])
def test_step_within_tolerance(relative):
    vin = SWEEP_V.copy()
    vin[10:] += STEP_V * relative

    gain_curve(vin, 0.7 - vin)


@pytest.mark.parametrize("relative", [2e-3, -2e-3, 0.5])
def test_uneven_sweep_refused(relative):
    vin = SWEEP_V.copy()
    vin[10:] += STEP_V * relative

    with pytest.raises(InverterError, match="not evenly stepped"):
        gain_curve(vin, 0.7 - vin)


@pytest.mark.parametrize("vin", [SWEEP_V[::-1], np.zeros(5), np.array([0.0, 5e-4, math.nan, 1.5e-3])])
def test_sweep_not_increasing_refused(vin):
    with pytest.raises(InverterError, match="not evenly stepped"):
        gain_curve(vin, 0.7 - vin)


@pytest.mark.parametrize("vin, vout", [
    (SWEEP_V[:2], SWEEP_V[:2]),
    (SWEEP_V, SWEEP_V[:-1]),
])
def test_short_or_unequal_transfer_refused(vin, vout):
    with pytest.raises(InverterError, match="at least three matching samples"):
        gain_curve(vin, vout)


def test_three_samples_accepted():
    vin, gain = gain_curve(SWEEP_V[:3], 0.7 - SWEEP_V[:3])

    assert gain == pytest.approx([1.0])


# Predicted shift

def test_predicted_shift_equal_betas():
    assert predicted_shift(50, 1.0) == 25


@pytest.mark.parametrize("ratio", [0.25, 0.64, 2.25, 4.0])
def test_predicted_shift_scaling(ratio):
    assert predicted_shift(50, ratio) == pytest.approx(50 / (1 + math.sqrt(ratio)), rel=1e-12)


def test_predicted_shift_order():
    assert predicted_shift(50, 0.5) > predicted_shift(50, 1.0) > predicted_shift(50, 2.0)


@pytest.mark.parametrize("ratio", [0.0, -1.0])
def test_bad_beta_ratio_refused(ratio):
    with pytest.raises(InverterError, match="must be positive"):
        predicted_shift(50, ratio)


def test_tiny_beta_ratio_accepted():
    assert predicted_shift(50, 1e-12) == pytest.approx(50, rel=1e-5)


def test_missing_beta_ratio_refused():
    with pytest.raises(InverterError):
        predicted_shift(50, math.nan)


# Beta from the square-root current

def test_sqrt_current_slope():
    vgs = np.array([0.30, 0.31, 0.32, 0.33])
    current = (2e-3 * (vgs - 0.2)) ** 2

    assert sqrt_current_slope(vgs, current) == pytest.approx(2e-3, rel=1e-9)
    assert sqrt_current_slope(vgs[::-1], current) == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("current", [[1e-6, 0.0, 3e-6], [1e-6, -1e-9, 3e-6]])
def test_non_positive_current_refused(current):
    with pytest.raises(InverterError, match="not positive"):
        sqrt_current_slope(np.array([0.3, 0.31, 0.32]), np.array(current))


def test_missing_current_refused():
    with pytest.raises(InverterError):
        sqrt_current_slope(np.array([0.3, 0.31, 0.32]), np.array([1e-6, math.nan, 3e-6]))


# Sweep samples and result

def test_samples_in_order():
    result = {"count": 3.0, "vin_0": 0.0, "vin_1": 5e-4, "vin_2": 1e-3}

    assert samples(result, "vin").tolist() == [0.0, 5e-4, 1e-3]


def test_missing_sample_refused():
    with pytest.raises(InverterError, match="sweep sample 'vin_2' missing"):
        samples({"count": 3.0, "vin_0": 0.0, "vin_1": 5e-4}, "vin")


def test_result_figures():
    result = InverterResult(switch_fresh_v=0.3412, switch_aged_v=0.3162, beta_ratio=1.0, dvtp_mv=50)

    assert result.shift_mv == pytest.approx(25.0, rel=1e-9)
    assert result.predicted_mv == 25
    assert result.error_pct == pytest.approx(0.0, abs=1e-9)
    assert result.figures()["shift_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_result_error_sign_free():
    low = InverterResult(0.3412, 0.3172, 1.0, 50)
    high = InverterResult(0.3412, 0.3152, 1.0, 50)

    assert low.error_pct == pytest.approx(4.0, rel=1e-6)
    assert high.error_pct == pytest.approx(4.0, rel=1e-6)
