# Falling-edge and low-Vt flops from their descriptions

import dataclasses
import re

import pytest

from pinmargin.ageing import write_netlist
from pinmargin.characterize import capacitance, constraint, delay, leakage
from pinmargin.characterize.testbench import CharacterizationError, latch_nodes, open_testbench
from pinmargin.netlist import CellNetlist
from pinmargin.spice import SpiceError

FALLING = "DFFLQNx1_ASAP7_75t_R"
LOW_VT = "DFFHQNx3_ASAP7_75t_L"
RISING = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7
TEMP = 25.0
POINT = (20.0, 2.88)


@pytest.fixture(scope="module")
def models(kit) -> str:
    return str(kit.models("tt"))


@pytest.fixture(scope="module")
def fresh(kit, tmp_path_factory):
    """Fresh aged-format netlists of the two flops."""
    folder = tmp_path_factory.mktemp("fresh")
    paths = {}
    for name in (FALLING, LOW_VT):
        paths[name] = folder / f"{name}.sp"
        write_netlist(paths[name], CellNetlist.from_file(kit.netlist(name.rsplit("_", 1)[1]), name), {},
                      [f"fresh {name} for the flop tests"])
    return paths


def source(deck_text: str, name: str) -> list[tuple[float, float]]:
    """The (time in ps, volts) corners of a PWL source of a deck."""
    line = next(line for line in deck_text.splitlines() if line.startswith(f"{name} "))
    numbers = re.findall(r"([-\d.e+]+)p? ([-\d.e+]+)", line.split("pwl(", 1)[1])
    return [(float(time), float(level)) for time, level in numbers]


# Deck text

def test_falling_edge_deck_clock_and_measure(fresh, models):
    bench = open_testbench(fresh[FALLING], models, VDD, TEMP, FALLING)

    deck = delay.clock_to_q_deck(bench, 20.0, 2.88, "fall")

    clock = source(deck.text, "vclk")
    print(f"CLK corners: {clock}")
    assert clock[0][1] == VDD and clock[-2][1] == VDD and clock[-1][1] == 0.0
    assert "trig v(clk) val=0.35 td=300p fall=1 targ v(qn)" in deck.text
    assert "cload qn 0 2.88f" in deck.text


def test_rising_edge_deck_is_unchanged_in_form(kit, tmp_path, models):
    path = tmp_path / f"{RISING}.sp"
    write_netlist(path, CellNetlist.from_file(kit.netlist("R"), RISING), {}, ["fresh"])
    bench = open_testbench(path, models, VDD, TEMP, RISING)

    deck = delay.clock_to_q_deck(bench, 20.0, 2.88, "rise")

    clock = source(deck.text, "vclk")
    assert clock[0][1] == 0.0 and clock[-1][1] == VDD
    assert "td=300p rise=1 targ v(qn)" in deck.text


@pytest.mark.parametrize("clock, data, stored, when, master", [
    (1, 0, 0, "CLK & !D & QN", False),
    (0, 0, 0, "!CLK & !D & QN", True),
    (0, 1, 1, "!CLK & D & !QN", True),
    (1, 1, 1, "CLK & D & !QN", False),
])
def test_falling_edge_leakage_state_holds_master_while_clock_low(fresh, models, clock, data, stored, when, master):
    bench = open_testbench(fresh[FALLING], models, VDD, TEMP, FALLING)

    deck = leakage.leakage_deck(bench, {"CLK": clock, "D": data}, stored)

    assert leakage.when(bench, {"CLK": clock, "D": data}, stored) == when
    initial = next(line for line in deck.text.splitlines() if line.startswith(".ic"))
    assert (f"x1.{bench.master_node}" in initial) is master
    assert f"vclk clk 0 {bench.level(clock):.9g}" in deck.text


def test_falling_edge_data_pin_measured_with_master_open(fresh, models):
    bench = open_testbench(fresh[FALLING], models, VDD, TEMP, FALLING)

    deck = capacitance.capacitance_deck(bench, "D")

    assert "vclk clk 0 0.7" in deck.text
    assert capacitance.pins(bench) == ["CLK", "D"]


