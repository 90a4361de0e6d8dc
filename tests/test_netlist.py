# Cell netlist transformer tests

import re

import pytest

from pinmargin.netlist import (
    GATE_NODE_PREFIX,
    SOURCE_PREFIX,
    CellNetlist,
    NetlistError,
    device_on_pin,
    header_includes,
    parse_subckts,
    rail_and_output_devices,
)

NAND2 = "NAND2xp33_ASAP7_75t_R"
NOR2 = "NOR2xp33_ASAP7_75t_R"
RING_CELLS = (NAND2, NOR2)

# Distinct shifts so that a swapped device or sign shows up
SHIFTS_V = {"M0": 0.011, "M1": 0.012, "M2": 0.021, "M3": 0.022}

SWAPPED_STACK = """
.subckt NAND2x_SWAPPED VSS VDD A B Y
M0 mid B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 Y A mid VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M2 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M3 VDD B Y VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends
"""


def top_lines(text: str, cell: str) -> list[str]:
    lines = text.splitlines()
    start = lines.index(f".subckt {cell} VSS VDD A B Y")
    end = lines.index(f".ends {cell}")
    return lines[start + 1:end]


def source_lines(text: str, cell: str) -> dict[str, list[str]]:
    found: dict[str, list[str]] = {}
    for line in top_lines(text, cell):
        tokens = line.split()
        if tokens[0].startswith(SOURCE_PREFIX):
            found.setdefault(tokens[0][len(SOURCE_PREFIX):], []).append(line)
    return found


def line_of(path, prefix: str) -> int:
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith(prefix):
            return number
    raise AssertionError(f"{path} has no line starting with {prefix!r}")


@pytest.fixture(params=RING_CELLS)
def ring_cell(request, kit_library) -> CellNetlist:
    return CellNetlist(kit_library, request.param)


# Kit cells

@pytest.mark.parametrize("cell_name", RING_CELLS)
def test_kit_cell_parses(kit_library, cell_name):
    cell = CellNetlist(kit_library, cell_name)

    assert cell.ports == ["VSS", "VDD", "A", "B", "Y"]
    assert sorted(cell.devices) == ["M0", "M1", "M2", "M3"]
    assert [cell.devices[name].polarity for name in ("M0", "M1", "M2", "M3")] == ["nmos", "nmos", "pmos", "pmos"]
    assert all(not device.has_source for device in cell.devices.values())
    assert cell.shifts() == {"M0": 0.0, "M1": 0.0, "M2": 0.0, "M3": 0.0}
    assert cell.top.name == cell_name
    assert len(cell.subckts) == 5
    assert all(subckt.name.startswith(f"PM_{cell_name}%") for subckt in cell.subckts[:-1])


def test_kit_nfin(kit_library):
    nand = CellNetlist(kit_library, NAND2)
    nor = CellNetlist(kit_library, NOR2)

    assert [nand.devices[name].nfin for name in ("M0", "M1", "M2", "M3")] == [2, 2, 1, 1]
    assert [nor.devices[name].nfin for name in ("M0", "M1", "M2", "M3")] == [1, 1, 2, 2]


def test_devices_renamed_without_width(ring_cell):
    text = ring_cell.text()
    lines = top_lines(text, ring_cell.cell)
    devices = [line for line in lines if line.split()[0][0] in "MmNn"]

    assert [line.split()[0] for line in devices] == ["NM0", "NM1", "NM2", "NM3"]
    assert not re.search(r"(^|\s)w=", text, re.IGNORECASE)
    assert not any("$" in line for line in devices)


def test_one_gate_source_per_device(ring_cell):
    text = ring_cell.text()
    sources = source_lines(text, ring_cell.cell)
    devices = {line.split()[0][1:]: line.split() for line in top_lines(text, ring_cell.cell) if line.startswith("N")}

    assert sorted(sources) == sorted(ring_cell.devices)
    for name, lines in sources.items():
        assert len(lines) == 1
        _, outer, inner, value = lines[0].split()
        assert outer == ring_cell.devices[name].gate_pin
        assert inner == f"{GATE_NODE_PREFIX}{name}"
        assert devices[name][2] == inner
        assert text.split().count(inner) == 2
        assert float(value) == 0.0


