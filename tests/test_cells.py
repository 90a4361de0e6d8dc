# Cell description tests

import dataclasses
import re

import pytest

from pinmargin.cells import CHARACTERISED, FOLDER, CellError, load, parse
from pinmargin.netlist import CellNetlist, NetlistError

FLOP = "DFFHQNx1_ASAP7_75t_R"
CLOCK_GATE = "ICGx1_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"


def kit_cell(kit, name: str) -> CellNetlist:
    return CellNetlist.from_file(kit.netlist(name.rsplit("_", 1)[1]), name)


def edited(tmp_path, name: str, old: str, new: str):
    text = (FOLDER / f"{name}.toml").read_text()
    assert text.count(old) == 1, f"{old!r} must occur exactly once in {name}.toml"
    path = tmp_path / f"{name}.toml"
    path.write_text(text.replace(old, new))
    return path


def parse_file(path):
    return parse(path.read_text(), str(path))


# The six descriptions

def test_six_cells_characterised():
    assert sorted(CHARACTERISED) == sorted(path.stem for path in FOLDER.glob("*.toml"))
    assert len(CHARACTERISED) == 6


@pytest.mark.parametrize("name", CHARACTERISED)
def test_description_matches_kit_netlist(kit, name):
    description = load(name)
    cell = kit_cell(kit, name)

    description.check_netlist(cell)

    assert description.name == name
    assert description.vt == name.rsplit("_", 1)[1]
    assert description.clock == "CLK"
    assert sorted(description.held) == [0, 1]
    print(f"{name}: pins {', '.join(description.pins)}, {len(cell.devices)} devices")


def test_dffhqnx3_from_low_vt_netlist(kit):
    description = load("DFFHQNx3_ASAP7_75t_L")

    assert description.vt == "L"
    description.check_netlist(CellNetlist.from_file(kit.netlist("L"), description.name))


@pytest.mark.parametrize("name, group, active, inputs", [
    (FLOP, "ff", "rising", ["CLK", "D"]),
    ("DFFLQNx1_ASAP7_75t_R", "ff", "falling", ["CLK", "D"]),
    (LATCH, "latch", "high", ["CLK", "D"]),
    (CLOCK_GATE, "clock_gate", "rising", ["ENA", "SE", "CLK"]),
    ("SDFHx1_ASAP7_75t_R", "ff", "rising", ["CLK", "SE", "D", "SI"]),
])
def test_group_edge_and_inputs(name, group, active, inputs):
    description = load(name)

    assert (description.group, description.active) == (group, active)
    assert description.inputs == inputs


def test_held_states_of_side_inputs():
    assert load(CLOCK_GATE).held == {0: {"ENA": 0, "SE": 0}, 1: {"ENA": 1, "SE": 0}}
    assert load("SDFHx1_ASAP7_75t_R").held == {0: {"D": 0, "SE": 0, "SI": 0}, 1: {"D": 1, "SE": 0, "SI": 0}}


def test_copy_parses_as_loaded(tmp_path):
    path = edited(tmp_path, FLOP, 'vt = "R"', 'vt = "R"')

    assert parse_file(path) == dataclasses.replace(load(FLOP), source=str(path))


# Garbled descriptions

@pytest.mark.parametrize("name, old, new, message", [
    (FLOP, "[held.0]\nD = 0\n\n[held.1]\nD = 1\n", "", "held missing"),
    (FLOP, "[held.0]\nD = 0\n\n[held.1]\nD = 1\n", "[held]\n", "no held state"),
    (FLOP, "[held.1]\nD = 1\n", "[held.1]\nD = 1\nRESET = 0\n", "held state 1 sets unknown pin RESET"),
    (FLOP, "[held.0]\nD = 0\n", "[held.0]\nD = 0\nCLK = 0\n",
     "held state 0 sets pin CLK, which is not a data or side input"),
    (FLOP, "[held.1]\nD = 1\n", "[held.1]\nD = 1\nQN = 0\n",
     "held state 1 sets pin QN, which is not a data or side input"),
    (FLOP, "[held.1]\nD = 1\n", "[held.1]\nD = 2\n", "held state 1 sets D to 2, not 0 or 1"),
    (FLOP, "[held.1]\nD = 1\n", "[held.1]\nD = true\n", "held state 1 sets D to True, not 0 or 1"),
    (FLOP, "[held.0]\nD = 0\n", "[held.0]\nD = -1\n", "held state 0 sets D to -1, not 0 or 1"),
    (FLOP, "[held.1]\nD = 1\n", "[held.1]\n", "held state 1 leaves input D unset"),
    (CLOCK_GATE, "ENA = 1\nSE = 0\n", "ENA = 1\n", "held state 1 leaves input SE unset"),
    (FLOP, "[held.1]", "[held.2]", "held state '2' must be 0 or 1"),
    (FLOP, 'clock = "CLK"', 'clock = "QN"', "clock pin QN is not an input pin"),
    (FLOP, 'clock = "CLK"', 'clock = "CK"', "clock pin CK is not an input pin"),
    (FLOP, 'active = "rising"', 'active = "high"', "a ff is not active on 'high'"),
    (LATCH, 'active = "high"', 'active = "rising"', "a latch is not active on 'rising'"),
    (CLOCK_GATE, 'active = "rising"', 'active = "falling"', "a clock_gate is not active on 'falling'"),
    (FLOP, 'vt = "R"', 'vt = "L"', "Vt 'L' does not match the cell name DFFHQNx1_ASAP7_75t_R"),
    (FLOP, 'vt = "R"', 'vt = "SL"', "Vt 'SL' does not match the cell name DFFHQNx1_ASAP7_75t_R"),
    (FLOP, 'vt = "R"', 'vt = "RVT"', "Vt 'RVT' does not match the cell name DFFHQNx1_ASAP7_75t_R"),
    (FLOP, 'group = "ff"', 'group = "register"', "group 'register' is not one of ff, latch, clock_gate"),
    (FLOP, 'QN = "output"', 'QN = "inout"', "pin QN has direction 'inout'"),
    (FLOP, 'clock = "CLK"\n', "", "clock missing"),
])
def test_garbled_description_named(tmp_path, name, old, new, message):
    path = edited(tmp_path, name, old, new)

    with pytest.raises(CellError, match=re.escape(f"{path}: {message}")):
        parse_file(path)


