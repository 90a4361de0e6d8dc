# Stress classes and shifts

import math
import re

import numpy as np
import pytest

from pinmargin.ageing import DeviceStress, assign_shifts, classify_overdrive, write_netlist
from pinmargin.ageing_run import netlist_header
from pinmargin.calibration import load
from pinmargin.netlist import CellNetlist
from pinmargin.spice import Deck, Simulator, deck_key, simulated_lines
from pinmargin.stress import StressError, overdrive_samples

CALIBRATION = "calibration_good.toml"
CELL = "DFFHQNx1_ASAP7_75t_R"
SAMPLES = 200
EPSILON_V = 1e-6
TEN_YEARS_S = 10 * 365.25 * 86400


def stress(name: str, polarity: str, stress_class: str, overdrive_v: float | None) -> DeviceStress:
    model = f"{polarity}_rvt"
    fraction = {"DC": 1.0, "AC": 0.5, "unstressed": 0.0}[stress_class]
    return DeviceStress(name, model, polarity, 1, f"N_{name}_g", stress_class, overdrive_v, fraction, 0.7)


# Threshold at VDD/2

@pytest.mark.parametrize("vdd", [0.7, 1.0])
def test_just_above_half_supply_is_dc(vdd):
    stress_class, mean, fraction = classify_overdrive(np.full(SAMPLES, vdd / 2 + EPSILON_V), vdd)

    assert stress_class == "DC"
    assert mean == pytest.approx(vdd / 2 + EPSILON_V, abs=1e-12)
    assert fraction == 1.0


@pytest.mark.parametrize("vdd", [0.7, 1.0])
def test_just_below_half_supply_is_unstressed(vdd):
    stress_class, mean, fraction = classify_overdrive(np.full(SAMPLES, vdd / 2 - EPSILON_V), vdd)

    assert stress_class == "unstressed"
    assert mean is None
    assert fraction == 0.0


@pytest.mark.parametrize("vdd", [0.7, 1.0])
def test_exactly_half_supply_is_not_stressed(vdd):
    assert classify_overdrive(np.full(SAMPLES, vdd / 2), vdd) == ("unstressed", None, 0.0)


