# Yosys checks of the scan flop

import re
from collections import Counter
from pathlib import Path

import pytest

# Import the fixtures by name as well, because pytest finds a fixture of another test module only
# when it is a name in this one.
from test_yosys_mapping import (
    CASES,
    CLOCK,
    CORNER_OVERRIDE,
    PIPELINE,
    RISING_CELLS,
    Design,
    Mapping,
    Proof,
    assert_proven,
    both_proofs,
    clock_pins_off_port,
    comb_liberties,
    corner_cases,
    corner_library,
    error_lines,
    group_span,
    kit_models,
    library_cells,
    mapper,
    mapping_problems,
    prover,
    register_bits,
    register_edges,
    without_cells,
    yosys,
)

SCAN_CELL = "SDFHx1_ASAP7_75t_R"
SCAN_RTL = Design(CASES / "scan_chain_rtl.v", "scan_chain")
SCAN_NETLIST = CASES / "scan_chain.v"
SCAN_STAGES = 3
SWAPPED_STAGE = "stage0"
INVERTED_MUX = "((SE * D) + (!SE * SI))"

CELL_INSTANCE = re.compile(r"^\s*(\w+_ASAP7_75t_(?:R|L|SL))\s+\w+\s*\(", re.MULTILINE)


def scan_library(path: Path) -> Path:
    corner_library(path)
    if SCAN_CELL not in library_cells(path.read_text()):
        pytest.fail(f"library {path} has no cell {SCAN_CELL}; repeat the library run with the scan flop and "
                    f"commit its library, or set {CORNER_OVERRIDE} to a library that holds {SCAN_CELL}")
    return path


def with_inverted_mux(text: str) -> str:
    cell_start, cell_end = group_span(text, "cell", SCAN_CELL)
    cell_text, count = re.subn(r'next_state\s*:\s*"[^"]*"\s*;', f'next_state : "{INVERTED_MUX}";',
                               text[cell_start:cell_end])
    assert count == 1, f"expected one next_state in {SCAN_CELL}, found {count}"
    return text[:cell_start] + cell_text + text[cell_end:]


def with_swapped_scan_pins(text: str, instance: str) -> str:
    match = re.search(rf"\b{SCAN_CELL}\s+{instance}\s*\(.*?\);", text, re.DOTALL)
    assert match is not None, f"no {SCAN_CELL} instance {instance} in the netlist"
    swap = {"SE": "SI", "SI": "SE"}
    block, count = re.subn(r"\.(SE|SI)\(", lambda pin: f".{swap[pin[1]]}(", match[0])
    assert count == 2, f"expected pins SE and SI on {instance}, found {count}"
    return text[:match.start()] + block + text[match.end():]


def netlist_mapping(netlist: Path, liberty: Path, folder: Path) -> Mapping:
    """Wrap a hand-written netlist of the scan chain as a mapping, for the shared checks and proofs."""
    cells = dict(Counter(CELL_INSTANCE.findall(netlist.read_text())))
    off_port = clock_pins_off_port(netlist, SCAN_RTL.top, folder)
    return Mapping(SCAN_RTL, liberty, netlist, 0, "", cells, off_port)


def assert_unproven(proof: Proof, change: str):
    assert not proof.passed, f"the {proof.label} proof passed with {change}"
    assert re.search(r"Found \d+ unproven \$equiv cells", proof.log), f"{proof.label}: {error_lines(proof.log)}"


@pytest.mark.parametrize("library", corner_cases())
def test_library_without_scan_cell_fails(library, tmp_path):
    text = corner_library(library).read_text()
    without = tmp_path / f"no_scan_{library.name}"
    without.write_text(without_cells(text, [SCAN_CELL]))

    with pytest.raises(pytest.fail.Exception, match=f"has no cell {SCAN_CELL}"):
        scan_library(without)


def test_scan_design_has_register_bits(register_edges):
    assert register_edges(SCAN_RTL) == {"rising": SCAN_STAGES, "falling": 0}


