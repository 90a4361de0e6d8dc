# Ring extraction and fit tests

import math

import numpy as np
import pytest

from pinmargin.ring.extract import (
    FitError,
    Series,
    SeriesError,
    degradation_rate,
    fit_power_law,
    least_error,
    link_fit,
    link_nonlinearity,
    single_ring_shift_mv,
    threshold_shift_mv,
)

TIMES_S = np.concatenate([[0.0], np.logspace(1, 5, 15)])
F_SENSITIVE_HZ = [4.0e9, 3.99e9, 3.98e9, 3.96e9]
F_INSENSITIVE_HZ = [4.1e9, 4.095e9, 4.09e9, 4.0795e9]
LINK_PER_MV = 2e-4


def short_series(**changes) -> Series:
    values = {"times_s": [0.0, 10.0, 100.0, 1000.0], "f_sensitive_hz": F_SENSITIVE_HZ,
              "f_insensitive_hz": F_INSENSITIVE_HZ}
    values.update(changes)
    return Series(**values)


# Series checks

def test_series_of_four_points():
    series = short_series()

    assert series.times_s.dtype == float
    assert series.f_sensitive_hz.shape == (4,)


def test_series_of_three_points_refused():
    with pytest.raises(SeriesError, match="at least 4 time points, not 3"):
        Series([0.0, 10.0, 100.0], F_SENSITIVE_HZ[:3], F_INSENSITIVE_HZ[:3])


@pytest.mark.parametrize("name", ["f_sensitive_hz", "f_insensitive_hz"])
def test_missing_frequency_refused(name):
    values = [4.0e9, 3.99e9, math.nan, 3.96e9]

    with pytest.raises(SeriesError, match=f"{name} is missing or not positive at t = 100 s"):
        short_series(**{name: values})


@pytest.mark.parametrize("frequency", [0.0, -1e9])
def test_non_positive_frequency_refused(frequency):
    with pytest.raises(SeriesError, match="f_sensitive_hz is missing or not positive at t = 1000 s"):
        short_series(f_sensitive_hz=[4.0e9, 3.99e9, 3.98e9, frequency])


def test_missing_time_refused():
    with pytest.raises(SeriesError, match="a stress time is missing"):
        short_series(times_s=[0.0, 10.0, math.nan, 1000.0])


@pytest.mark.parametrize("first", [1.0, 1e-12, -1.0])
def test_series_without_fresh_point_refused(first):
    with pytest.raises(SeriesError, match="must start at t = 0"):
        short_series(times_s=[first, 10.0, 100.0, 1000.0])


@pytest.mark.parametrize("times, index", [
    ([0.0, 10.0, 10.0, 1000.0], 2),
    ([0.0, 100.0, 10.0, 1000.0], 2),
    ([0.0, 10.0, 100.0, 99.999], 3),
])
def test_times_not_increasing_refused(times, index):
    with pytest.raises(SeriesError, match=f"does not increase at point {index}"):
        short_series(times_s=times)


@pytest.mark.parametrize("name, length", [
    ("f_sensitive_hz", 3), ("f_insensitive_hz", 3), ("f_sensitive_hz", 5), ("f_insensitive_hz", 5),
])
def test_unequal_lengths_refused(name, length):
    values = np.linspace(4.0e9, 3.9e9, length)

    with pytest.raises(SeriesError, match=f"{name} has {length} points for 4 times"):
        short_series(**{name: values})


# Rates and threshold shift

def test_degradation_rate():
    assert degradation_rate(F_SENSITIVE_HZ) == pytest.approx([0.0, 0.0025, 0.005, 0.01], rel=1e-12)


def test_threshold_shift_hand_value():
    # D_sensitive = 0.01 and D_insensitive = 0.005 at t = 1000 s, with S = 2e-4 per mV
    shift = threshold_shift_mv(short_series(), LINK_PER_MV)

    assert shift[0] == 0.0
    assert shift[3] == pytest.approx(25.0, rel=1e-9)


def test_single_ring_shift_hand_value():
    shift = single_ring_shift_mv(short_series(), LINK_PER_MV)

    assert shift[3] == pytest.approx(50.0, rel=1e-9)


def test_swapped_rings_change_sign():
    series = short_series(f_sensitive_hz=F_INSENSITIVE_HZ, f_insensitive_hz=F_SENSITIVE_HZ)

    assert threshold_shift_mv(series, LINK_PER_MV)[3] == pytest.approx(-25.0, rel=1e-9)


@pytest.mark.parametrize("link", [0.0, -2e-4, math.nan])
def test_bad_link_refused(link):
    with pytest.raises(SeriesError, match="must be positive"):
        threshold_shift_mv(short_series(), link)
    with pytest.raises(SeriesError, match="must be positive"):
        single_ring_shift_mv(short_series(), link)


def test_tiny_link_accepted():
    assert threshold_shift_mv(short_series(), 1e-12)[3] == pytest.approx(0.005 / 1e-12, rel=1e-9)


# Power-law fit