def test_gate_pin_is_the_kit_gate_node(kit_library):
    cell = CellNetlist(kit_library, NAND2)

    assert {name: device.gate_pin for name, device in cell.devices.items()} == {
        "M0": "N_M0_g", "M1": "N_M1_g", "M2": "N_M2_g", "M3": "N_M3_g",
    }


# Sign convention

def test_source_sign_follows_polarity(ring_cell):
    text = ring_cell.text(SHIFTS_V)
    values = {name: float(lines[0].split()[-1]) for name, lines in source_lines(text, ring_cell.cell).items()}

    assert values == {"M0": 0.011, "M1": 0.012, "M2": -0.021, "M3": -0.022}


def test_source_value_helper(ring_cell):
    nmos = ring_cell.devices["M0"]
    pmos = ring_cell.devices["M2"]

    assert CellNetlist.source_value(nmos, 0.05) == 0.05
    assert CellNetlist.source_value(pmos, 0.05) == -0.05


def test_text_leaves_cell_unchanged(ring_cell):
    ring_cell.text(SHIFTS_V)

    assert set(ring_cell.shifts().values()) == {0.0}


def test_shift_for_unknown_device_refused(ring_cell):
    with pytest.raises(NetlistError, match="no device M9"):
        ring_cell.text({"M9": 0.01})


def test_netlist_without_sources(ring_cell):
    text = ring_cell.text(sources=False)

    assert not source_lines(text, ring_cell.cell)
    assert GATE_NODE_PREFIX not in text
    with pytest.raises(NetlistError, match="cannot carry a shift"):
        ring_cell.text({"M0": 0.001}, sources=False)


# Idempotence

def test_transform_is_idempotent(ring_cell):
    once = ring_cell.text(SHIFTS_V)
    again = CellNetlist.from_text(once, ring_cell.cell)

    assert again.shifts() == SHIFTS_V
    assert all(device.has_source for device in again.devices.values())
    assert again.text() == once
    assert len(source_lines(again.text(), ring_cell.cell)) == len(ring_cell.devices)


def test_transformed_values_can_be_set_again(ring_cell):
    once = CellNetlist.from_text(ring_cell.text(SHIFTS_V), ring_cell.cell)
    changed = {"M0": 0.031, "M3": 0.0}
    twice = CellNetlist.from_text(once.text(changed), ring_cell.cell)

    assert twice.shifts() == {**SHIFTS_V, **changed}
    assert {name: len(lines) for name, lines in source_lines(twice.text(), ring_cell.cell).items()} == {
        "M0": 1, "M1": 1, "M2": 1, "M3": 1,
    }
    assert {name: device.gate_pin for name, device in twice.devices.items()} == {
        name: device.gate_pin for name, device in ring_cell.devices.items()
    }


# Stack from connectivity

@pytest.mark.parametrize("cell_name, polarity", [(NAND2, "nmos"), (NOR2, "pmos")])
def test_rail_and_output_pins(kit_library, cell_name, polarity):
    cell = CellNetlist(kit_library, cell_name)

    assert rail_and_output_devices(cell, polarity) == ("A", "B")


def test_rail_and_output_pins_swapped():
    cell = CellNetlist.from_text(SWAPPED_STACK, "NAND2x_SWAPPED")

    assert rail_and_output_devices(cell, "nmos") == ("B", "A")


def test_rail_and_output_pins_ignore_device_order():
    lines = SWAPPED_STACK.strip().splitlines()
    reordered = "\n".join([lines[0], lines[2], lines[1], *lines[3:]])
    cell = CellNetlist.from_text(reordered, "NAND2x_SWAPPED")

    assert rail_and_output_devices(cell, "nmos") == ("B", "A")


def test_parallel_devices_are_no_stack(kit_library):
    cell = CellNetlist(kit_library, NAND2)

    with pytest.raises(NetlistError, match=f"{NAND2}: no pmos stack from VDD to Y"):
        rail_and_output_devices(cell, "pmos")


def test_device_on_pin(kit_library):
    cell = CellNetlist(kit_library, NAND2)

    assert device_on_pin(cell, "nmos", "A") == "M0"
    assert device_on_pin(cell, "nmos", "B") == "M1"
    assert device_on_pin(cell, "pmos", "B") == "M3"
    with pytest.raises(NetlistError, match="expected one nmos device on pin Y"):
        device_on_pin(cell, "nmos", "Y")