def test_toml_syntax_error_named(cases):
    path = cases / "cell_syntax_error.toml"

    with pytest.raises(CellError, match=re.escape(f"{path}: ") + r"Invalid value \(at line 6, column 10\)"):
        parse_file(path)


def test_held_state_not_a_table_named(tmp_path):
    path = edited(tmp_path, FLOP, "[held.0]\nD = 0\n", "[held]\n0 = 0\n")

    with pytest.raises(CellError, match="held state 0"):
        parse_file(path)


def test_missing_description_named():
    with pytest.raises(CellError, match=r"no cell description for nokit_cell; described cells: DFFHQNx1_ASAP7_75t_R, "):
        load("nokit_cell")


# Pins against netlist ports

@pytest.mark.parametrize("output, functions, pins", [
    ('QN = "output"\nQ = "output"\n', '{ QN = "IQN", Q = "IQ" }', "['CLK', 'D', 'Q', 'QN']"),
    ('Q = "output"\n', '{ Q = "IQN" }', "['CLK', 'D', 'Q']"),
])
def test_extra_or_renamed_pin_refused(kit, tmp_path, output, functions, pins):
    path = edited(tmp_path, FLOP, 'QN = "output"\n', output)
    path.write_text(path.read_text().replace('{ QN = "IQN" }', functions))
    description = parse_file(path)

    with pytest.raises(CellError, match=re.escape(f"pins {pins} differ from the netlist ports ['CLK', 'D', 'QN']")):
        description.check_netlist(kit_cell(kit, FLOP))


@pytest.mark.parametrize("old, new, message", [
    ('functions = { QN = "IQN" }', 'functions = { QN = "IQN", Q = "IQ" }', "function of Q, which is not an output pin"),
    ('functions = { QN = "IQN" }', 'functions = { D = "IQN", QN = "IQN" }', "function of D, which is not an output pin"),
    ('functions = { QN = "IQN" }', 'functions = {}', "output QN has no function"),
    ('pin = "D"', 'pin = "CLK"', "constrained pin CLK is not a data or side input"),
    ('pin = "D"', 'pin = "QN"', "constrained pin QN is not a data or side input"),
    ('pin = "D"', 'pin = "SE"', "constrained pin SE is not a data or side input"),
    ('pin = "D"', 'pins = "D"', "a \\[\\[constrained\\]\\] table needs a pin"),
    ('pin = "D"', 'pin = "D"\nedge = "rise"', "constrained pin D has unknown keys edge"),
    ('pin = "D"', 'pin = "D"\nwhen = "!SE"\nsdf_cond = "SE == 0"',
     "constrained pin D when !SE: when names SE, which is not another data or side input"),
    ('pin = "D"', 'pin = "D"\n\n[[constrained]]\npin = "D"', "constrained pin D is listed twice"),
])
def test_bad_output_or_constrained_pin_names_file(tmp_path, old, new, message):
    path = edited(tmp_path, FLOP, old, new)

    with pytest.raises(CellError, match=f"{re.escape(str(path))}: {message}"):
        parse_file(path)


def test_constrained_pin_missing_from_netlist_names_file(kit, tmp_path):
    path = edited(tmp_path, FLOP, 'D = "input"\n', 'D = "input"\nSI = "input"\n')
    path.write_text(path.read_text().replace('pin = "D"', 'pin = "SI"\nwhen = "!D"\nsdf_cond = "D == 0"')
                    .replace('next_state = "D"', 'next_state = "SI"').replace("D = 0\n", "D = 0\nSI = 0\n")
                    .replace("D = 1\n", "D = 1\nSI = 0\n"))
    description = parse_file(path)

    with pytest.raises(CellError, match=re.escape(f"{path}: constrained pin SI is not a port of {FLOP}")):
        description.check_netlist(kit_cell(kit, FLOP))


@pytest.mark.parametrize("name, constrained, outputs, rising", [
    (FLOP, ("D",), ["QN"], True),
    ("DFFLQNx1_ASAP7_75t_R", ("D",), ["QN"], False),
    ("DFFHQNx3_ASAP7_75t_L", ("D",), ["QN"], True),
])
def test_flop_constrained_pins_and_edge(name, constrained, outputs, rising):
    description = load(name)

    assert description.constrained == constrained
    assert description.outputs == outputs
    assert description.rising is rising


@pytest.mark.parametrize("name, other", [(LATCH, FLOP), (FLOP, "SDFHx1_ASAP7_75t_R"), (CLOCK_GATE, FLOP)])
def test_description_of_another_cell_refused(kit, name, other):
    with pytest.raises(CellError, match="differ from the netlist ports"):
        load(name).check_netlist(kit_cell(kit, other))


# Netlist without the cell

def test_netlist_without_the_cell(cases):
    with pytest.raises(NetlistError, match=f"cell {FLOP} is not in the netlist"):
        CellNetlist.from_file(cases / "cell_absent.sp", FLOP)