def test_low_vt_output_has_three_fingers_of_each_polarity(kit):
    netlist = CellNetlist.from_file(kit.netlist("L"), LOW_VT)
    nets = netlist.connectivity()
    drivers = [device for device in netlist.devices.values()
               if "QN" in (nets.net(device.drain), nets.net(device.source))]

    slave, master = latch_nodes(netlist, "QN")

    print(f"{LOW_VT}: {len(drivers)} output devices, slave {slave}, master {master}")
    assert sorted(device.polarity for device in drivers) == ["nmos"] * 3 + ["pmos"] * 3


def test_output_driven_by_one_polarity_refused(kit):
    netlist = CellNetlist.from_file(kit.netlist("L"), LOW_VT)
    nets = netlist.connectivity()
    for name, device in list(netlist.devices.items()):
        if "QN" in (nets.net(device.drain), nets.net(device.source)) and device.polarity == "pmos":
            del netlist.devices[name]

    with pytest.raises(CharacterizationError, match="QN is not driven by one inverter"):
        latch_nodes(netlist, "QN")


def test_output_of_unknown_function_refused(fresh, models):
    bench = open_testbench(fresh[FALLING], models, VDD, TEMP, FALLING)
    liberty = dict(bench.description.liberty, functions={"QN": "!IQ"})
    odd = dataclasses.replace(bench, description=dataclasses.replace(bench.description, liberty=liberty))

    with pytest.raises(CharacterizationError, match="output QN = '!IQ' is neither state variable IQ nor IQN"):
        odd.output_bit(0)


def test_netlist_of_another_flop_refused(fresh, models):
    with pytest.raises(CharacterizationError, match=f"{re.escape(str(fresh[FALLING]))}: .*{LOW_VT}"):
        open_testbench(fresh[FALLING], models, VDD, TEMP, LOW_VT)


def test_latch_refused_by_flop_testbench(kit, tmp_path, models):
    name = "DHLx1_ASAP7_75t_R"
    path = tmp_path / f"{name}.sp"
    write_netlist(path, CellNetlist.from_file(kit.netlist("R"), name), {}, ["fresh"])

    with pytest.raises(CharacterizationError, match="only flip-flops are characterised so far, not a latch"):
        open_testbench(path, models, VDD, TEMP, name)


# ngspice

@pytest.mark.spice
def test_swapped_edge_fails_because_qn_does_not_move(fresh, models, runner):
    bench = open_testbench(fresh[FALLING], models, VDD, TEMP, FALLING)
    swapped = dataclasses.replace(bench, description=dataclasses.replace(bench.description, active="rising"))

    for edge in delay.QN_EDGES:
        deck = delay.clock_to_q_deck(swapped, *POINT, edge)
        print(f"{deck.name}: expecting a failed delay measure")
        with pytest.raises(SpiceError, match="delay"):
            runner.run([deck], label="swapped edge")


@pytest.mark.spice
@pytest.mark.parametrize("name", [FALLING, LOW_VT])
def test_clock_to_qn_against_write_start(fresh, models, runner, name):
    bench = open_testbench(fresh[name], models, VDD, TEMP, name)

    for edge in delay.QN_EDGES:
        decks = [delay.clock_to_q_deck(bench, *POINT, edge, start=start) for start in ("ic", "write")]
        quick, written = runner.run(decks, label=f"{name} QN {edge}")
        quick_ps, _ = delay.read_edge(quick, edge, VDD, decks[0].name)
        written_ps, _ = delay.read_edge(written, edge, VDD, decks[1].name)
        print(f"{name} QN {edge}: {quick_ps:.3f} ps from .ic, {written_ps:.3f} ps after a write cycle")
        assert quick_ps == pytest.approx(written_ps, abs=0.1)


@pytest.mark.spice
def test_falling_edge_setup_holds_and_breaks(fresh, models, runner):
    settings = constraint.Settings()
    [result] = constraint.search_points(runner, fresh[FALLING], models, VDD, TEMP, "setup", "rise", [(40.0, 40.0)],
                                        settings, cell=FALLING, log=print)
    bench = open_testbench(fresh[FALLING], models, VDD, TEMP, FALLING)

    holds, broken = constraint.replay(runner, bench, "setup", "rise", (40.0, 40.0), result.pushout, "pushout",
                                      settings)

    print(f"{FALLING} setup rise_constraint at D 40 ps, CLK 40 ps: {result.pushout:.3f} ps")
    assert holds and broken
