# Calibration file tests

import math

import pytest

from pinmargin.calibration import CalibrationError, load, power_law_through, write

GOOD = "calibration_good.toml"
SUPPLIES_V = (0.7, 0.8, 0.9, 1.0)


def edited(cases, tmp_path, old: str, new: str):
    text = (cases / GOOD).read_text()
    assert text.count(old) == 1, f"{old!r} must occur exactly once in {GOOD}"
    path = tmp_path / GOOD
    path.write_text(text.replace(old, new))
    return path


# Good file

def test_header_fields(cases):
    calibration = load(cases / GOOD)

    assert calibration.kit == "asap7"
    assert calibration.process == "tt"
    assert calibration.stress_temp == 125.0
    assert calibration.reference_vdd == 0.7
    assert calibration.supplies == SUPPLIES_V
    assert calibration.command == "pinmargin ring study"
    assert calibration.commit == "hand-written"


@pytest.mark.parametrize("kind, n, m, amplitude_ref_mv, fitted_amplitudes_mv", [
    ("nbti", 0.21, 2.6, 1.9, (1.93, 2.66, 3.61, 4.88)),
    ("pbti", 0.17, 3.4, 0.85, (0.84, 1.37, 1.97, 2.85)),
])
def test_kind_fields(cases, kind, n, m, amplitude_ref_mv, fitted_amplitudes_mv):
    table = load(cases / GOOD)[kind]

    assert table.kind == kind
    assert table.n == n
    assert table.m == m
    assert table.amplitude_ref_mv == amplitude_ref_mv
    assert table.fitted_amplitudes_mv == fitted_amplitudes_mv
    assert table.reference_vdd == 0.7
    assert table.supplies == SUPPLIES_V


def test_unknown_kind_refused(cases):
    with pytest.raises(CalibrationError, match="no calibration for 'hci'"):
        load(cases / GOOD)["hci"]


# Shift law written out

def test_pbti_amplitude_hand_value(cases):
    # A(0.9) = 0.85 * (0.9 / 0.7)^3.4
    assert load(cases / GOOD)["pbti"].amplitude_mv(0.9) == pytest.approx(1.997607, rel=1e-6)


def test_pbti_shift_hand_value(cases):
    # A(0.9) t^n (Vov/V)^m = 1.997607 * (1e4)^0.17 * (0.6 / 0.9)^3.4 = 1.997607 * 4.786301 * 0.2519357
    assert load(cases / GOOD)["pbti"].dc_shift_mv(1e4, 0.9, 0.6) == pytest.approx(2.408795, rel=1e-6)


def test_nbti_shift_hand_value(cases):
    # A(0.8) t^n (Vov/V)^m = 1.9 * (0.8 / 0.7)^2.6 * 3600^0.21 * (0.55 / 0.8)^2.6
    #                      = 2.688640 * 5.582433 * 0.3774931
    assert load(cases / GOOD)["nbti"].dc_shift_mv(3600.0, 0.8, 0.55) == pytest.approx(5.665852, rel=1e-6)


def test_ten_year_shift_hand_value(cases):
    # 10 years is 3.15576e8 s, and at V = Vov = V_ref the shift is 0.85 * (3.15576e8)^0.17
    assert load(cases / GOOD).dc_shift_mv("pbti", 10, 0.7, 0.7) == pytest.approx(0.85 * 27.851441, rel=1e-6)


@pytest.mark.parametrize("time_s, overdrive_v", [(0.0, 0.6), (1e4, 0.0), (1e4, -0.2)])
def test_no_stress_no_shift(cases, time_s, overdrive_v):
    assert load(cases / GOOD)["pbti"].dc_shift_mv(time_s, 0.9, overdrive_v) == 0.0


@pytest.mark.parametrize("time_s, overdrive_v", [(-1.0, 0.6), (math.nan, 0.6), (1e4, math.nan)])
def test_bad_shift_arguments_refused(cases, time_s, overdrive_v):
    with pytest.raises(CalibrationError):
        load(cases / GOOD)["pbti"].dc_shift_mv(time_s, 0.9, overdrive_v)


# Refused files

@pytest.mark.parametrize("line, message", [
    ("reference_vdd = 0.7\n", r"\[calibration\] has no field reference_vdd"),
    ("supplies = [0.7, 0.8, 0.9, 1.0]\n", r"\[calibration\] has no field supplies"),
    ('kit = "asap7"\n', r"\[calibration\] has no field kit"),
    ("stress_temp = 125.0\n", r"\[calibration\] has no field stress_temp"),
    ("n = 0.21\n", r"\[nbti\] has no field n"),
    ("m = 3.4\n", r"\[pbti\] has no field m"),
    ("amplitude_ref_mv = 1.9\n", r"\[nbti\] has no field amplitude_ref_mv"),
    ("fitted_amplitudes_mv = [0.84, 1.37, 1.97, 2.85]\n", r"\[pbti\] has no field fitted_amplitudes_mv"),
])
def test_missing_field_named(cases, tmp_path, line, message):
    with pytest.raises(CalibrationError, match=message):
        load(edited(cases, tmp_path, line, ""))


