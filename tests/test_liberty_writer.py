# Liberty writer, read back by liberty-parser, OpenSTA and Yosys

import math
import re
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from pinmargin.liberty.header import THRESHOLDS, read_kit_header
from pinmargin.liberty.model import (
    CellModel, ConstraintArc, ConstraintTable, InputPin, LeakageState, OutputPin, Table, TimingArc,
)
from pinmargin.liberty.reader import read_constraint_tables, read_delay_tables
from pinmargin.liberty.table import interpolate
from pinmargin.liberty.writer import WriterError, condition_name, write_library

TRANSITIONS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
LOADS = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)
CORNER = {"name": "tt_0p70v_125c", "process": "tt", "vdd": 0.7, "temp": 125, "netlist": "fresh"}
GENERATOR = ["python -m pinmargin liberty --corner tt_0p70v_125c", "commit 0123456789ab"]
CLOCK_TRANSITIONS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_NAMES = ("rise_constraint", "fall_constraint")
RELATIVE = 1e-6


def made_up_table(base: float, transitions=TRANSITIONS, loads=LOADS) -> Table:
    """Distinct values with more digits than the writer prints, rising along both axes."""
    return Table(transitions, loads, tuple(
        tuple(base + 0.137 * x + 2.91 * y + x * y / 7000 for y in loads) for x in transitions))


def made_up_flop(arcs=None, name="DFFHQNx1_ASAP7_75t_R", leakage=None) -> CellModel:
    arc = TimingArc(
        related_pin="CLK", timing_type="rising_edge", timing_sense="non_unate",
        cell_rise=made_up_table(41.3), cell_fall=made_up_table(39.7),
        rise_transition=made_up_table(16.1), fall_transition=made_up_table(13.9),
    )
    return CellModel(
        name=name,
        area_um2=0.2916,
        ff={"variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"},
        inputs=(InputPin("CLK", 0.5213, 0.5109, clock=True), InputPin("D", 0.6021, 0.5874)),
        outputs=(OutputPin("QN", "IQN", 46.08, tuple(arcs) if arcs else (arc,)),),
        leakage=leakage or (
            LeakageState("!CLK & !D", 231.4417), LeakageState("!CLK & D", 260.0833),
            LeakageState("CLK & !D", 224.129), LeakageState("CLK & D", 192.2311),
        ),
    )


def plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, list):
        return [plain(item) for item in value]
    return value


def attributes(group) -> dict:
    """Attribute values of one group; a name given more than once maps to the list of its values."""
    result = {}
    for attribute in group.attributes:
        value = plain(attribute.value)
        if attribute.name in result:
            previous = result[attribute.name]
            result[attribute.name] = (previous if isinstance(previous, tuple) else (previous,)) + (value,)
        else:
            result[attribute.name] = value
    return result


def assert_same(actual: dict, expected: dict, where: str) -> None:
    print(f"{where}: {len(expected)} attributes")
    assert sorted(actual) == sorted(expected), where
    for name, value in expected.items():
        if isinstance(value, float):
            assert actual[name] == pytest.approx(value, rel=RELATIVE), f"{where} {name}"
        else:
            assert actual[name] == value, f"{where} {name}"


def axis(group, name: str) -> np.ndarray:
    return np.asarray(group.get_array(name), dtype=float).ravel()


@pytest.fixture(scope="module")
def header(kit):
    return read_kit_header(kit, "R", "tt")


@pytest.fixture(scope="module")
def written(header, tmp_path_factory):
    cell = made_up_flop()
    path = write_library(tmp_path_factory.mktemp("liberty") / "pinmargin.lib", "asap7", header, CORNER,
                         [cell], GENERATOR)
    print(f"wrote {path}")
    return path, cell, parse_liberty(path.read_text())


def test_file_opens_with_the_generator(written):
    path, _, _ = written
    lines = path.read_text().splitlines()
    print("\n".join(lines[:6]))
    assert lines[0] == "/*"
    assert "Generated file" in lines[1]
    assert [line.strip() for line in lines[2:4]] == GENERATOR