@pytest.mark.parametrize("library", corner_cases())
def test_scan_netlist_structure(library, yosys, tmp_path):
    mapping = netlist_mapping(SCAN_NETLIST, scan_library(library), tmp_path)
    print(f"  cells {mapping.cells}", flush=True)

    assert mapping.cells.get(SCAN_CELL, 0) == SCAN_STAGES
    assert not mapping.clock_off_port, f"CLK not driven from port {CLOCK}: " + ", ".join(mapping.clock_off_port)


@pytest.mark.parametrize("library", corner_cases())
def test_scan_netlist_equivalent(library, yosys, prover, kit_models, tmp_path):
    mapping = netlist_mapping(SCAN_NETLIST, scan_library(library), tmp_path)

    assert_proven(both_proofs(mapping, prover, kit_models))


@pytest.mark.parametrize("library", corner_cases())
def test_swapped_scan_pins_fail_equivalence(library, yosys, prover, kit_models, tmp_path):
    # Swap SE and SI on the first stage of a copy
    swapped = tmp_path / "scan_chain_swapped.v"
    swapped.write_text(with_swapped_scan_pins(SCAN_NETLIST.read_text(), SWAPPED_STAGE))
    mapping = netlist_mapping(swapped, scan_library(library), tmp_path)

    written, shipped = both_proofs(mapping, prover, kit_models)
    assert_unproven(written, f"SE and SI swapped on {SWAPPED_STAGE}")
    assert_unproven(shipped, f"SE and SI swapped on {SWAPPED_STAGE}")


@pytest.mark.parametrize("library", corner_cases())
def test_inverted_mux_fails_equivalence(library, yosys, prover, kit_models, tmp_path):
    # Invert the scan mux in a copy of the library
    inverted = tmp_path / f"inverted_mux_{library.name}"
    inverted.write_text(with_inverted_mux(scan_library(library).read_text()))
    mapping = netlist_mapping(SCAN_NETLIST, inverted, tmp_path)

    # Expect the kit model proof to pass, because only the Liberty is wrong
    written, shipped = both_proofs(mapping, prover, kit_models)
    assert_unproven(written, f"next_state {INVERTED_MUX}")
    assert shipped.passed, f"{shipped.label}: {error_lines(shipped.log)}"


@pytest.mark.parametrize("library", corner_cases())
def test_plain_flops_avoid_scan_cell(library, mapper, prover, kit_models, register_bits):
    mapping = mapper(PIPELINE, scan_library(library))
    print(f"  cells {mapping.cells}", flush=True)

    # Check every register lands on a plain flop
    problems = mapping_problems(mapping, [(RISING_CELLS, register_bits, "register")])
    if mapping.cells.get(SCAN_CELL, 0):
        problems.append(f"{mapping.cells[SCAN_CELL]} {SCAN_CELL} cells in a design without scan")
    assert not problems, "; ".join(problems)

    assert_proven(both_proofs(mapping, prover, kit_models))


@pytest.mark.parametrize("library", corner_cases())
def test_scan_rtl_maps_and_proves(library, mapper, prover, kit_models, register_edges):
    mapping = mapper(SCAN_RTL, scan_library(library))
    print(f"  cells {mapping.cells}", flush=True)

    # Report where dfflibmap put the scan registers
    scan = mapping.cells.get(SCAN_CELL, 0)
    plain = sum(mapping.cells.get(cell, 0) for cell in RISING_CELLS)
    print(f"  scan registers: {scan} on {SCAN_CELL}, {plain} on plain flops with the mux in logic", flush=True)

    # Accept either outcome when the proofs pass
    bits = register_edges(SCAN_RTL)["rising"]
    problems = mapping_problems(mapping, [((SCAN_CELL, *RISING_CELLS), bits, "scan register")])
    assert not problems, "; ".join(problems)

    assert_proven(both_proofs(mapping, prover, kit_models))