@pytest.mark.parametrize("old, new, message", [
    ("amplitude_ref_mv = 0.85", "amplitude_ref_mv = -0.85", r"\[pbti\] amplitude_ref_mv = -0.85 must be positive"),
    ("amplitude_ref_mv = 1.9", "amplitude_ref_mv = 0.0", r"\[nbti\] amplitude_ref_mv = 0.0 must be positive"),
    ("[1.93, 2.66, 3.61, 4.88]", "[1.93, -2.66, 3.61, 4.88]", r"\[nbti\] a fitted amplitude is not positive"),
    ("m = 3.4", "m = -3.4", r"\[pbti\] voltage exponent m = -3.4 must be positive"),
])
def test_non_positive_value_named(cases, tmp_path, old, new, message):
    with pytest.raises(CalibrationError, match=message):
        load(edited(cases, tmp_path, old, new))


@pytest.mark.parametrize("old, new, shown", [
    ("n = 0.17", "n = 0", "0.0"),
    ("n = 0.17", "n = 1", "1.0"),
    ("n = 0.17", "n = 1.0001", "1.0001"),
    ("n = 0.17", "n = -0.0001", "-0.0001"),
    ("n = 0.21", "n = 1.0001", "1.0001"),
])
def test_n_outside_open_interval(cases, tmp_path, old, new, shown):
    kind = "pbti" if old == "n = 0.17" else "nbti"

    with pytest.raises(CalibrationError, match=rf"\[{kind}\] n = {shown} lies outside \(0, 1\)"):
        load(edited(cases, tmp_path, old, new))


@pytest.mark.parametrize("n", ["0.0001", "0.9999"])
def test_n_just_inside_open_interval(cases, tmp_path, n):
    assert load(edited(cases, tmp_path, "n = 0.17", f"n = {n}"))["pbti"].n == float(n)


@pytest.mark.parametrize("old, new, message", [
    ("n = 0.17", 'n = "0.17"', r"\[pbti\] field n = '0.17' is not a float"),
    ("m = 2.6", "m = true", r"\[nbti\] field m = True is not a float"),
    ("stress_temp = 125.0", 'stress_temp = "hot"', r"\[calibration\] field stress_temp = 'hot' is not a float"),
    ("supplies = [0.7, 0.8, 0.9, 1.0]", 'supplies = [0.7, 0.8, "high", 1.0]', r"\[calibration\] field supplies = "),
    ("[0.84, 1.37, 1.97, 2.85]", "0.84", r"\[pbti\] field fitted_amplitudes_mv = 0.84 "),
    ("[0.84, 1.37, 1.97, 2.85]", "[]", r"\[pbti\] field fitted_amplitudes_mv = \[\] "),
    ('kit = "asap7"', "kit = 7", r"\[calibration\] field kit = 7 is not a str"),
])
def test_non_numeric_value_named(cases, tmp_path, old, new, message):
    with pytest.raises(CalibrationError, match=message):
        load(edited(cases, tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("supplies = [0.7, 0.8, 0.9, 1.0]", 'supplies = [0.7, "0.8", 0.9, 1.0]'),
    ("[1.93, 2.66, 3.61, 4.88]", "[1.93, 2.66, 3.61, true]"),
])
def test_text_in_list_refused(cases, tmp_path, old, new):
    with pytest.raises(CalibrationError, match="is not a"):
        load(edited(cases, tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("reference_vdd = 0.7", "reference_vdd = 0.0"),
    ("reference_vdd = 0.7", "reference_vdd = -0.7"),
    ("reference_vdd = 0.7", "reference_vdd = nan"),
    ("supplies = [0.7, 0.8, 0.9, 1.0]", "supplies = [0.0, 0.8, 0.9, 1.0]"),
])
def test_non_positive_supply_refused(cases, tmp_path, old, new):
    with pytest.raises(CalibrationError):
        load(edited(cases, tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("[0.84, 1.37, 1.97, 2.85]", "[0.84, 1.37, 1.97]", r"\[pbti\] has 3 fitted amplitudes for 4 supplies"),
    ("[1.93, 2.66, 3.61, 4.88]", "[1.93, 2.66, 3.61, 4.88, 6.1]", r"\[nbti\] has 5 fitted amplitudes for 4 supplies"),
    ("supplies = [0.7, 0.8, 0.9, 1.0]", "supplies = [0.7, 0.9, 1.0]", r"\[nbti\] has 4 fitted amplitudes for 3 supplies"),
])
def test_amplitude_count_against_supplies(cases, tmp_path, old, new, message):
    with pytest.raises(CalibrationError, match=message):
        load(edited(cases, tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("[pbti]", "[pbti_old]", r"has no \[pbti\] table"),
    ("[calibration]", "[head]", r"has no \[calibration\] table"),
    ("m = 2.6", "m = ", "calibration_good.toml: "),
])
def test_broken_table_refused(cases, tmp_path, old, new, message):
    with pytest.raises(CalibrationError, match=message):
        load(edited(cases, tmp_path, old, new))