def test_parasitic_port_count_checked():
    text = """.subckt PM_INVx_FEW%Y vss 3 4 1
r1 3 1 0.5
r2 4 1 0.5
.ends
.subckt INVx_FEW VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_INVx_FEW%Y vss Y N_M0_d PM_INVx_FEW%Y
.ends
"""
    cell = CellNetlist.from_text(text, "INVx_FEW")

    with pytest.raises(NetlistError, match="line 8: x_PM_INVx_FEW%Y connects 3 nets to 4 ports"):
        cell.connectivity()


# Signoff form

def test_signoff_form_matches_kit(kit_library, cases):
    kit_cell = CellNetlist(kit_library, NAND2)
    signoff = CellNetlist.from_file(cases / "NAND2xp33_signoff.sp", NAND2)

    def fields(cell):
        return {
            name: (device.drain, device.gate_pin, device.source, device.bulk, device.model, device.polarity,
                   device.nfin, [param.lower() for param in device.params])
            for name, device in cell.devices.items()
        }

    assert fields(signoff) == fields(kit_cell)
    assert rail_and_output_devices(signoff, "nmos") == ("A", "B")


def test_signoff_form_writes_the_kit_devices(kit_library, cases):
    kit_text = CellNetlist(kit_library, NAND2).text(SHIFTS_V)
    signoff_text = CellNetlist.from_file(cases / "NAND2xp33_signoff.sp", NAND2).text(SHIFTS_V)

    def devices_and_sources(text):
        return [line.lower() for line in top_lines(text, NAND2) if line.startswith(("N", SOURCE_PREFIX))]

    assert devices_and_sources(signoff_text) == devices_and_sources(kit_text)


# Broken netlists

def test_garbled_device_line(cases):
    path = cases / "garbled_device.sp"
    number = line_of(path, "M1 ")

    with pytest.raises(NetlistError) as error:
        CellNetlist.from_file(path, "NAND2x_GARBLED")
    assert f"{path}:{number}:" in str(error.value)
    assert "drain, gate, source, bulk and model" in str(error.value)


def test_garbled_device_parameter(cases):
    path = cases / "garbled_parameter.sp"
    number = line_of(path, "M3 ")

    with pytest.raises(NetlistError) as error:
        CellNetlist.from_file(path, "NAND2x_GARBLED")
    assert f"{path}:{number}:" in str(error.value)
    assert "nfin" in str(error.value)


def test_device_line_field_count():
    header = ".subckt INVx_SHORT VSS VDD A Y\n"
    five = header + "M0 Y A VSS VSS\nM1 Y A VDD VDD pmos_rvt\n.ends\n"
    six = header + "M0 Y A VSS VSS nmos_rvt\nM1 Y A VDD VDD pmos_rvt\n.ends\n"

    with pytest.raises(NetlistError, match="<netlist>:2:"):
        CellNetlist.from_text(five, "INVx_SHORT")
    cell = CellNetlist.from_text(six, "INVx_SHORT")
    assert sorted(cell.devices) == ["M0", "M1"]
    with pytest.raises(NetlistError, match="M0 has no nfin"):
        cell.devices["M0"].nfin


def test_truncated_subckt(cases):
    path = cases / "truncated_subckt.sp"
    number = line_of(path, ".subckt INVx_CUT ")

    with pytest.raises(NetlistError) as error:
        CellNetlist.from_file(path, "INVx_CUT")
    assert f"{path}:{number}:" in str(error.value)
    assert "INVx_CUT is truncated" in str(error.value)


def test_truncated_subckt_before_next(cases):
    path = cases / "truncated_subckt.sp"
    text = path.read_text() + ".subckt INVx_NEXT VSS VDD A Y\n.ends\n"
    number = len(path.read_text().splitlines()) + 1

    with pytest.raises(NetlistError, match=re.escape(f"<netlist>:{number}: .subckt inside INVx_CUT")):
        parse_subckts(text)


def test_missing_parasitic_subckt(cases):
    path = cases / "missing_parasitic.sp"
    number = line_of(path, "x_PM_INVx_LOST%Y ")

    with pytest.raises(NetlistError, match=rf"line {number}: INVx_LOST instantiates PM_INVx_LOST%Y"):
        CellNetlist.from_file(path, "INVx_LOST")