@pytest.mark.parametrize("position", [0, SAMPLES // 2, SAMPLES - 1])
def test_one_sample_at_half_supply_makes_dc_into_ac(position):
    samples = np.full(SAMPLES, 0.7)
    samples[position] = 0.35

    stress_class, mean, fraction = classify_overdrive(samples, 0.7)

    assert stress_class == "AC"
    assert mean == pytest.approx(0.7, abs=1e-12)
    assert fraction == pytest.approx((SAMPLES - 1) / SAMPLES)


@pytest.mark.parametrize("position", [0, SAMPLES // 2, SAMPLES - 1])
def test_stressed_at_all_samples_but_one_is_ac(position):
    samples = np.full(SAMPLES, 0.35 + EPSILON_V)
    samples[position] = 0.35 - EPSILON_V

    stress_class, _, fraction = classify_overdrive(samples, 0.7)

    assert stress_class == "AC"
    assert fraction == pytest.approx((SAMPLES - 1) / SAMPLES)


@pytest.mark.parametrize("position", [0, SAMPLES // 2, SAMPLES - 1])
def test_single_stressed_sample_is_ac(position):
    samples = np.full(SAMPLES, 0.35 - EPSILON_V)
    samples[position] = 0.35 + EPSILON_V

    stress_class, mean, fraction = classify_overdrive(samples, 0.7)

    assert stress_class == "AC"
    assert mean == pytest.approx(0.35 + EPSILON_V, abs=1e-12)
    assert fraction == pytest.approx(1 / SAMPLES)


def test_mean_over_stressed_samples_only():
    # Stressed are 0.70, 0.68 and 0.40, so the mean is 1.78 / 3 = 0.593333 V. Over all six
    # samples it would be 1.83 / 6 = 0.305 V.
    samples = [0.70, 0.68, 0.40, 0.10, -0.05, 0.0]

    stress_class, mean, fraction = classify_overdrive(samples, 0.7)

    assert stress_class == "AC"
    assert mean == pytest.approx(0.5933333, rel=1e-6)
    assert fraction == 0.5


@pytest.mark.parametrize("samples", [
    [0.7, math.nan, 0.7],
    [math.nan, 0.7],
    [0.7] * 10 + [math.nan],
])
def test_missing_sample_refused(samples):
    with pytest.raises(StressError, match="an overdrive sample is missing"):
        classify_overdrive(samples, 0.7)


@pytest.mark.parametrize("samples", [[0.7], [], 0.7])
def test_fewer_than_two_samples_refused(samples):
    with pytest.raises(StressError, match="at least two overdrive samples"):
        classify_overdrive(samples, 0.7)


# Overdrive with the rail on the drain pin

def test_nmos_rail_on_drain_pin():
    # Kit M0 of DFFHQNx1 has VSS on its drain pin and the clkn output on its source pin
    gate = [0.7, 0.7, 0.0, 0.0]
    rail = [0.0, 0.0, 0.0, 0.0]
    output = [0.0, 0.02, 0.7, 0.68]

    samples = overdrive_samples("nmos", gate, rail, output)

    assert samples == pytest.approx([0.7, 0.7, 0.0, 0.0], abs=1e-12)
    assert overdrive_samples("nmos", gate, output, rail) == pytest.approx(samples, abs=1e-12)
    assert classify_overdrive(samples, 0.7) == ("AC", pytest.approx(0.7), 0.5)


def test_pmos_rail_on_drain_pin():
    # Kit M12 of DFFHQNx1 has VDD on its drain pin and the clkn output on its source pin
    gate = [0.0, 0.0, 0.7, 0.7]
    rail = [0.7, 0.7, 0.7, 0.7]
    output = [0.7, 0.68, 0.0, 0.02]

    samples = overdrive_samples("pmos", gate, rail, output)

    assert samples == pytest.approx([0.7, 0.7, 0.0, 0.0], abs=1e-12)
    assert overdrive_samples("pmos", gate, output, rail) == pytest.approx(samples, abs=1e-12)
    assert classify_overdrive(samples, 0.7) == ("AC", pytest.approx(0.7), 0.5)


@pytest.mark.parametrize("gate, drain, source, message", [
    ([0.7, 0.7], [0.0, 0.0], [0.0], "of one length"),
    ([], [], [], "non-empty"),
    ([0.7, 0.7], [0.0, math.nan], [0.0, 0.0], "missing sample"),
])
def test_bad_waveforms_refused(gate, drain, source, message):
    with pytest.raises(StressError, match=message):
        overdrive_samples("nmos", gate, drain, source)


# Shifts written out

def test_ten_years_in_seconds():
    assert TEN_YEARS_S == 315_576_000.0


def test_dc_nmos_shift_hand_value(cases):
    # PBTI at V = 0.8 V, Vov = 0.62 V, t = 3.15576e8 s:
    # A(0.8) = 0.85 * (0.8 / 0.7)^3.4 = 1.338417 mV/s^n
    # t^n = (3.15576e8)^0.17 = 27.85144
    # (Vov / V)^m = (0.62 / 0.8)^3.4 = 0.4203643
    # shift = 1.338417 * 27.85144 * 0.4203643 = 15.66986 mV
    device = stress("M6", "nmos", "DC", 0.62)

    assign_shifts([device], load(cases / CALIBRATION), 10, 0.8)

    assert device.shift_mv == pytest.approx(15.66986, rel=1e-6)


def test_ac_pmos_shift_hand_value(cases):
    # NBTI at V = 0.8 V, Vov = 0.57 V, t = 3.15576e8 s:
    # A(0.8) = 1.9 * (0.8 / 0.7)^2.6 = 2.688640 mV/s^n
    # t^n = (3.15576e8)^0.21 = 60.92729
    # (Vov / V)^m = (0.57 / 0.8)^2.6 = 0.4142292
    # DC shift = 2.688640 * 60.92729 * 0.4142292 = 67.85552 mV, AC shift = 33.92776 mV
    device = stress("M12", "pmos", "AC", 0.57)

    assign_shifts([device], load(cases / CALIBRATION), 10, 0.8)

    assert device.shift_mv == pytest.approx(33.92776, rel=1e-6)


def test_unstressed_device_gets_no_shift(cases):
    device = stress("M2", "nmos", "unstressed", None)
    device.shift_mv = 12.5

    assign_shifts([device], load(cases / CALIBRATION), 10, 0.8)

    assert device.shift_mv == 0.0


def test_mixed_list_hand_values(cases):
    devices = [stress("M6", "nmos", "DC", 0.62), stress("M12", "pmos", "AC", 0.57),
               stress("M2", "nmos", "unstressed", None)]

    assign_shifts(devices, load(cases / CALIBRATION), 10, 0.8)

    assert [device.shift_mv for device in devices] == [
        pytest.approx(15.66986, rel=1e-6), pytest.approx(33.92776, rel=1e-6), 0.0]


@pytest.mark.parametrize("polarity, overdrive_v", [("nmos", 0.62), ("pmos", 0.57), ("nmos", 0.7)])
def test_ac_is_exactly_half_of_dc(cases, polarity, overdrive_v):
    direct = stress("M0", polarity, "DC", overdrive_v)
    alternating = stress("M1", polarity, "AC", overdrive_v)

    assign_shifts([direct, alternating], load(cases / CALIBRATION), 10, 0.8)

    assert direct.shift_mv > 0
    assert alternating.shift_mv == direct.shift_mv / 2


# Aged netlist read back

def source_values(text: str) -> dict[str, float]:
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^VBTI_(\S+) \S+ g_bti_\S+ (\S+)$", text, re.MULTILINE)}


def test_written_netlist_reads_back(kit, cases, tmp_path):
    cell = CellNetlist.from_file(kit.netlist("R"), CELL)
    devices = [stress("M6", "nmos", "DC", 0.70), stress("M12", "pmos", "AC", 0.69)]
    assign_shifts(devices, load(cases / CALIBRATION), 10, 0.7)
    shifts_mv = {device.name: device.shift_mv for device in devices}
    path = tmp_path / "netlists" / "tt_0p70v_125c_10y_held0" / f"{CELL}.sp"

    # Write, then read the file back
    write_netlist(path, cell, shifts_mv, ["written by the ageing tests", "second header line"])
    aged = CellNetlist.from_file(path, CELL)
    text = path.read_text()
    print(f"M6 DC {shifts_mv['M6']:.4f} mV, M12 AC {shifts_mv['M12']:.4f} mV")

    # Check the header, ports and devices
    assert text.startswith("* written by the ageing tests\n* second header line\n")
    assert aged.ports == cell.ports
    assert sorted(aged.devices) == sorted(cell.devices)
    assert all(device.has_source for device in aged.devices.values())

    # Check the physical shifts in volts
    shifts_v = aged.shifts()
    assert shifts_v["M6"] == pytest.approx(shifts_mv["M6"] * 1e-3, rel=1e-8)
    assert shifts_v["M12"] == pytest.approx(shifts_mv["M12"] * 1e-3, rel=1e-8)
    assert all(value == 0.0 for name, value in shifts_v.items() if name not in shifts_mv)

    # Check the source values, +dV for NMOS and -dV for PMOS
    values = source_values(text)
    assert len(values) == len(cell.devices)
    assert values["M6"] == pytest.approx(+shifts_mv["M6"] * 1e-3, rel=1e-8)
    assert values["M12"] == pytest.approx(-shifts_mv["M12"] * 1e-3, rel=1e-8)

    # Check the hand values at V = V_ref = 0.7 V
    # M6: 0.85 * (3.15576e8)^0.17 * (0.70 / 0.7)^3.4 = 0.85 * 27.85144 = 23.67373 mV
    # M12: 1.9 * (3.15576e8)^0.21 * (0.69 / 0.7)^2.6 / 2 = 115.7618 * 0.9632804 / 2 = 55.75556 mV
    assert values["M6"] == pytest.approx(0.02367373, rel=1e-6)
    assert values["M12"] == pytest.approx(-0.05575556, rel=1e-6)


def test_written_netlist_keeps_connectivity(kit, tmp_path):
    cell = CellNetlist.from_file(kit.netlist("R"), CELL)
    path = tmp_path / f"{CELL}.sp"

    write_netlist(path, cell, {"M6": 35.0, "M12": 25.0}, ["connectivity"])
    aged = CellNetlist.from_file(path, CELL)

    fresh_nets, aged_nets = cell.connectivity(), aged.connectivity()
    for name, device in cell.devices.items():
        other = aged.devices[name]
        assert aged_nets.net(other.gate_pin) == fresh_nets.net(device.gate_pin), name
        assert {aged_nets.net(other.drain), aged_nets.net(other.source)} == \
            {fresh_nets.net(device.drain), fresh_nets.net(device.source)}, name


# Cache key of an aged netlist

def aged_deck_key(kit, cell, path, shifts_mv: dict, commit: str) -> str:
    identity = {"command": "python -m pinmargin age", "commit": commit}
    write_netlist(path, cell, shifts_mv, netlist_header(CELL, "tt_0p70v_125c_10y_held1", identity))
    deck = Deck("aged_key", f'{CELL} key\n.include "{path}"\n.end\n', ("tcq_rise",))
    return deck_key(deck, Simulator(str(kit.osdi())))


def test_new_commit_alone_keeps_the_key(kit, tmp_path):
    cell = CellNetlist.from_file(kit.netlist("R"), CELL)
    path = tmp_path / f"{CELL}.sp"
    shifts_mv = {"M6": 35.0, "M12": 25.0}

    # Write the same shifts at two commits
    first = aged_deck_key(kit, cell, path, shifts_mv, "84a1957aaaaa")
    first_text = path.read_text()
    second = aged_deck_key(kit, cell, path, shifts_mv, "23bfc8dbbbbb")
    print(f"keys {first[:12]} and {second[:12]}")

    assert "84a1957aaaaa" in first_text and "23bfc8dbbbbb" in path.read_text()
    assert first == second


@pytest.mark.parametrize("device, shift_mv", [("M6", 35.001), ("M12", 24.999), ("M3", 0.001)])
def test_one_changed_shift_changes_the_key(kit, tmp_path, device, shift_mv):
    cell = CellNetlist.from_file(kit.netlist("R"), CELL)
    path = tmp_path / f"{CELL}.sp"
    shifts_mv = {"M6": 35.0, "M12": 25.0}

    before = aged_deck_key(kit, cell, path, shifts_mv, "84a1957aaaaa")
    after = aged_deck_key(kit, cell, path, {**shifts_mv, device: shift_mv}, "84a1957aaaaa")

    assert before != after


def test_simulated_lines_keep_every_card():
    text = "* header\n  * indented comment\nr1 a b {2*3}\n+ tc1=0\n.param x = 1 * 2\n"

    assert simulated_lines(text) == "r1 a b {2*3}\n+ tc1=0\n.param x = 1 * 2"