def test_missing_file_named(tmp_path):
    path = tmp_path / "absent.toml"

    with pytest.raises(CalibrationError, match="calibration file missing: .*absent.toml"):
        load(path)


# Voltage exponent

def test_power_law_exact():
    supplies = [0.63, 0.7, 0.8, 1.0]
    amplitudes = [1.3 * (vdd / 0.7) ** 2.5 for vdd in supplies]

    m, amplitude_ref = power_law_through(supplies, amplitudes, 0.7)

    assert m == pytest.approx(2.5, abs=1e-12)
    assert amplitude_ref == pytest.approx(1.3, rel=1e-12)


def test_power_law_other_reference_and_order():
    supplies = [1.0, 0.63, 0.8, 0.7]
    amplitudes = [1.3 * (vdd / 0.7) ** 2.5 for vdd in supplies]

    m, amplitude_ref = power_law_through(supplies, amplitudes, 1.0)

    assert m == pytest.approx(2.5, abs=1e-12)
    assert amplitude_ref == pytest.approx(1.3 * (1.0 / 0.7) ** 2.5, rel=1e-12)


@pytest.mark.parametrize("supplies, amplitudes", [
    ([0.7], [1.3]),
    ([], []),
    ([0.7, 0.8, 1.0], [1.3, 1.8]),
])
def test_power_law_needs_two_supplies(supplies, amplitudes):
    with pytest.raises(CalibrationError, match="two supplies or more"):
        power_law_through(supplies, amplitudes, 0.7)


@pytest.mark.parametrize("supplies, amplitudes", [
    ([0.63, 0.7, 0.8, 1.0], [1.0, 1.3, 0.0, 3.1]),
    ([0.63, 0.7, 0.8, 1.0], [1.0, -1.3, 1.8, 3.1]),
    ([0.0, 0.7, 0.8, 1.0], [1.0, 1.3, 1.8, 3.1]),
])
def test_power_law_non_positive_refused(supplies, amplitudes):
    with pytest.raises(CalibrationError, match="must be positive"):
        power_law_through(supplies, amplitudes, 0.7)


# Writing

HEAD = {
    "kit": "asap7", "process": "tt", "stress_temp": 125.0, "reference_vdd": 0.7, "supplies": [0.7, 0.8, 0.9, 1.0],
    "command": 'pinmargin ring study --report "doc\\reports\\ring_study.md"', "commit": "0000000",
}
KINDS = {
    "nbti": {"n": 0.20031728, "m": 2.9873401, "amplitude_ref_mv": 1 / 3,
             "fitted_amplitudes_mv": [1 / 3, 0.49012, 0.69771, 0.95134], "planted_n": 0.2},
    "pbti": {"n": 1 / 6 + 1e-4, "m": 3.0126, "amplitude_ref_mv": 0.2871,
             "fitted_amplitudes_mv": [0.2871, 0.42765, 0.60981, 0.83412], "planted_n": 1 / 6},
}


def test_write_then_load(tmp_path):
    path = tmp_path / "calibration" / "asap7_tt_125c.toml"

    write(path, ["Written by the calibration tests."], HEAD, KINDS)
    calibration = load(path)

    assert path.read_text().startswith("# Written by the calibration tests.\n")
    assert (calibration.kit, calibration.process) == ("asap7", "tt")
    assert (calibration.stress_temp, calibration.reference_vdd) == (125.0, 0.7)
    assert calibration.command == HEAD["command"]
    assert calibration.commit == HEAD["commit"]
    assert calibration.supplies == tuple(HEAD["supplies"])
    for kind, table in KINDS.items():
        assert calibration[kind].n == table["n"]
        assert calibration[kind].m == table["m"]
        assert calibration[kind].amplitude_ref_mv == table["amplitude_ref_mv"]
        assert calibration[kind].fitted_amplitudes_mv == tuple(table["fitted_amplitudes_mv"])
    assert [item.name for item in path.parent.iterdir()] == [path.name]


@pytest.mark.parametrize("where, key, value", [
    ("head", "commit", None),
    ("head", "command", "pinmargin ring study\nsecond line"),
    ("pbti", "m", [1.0, None]),
], ids=["none", "newline", "none in list"])
def test_failed_write_keeps_old_file(cases, tmp_path, where, key, value):
    path = tmp_path / GOOD
    path.write_bytes((cases / GOOD).read_bytes())
    head = dict(HEAD)
    kinds = {kind: dict(table) for kind, table in KINDS.items()}
    (head if where == "head" else kinds[where])[key] = value

    with pytest.raises(ValueError):
        write(path, ["Written by the calibration tests."], head, kinds)

    assert path.read_bytes() == (cases / GOOD).read_bytes()
    assert [item.name for item in tmp_path.iterdir()] == [GOOD]