def test_cell_not_in_file(kit_library):
    with pytest.raises(NetlistError, match="cell NAND9xp33_ASAP7_75t_R is not in the netlist"):
        CellNetlist(kit_library, "NAND9xp33_ASAP7_75t_R")


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="netlist file missing"):
        CellNetlist.from_file(tmp_path / "absent.sp", NAND2)


@pytest.mark.parametrize("text, message", [
    (".ends\n", "<netlist>:1: .ends without .subckt"),
    (".subckt INVx VSS VDD A Y\n.ends INVx_OTHER\n", "<netlist>:2: .ends INVx_OTHER closes INVx"),
    ("+ VSS VDD\n", "<netlist>:1: continuation line with nothing before it"),
    (".subckt\n.ends\n", "<netlist>:1: .subckt without a name"),
])
def test_broken_structure(text, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        parse_subckts(text)


@pytest.mark.parametrize("continuation", ["+A Y", "+ A Y", "+\tA Y", "+  A   Y"])
def test_continuation_without_space_keeps_every_port(continuation):
    text = f".subckt INVx VSS VDD\n{continuation}\nM0 Y A VSS VSS nmos_rvt nfin=2\n.ends\n"
    assert parse_subckts(text)["INVx"].ports == ["VSS", "VDD", "A", "Y"]


# Broken gate sources

INVERTER = """.subckt INVx_AGED VSS VDD A Y
NM0 Y g_bti_M0 VSS VSS nmos_rvt l=2e-08 nfin=2
{source}
NM1 Y A VDD VDD pmos_rvt l=2e-08 nfin=2
.ends INVx_AGED
"""


@pytest.mark.parametrize("source, message", [
    ("VBTI_M0 A g_bti_M0 0.0x5", ":3: gate source value unreadable"),
    ("VBTI_M0 A g_bti_M0 dc", ":3: gate source value unreadable"),
    ("VBTI_M0 A g_bti_M0", ":3: gate source needs two nodes and a value"),
    ("VBTI_M0 A g_bti_M9 0.05", ":2: NM0 gate g_bti_M0 is not the node of VBTI_M0"),
    ("VBTI_M7 A g_bti_M7 0.05", "gate sources without a device: M7"),
    ("NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=2", ":3: device M0 appears twice"),
    ("L1 A Y 1n", ":3: unexpected element in INVx_AGED"),
])
def test_broken_gate_source(source, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        CellNetlist.from_text(INVERTER.format(source=source), "INVx_AGED")


def test_good_gate_source_reads_back():
    cell = CellNetlist.from_text(INVERTER.format(source="VBTI_M0 A g_bti_M0 0.05"), "INVx_AGED")

    assert cell.shifts() == {"M0": 0.05, "M1": 0.0}
    assert cell.devices["M0"].gate_pin == "A"
    assert cell.devices["M1"].has_source is False


def test_cell_without_transistors():
    with pytest.raises(NetlistError, match="cell EMPTY has no transistors"):
        CellNetlist.from_text(".subckt EMPTY a b\nr1 a b 1\n.ends\n", "EMPTY")


# Signoff header

def test_header_keeps_model_includes():
    header = '.temp 125\n.include "/models/7nm_TT.pm"\nvdd vdd 0 0.7\n'

    assert header_includes(header) == ['.include "/models/7nm_TT.pm"']


def test_header_without_model_refused():
    with pytest.raises(NetlistError, match="includes no model file"):
        header_includes(".temp 25\n.param vdd=0.7\n")


# Netlists that include others

def test_cell_found_through_include(kit, tmp_path):
    inner = tmp_path / "cells" / "inverter.sp"
    inner.parent.mkdir()
    inner.write_text(".subckt INVx VSS VDD A Y\nM0 Y A VSS VSS nmos_rvt nfin=2\nM1 Y A VDD VDD pmos_rvt nfin=2\n.ends\n")
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text('* the cells of a bench\n.include "cells/inverter.sp"\n')
    assert CellNetlist.from_file(wrapper, "INVx").ports == ["VSS", "VDD", "A", "Y"]


def test_missing_include_fails(tmp_path):
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text('.include "absent.sp"\n')
    with pytest.raises(NetlistError, match="netlist file missing: .*absent.sp"):
        CellNetlist.from_file(wrapper, "INVx")


def test_include_loop_fails(tmp_path):
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text('.include "cells.spice"\n')
    with pytest.raises(NetlistError, match="nest more than 8 deep"):
        CellNetlist.from_file(wrapper, "INVx")