def test_library_attributes_read_back(written, header):
    _, _, library = written
    assert library.group_name == "library"
    assert library.args == ["pinmargin_asap7_tt_0p70v_125c"]
    expected = {
        "delay_model": "table_lookup", "time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA",
        "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1pW", "capacitive_load_unit": [1, "ff"],
        "slew_derate_from_library": header.slew_derate_from_library,
        "default_max_transition": header.default_max_transition,
        "nom_process": header.nom_process, "nom_temperature": 125.0, "nom_voltage": 0.7,
        "voltage_map": (["VDD", 0.7], ["VSS", 0]),
        "default_operating_conditions": "PVT_0P7V_125C",
        **{name: getattr(header, name) for name in THRESHOLDS},
    }
    assert_same(attributes(library), expected, "library")
    assert [group.group_name for group in library.groups] == ["operating_conditions", "lu_table_template", "cell"]

    conditions = library.get_group("operating_conditions")
    assert conditions.args == ["PVT_0P7V_125C"]
    assert_same(attributes(conditions), {"process": header.nom_process, "temperature": 125.0, "voltage": 0.7},
                "operating_conditions")


def test_template_reads_back(written):
    _, _, library = written
    template = library.get_group("lu_table_template")
    assert template.args == ["delay_template_7x7"]
    assert attributes(template)["variable_1"] == "input_net_transition"
    assert attributes(template)["variable_2"] == "total_output_net_capacitance"
    print(f"template indices {axis(template, 'index_1')} and {axis(template, 'index_2')}")
    assert axis(template, "index_1") == pytest.approx(TRANSITIONS, rel=RELATIVE)
    assert axis(template, "index_2") == pytest.approx(LOADS, rel=RELATIVE)
    assert sorted(attributes(template)) == ["index_1", "index_2", "variable_1", "variable_2"]


def test_cell_reads_back(written):
    _, cell, library = written
    group = library.get_group("cell", cell.name)
    assert_same(attributes(group), {"area": cell.area_um2, "cell_leakage_power": cell.cell_leakage_power_pw},
                cell.name)
    kinds = [item.group_name for item in group.groups]
    assert kinds == ["pg_pin", "pg_pin"] + ["leakage_power"] * len(cell.leakage) + ["ff", "pin", "pin", "pin"]

    # Compare supply pins
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        assert_same(attributes(group.get_group("pg_pin", name)), {"voltage_name": name, "pg_type": kind},
                    f"pg_pin {name}")

    # Compare leakage states
    for state, leakage in zip(cell.leakage, group.get_groups("leakage_power")):
        assert_same(attributes(leakage), {"when": state.when, "value": state.power_pw, "related_pg_pin": "VDD"},
                    f"leakage_power {state.when}")

    # Compare the flip-flop
    ff = group.get_group("ff")
    assert ff.args == ["IQ", "IQN"]
    assert_same(attributes(ff), {"clocked_on": "CLK", "next_state": "D"}, "ff")

    # Compare input pins
    for pin in cell.inputs:
        expected = {
            "direction": "input", "capacitance": pin.capacitance_ff, "rise_capacitance": pin.rise_capacitance_ff,
            "fall_capacitance": pin.fall_capacitance_ff, "related_power_pin": "VDD", "related_ground_pin": "VSS",
        }
        if pin.clock:
            expected["clock"] = "true"
        assert_same(attributes(group.get_group("pin", pin.name)), expected, f"pin {pin.name}")


def test_output_pin_and_tables_read_back(written):
    _, cell, library = written
    output = cell.outputs[0]
    pin = library.get_group("cell", cell.name).get_group("pin", output.name)
    assert_same(attributes(pin), {
        "direction": "output", "function": output.function, "max_capacitance": output.max_capacitance_ff,
        "related_power_pin": "VDD", "related_ground_pin": "VSS",
    }, f"pin {output.name}")

    timings = pin.get_groups("timing")
    assert len(timings) == len(output.arcs)
    for arc, timing in zip(output.arcs, timings):
        assert_same(attributes(timing), {"related_pin": arc.related_pin, "timing_type": arc.timing_type,
                                         "timing_sense": arc.timing_sense}, f"timing from {arc.related_pin}")
        assert [table.group_name for table in timing.groups] == list(TABLE_NAMES)
        for name in TABLE_NAMES:
            table = getattr(arc, name)
            written_table = timing.get_group(name)
            template = library.get_group("lu_table_template", written_table.args[0])
            values = np.asarray(written_table.get_array("values"), dtype=float)
            error = np.max(np.abs(values / np.asarray(table.values) - 1))
            print(f"{name}: {values.shape} values, largest relative error {error:.1e}")
            assert values.shape == (len(table.index_1), len(table.index_2))
            assert error < RELATIVE
            assert axis(template, "index_1") == pytest.approx(table.index_1, rel=RELATIVE)
            assert axis(template, "index_2") == pytest.approx(table.index_2, rel=RELATIVE)
            assert sorted(attributes(written_table)) == ["values"]