@pytest.mark.parametrize("amplitude, n, offset", [(2.0, 0.2, 0.5), (0.8, 1 / 6, -0.3), (5.0, 0.25, 0.0)])
def test_fit_recovers_exact_law(amplitude, n, offset):
    fit = fit_power_law(TIMES_S, amplitude * TIMES_S**n + offset)

    assert fit.amplitude == pytest.approx(amplitude, rel=1e-6)
    assert fit.n == pytest.approx(n, rel=1e-6)
    assert fit.offset == pytest.approx(offset, abs=1e-6)
    assert fit(1e4) == pytest.approx(amplitude * 1e4**n + offset, rel=1e-9)


def test_fit_with_fixed_n():
    fit = fit_power_law(TIMES_S, 2.0 * TIMES_S**0.2 + 0.5, fixed_n=0.2)

    assert fit.n == 0.2
    assert fit.n_error == 0.0
    assert fit.amplitude == pytest.approx(2.0, rel=1e-6)
    assert fit.offset == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("n", [0.002, 0.998])
def test_fit_n_just_inside_bounds(n):
    assert fit_power_law(TIMES_S, 3.0 * TIMES_S**n + 1.0).n == pytest.approx(n, rel=1e-4)


@pytest.mark.parametrize("shift", [
    1e-3 * TIMES_S,
    0.3 * TIMES_S**0.9995 + 1.0,
    np.where(TIMES_S > 0, 5.0, 0.0),
    3.0 * TIMES_S**0.0005 + 1.0,
], ids=["linear", "n 0.9995", "step", "n 0.0005"])
def test_fit_on_n_bound_refused(shift):
    with pytest.raises(FitError, match=r"fitted n = .* lies on a bound of \(0, 1\)"):
        fit_power_law(TIMES_S, shift)


def test_decreasing_shift_refused():
    with pytest.raises(FitError, match="amplitude .* lies on its bound of 0"):
        fit_power_law(TIMES_S, -2.0 * TIMES_S**0.2)


def test_fit_missing_shift_refused():
    shift = 2.0 * TIMES_S**0.2
    shift[7] = math.nan

    with pytest.raises(FitError, match="missing value"):
        fit_power_law(TIMES_S, shift)


@pytest.mark.parametrize("times, shift", [
    (TIMES_S[:3], TIMES_S[:3] ** 0.2),
    (TIMES_S, TIMES_S[:-1] ** 0.2),
])
def test_fit_short_or_unequal_refused(times, shift):
    with pytest.raises(FitError, match="matching arrays of at least 4 points"):
        fit_power_law(times, shift)


def test_fit_missing_time_refused():
    times = TIMES_S.copy()
    times[7] = math.nan

    with pytest.raises(FitError):
        fit_power_law(times, 2.0 * TIMES_S**0.2)


# Least error

@pytest.mark.parametrize("errors", [
    {"n0p167": 0.031, "n0p200": -0.004, "n0p250": 0.012},
    {"n0p250": 0.012, "n0p200": -0.004, "n0p167": 0.031},
])
def test_least_error_in_either_order(errors):
    assert least_error(errors) == ("n0p200", 0.004)


@pytest.mark.parametrize("errors", [{"a": 0.02, "b": 0.01}, {"b": 0.01, "a": 0.02}])
def test_least_error_two_values(errors):
    assert least_error(errors) == ("b", 0.01)


def test_least_error_of_nothing_refused():
    with pytest.raises(ValueError, match="no errors"):
        least_error({})


@pytest.mark.parametrize("errors", [{"a": math.nan, "b": 0.01}, {"b": 0.01, "a": math.nan}])
def test_least_error_missing_value_refused(errors):
    with pytest.raises(ValueError):
        least_error(errors)


# First-order link

def test_link_fit_hand_value():
    # Slope through the origin is sum(x y) / sum(x x) = 0.427 / 2100
    slope = link_fit([0, 10, 20, 40], [0.0, 0.0021, 0.0039, 0.0082])

    assert slope == pytest.approx(2.0333333e-4, rel=1e-6)


def test_link_fit_single_shift():
    assert link_fit([0, 10], [0.0, 0.002]) == pytest.approx(2e-4, rel=1e-12)


@pytest.mark.parametrize("shifts, rates", [
    ([0, 0, 0], [0.0, 0.001, 0.002]),
    ([0, 10, 20], [0.0, 0.001]),
])
def test_link_fit_bad_sweep_refused(shifts, rates):
    with pytest.raises(SeriesError, match="at least one non-zero shift"):
        link_fit(shifts, rates)


def test_link_fit_missing_rate_refused():
    with pytest.raises(SeriesError):
        link_fit([0, 10, 20, 40], [0.0, 0.002, math.nan, 0.008])


@pytest.mark.parametrize("rates, worst", [
    ([0.0, 0.0011, 0.0019], 0.1),
    ([0.0, 0.00105, 0.0024], 0.2),
])
def test_link_nonlinearity_picks_worst(rates, worst):
    assert link_nonlinearity([0, 10, 20], rates, 1e-4) == pytest.approx(worst, rel=1e-9)
