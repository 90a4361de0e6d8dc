# Surrogate ageing states

import math
from pathlib import Path

import pytest

from pinmargin.ageing import DeviceStress
from pinmargin.calibration import Calibration, KindCalibration, load
from pinmargin.kit import cell_vt, open_kit
from pinmargin.netlist import CellNetlist
from pinmargin.stress import SECONDS_PER_YEAR
from pinmargin.surrogate.command import read_values
from pinmargin.surrogate.model import fit_surrogate
from pinmargin.surrogate.plan import Box, PlanPoint
from pinmargin.surrogate.states import (
    NETLIST_TOLERANCE_MV, AgeingState, StateError, check_held_netlist, device_shares, device_shifts_mv,
    scaled_netlist, state_shifts,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PROJECT_CALIBRATION = ROOT / "calibration" / "asap7_tt_125c.toml"
CELL = "DFFHQNx1_ASAP7_75t_R"
HELD_STATE = 1
CLASSIFICATION_VDD = 0.70
SUPPLIES = (0.7, 0.8, 0.9, 1.0)

# Two inverters in series, so that each polarity has a device on A and one on the inner net
BUFFER = "BUFx_HELD"
BUFFER_TEXT = f""".subckt {BUFFER} VSS VDD A Y
M0 N1 A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 N1 A VDD VDD pmos_rvt L=2e-08 nfin=2
M2 Y N1 VSS VSS nmos_rvt L=2e-08 nfin=2
M3 Y N1 VDD VDD pmos_rvt L=2e-08 nfin=2
.ends {BUFFER}
"""


def stress(name: str, polarity: str, stress_class: str, overdrive_v: float | None) -> DeviceStress:
    fraction = {"DC": 1.0, "AC": 0.5}.get(stress_class, 0.0)
    return DeviceStress(name, f"{polarity}_rvt", polarity, 2, f"N_{name}_g", stress_class, overdrive_v, fraction,
                        CLASSIFICATION_VDD)


def calibration(n: float = 0.2, pbti_m: float = 2.0, nbti_m: float = 4.0, pbti_mv: float = 0.8,
                nbti_mv: float = 1.2, nbti_n: float | None = None) -> Calibration:
    """An ASAP7 calibration with laws of the test's own choosing."""
    def kind(name, kind_n, m, amplitude_mv):
        fitted = tuple(amplitude_mv * (vdd / SUPPLIES[0]) ** m for vdd in SUPPLIES)
        return KindCalibration(name, kind_n, m, amplitude_mv, SUPPLIES[0], SUPPLIES, fitted)

    return Calibration("asap7", "tt", 125.0, SUPPLIES[0], SUPPLIES, "made in the surrogate state tests", "none",
                       {"pbti": kind("pbti", n, pbti_m, pbti_mv),
                        "nbti": kind("nbti", n if nbti_n is None else nbti_n, nbti_m, nbti_mv)})


def buffer_stresses() -> list[DeviceStress]:
    return [stress("M0", "nmos", "DC", 0.70), stress("M1", "pmos", "AC", 0.62), stress("M2", "nmos", "AC", 0.66),
            stress("M3", "pmos", "DC", 0.68)]


def held_buffer(shifts_mv: dict[str, float]) -> CellNetlist:
    fresh = CellNetlist.from_text(BUFFER_TEXT, BUFFER)
    text = fresh.text({name: value * 1e-3 for name, value in shifts_mv.items()})
    return CellNetlist.from_text(text, BUFFER, "held buffer")


def shifts_mv(cell: CellNetlist) -> dict[str, float]:
    return {name: value * 1e3 for name, value in cell.shifts().items()}


# Ageing state

@pytest.mark.parametrize("years, stress_vdd, label", [
    (10, 0.70, "10y_0p70v"), (10.0, 0.7, "10y_0p70v"), (1, 0.63, "1y_0p63v"), (2.5, 0.77, "2p5y_0p77v"),
])
def test_state_label(years, stress_vdd, label):
    state = AgeingState(years, stress_vdd)
    print(f"{years} years at {stress_vdd} V: {state.label}")

    assert state.label == label


@pytest.mark.parametrize("field", ["years", "stress_vdd"])
@pytest.mark.parametrize("bad", [0, 0.0, -1.0, math.nan, math.inf, True, False, None, "10"])
def test_bad_state_fails(field, bad):
    values = {"years": 10.0, "stress_vdd": 0.70, field: bad}
    print(f"expecting {field} = {bad!r} to fail")

    with pytest.raises(StateError, match=f"an ageing state needs a positive {field}, not"):
        AgeingState(**values)


def test_smallest_positive_state_passes():
    state = AgeingState(1e-9, 1e-9)
    print(f"state {state.label} accepted")

    assert state.years == 1e-9 and state.stress_vdd == 1e-9


# Shares of the held state

def test_shares_by_class_and_overdrive():
    cal = calibration()
    stresses = [stress("M0", "nmos", "DC", 0.70), stress("M1", "nmos", "DC", 0.63), stress("M2", "nmos", "AC", 0.70),
                stress("M3", "nmos", "unstressed", None), stress("M4", "pmos", "DC", 0.68),
                stress("M5", "pmos", "AC", 0.61), stress("M6", "pmos", "unstressed", None)]
    shares = device_shares(stresses, cal, CLASSIFICATION_VDD, CELL, HELD_STATE)
    print(f"shares {dict(shares.shares)}")

    # Check the references and the whole, half and empty shares
    assert shares.reference("nmos") == 0.70 and shares.reference("pmos") == 0.68
    assert shares.share("M0") == 1.0 and shares.share("M4") == 1.0
    assert shares.share("M2") == 0.5
    assert shares.share("M3") == 0.0 and shares.share("M6") == 0.0

    # Check the overdrive ratio takes PBTI's m for NMOS and NBTI's m for PMOS
    assert shares.share("M1") == pytest.approx((0.63 / 0.70) ** 2.0, rel=1e-12)
    assert shares.share("M5") == pytest.approx(0.5 * (0.61 / 0.68) ** 4.0, rel=1e-12)
    assert shares.classification_vdd == CLASSIFICATION_VDD
    assert dict(shares.polarity) == {"M0": "nmos", "M1": "nmos", "M2": "nmos", "M3": "nmos", "M4": "pmos",
                                     "M5": "pmos", "M6": "pmos"}


def test_shares_use_the_project_calibration_exponents():
    cal = load(PROJECT_CALIBRATION)
    shares = device_shares([stress("M0", "nmos", "DC", 0.70), stress("M1", "nmos", "DC", 0.56),
                            stress("M2", "pmos", "DC", 0.70), stress("M3", "pmos", "DC", 0.56)],
                           cal, CLASSIFICATION_VDD, CELL, HELD_STATE)
    print(f"0.8 of the reference overdrive: NMOS {shares.share('M1'):.6f}, PMOS {shares.share('M3'):.6f}")

    # 0.8^3.02348 = 0.509324 (PBTI) and 0.8^3.07275 = 0.503755 (NBTI)
    assert shares.share("M1") == pytest.approx(0.509324, abs=2e-6)
    assert shares.share("M3") == pytest.approx(0.503755, abs=2e-6)


@pytest.mark.parametrize("greatest_first", [True, False])
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_reference_is_the_greatest_dc_overdrive(greatest_first, polarity):
    other = "pmos" if polarity == "nmos" else "nmos"
    pair = [stress("M0", polarity, "DC", 0.69), stress("M1", polarity, "DC", 0.64)]
    if not greatest_first:
        pair.reverse()

    # Give an AC device a greater overdrive than every DC one
    stresses = pair + [stress("M2", polarity, "AC", 0.70), stress("M3", other, "DC", 0.66)]
    shares = device_shares(stresses, calibration(), CLASSIFICATION_VDD, CELL, HELD_STATE)
    m = 2.0 if polarity == "nmos" else 4.0
    print(f"{polarity} reference {shares.reference(polarity)} V, AC share {shares.share('M2'):.6f}")

    assert shares.reference(polarity) == 0.69
    assert shares.share("M0") == 1.0
    assert shares.share("M1") == pytest.approx((0.64 / 0.69) ** m, rel=1e-12)
    assert shares.share("M2") == pytest.approx(0.5 * (0.70 / 0.69) ** m, rel=1e-12)


@pytest.mark.parametrize("greatest_first", [True, False])
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_reference_falls_back_to_the_greatest_ac_overdrive(greatest_first, polarity):
    other = "pmos" if polarity == "nmos" else "nmos"
    pair = [stress("M0", polarity, "AC", 0.66), stress("M1", polarity, "AC", 0.60)]
    if not greatest_first:
        pair.reverse()
    stresses = pair + [stress("M2", polarity, "unstressed", None), stress("M3", other, "DC", 0.70)]
    shares = device_shares(stresses, calibration(), CLASSIFICATION_VDD, CELL, HELD_STATE)
    m = 2.0 if polarity == "nmos" else 4.0
    print(f"{polarity} has no DC device: reference {shares.reference(polarity)} V")

    assert shares.reference(polarity) == 0.66
    assert shares.share("M0") == 0.5
    assert shares.share("M1") == pytest.approx(0.5 * (0.60 / 0.66) ** m, rel=1e-12)
    assert shares.share("M2") == 0.0


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_no_stressed_device_of_a_kind_fails(polarity):
    other = "pmos" if polarity == "nmos" else "nmos"
    stresses = [stress("M0", polarity, "unstressed", None), stress("M1", other, "DC", 0.70)]
    print(f"expecting no stressed {polarity} device to fail")

    with pytest.raises(StateError, match=f"held at 1: no stressed {polarity.upper()} device"):
        device_shares(stresses, calibration(), CLASSIFICATION_VDD, CELL, HELD_STATE)
    with pytest.raises(StateError, match=f"no stressed {polarity.upper()} device"):
        device_shares(stresses[1:], calibration(), CLASSIFICATION_VDD, CELL, HELD_STATE)


@pytest.mark.parametrize("bad_class", ["dc", "static", "", None])
def test_unknown_class_fails(bad_class):
    stresses = buffer_stresses() + [stress("M9", "nmos", bad_class, 0.70)]
    print(f"expecting class {bad_class!r} to fail")

    with pytest.raises(StateError, match="M9 has the unknown class"):
        device_shares(stresses, calibration(), CLASSIFICATION_VDD, CELL, HELD_STATE)


def test_no_stress_fails():
    print("expecting an empty stress list to fail")

    with pytest.raises(StateError, match="no device stress to take shares from"):
        device_shares([], calibration(), CLASSIFICATION_VDD, CELL, HELD_STATE)


# Largest shifts of a state

@pytest.fixture(scope="module")
def project_shares():
    stresses = [stress("M0", "nmos", "DC", 0.70), stress("M1", "nmos", "DC", 0.63), stress("M2", "pmos", "DC", 0.66),
                stress("M3", "pmos", "AC", 0.69)]
    return device_shares(stresses, load(PROJECT_CALIBRATION), CLASSIFICATION_VDD, CELL, HELD_STATE)


def test_state_shifts_by_hand(project_shares):
    cal = load(PROJECT_CALIBRATION)
    nmos_mv, pmos_mv = state_shifts(cal, project_shares, AgeingState(10, 0.77))
    print(f"10y at 0.77 V: NMOS {nmos_mv:.6f} mV, PMOS {pmos_mv:.6f} mV")

    # Work out A(V) t^n (Vov/V)^m, each overdrive scaled from 0.70 V to 0.77 V
    time_s = 10 * 365.25 * 86400
    nmos_overdrive = 0.70 * 0.77 / 0.70
    pmos_overdrive = 0.66 * 0.77 / 0.70
    pbti = 1.2471114146974962 * (0.77 / 0.7) ** 3.0234804676210185 * time_s ** 0.17068230932381706 \
        * (nmos_overdrive / 0.77) ** 3.0234804676210185
    nbti = 0.8660099739377203 * (0.77 / 0.7) ** 3.0727537355376877 * time_s ** 0.2085743312575828 \
        * (pmos_overdrive / 0.77) ** 3.0727537355376877
    assert nmos_mv == pytest.approx(pbti, rel=1e-12)
    assert pmos_mv == pytest.approx(nbti, rel=1e-12)
    assert nmos_mv == pytest.approx(46.95717, abs=1e-5)
    assert pmos_mv == pytest.approx(57.39656, abs=1e-5)

    # Check the same through the calibration
    assert nmos_mv == pytest.approx(cal.dc_shift_mv("pbti", 10, 0.77, nmos_overdrive), rel=1e-12)
    assert pmos_mv == pytest.approx(cal.dc_shift_mv("nbti", 10, 0.77, pmos_overdrive), rel=1e-12)


def test_state_shifts_grow_with_years(project_shares):
    cal = load(PROJECT_CALIBRATION)
    shifts = [state_shifts(cal, project_shares, AgeingState(years, 0.70)) for years in (1, 5, 10, 15)]
    print(f"at 0.70 V over 1, 5, 10, 15 years: {[(round(n, 3), round(p, 3)) for n, p in shifts]}")

    for earlier, later in zip(shifts, shifts[1:]):
        assert later[0] > earlier[0] and later[1] > earlier[1]


def test_state_shifts_grow_with_stress_supply(project_shares):
    cal = load(PROJECT_CALIBRATION)
    shifts = [state_shifts(cal, project_shares, AgeingState(10, vdd)) for vdd in (0.63, 0.70, 0.77)]
    print(f"at 10 years over 0.63, 0.70, 0.77 V: {[(round(n, 3), round(p, 3)) for n, p in shifts]}")

    for lower, higher in zip(shifts, shifts[1:]):
        assert higher[0] > lower[0] and higher[1] > lower[1]


# Every device's shift

def test_device_shifts_follow_shares():
    shares = device_shares(buffer_stresses(), calibration(), CLASSIFICATION_VDD, BUFFER, HELD_STATE)
    shifts = device_shifts_mv(shares, 40.0, 60.0)
    print(f"device shifts {shifts}")

    assert shifts["M0"] == 40.0
    assert shifts["M3"] == 60.0
    assert shifts["M2"] == pytest.approx(40.0 * 0.5 * (0.66 / 0.70) ** 2.0, rel=1e-12)
    assert shifts["M1"] == pytest.approx(60.0 * 0.5 * (0.62 / 0.68) ** 4.0, rel=1e-12)


@pytest.mark.parametrize("nmos_mv, pmos_mv, name", [
    (-1e-9, 60.0, "NMOS"), (40.0, -1e-9, "PMOS"), (math.nan, 60.0, "NMOS"), (40.0, math.nan, "PMOS"),
    (math.inf, 60.0, "NMOS"),
])
def test_bad_device_shift_fails(nmos_mv, pmos_mv, name):
    shares = device_shares(buffer_stresses(), calibration(), CLASSIFICATION_VDD, BUFFER, HELD_STATE)
    print(f"expecting NMOS {nmos_mv} mV, PMOS {pmos_mv} mV to fail")

    with pytest.raises(StateError, match=f"the {name} shift must be 0 or more"):
        device_shifts_mv(shares, nmos_mv, pmos_mv)


def test_zero_device_shifts_pass():
    shares = device_shares(buffer_stresses(), calibration(), CLASSIFICATION_VDD, BUFFER, HELD_STATE)
    shifts = device_shifts_mv(shares, 0.0, 0.0)
    print(f"zero shifts {shifts}")

    assert set(shifts.values()) == {0.0}


# Held netlist check

@pytest.fixture
def buffer_shares():
    return device_shares(buffer_stresses(), calibration(), CLASSIFICATION_VDD, BUFFER, HELD_STATE)


def test_held_netlist_with_its_own_shifts_passes(buffer_shares):
    held = held_buffer(device_shifts_mv(buffer_shares, 40.0, 60.0))
    print(f"held buffer sources {shifts_mv(held)}")

    check_held_netlist(held, buffer_shares, 40.0, 60.0, "held buffer")


@pytest.mark.parametrize("device", ["M0", "M1", "M2", "M3"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_held_netlist_just_past_the_tolerance_fails(buffer_shares, device, sign):
    shifts = device_shifts_mv(buffer_shares, 40.0, 60.0)
    shifts[device] += sign * 1.05 * NETLIST_TOLERANCE_MV
    print(f"{device} written {sign * 1.05 * NETLIST_TOLERANCE_MV:+.6f} mV off")

    with pytest.raises(StateError, match=f"held buffer: the gate sources are not the shifts .*{device} "):
        check_held_netlist(held_buffer(shifts), buffer_shares, 40.0, 60.0, "held buffer")


@pytest.mark.parametrize("device", ["M0", "M1", "M2", "M3"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_held_netlist_just_inside_the_tolerance_passes(buffer_shares, device, sign):
    shifts = device_shifts_mv(buffer_shares, 40.0, 60.0)
    shifts[device] += sign * 0.95 * NETLIST_TOLERANCE_MV
    print(f"{device} written {sign * 0.95 * NETLIST_TOLERANCE_MV:+.6f} mV off")

    check_held_netlist(held_buffer(shifts), buffer_shares, 40.0, 60.0, "held buffer")


def test_held_netlist_with_flipped_pmos_sign_fails(buffer_shares):
    shifts = device_shifts_mv(buffer_shares, 40.0, 60.0)
    flipped = {name: -value if name in ("M1", "M3") else value for name, value in shifts.items()}
    print(f"PMOS sources written with the NMOS sign: {shifts_mv(held_buffer(flipped))}")

    with pytest.raises(StateError, match="M1 .* mV against .*; M3 "):
        check_held_netlist(held_buffer(flipped), buffer_shares, 40.0, 60.0, "held buffer")


def test_held_netlist_of_another_state_fails(buffer_shares):
    held = held_buffer(device_shifts_mv(buffer_shares, 40.0, 60.0))
    print("expecting the shifts of a state with NMOS and PMOS swapped to fail")

    with pytest.raises(StateError, match="not the shifts of the held state's classes"):
        check_held_netlist(held, buffer_shares, 60.0, 40.0, "held buffer")


@pytest.mark.parametrize("classified", [["M0", "M1", "M2"], ["M0", "M1", "M2", "M3", "M4"]])
def test_held_netlist_with_other_devices_fails(classified):
    stresses = [stress(name, "nmos" if index % 2 == 0 else "pmos", "DC", 0.70) for index, name in enumerate(classified)]
    shares = device_shares(stresses, calibration(), CLASSIFICATION_VDD, BUFFER, HELD_STATE)
    held = held_buffer({"M0": 40.0, "M1": 60.0, "M2": 40.0, "M3": 60.0})
    print(f"classified {classified} against the buffer's M0 to M3")

    with pytest.raises(StateError, match="the netlist's devices \\(M0, M1, M2, M3\\) are not those classified"):
        check_held_netlist(held, shares, 40.0, 60.0, "held buffer")


# Scaled netlist

def test_scaled_netlist_scales_each_kind_by_its_own_factor(buffer_shares):
    held_mv = device_shifts_mv(buffer_shares, 40.0, 60.0)
    held = held_buffer(held_mv)
    scaled = CellNetlist.from_text(scaled_netlist(held, (40.0, 60.0), 20.0, 90.0), BUFFER, "scaled buffer")
    written = shifts_mv(scaled)
    print(f"held {held_mv}, scaled to NMOS 20 mV and PMOS 90 mV: {written}")

    # Halve NMOS and take PMOS 1.5 times, each device keeping its share
    assert written["M0"] == pytest.approx(20.0, rel=1e-8)
    assert written["M2"] == pytest.approx(held_mv["M2"] * 0.5, rel=1e-8)
    assert written["M3"] == pytest.approx(90.0, rel=1e-8)
    assert written["M1"] == pytest.approx(held_mv["M1"] * 1.5, rel=1e-8)
    check_held_netlist(scaled, buffer_shares, 20.0, 90.0, "scaled buffer")


def test_scaled_netlist_keeps_ports_and_parameters(buffer_shares):
    held = held_buffer(device_shifts_mv(buffer_shares, 40.0, 60.0))
    scaled = CellNetlist.from_text(scaled_netlist(held, (40.0, 60.0), 10.0, 10.0), BUFFER)
    print(f"scaled ports {scaled.ports}")

    assert scaled.ports == held.ports
    assert {name: (device.model, device.params, device.gate_pin) for name, device in scaled.devices.items()} == \
        {name: (device.model, device.params, device.gate_pin) for name, device in held.devices.items()}


def test_zero_target_gives_zero_sources(buffer_shares):
    held = held_buffer(device_shifts_mv(buffer_shares, 40.0, 60.0))
    scaled = CellNetlist.from_text(scaled_netlist(held, (40.0, 60.0), 0.0, 0.0), BUFFER)
    print(f"zero target: {scaled.shifts()}")

    assert set(scaled.shifts().values()) == {0.0}


def test_scaling_to_the_held_shifts_gives_the_held_text(buffer_shares):
    held = held_buffer(device_shifts_mv(buffer_shares, 40.0, 60.0))
    print("scaling by 1 in both kinds")

    assert scaled_netlist(held, (40.0, 60.0), 40.0, 60.0) == held.text()


@pytest.mark.parametrize("held_shifts, kind", [
    ((0.0, 60.0), "NMOS"), ((40.0, 0.0), "PMOS"), ((-1.0, 60.0), "NMOS"), ((math.nan, 60.0), "NMOS"),
])
def test_held_shift_not_positive_fails(buffer_shares, held_shifts, kind):
    held = held_buffer(device_shifts_mv(buffer_shares, 40.0, 60.0))
    print(f"expecting held shifts {held_shifts} to fail")

    with pytest.raises(StateError, match=f"largest {kind} shift is .* and cannot be scaled"):
        scaled_netlist(held, held_shifts, 20.0, 30.0)


@pytest.mark.parametrize("nmos_mv, pmos_mv, kind", [
    (-1e-9, 30.0, "NMOS"), (20.0, -1e-9, "PMOS"), (math.nan, 30.0, "NMOS"), (20.0, math.inf, "PMOS"),
])
def test_bad_target_fails(buffer_shares, nmos_mv, pmos_mv, kind):
    held = held_buffer(device_shifts_mv(buffer_shares, 40.0, 60.0))
    print(f"expecting target NMOS {nmos_mv} mV, PMOS {pmos_mv} mV to fail")

    with pytest.raises(StateError, match=f"the {kind} shift must be 0 or more"):
        scaled_netlist(held, (40.0, 60.0), nmos_mv, pmos_mv)


# States of equal amplitude

def csv_surrogate(table: str):
    rows = read_values(CASES / "surrogate" / "dffhqnx1_held1_ci.csv")
    box = Box((5.0, 320.0), (5.0, 320.0), max(float(row["nmos_mv"]) for row in rows),
              max(float(row["pmos_mv"]) for row in rows))
    plan = [row for row in rows if row["table"] == table and row["origin"] != "unseen"]
    points = [PlanPoint(float(row["data_ps"]), float(row["clock_ps"]), float(row["nmos_mv"]), float(row["pmos_mv"]),
                        row["origin"]) for row in plan]
    return fit_surrogate(points, [float(row["value_ps"]) for row in plan], box, 48, 0, 4, 0.1 / math.sqrt(12))


def test_states_of_equal_amplitude_write_the_same_netlist_and_tables():
    n, m = 0.2, 3.0
    cal = calibration(n=n, pbti_m=m, nbti_m=m, pbti_mv=0.8, nbti_mv=1.2)
    cell = CellNetlist.from_file(open_kit("asap7").netlist(cell_vt(CELL)), CELL)

    # Stress every NMOS and PMOS of the flop, some DC, some AC and some not at all
    classes = ("DC", "AC", "unstressed")
    stresses = [stress(name, device.polarity, classes[index % 3], None if index % 3 == 2 else 0.70 - 0.01 * (index % 5))
                for index, (name, device) in enumerate(cell.devices.items())]
    shares = device_shares(stresses, cal, CLASSIFICATION_VDD, CELL, HELD_STATE)

    # Take a second state whose shorter mission at a higher supply gives the same amplitude
    first = AgeingState(10, 0.70)
    second = AgeingState(10 * (0.70 / 0.77) ** (m / n), 0.77)
    first_shifts = state_shifts(cal, shares, first)
    second_shifts = state_shifts(cal, shares, second)
    print(f"{first.label}: {first_shifts}, {second.label}: {second_shifts}")

    assert second.years == pytest.approx(2.39392, abs=1e-5)
    assert second_shifts == first_shifts

    # Write the held state's netlist and scale it to both states
    held_mv = device_shifts_mv(shares, *first_shifts)
    held = CellNetlist.from_text(cell.text({name: value * 1e-3 for name, value in held_mv.items()}), CELL)
    check_held_netlist(held, shares, *first_shifts, "held flop")
    first_text = scaled_netlist(held, first_shifts, *first_shifts)
    second_text = scaled_netlist(held, first_shifts, *second_shifts)
    assert first_text == second_text

    # Fill the setup table at both states from one surrogate
    surrogate = csv_surrogate("setup_rise")
    index_1, index_2 = (5.0, 40.0, 180.0, 320.0), (5.0, 40.0, 110.0, 180.0, 320.0)
    first_table = surrogate.table(index_1, index_2, *first_shifts)
    second_table = surrogate.table(index_1, index_2, *second_shifts)
    print(f"setup rise at {first.label}: {first_table.values[0]}, at {second.label}: {second_table.values[0]}")
    assert (first_table.index_1, first_table.index_2) == (second_table.index_1, second_table.index_2)
    assert second_table == first_table


def test_states_of_equal_amplitude_need_one_exponent_ratio():
    cal = calibration(n=0.2, pbti_m=3.0, nbti_m=3.0, nbti_n=0.25)
    shares = device_shares(buffer_stresses(), cal, CLASSIFICATION_VDD, BUFFER, HELD_STATE)
    first = state_shifts(cal, shares, AgeingState(10, 0.70))
    second = state_shifts(cal, shares, AgeingState(10 * (0.70 / 0.77) ** (3.0 / 0.2), 0.77))
    print(f"NBTI n of 0.25 against PBTI n of 0.2: {first} and {second}")

    # Match the PBTI amplitude alone and leave NBTI apart
    assert second[0] == pytest.approx(first[0], rel=1e-12)
    assert abs(second[1] - first[1]) > 1.0


def test_years_are_converted_to_seconds(project_shares):
    cal = load(PROJECT_CALIBRATION)
    nmos_mv, _ = state_shifts(cal, project_shares, AgeingState(1, 0.70))
    kind = cal["pbti"]
    print(f"1 year at 0.70 V: NMOS {nmos_mv:.6f} mV")

    assert nmos_mv == pytest.approx(kind.amplitude_ref_mv * SECONDS_PER_YEAR ** kind.n, rel=1e-12)