def run_tool(command: list[str], folder) -> str:
    assert shutil.which(command[0]), f"{command[0]} is not on PATH, so the library cannot be checked"
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    print(f"{' '.join(command)} exited {result.returncode}:\n{output}")
    assert result.returncode == 0
    return output


def test_opensta_reads_it_without_warning_and_agrees_with_the_lookup(written, tmp_path):
    path, cell, _ = written
    (tmp_path / "top.v").write_text(
        "module top (clk, d, q);\n  input clk, d;\n  output q;\n"
        f"  {cell.name} flop (.CLK(clk), .D(d), .QN(q));\nendmodule\n")
    (tmp_path / "check.tcl").write_text(
        f"read_liberty {path}\n"
        "read_verilog top.v\n"
        "link_design top\n"
        "create_clock -name clk -period 1000 [get_ports clk]\n"
        "set_clock_transition 30 [get_clocks clk]\n"
        "set_load 3.5 [get_ports q]\n"
        "report_dcalc -from flop/CLK -to flop/QN -digits 6\n")
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], tmp_path)
    assert not re.search(r"warning|error", output, re.IGNORECASE)

    # Read the lookups, which OpenSTA reports rising arc first and each delay ahead of its slew
    looked_up = [float(value) for value in re.findall(r"Table value = (\S+)", output)]
    arc = cell.outputs[0].arcs[0]
    ours = [interpolate(getattr(arc, name), 30, 3.5)
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    print(f"OpenSTA {looked_up}, interpolate {ours}")

    # Compare to 1e-6 relative because OpenSTA holds table values in single precision
    assert looked_up == pytest.approx(ours, rel=RELATIVE)


def test_yosys_reads_it_without_warning(written, tmp_path):
    path, _, _ = written
    output = run_tool(["yosys", "-q", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert output.strip() == ""


def test_different_indices_get_their_own_templates_and_when_is_kept(header, tmp_path):
    shifted_loads = tuple(load * 1.5 for load in LOADS)
    arc = TimingArc(
        related_pin="CLK", timing_type="rising_edge", timing_sense="non_unate", when="D",
        cell_rise=made_up_table(41.3), cell_fall=made_up_table(39.7, loads=shifted_loads),
        rise_transition=made_up_table(16.1, transitions=TRANSITIONS[:5]),
        fall_transition=made_up_table(13.9),
    )
    path = write_library(tmp_path / "templates.lib", "asap7", header, CORNER, [made_up_flop([arc])], GENERATOR)
    library = parse_liberty(path.read_text())
    names = [template.args[0] for template in library.get_groups("lu_table_template")]
    print(f"templates {names}")
    assert names == ["delay_template_7x7", "delay_template_7x7_2", "delay_template_5x7"]

    timing = library.get_group("cell").get_group("pin", "QN").get_group("timing")
    assert_same(attributes(timing), {"related_pin": "CLK", "timing_type": "rising_edge",
                                     "timing_sense": "non_unate", "when": "D"}, "timing with when")
    for name in TABLE_NAMES:
        table = getattr(arc, name)
        template = library.get_group("lu_table_template", timing.get_group(name).args[0])
        assert axis(template, "index_1") == pytest.approx(table.index_1, rel=RELATIVE)
        assert axis(template, "index_2") == pytest.approx(table.index_2, rel=RELATIVE)
    assert run_tool(["yosys", "-q", "-p", f"read_liberty -lib {path}"], tmp_path).strip() == ""
    (tmp_path / "read.tcl").write_text(f"read_liberty {path}\n")
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], tmp_path)
    assert not re.search(r"warning|error", output, re.IGNORECASE)


@pytest.mark.parametrize("vdd, temp, name", [
    (0.7, 25, "PVT_0P7V_25C"),
    (0.63, -40, "PVT_0P63V_N40C"),
    (0.77, 125, "PVT_0P77V_125C"),
])
def test_condition_name(vdd, temp, name):
    print(f"{vdd} V and {temp} C give {condition_name(vdd, temp)}")
    assert condition_name(vdd, temp) == name


def flop_with(**changes) -> CellModel:
    return replace(made_up_flop(), **changes)


def arc_with(**changes) -> TimingArc:
    return replace(made_up_flop().outputs[0].arcs[0], **changes)


def output_with(arc: TimingArc) -> tuple:
    return (replace(made_up_flop().outputs[0], arcs=(arc,)),)


def delay_with(base: float, row: int, column: int, value: float) -> Table:
    table = made_up_table(base)
    rows = [list(values) for values in table.values]
    rows[row][column] = value
    return replace(table, values=tuple(tuple(values) for values in rows))


@pytest.mark.parametrize("arguments, message", [
    ({"cells": [flop_with(outputs=output_with(arc_with(related_pin="SE")))]},
     "related_pin 'SE' is not an input pin"),
    ({"cells": [flop_with(outputs=output_with(arc_with(related_pin="QN")))]},
     "related_pin 'QN' is not an input pin"),
    ({"cells": []}, "no cell to write"),
    ({"cells": [made_up_flop(), made_up_flop()]}, "is given twice"),
    ({"name": "nokit"}, "unknown kit 'nokit'"),
    ({"corner": {key: value for key, value in CORNER.items() if key != "vdd"}}, "vdd missing"),
    ({"corner": {**CORNER, "vdd": 0.0}}, "vdd = 0.0 must be a positive number"),
    ({"corner": {**CORNER, "name": "tt 0.7v"}}, "must hold only letters"),
    ({"corner": {**CORNER, "process": "typical"}}, "process 'typical'"),
    ({"generator_lines": []}, "at least one line must name the generator"),
    ({"generator_lines": ["closes the comment */"]}, "without \\*/"),
    ({"cells": [flop_with(outputs=output_with(arc_with(timing_type="setup_rising")))]},
     "timing_type 'setup_rising' is not a delay arc type"),
    ({"cells": [flop_with(outputs=output_with(arc_with(timing_sense="unate")))]}, "timing_sense 'unate'"),
    ({"cells": [flop_with(outputs=output_with(arc_with(
        cell_fall=Table(TRANSITIONS[::-1], LOADS, made_up_table(1.0).values))))]},
     "pin QN arc from CLK cell_fall: table: index_1 is not strictly increasing"),
    ({"cells": [flop_with(outputs=output_with(arc_with(cell_rise=delay_with(41.3, 3, 4, -1e-9))))]},
     "pin QN arc from CLK cell_rise: table: values row 3 column 4 holds -1e-09, "
     "but a delay or transition cannot be negative"),
    ({"cells": [flop_with(outputs=output_with(arc_with(fall_transition=delay_with(13.9, 0, 0, -1e-9))))]},
     "pin QN arc from CLK fall_transition: table: values row 0 column 0 holds -1e-09"),
    ({"cells": [flop_with(ff={"variables": ["IQ", "IQN"], "clocked_on": "CLK"})]}, "ff has no next_state"),
    ({"cells": [flop_with(ff={"variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D",
                              "clear": "!RESETN"})]}, "ff key clear"),
    ({"cells": [flop_with(ff={"variables": ["IQ", "IQN"], "clocked_on": "CLKX", "next_state": "D"})]},
     "ff clocked_on 'CLKX' names CLKX, which is not a pin"),
    ({"cells": [flop_with(outputs=(replace(made_up_flop().outputs[0], function="IQX"),))]},
     "function 'IQX' names IQX"),
    ({"cells": [flop_with(outputs=output_with(arc_with(when="SE")))]}, "when 'SE' names SE"),
    ({"cells": [flop_with(leakage=(LeakageState("CLK & SI", 1.0),))]}, "leakage when 'CLK & SI' names SI"),
    ({"cells": [flop_with(leakage=())]}, "has no leakage states"),
    ({"cells": [flop_with(leakage=(LeakageState("CLK", -1e-9),))]}, "must be a number of 0 or more"),
    ({"cells": [flop_with(area_um2=0.0)]}, "area_um2 = 0.0 must be a positive number"),
    ({"cells": [flop_with(inputs=(InputPin("CLK", 0.52, 0.0, clock=True), InputPin("D", 0.6, 0.59)))]},
     "fall_capacitance_ff = 0.0"),
    ({"cells": [flop_with(inputs=(InputPin("CLK", 0.52, 0.51), InputPin("D", 0.6, 0.59)))]},
     "no input pin is marked as the clock"),
    ({"cells": [flop_with(outputs=(replace(made_up_flop().outputs[0], function='IQN"'),))]},
     "without quotes"),
])
def test_bad_input_fails_and_writes_nothing(header, tmp_path, arguments, message):
    call = {"path": tmp_path / "bad.lib", "name": "asap7", "header": header, "corner": CORNER,
            "cells": [made_up_flop()], "generator_lines": GENERATOR, **arguments}
    print(f"expecting: {message}")
    with pytest.raises(WriterError, match=message):
        write_library(**call)
    assert not (tmp_path / "bad.lib").exists()


def test_zero_leakage_is_written(header, tmp_path):
    cell = made_up_flop(leakage=(LeakageState("CLK", 0.0), LeakageState("!CLK", 12.5)))
    path = write_library(tmp_path / "zero.lib", "asap7", header, CORNER, [cell], GENERATOR)
    group = parse_liberty(path.read_text()).get_group("cell")
    assert [attributes(item)["value"] for item in group.get_groups("leakage_power")] == [0, 12.5]
    assert attributes(group)["cell_leakage_power"] == 6.25


def test_zero_delay_is_written(header, tmp_path):
    arc = arc_with(cell_rise=delay_with(41.3, 0, 0, 0.0), rise_transition=delay_with(16.1, 6, 6, -0.0))
    path = write_library(tmp_path / "zero_delay.lib", "asap7", header, CORNER,
                         [flop_with(outputs=output_with(arc))], GENERATOR)
    tables = read_delay_tables(path, "DFFHQNx1_ASAP7_75t_R", "QN", "CLK", "rising_edge")
    print(f"cell_rise[0][0] {tables['cell_rise'].values[0][0]!r}, "
          f"rise_transition[6][6] {tables['rise_transition'].values[6][6]!r}")
    assert tables["cell_rise"].values[0][0] == 0
    assert tables["rise_transition"].values[6][6] == 0


# Setup and hold groups on the data pin

def made_up_constraint(base: float, slope: float, transitions=TRANSITIONS, clocks=CLOCK_TRANSITIONS) -> ConstraintTable:
    """Values that cross zero, curve along the data transition and carry more digits than the writer prints."""
    return ConstraintTable(transitions, clocks, tuple(
        tuple(base + slope * x - 0.0613 * y + x * x / 9100 for y in clocks) for x in transitions))


def setup_and_hold(edge: str, offset: float = 0.0) -> tuple:
    return (
        ConstraintArc("CLK", f"setup_{edge}", made_up_constraint(9.3 + offset, 0.09),
                      made_up_constraint(3.1 + offset, 0.11)),
        ConstraintArc("CLK", f"hold_{edge}", made_up_constraint(4.7 + offset, -0.04),
                      made_up_constraint(-2.1 + offset, -0.05)),
    )


def constrained_flop(falling: bool = False) -> CellModel:
    edge = "falling" if falling else "rising"
    cell = made_up_flop(name="DFFLQNx1_ASAP7_75t_R" if falling else "DFFHQNx1_ASAP7_75t_R")
    clock, data = cell.inputs
    arc = replace(cell.outputs[0].arcs[0], timing_type=f"{edge}_edge")
    return replace(
        cell, ff={**cell.ff, "clocked_on": "!CLK" if falling else "CLK"},
        inputs=(clock, replace(data, constraints=setup_and_hold(edge, 1.5 if falling else 0.0))),
        outputs=(replace(cell.outputs[0], arcs=(arc,)),))


def with_constraints(*constraints) -> CellModel:
    cell = made_up_flop()
    return replace(cell, inputs=(cell.inputs[0], replace(cell.inputs[1], constraints=constraints)))


def setup_with(**changes) -> ConstraintArc:
    return replace(setup_and_hold("rising")[0], **changes)


def as_table(table: ConstraintTable) -> Table:
    return Table(table.index_1, table.index_2, table.values)


@pytest.fixture(scope="module")
def constrained(header, tmp_path_factory):
    cells = [constrained_flop(), constrained_flop(falling=True)]
    path = write_library(tmp_path_factory.mktemp("constrained") / "constrained.lib", "asap7", header, CORNER,
                         cells, GENERATOR)
    print(f"wrote {path} with setup and hold groups")
    return path, cells, parse_liberty(path.read_text())


def test_constraint_template_reads_back(constrained):
    _, _, library = constrained
    kinds = [group.group_name for group in library.groups]
    assert kinds == ["operating_conditions", "lu_table_template", "lu_table_template", "cell", "cell"]
    names = [template.args[0] for template in library.get_groups("lu_table_template")]
    print(f"templates {names}")
    assert names == ["delay_template_7x7", "constraint_template_7x7"]

    template = library.get_group("lu_table_template", "constraint_template_7x7")
    assert sorted(attributes(template)) == ["index_1", "index_2", "variable_1", "variable_2"]
    assert attributes(template)["variable_1"] == "constrained_pin_transition"
    assert attributes(template)["variable_2"] == "related_pin_transition"
    assert axis(template, "index_1") == pytest.approx(TRANSITIONS, rel=RELATIVE)
    assert axis(template, "index_2") == pytest.approx(CLOCK_TRANSITIONS, rel=RELATIVE)


def test_constraint_groups_read_back(constrained):
    _, cells, library = constrained
    for cell in cells:
        group = library.get_group("cell", cell.name)
        assert attributes(group.get_group("ff"))["clocked_on"] == cell.ff["clocked_on"]
        for pin in cell.inputs:
            timings = group.get_group("pin", pin.name).get_groups("timing")
            print(f"{cell.name} pin {pin.name}: {len(timings)} timing groups")
            assert len(timings) == len(pin.constraints)
            for arc, timing in zip(pin.constraints, timings):
                where = f"{cell.name} pin {pin.name} {arc.timing_type}"
                assert_same(attributes(timing), {"related_pin": arc.related_pin, "timing_type": arc.timing_type},
                            where)
                assert [table.group_name for table in timing.groups] == list(CONSTRAINT_NAMES)

                # Compare every value, negative ones included
                for name in CONSTRAINT_NAMES:
                    table = getattr(arc, name)
                    written_table = timing.get_group(name)
                    assert written_table.args == ["constraint_template_7x7"]
                    assert sorted(attributes(written_table)) == ["values"]
                    values = np.asarray(written_table.get_array("values"), dtype=float)
                    print(f"{where} {name}: {values.shape} values, {np.sum(values < 0)} negative")
                    assert values.shape == (len(table.index_1), len(table.index_2))
                    assert values == pytest.approx(np.asarray(table.values), rel=RELATIVE)
    assert np.min(np.asarray(cells[0].inputs[1].constraints[1].fall_constraint.values)) < 0


def test_reader_returns_the_written_tables(constrained):
    path, cells, _ = constrained
    for cell in cells:
        for arc in cell.inputs[1].constraints:
            tables = read_constraint_tables(path, cell.name, "D", "CLK", arc.timing_type)
            assert sorted(tables) == sorted(CONSTRAINT_NAMES)
            for name in CONSTRAINT_NAMES:
                expected, found = getattr(arc, name), tables[name]
                print(f"{cell.name} {arc.timing_type} {name}: {len(found.index_1)}x{len(found.index_2)} read back")
                assert isinstance(found, ConstraintTable)
                assert found.index_1 == pytest.approx(expected.index_1, rel=RELATIVE)
                assert found.index_2 == pytest.approx(expected.index_2, rel=RELATIVE)
                assert np.asarray(found.values) == pytest.approx(np.asarray(expected.values), rel=RELATIVE)

        # Read the delay tables of the same cell
        arc = cell.outputs[0].arcs[0]
        tables = read_delay_tables(path, cell.name, "QN", "CLK", arc.timing_type)
        assert sorted(tables) == sorted(TABLE_NAMES)
        for name in TABLE_NAMES:
            assert np.asarray(tables[name].values) == pytest.approx(np.asarray(getattr(arc, name).values),
                                                                      rel=RELATIVE)


def test_opensta_checks_setup_and_hold_with_the_written_tables(constrained, tmp_path):
    path, cells, _ = constrained
    cell = cells[0]
    (tmp_path / "pipeline.v").write_text(
        "module pipeline (clk, d, q);\n  input clk, d;\n  output q;\n  wire middle;\n"
        f"  {cell.name} first (.CLK(clk), .D(d), .QN(middle));\n"
        f"  {cell.name} second (.CLK(clk), .D(middle), .QN(q));\nendmodule\n")
    (tmp_path / "checks.tcl").write_text(
        f"read_liberty {path}\n"
        "read_verilog pipeline.v\n"
        "link_design pipeline\n"
        "create_clock -name clk -period 1000 [get_ports clk]\n"
        "set_clock_transition 30 [get_clocks clk]\n"
        "set_load 3.5 [get_ports q]\n"
        + "".join(f"report_checks -{edge}_to second/D -path_delay {delay} -fields {{slew}} -digits 6\n"
                  for delay in ("max", "min") for edge in ("rise", "fall")))
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", "checks.tcl"], tmp_path)
    assert not re.search(r"warning|error", output, re.IGNORECASE)

    # Read the data edge and slew at second/D and the library check of each path
    arrivals = re.findall(r"(\S+)\s+\S+\s+\S+ ([\^v]) second/D", output)
    checks = re.findall(r"(\S+)\s+\S+\s+library (setup|hold) time", output)
    print(f"arrivals {arrivals}, checks {checks}")
    assert [edge for _, edge in arrivals] == ["^", "v", "^", "v"]
    assert [kind for _, kind in checks] == ["setup", "setup", "hold", "hold"]

    # Look each check up at the reported data slew and the 30 ps clock slew
    setup, hold = cell.inputs[1].constraints
    tables = (setup.rise_constraint, setup.fall_constraint, hold.rise_constraint, hold.fall_constraint)
    looked_up = []
    for (slew, edge), (value, kind), table in zip(arrivals, checks, tables):
        ours = interpolate(as_table(table), float(slew), 30)

        # Undo the sign OpenSTA gives the setup time, which it subtracts from the required time
        looked_up.append(-float(value) if kind == "setup" else float(value))
        print(f"{kind} with data {edge} at {slew} ps: OpenSTA {looked_up[-1]}, interpolate {ours}")
        assert looked_up[-1] == pytest.approx(ours, rel=RELATIVE, abs=1e-5)

    # Confirm that a negative hold time came through
    assert min(looked_up) == looked_up[3] < 0


def test_yosys_reads_constraint_groups_without_warning(constrained, tmp_path):
    path, _, _ = constrained
    output = run_tool(["yosys", "-q", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert output.strip() == ""


def test_zero_and_negative_constraints_and_when_are_written(header, tmp_path):
    zero_row = (0.0, -0.0, -1e-3, 0.0)
    table = ConstraintTable((0.01, 7.5, 30.0), (2.5, 10.0, 40.0, 160.0),
                            (zero_row, (-3.25, -7.0, -15.5, -41.0), (-0.5, 0.0, -9.75, -120.125)))
    other = made_up_constraint(-4.2, -0.03, transitions=TRANSITIONS[:5])
    cell = made_up_flop()
    clock, data = cell.inputs
    enable = InputPin("SE", 0.48, 0.47, constraints=(
        ConstraintArc("CLK", "hold_rising", table, other, when="D"),
        ConstraintArc("CLK", "setup_rising", other, table, when="!D"),
    ))
    cell = replace(cell, inputs=(clock, data, enable))
    path = write_library(tmp_path / "signs.lib", "asap7", header, CORNER, [cell], GENERATOR)

    # Read back the text and the tables
    text = path.read_text()
    print("\n".join(line for line in text.splitlines() if "constraint" in line))
    assert '"0, 0, -0.001, 0", \\' in text
    library = parse_liberty(text)
    names = [template.args[0] for template in library.get_groups("lu_table_template")]
    assert names == ["delay_template_7x7", "constraint_template_3x4", "constraint_template_5x7"]
    timings = library.get_group("cell").get_group("pin", "SE").get_groups("timing")
    assert [attributes(timing)["when"] for timing in timings] == ["D", "!D"]
    for arc in enable.constraints:
        tables = read_constraint_tables(path, cell.name, "SE", "CLK", arc.timing_type, when=arc.when)
        for name in CONSTRAINT_NAMES:
            assert tables[name].index_1 == pytest.approx(getattr(arc, name).index_1, rel=RELATIVE)
            assert np.asarray(tables[name].values) == pytest.approx(np.asarray(getattr(arc, name).values),
                                                                      rel=RELATIVE)
    assert run_tool(["yosys", "-q", "-p", f"read_liberty -lib {path}"], tmp_path).strip() == ""
    (tmp_path / "read.tcl").write_text(f"read_liberty {path}\n")
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], tmp_path)
    assert not re.search(r"warning|error", output, re.IGNORECASE)


PLAIN = made_up_constraint(1.0, 0.1)


def constraint_with(row: int, column: int, value: float) -> ConstraintTable:
    rows = [list(values) for values in PLAIN.values]
    rows[row][column] = value
    return replace(PLAIN, values=tuple(tuple(values) for values in rows))


@pytest.mark.parametrize("cell, message", [
    (with_constraints(setup_with(timing_type="rising_edge")), "timing_type 'rising_edge' is not a constraint type"),
    (with_constraints(setup_with(timing_type="setup")), "timing_type 'setup' is not a constraint type"),
    (with_constraints(setup_with(timing_type="recovery_rising")), "timing_type 'recovery_rising'"),
    (with_constraints(setup_with(related_pin="D")), "related_pin 'D' is not the clock pin of the cell \\(CLK\\)"),
    (with_constraints(setup_with(related_pin="SE")), "related_pin 'SE' is not the clock pin"),
    (with_constraints(setup_with(when="SE")), "when 'SE' names SE"),
    (with_constraints(*setup_and_hold("rising"), setup_with()), "pin D: setup_rising from CLK is given twice"),
    (with_constraints(setup_with(when="D"), setup_with(when="D")), "setup_rising from CLK when D is given twice"),
    (replace(made_up_flop(), inputs=(replace(made_up_flop().inputs[0], constraints=setup_and_hold("rising")),
                                     made_up_flop().inputs[1])),
     "pin CLK: is the clock pin and cannot carry"),
    (with_constraints(setup_with(rise_constraint=as_table(PLAIN))),
     "rise_constraint: expected a ConstraintTable, got Table"),
    (with_constraints(made_up_flop().outputs[0].arcs[0]), "expected a ConstraintArc, got TimingArc"),
    (replace(made_up_flop(), inputs=(made_up_flop().inputs[0],
                                     replace(made_up_flop().inputs[1], constraints=setup_with()))),
     "constraints must be a tuple of ConstraintArc"),
    (with_constraints(setup_with(fall_constraint=replace(PLAIN, index_1=TRANSITIONS[::-1]))),
     "fall_constraint: table: index_1 is not strictly increasing"),
    (with_constraints(setup_with(fall_constraint=replace(PLAIN, index_2=(10.0, 10.0) + CLOCK_TRANSITIONS[2:]))),
     "index_2 is not strictly increasing at 10.0, 10.0"),
    (with_constraints(setup_with(rise_constraint=constraint_with(2, 3, math.nan))),
     "values row 2 holds nan"),
    (with_constraints(setup_with(rise_constraint=constraint_with(6, 0, -math.inf))),
     "values row 6 holds -inf"),
    (with_constraints(setup_with(rise_constraint=replace(
        PLAIN, values=PLAIN.values[:1] + (PLAIN.values[1][:-1],) + PLAIN.values[2:]))),
     "values row 1 has 6 entries for 7 index_2 points"),
    (with_constraints(setup_with(rise_constraint=replace(PLAIN, values=PLAIN.values[:-1]))),
     "values has 6 rows for 7 index_1 points"),
    (with_constraints(setup_with(rise_constraint=replace(PLAIN, index_1=(0.0,) + TRANSITIONS[1:]))),
     "index_1 starts at 0.0 ps, but a pin transition must be positive"),
    (with_constraints(setup_with(rise_constraint=replace(PLAIN, index_2=(-5.0,) + CLOCK_TRANSITIONS[1:]))),
     "index_2 starts at -5.0 ps"),
])
def test_bad_constraint_fails_and_writes_nothing(header, tmp_path, cell, message):
    print(f"expecting: {message}")
    with pytest.raises(WriterError, match=message):
        write_library(tmp_path / "bad.lib", "asap7", header, CORNER, [cell], GENERATOR)
    assert not (tmp_path / "bad.lib").exists()
