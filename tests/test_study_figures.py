# Ring study figure tests

import copy
import math

import numpy as np
import pytest

from pinmargin import config as config_module
from pinmargin.ring.extract import PowerLaw, Series
from pinmargin.ring.oscillator import Condition
from pinmargin.ring.study import RingStudy, SeriesResult, planted_laws, series_times, wobble
from pinmargin.stress import SECONDS_PER_YEAR

TIMES_S = np.concatenate([[0.0], np.logspace(1, 5, 16)])
LINK_FIGURES = {"link_pct_per_mv", "link_nonlinearity_pct", "enable_link_pct_per_mv", "fresh_freq_ghz"}


@pytest.fixture(scope="module")
def config() -> dict:
    return config_module.load()


def power_law(n: float) -> PowerLaw:
    return PowerLaw(amplitude=2.0, n=n, offset=0.1, amplitude_error=0.01, n_error=0.001, offset_error=0.02)


def result(n_planted: float, fit_error: float | None = 0.0, single_error: float | None = 0.0,
           recovery: float = 0.0) -> SeriesResult:
    """A series whose fitted n, single-ring n and last-point shift miss the planted values by the given errors."""
    fit = None if fit_error is None else power_law(n_planted + fit_error)
    single = None if single_error is None else power_law(n_planted + single_error)
    series = Series(TIMES_S, 4.0626e9 * (1 - 1e-4 * TIMES_S**0.2), 4.1384e9 * (1 - 1e-5 * TIMES_S**0.2))
    planted = 2.0 * TIMES_S**n_planted
    if fit is not None:
        planted[-1] = fit(TIMES_S[-1]) / (1 + recovery)
    return SeriesResult(n_planted, series, planted.copy(), planted, fit, single, [(0.0, 0.0)] * TIMES_S.size)


def study(series: list[SeriesResult], problems: list[str] | None = None) -> RingStudy:
    return RingStudy(
        kind="pbti", cell="NAND2xp33_ASAP7_75t_R", condition=Condition(1.0, 125), rail_pin="A", output_pin="B",
        overdrives={"sensitive": {}, "insensitive": {}}, stressed=["M0"], enable_device="M1",
        link_shifts_mv=[0.0, 10.0, 20.0, 40.0], link_frequencies_hz=[4.0626e9, 4.0301e9, 3.9978e9, 3.9342e9],
        link_per_mv=8e-4, link_nonlinearity=0.012, enable_frequencies_hz=[4.1384e9, 4.1380e9, 4.1376e9, 4.1368e9],
        enable_link_per_mv=1e-5, series=series, problems=list(problems or []),
    )


# Least and largest errors

@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_single_ring_least_error(reverse):
    series = [result(1 / 6, single_error=0.031), result(0.2, single_error=-0.004), result(0.25, single_error=0.012)]
    figures = study(series[::-1] if reverse else series).figures()

    assert figures["single_ring_n_error_min"] == pytest.approx(0.004, abs=1e-12)
    assert figures["single_ring_n_error_n0p167"] == pytest.approx(0.031, abs=1e-12)


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_single_ring_least_error_at_either_end(reverse):
    series = [result(1 / 6, single_error=-0.002), result(0.2, single_error=0.02), result(0.25, single_error=0.05)]
    figures = study(series[::-1] if reverse else series).figures()

    assert figures["single_ring_n_error_min"] == pytest.approx(0.002, abs=1e-12)


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_shift_recovery_largest_error(reverse):
    series = [result(1 / 6, recovery=0.02), result(0.2, recovery=-0.05), result(0.25, recovery=0.01)]
    figures = study(series[::-1] if reverse else series).figures()

    assert figures["shift_recovery_error_pct_max"] == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_shift_recovery_largest_positive_error(reverse):
    series = [result(1 / 6, recovery=-0.03), result(0.2, recovery=0.001), result(0.25, recovery=0.035)]
    figures = study(series[::-1] if reverse else series).figures()

    assert figures["shift_recovery_error_pct_max"] == pytest.approx(3.5, rel=1e-9)


