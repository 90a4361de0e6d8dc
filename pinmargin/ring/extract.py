# Degradation rates, threshold shift and the power-law fit

import math
from dataclasses import dataclass

import lmfit
import numpy as np


class SeriesError(ValueError):
    pass


class FitError(RuntimeError):
    pass


@dataclass
class Series:
    """Frequencies of a sensitive and an insensitive ring over stress time."""

    times_s: np.ndarray
    f_sensitive_hz: np.ndarray
    f_insensitive_hz: np.ndarray

    def __post_init__(self):
        self.times_s = np.asarray(self.times_s, dtype=float)
        self.f_sensitive_hz = np.asarray(self.f_sensitive_hz, dtype=float)
        self.f_insensitive_hz = np.asarray(self.f_insensitive_hz, dtype=float)
        validate(self)


def validate(series: Series) -> None:
    times = series.times_s
    if times.ndim != 1 or len(times) < 4:
        raise SeriesError(f"a series needs at least 4 time points, not {times.size}")
    for name in ("f_sensitive_hz", "f_insensitive_hz"):
        values = getattr(series, name)
        if values.shape != times.shape:
            raise SeriesError(f"{name} has {values.size} points for {times.size} times")
        bad = np.flatnonzero(~np.isfinite(values) | (values <= 0))
        if bad.size:
            raise SeriesError(f"{name} is missing or not positive at t = {times[bad[0]]:g} s")
    if not np.all(np.isfinite(times)):
        raise SeriesError("a stress time is missing")
    if times[0] != 0:
        raise SeriesError("a series must start at t = 0, the fresh reference")
    steps = np.diff(times)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise SeriesError(f"stress time does not increase at point {index} (t = {times[index]:g} s)")


def degradation_rate(frequencies_hz: np.ndarray) -> np.ndarray:
    """D_rate = (f0 - f(t)) / f0, with f0 the first (fresh) point."""
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    return (frequencies_hz[0] - frequencies_hz) / frequencies_hz[0]


def threshold_shift_mv(series: Series, link_per_mv: float) -> np.ndarray:
    """(D_sensitive - D_insensitive) / S, with S as D_rate per mV."""
    if not link_per_mv > 0:
        raise SeriesError(f"first-order link S = {link_per_mv} must be positive")
    return (degradation_rate(series.f_sensitive_hz) - degradation_rate(series.f_insensitive_hz)) / link_per_mv


def single_ring_shift_mv(series: Series, link_per_mv: float) -> np.ndarray:
    if not link_per_mv > 0:
        raise SeriesError(f"first-order link S = {link_per_mv} must be positive")
    return degradation_rate(series.f_sensitive_hz) / link_per_mv


@dataclass
class PowerLaw:
    amplitude: float
    n: float
    offset: float
    amplitude_error: float
    n_error: float
    offset_error: float

    def __call__(self, times_s):
        return self.amplitude * np.asarray(times_s, dtype=float) ** self.n + self.offset


N_BOUND_MARGIN = 1e-3


def _model(t, amplitude, n, offset):
    return amplitude * t**n + offset


def fit_power_law(times_s, shift_mv, fixed_n: float | None = None) -> PowerLaw:
    """Fit A * t^n + B with A > 0 and 0 < n < 1; a fit that ends on a bound of n or A fails."""
    times = np.asarray(times_s, dtype=float)
    shift = np.asarray(shift_mv, dtype=float)
    if times.shape != shift.shape or times.size < 4:
        raise FitError(f"fit needs matching arrays of at least 4 points, not {times.size} and {shift.size}")
    if not np.all(np.isfinite(shift)):
        raise FitError("threshold shift has a missing value")
    if not np.all(np.isfinite(times)):
        raise FitError("stress time has a missing value")

    n_start = 0.2 if fixed_n is None else fixed_n
    span = shift[-1] - shift[0]
    amplitude_start = max(abs(span), 1e-6) / max(times[-1], 1.0) ** n_start
    params = lmfit.Parameters()
    params.add("amplitude", value=amplitude_start, min=0.0)
    params.add("n", value=n_start, min=0.0, max=1.0, vary=fixed_n is None)
    params.add("offset", value=float(shift[0]))
    result = lmfit.Model(_model).fit(shift, params, t=times)
    if not result.success:
        raise FitError(f"power-law fit did not converge: {result.message}")

    amplitude = result.params["amplitude"].value
    n = result.params["n"].value
    if fixed_n is None and (n < N_BOUND_MARGIN or n > 1 - N_BOUND_MARGIN):
        raise FitError(f"fitted n = {n:.4g} lies on a bound of (0, 1)")
    if amplitude <= 1e-9 * max(abs(shift).max(), 1e-12):
        raise FitError(f"fitted amplitude {amplitude:.3g} lies on its bound of 0")

    def error(name):
        value = result.params[name].stderr
        return float(value) if value is not None and math.isfinite(value) else float("nan")

    return PowerLaw(float(amplitude), float(n), float(result.params["offset"].value),
                    error("amplitude"), error("n") if fixed_n is None else 0.0, error("offset"))


def link_fit(shifts_mv, rates) -> float:
    """Least-squares slope through the origin of D_rate against shift, per mV."""
    shifts = np.asarray(shifts_mv, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if shifts.shape != rates.shape or np.count_nonzero(shifts) < 1:
        raise SeriesError("link sweep needs at least one non-zero shift with a rate")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(rates))):
        raise SeriesError("link sweep has a missing shift or rate")
    return float(np.dot(shifts, rates) / np.dot(shifts, shifts))


def link_nonlinearity(shifts_mv, rates, slope: float) -> float:
    """Largest relative departure of D_rate from the straight line, over the non-zero shifts."""
    shifts = np.asarray(shifts_mv, dtype=float)
    rates = np.asarray(rates, dtype=float)
    mask = shifts != 0
    return float(np.max(np.abs(rates[mask] - slope * shifts[mask]) / np.abs(slope * shifts[mask])))


def _check_errors(errors: dict[str, float]) -> None:
    if not errors:
        raise ValueError("no errors to pick from")
    missing = [name for name, value in errors.items() if value is None or not math.isfinite(value)]
    if missing:
        raise ValueError(f"error of {', '.join(missing)} is missing")


def least_error(errors: dict[str, float]) -> tuple[str, float]:
    """Return the name and value of the smallest absolute error."""
    _check_errors(errors)
    name = min(errors, key=lambda key: abs(errors[key]))
    return name, abs(errors[name])


def largest_error(errors: dict[str, float]) -> tuple[str, float]:
    """Return the name and value of the largest absolute error."""
    _check_errors(errors)
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, abs(errors[name])
