# Stress law tests

import math

import pytest

from pinmargin.stress import SECONDS_PER_YEAR, BtiLaw, StressError, is_stressed, law_kind, overdrive

TEN_YEARS_S = 10 * SECONDS_PER_YEAR


# Overdrive

@pytest.mark.parametrize("drain_v, source_v", [(0.0, 0.3), (0.3, 0.0)])
def test_nmos_overdrive_against_lower_terminal(drain_v, source_v):
    assert overdrive("nmos", 0.7, drain_v, source_v) == pytest.approx(0.7)


@pytest.mark.parametrize("drain_v, source_v", [(0.7, 0.3), (0.3, 0.7)])
def test_pmos_overdrive_against_higher_terminal(drain_v, source_v):
    assert overdrive("pmos", 0.0, drain_v, source_v) == pytest.approx(0.7)


def test_pmos_rail_on_drain_pin():
    # Kit M3 of NAND2xp33 has VDD on its drain pin, so the source pin is the output
    assert overdrive("pmos", 0.0, 0.7, 0.02) == pytest.approx(0.7)
    assert overdrive("pmos", 0.7, 0.7, 0.02) == pytest.approx(0.0)


def test_overdrive_can_be_negative():
    assert overdrive("nmos", 0.0, 0.7, 0.7) == pytest.approx(-0.7)
    assert overdrive("pmos", 0.7, 0.0, 0.0) == pytest.approx(-0.7)


@pytest.mark.parametrize("voltages", [
    (math.nan, 0.0, 0.0), (0.7, math.nan, 0.0), (0.7, 0.0, math.nan), (0.7, math.inf, 0.0),
])
def test_overdrive_missing_voltage(voltages):
    with pytest.raises(StressError, match="is not a number"):
        overdrive("nmos", *voltages)


@pytest.mark.parametrize("polarity", ["NMOS", "nfet", ""])
def test_overdrive_unknown_polarity(polarity):
    with pytest.raises(StressError, match="unknown polarity"):
        overdrive(polarity, 0.7, 0.0, 0.0)


# Stress threshold

def test_stressed_just_above_half_supply():
    assert is_stressed(0.35 + 1e-6, 0.7)
    assert is_stressed(0.5 + 1e-6, 1.0)


def test_not_stressed_just_below_half_supply():
    assert not is_stressed(0.35 - 1e-6, 0.7)
    assert not is_stressed(0.5 - 1e-6, 1.0)


def test_law_kind():
    assert law_kind("nmos") == "pbti"
    assert law_kind("pmos") == "nbti"


# Target calibration

@pytest.mark.parametrize("kind, shift_v, n", [("pbti", 0.035, 0.25), ("nbti", 0.050, 1 / 6), ("pbti", 0.035, 0.2)])
def test_target_met_at_ten_years(kind, shift_v, n):
    law = BtiLaw.from_target(kind, shift_v, n, 3, 0.7, 10)

    assert law.shift(TEN_YEARS_S, 0.7, 0.7) == pytest.approx(shift_v, rel=1e-12)
    assert law.amplitude(0.7) == law.amplitude_ref


def test_partial_overdrive_scales_by_m():
    law = BtiLaw.from_target("pbti", 0.035, 0.25, 3, 0.7, 10)

    assert law.shift(TEN_YEARS_S, 0.35, 0.7) == pytest.approx(0.035 / 8, rel=1e-12)


# Hand calculations at the 1.0 V stress supply after 1e5 s

def test_pbti_shift_at_stress_supply():
    law = BtiLaw.from_target("pbti", 0.035, 0.25, 3, 0.7, 10)

    assert law.shift(1e5, 1.0, 1.0) * 1e3 == pytest.approx(13.6, abs=0.1)


def test_nbti_shift_at_stress_supply():
    law = BtiLaw.from_target("nbti", 0.050, 1 / 6, 3, 0.7, 10)

    assert law.shift(1e5, 1.0, 1.0) * 1e3 == pytest.approx(38.0, abs=0.2)


# Edges of the law

def test_no_shift_without_stress():
    law = BtiLaw.from_target("nbti", 0.050, 0.2, 3, 0.7, 10)

    assert law.shift(0.0, 0.7, 0.7) == 0.0
    assert law.shift(1e5, 0.0, 0.7) == 0.0
    assert law.shift(1e5, -0.1, 0.7) == 0.0
    assert law.shift(1e5, 1e-3, 0.7) > 0.0


def test_negative_time_refused():
    law = BtiLaw.from_target("nbti", 0.050, 0.2, 3, 0.7, 10)

    with pytest.raises(StressError, match="negative or missing"):
        law.shift(-1e-9, 0.7, 0.7)


@pytest.mark.parametrize("n", [0.0, 1.0, -0.2, 1.5, math.nan])
def test_bad_n_refused(n):
    with pytest.raises(StressError, match=r"outside \(0, 1\)"):
        BtiLaw("pbti", 1e-3, n, 3, 0.7)


@pytest.mark.parametrize("n", [1e-6, 1 - 1e-6])
def test_n_just_inside(n):
    assert BtiLaw("pbti", 1e-3, n, 3, 0.7).n == n


@pytest.mark.parametrize("amplitude", [-1e-3, 0.0])
def test_bad_amplitude_refused(amplitude):
    with pytest.raises(StressError, match="must be positive"):
        BtiLaw("nbti", amplitude, 0.2, 3, 0.7)


def test_negative_target_refused():
    with pytest.raises(StressError, match="must be positive"):
        BtiLaw.from_target("nbti", -0.05, 0.2, 3, 0.7, 10)


@pytest.mark.parametrize("m, vdd_ref", [(0.0, 0.7), (-3.0, 0.7), (3.0, 0.0), (3.0, -0.7)])
def test_bad_exponent_or_supply_refused(m, vdd_ref):
    with pytest.raises(StressError, match="voltage exponent and reference supply"):
        BtiLaw("nbti", 1e-3, 0.2, m, vdd_ref)


@pytest.mark.parametrize("kind", ["hci", "PBTI", ""])
def test_unknown_kind_refused(kind):
    with pytest.raises(StressError, match="unknown BTI kind"):
        BtiLaw(kind, 1e-3, 0.2, 3, 0.7)


# Missing law values

@pytest.mark.parametrize("amplitude, m, vdd_ref", [(math.nan, 3, 0.7), (1e-3, math.nan, 0.7), (1e-3, 3, math.nan)])
def test_missing_law_value_refused(amplitude, m, vdd_ref):
    with pytest.raises(StressError):
        BtiLaw("nbti", amplitude, 0.2, m, vdd_ref)


def test_missing_time_refused():
    law = BtiLaw.from_target("nbti", 0.050, 0.2, 3, 0.7, 10)

    with pytest.raises(StressError):
        law.shift(math.nan, 0.7, 0.7)