def test_per_series_figures():
    figures = study([result(1 / 6, fit_error=0.003, single_error=-0.02),
                     result(0.25, fit_error=-0.001, single_error=0.04)]).figures()

    assert figures["n_error_n0p167"] == pytest.approx(0.003, abs=1e-12)
    assert figures["n_fit_n0p167"] == pytest.approx(1 / 6 + 0.003, abs=1e-12)
    assert figures["a_fit_n0p167"] == 2.0
    assert figures["n_error_n0p250"] == pytest.approx(0.001, abs=1e-12)
    assert figures["single_ring_n_error_n0p250"] == pytest.approx(0.04, abs=1e-12)


# Missing fits

def test_missing_fit_left_out():
    figures = study([result(1 / 6, fit_error=0.002), result(0.2, fit_error=None), result(0.25)]).figures()

    assert "n_error_n0p200" not in figures
    assert "n_fit_n0p200" not in figures
    assert "a_fit_n0p200" not in figures
    assert "shift_recovery_error_pct_max" not in figures
    assert figures["n_error_n0p167"] == pytest.approx(0.002, abs=1e-12)
    assert "n_error_n0p250" in figures
    assert "single_ring_n_error_min" in figures
    assert all(math.isfinite(value) for value in figures.values())


def test_missing_single_fit_left_out():
    figures = study([result(1 / 6, single_error=0.01), result(0.2, single_error=None), result(0.25)]).figures()

    assert "single_ring_n_error_n0p200" not in figures
    assert "single_ring_n_error_min" not in figures
    assert "single_ring_n_error_n0p167" in figures
    assert "shift_recovery_error_pct_max" in figures
    assert all(math.isfinite(value) for value in figures.values())


def test_problems_without_series():
    ring_study = study([], problems=["pbti: first-order link S = -0.001 %/mV is not positive"])
    figures = ring_study.figures()

    assert set(figures) == LINK_FIGURES
    assert figures["link_pct_per_mv"] == pytest.approx(0.08, rel=1e-12)
    assert figures["link_nonlinearity_pct"] == pytest.approx(1.2, rel=1e-12)
    assert figures["enable_link_pct_per_mv"] == pytest.approx(0.001, rel=1e-12)
    assert figures["fresh_freq_ghz"] == pytest.approx(4.0626, rel=1e-12)
    assert ring_study.failures == ["pbti: first-order link S = -0.001 %/mV is not positive"]


# Wobble, stress times and planted laws

@pytest.mark.parametrize("kind", ["pbti", "nbti"])
def test_wobble_repeats_for_one_seed(config, kind):
    assert wobble(config, kind, 17) == wobble(copy.deepcopy(config), kind, 17)


@pytest.mark.parametrize("kind", ["pbti", "nbti"])
def test_wobble_changes_with_seed(config, kind):
    other = copy.deepcopy(config)
    other["seed"] = config["seed"] + 1

    first, second = wobble(config, kind, 17), wobble(other, kind, 17)

    assert all(a != b for a, b in zip(first, second))


def test_wobble_differs_between_kinds(config):
    assert wobble(config, "pbti", 17) != wobble(config, "nbti", 17)


@pytest.mark.parametrize("kind", ["pbti", "nbti"])
@pytest.mark.parametrize("seed", [0, 1, 20261219])
def test_wobble_within_limits(config, kind, seed):
    settings = copy.deepcopy(config)
    settings["seed"] = seed

    draws = wobble(settings, kind, 200)

    assert len(draws) == 200
    assert all(abs(supply) <= 0.01 and abs(temperature) <= 2.0 for supply, temperature in draws)
    assert max(abs(supply) for supply, _ in draws) > 0.009
    assert max(abs(temperature) for _, temperature in draws) > 1.8


def test_series_times(config):
    times = series_times(config)

    assert times.size == 17
    assert times[0] == 0.0
    assert times[1] == pytest.approx(10.0, rel=1e-12)
    assert times[-1] == 1e5
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("n", [1 / 6, 0.2, 0.25])
def test_planted_laws_meet_ten_year_target(config, n):
    bti = config["bti"]
    laws = planted_laws(config, n)

    assert laws["nbti"].n == laws["pbti"].n == n
    for kind in ("nbti", "pbti"):
        vdd = bti["reference_vdd"]
        shift_v = laws[kind].shift(bti["reference_years"] * SECONDS_PER_YEAR, vdd, vdd)
        assert shift_v * 1e3 == pytest.approx(bti[f"{kind}_shift_mv"], rel=1e-12)
