# Structural cross-check tests

import pytest

from pinmargin.ageing import CONSTANT_SWING_FRACTION, DeviceStress
from pinmargin.netlist import CellNetlist
from pinmargin.structure import clock_only_nets, cross_check, inverters

CELL = "DFFHQNx1_ASAP7_75t_R"
CHAIN = "INVCHAIN_NAND2"
VDD = 0.7
EPSILON_V = 1e-6

# Clock-only nets of the kit DFFHQNx1 after the short-link merge
CLKN = "N_M12_s"
CLKB = "N_M15_g"


@pytest.fixture(scope="module")
def flop(kit) -> CellNetlist:
    return CellNetlist.from_file(kit.netlist("R"), CELL)


def baseline(cell: CellNetlist) -> list[DeviceStress]:
    """Every device unstressed, with a full-swing gate."""
    nets = cell.connectivity()
    return [DeviceStress(device.name, device.model, device.polarity, device.nfin, nets.net(device.gate_pin),
                         "unstressed", None, 0.0, VDD)
            for device in cell.devices.values()]


def with_class(stresses, name: str, stress_class: str, swing_v: float) -> list[DeviceStress]:
    changed = []
    for stress in stresses:
        if stress.name == name:
            fraction = 1.0 if stress_class == "DC" else 0.5
            stress = DeviceStress(stress.name, stress.model, stress.polarity, stress.nfin, stress.gate_net,
                                  stress_class, 0.7, fraction, swing_v)
        changed.append(stress)
    return changed


def check_both_orders(cell, stresses) -> list[str]:
    forward = cross_check(cell, stresses, VDD, "CLK")
    backward = cross_check(cell, list(reversed(stresses)), VDD, "CLK")
    assert sorted(forward) == sorted(backward)
    return sorted(forward)


# Clock-only nets

def test_flop_clock_only_nets(flop):
    assert clock_only_nets(flop, "CLK") == {"CLK", CLKN, CLKB}


def test_flop_clock_inverters(flop):
    nets = flop.connectivity()
    devices = flop.devices

    def output(name):
        ends = {nets.net(devices[name].drain), nets.net(devices[name].source)}
        return (ends - {"VDD", "VSS"}).pop()

    # Check clkn (M0, M12) and clkb (M1, M13)
    assert [nets.net(devices[name].gate_pin) for name in ("M0", "M12")] == ["CLK", "CLK"]
    assert output("M0") == output("M12") == CLKN
    assert [nets.net(devices[name].gate_pin) for name in ("M1", "M13")] == [CLKN, CLKN]
    assert output("M1") == output("M13") == CLKB
    assert ("CLK", CLKN) in inverters(flop)
    assert (CLKN, CLKB) in inverters(flop)


def test_flop_inverters(flop):
    assert sorted(inverters(flop)) == sorted([
        ("CLK", CLKN), (CLKN, CLKB), ("N_M6_g", "N_M5_g"), ("N_M10_g", "N_M9_g"), ("N_M10_g", "QN"),
    ])


# Hand-written chain

def test_chain_inverters_without_nand(cases):
    chain = CellNetlist.from_file(cases / "inverter_chain.sp", CHAIN)

    assert sorted(inverters(chain)) == [("A", "n1"), ("n1", "n2")]


def test_chain_clock_only_nets(cases):
    chain = CellNetlist.from_file(cases / "inverter_chain.sp", CHAIN)

    assert clock_only_nets(chain, "A") == {"A", "n1", "n2"}
    assert clock_only_nets(chain, "n1") == {"n1", "n2"}
    assert clock_only_nets(chain, "B") == {"B"}


# Cross-check on hand-made classes

def test_baseline_passes(flop):
    assert check_both_orders(flop, baseline(flop)) == []


@pytest.mark.parametrize("name, gate", [
    ("M0", "CLK"), ("M12", "CLK"), ("M1", CLKN), ("M13", CLKN), ("M7", CLKB), ("M15", CLKB),
])
def test_dc_on_clock_only_net_reported(flop, name, gate):
    stresses = with_class(baseline(flop), name, "DC", 0.0)

    assert check_both_orders(flop, stresses) == [f"{CELL} {name}: DC, but its gate {gate} is a clock-only net"]


@pytest.mark.parametrize("name", ["M0", "M12", "M1", "M13"])
def test_ac_on_clock_passes(flop, name):
    stresses = with_class(baseline(flop), name, "AC", VDD)

    assert check_both_orders(flop, stresses) == []


def test_swing_just_under_half_supply_passes(flop):
    stresses = with_class(baseline(flop), "M6", "DC", CONSTANT_SWING_FRACTION * VDD - EPSILON_V)

    assert check_both_orders(flop, stresses) == []


@pytest.mark.parametrize("swing_v, shown", [(VDD / 2 + EPSILON_V, "0.350"), (VDD, "0.700")])
def test_swing_over_half_supply_reported(flop, swing_v, shown):
    stresses = with_class(baseline(flop), "M6", "DC", swing_v)

    assert check_both_orders(flop, stresses) == [
        f"{CELL} M6: DC, but its gate N_M6_g swings by {shown} V in the held state"]


def test_clock_and_swing_both_reported(flop):
    stresses = with_class(with_class(baseline(flop), "M1", "DC", VDD), "M17", "DC", 0.4)

    assert check_both_orders(flop, stresses) == sorted([
        f"{CELL} M1: DC, but its gate {CLKN} is a clock-only net",
        f"{CELL} M1: DC, but its gate {CLKN} swings by 0.700 V in the held state",
        f"{CELL} M17: DC, but its gate N_M5_g swings by 0.400 V in the held state",
    ])


@pytest.mark.parametrize("dropped", [["M7"], ["M0"], ["M23"], ["M23", "M0", "M13"]])
def test_missing_device_reported(flop, dropped):
    stresses = [stress for stress in baseline(flop) if stress.name not in dropped]

    assert check_both_orders(flop, stresses) == [f"{CELL}: no stress class for {', '.join(sorted(dropped))}"]


def test_missing_device_reported_before_violations(flop):
    stresses = [stress for stress in with_class(baseline(flop), "M0", "DC", 0.0) if stress.name != "M9"]

    assert check_both_orders(flop, stresses) == [f"{CELL}: no stress class for M9"]


def test_unknown_dc_device_reported(flop):
    stranger = DeviceStress("M99", "nmos_rvt", "nmos", 1, "N_M99_g", "DC", 0.7, 1.0, 0.0)

    violations = check_both_orders(flop, baseline(flop) + [stranger])

    assert any("M99" in violation for violation in violations)
