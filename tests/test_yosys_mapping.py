# Yosys mapping of the written Liberty

import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from pinmargin.kit import KitError, cell_vt

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "map_flops.tcl"
CLOCK = "clk"
TIMEOUT_S = 120


@dataclass(frozen=True)
class Design:
    path: Path
    top: str


# Rising-edge design on the CI samples
PIPELINE = Design(CASES / "flop_pipeline.v", "flop_pipeline")
CELL = "DFFHQNx1_ASAP7_75t_R"
SAMPLES = ("pinmargin_asap7_tt_0p70v_25c.lib", "pinmargin_asap7_tt_0p70v_125c_10y_held1.lib")
OVERRIDE = "PINMARGIN_MAPPING_LIBERTY"

# Two-edge design on the library of one corner
EDGES = Design(CASES / "edge_pipeline.v", "edge_pipeline")
RISING_CELLS = ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_L")
FALLING_CELL = "DFFLQNx1_ASAP7_75t_R"
CORNER_LIBRARY = ROOT / "lib" / "library" / "pinmargin_asap7_tt_0p70v_25c.lib"
CORNER_OVERRIDE = "PINMARGIN_CORNER_LIBERTY"

# Kit logic libraries, SIMPLE first
COMB_LIBERTIES = (
    "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
    "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
)

# Yosys flop and latch types
GENERIC_FLOP = re.compile(
    r"^\$_?(DFF|DFFE|SDFF|SDFFE|SDFFCE|ADFF|ADFFE|ALDFF|ALDFFE|DFFSR|DFFSRE|DLATCH|ADLATCH|DLATCHSR|SR|FF)(_|$)",
    re.IGNORECASE,
)

# Fine-grained flop types, clock polarity first
EDGE_FLOP = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|ADFF|ADFFE|ALDFF|ALDFFE|DFFSR|DFFSRE)_([NP])")

CELL_HEADER = re.compile(r'\bcell\s*\(\s*"?(\w+)"?\s*\)\s*\{')

# ABC notes on the kit logic libraries that every mapping prints. The first two come from reading
# SIMPLE before INVBUF is merged in, the third from the kit's two-output full adders, which ABC
# leaves out, and the last from the flop-free logic that Yosys hands to ABC.
ALLOWED_WARNINGS = (
    re.compile(r"^ABC: Warnings: genlib library reader cannot detect the (buffer|invertor) gate\.$"),
    re.compile(r"^ABC: Warning: Detected \d+ multi-output cells \(for example, \"\w+_ASAP7_75t_R\"\)\.$"),
    re.compile(r"^ABC: Warning: The network is combinational \(run \"fraig\" or \"fraig_sweep\"\)\.$"),
)


def override_paths(name: str) -> list[Path]:
    return [Path(item) for item in os.environ.get(name, "").split(os.pathsep) if item]


def library_cases():
    paths = override_paths(OVERRIDE)
    if paths:
        return [pytest.param(path, id=path.stem) for path in paths]
    return [pytest.param(ROOT / "lib" / "ci" / name, id=name.removeprefix("pinmargin_asap7_").removesuffix(".lib"))
            for name in SAMPLES]


def corner_cases():
    paths = override_paths(CORNER_OVERRIDE) or [CORNER_LIBRARY]
    return [pytest.param(path, id=path.stem.removeprefix("pinmargin_asap7_")) for path in paths]


@dataclass
class Mapping:
    design: Design
    liberty: Path
    netlist: Path
    returncode: int
    log: str
    cells: dict[str, int]
    clock_off_port: list[str]


@dataclass
class Proof:
    label: str
    passed: bool
    log: str


def written_library(path: Path) -> Path:
    if not path.is_file():
        if os.environ.get(OVERRIDE):
            pytest.fail(f"library {path} from {OVERRIDE} is missing")
        pytest.fail(f"committed sample {path.relative_to(ROOT)} is missing; the CI writes it to "
                    f"build/lib/ci/{path.name}, and a copy must be committed under lib/ci/")
    return path


def corner_library(path: Path) -> Path:
    if not path.is_file():
        if os.environ.get(CORNER_OVERRIDE):
            pytest.fail(f"library {path} from {CORNER_OVERRIDE} is missing")
        pytest.fail(f"committed library {path.relative_to(ROOT)} is missing; the library run writes it to "
                    f"build/lib/{path.name}, and a copy must be committed under lib/library/")
    return path


def run_yosys(args: list[str], log_path: Path) -> tuple[int, str]:
    # Run abc with TMPDIR=/tmp because it hangs on a long temp path when TERM is unset or dumb.
    environ = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", *args], capture_output=True, text=True, env=environ, timeout=TIMEOUT_S)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    return result.returncode, log


def error_lines(log: str) -> str:
    return "; ".join(line.strip() for line in log.splitlines() if "ERROR" in line) or "no ERROR line"


def group_span(text: str, kind: str, name: str, start: int = 0, end: int | None = None) -> tuple[int, int]:
    """Span of the group `kind (name) { ... }` within text[start:end], braces included."""
    end = len(text) if end is None else end
    header = re.compile(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{')
    match = header.search(text, start, end)
    if match is None:
        pytest.fail(f"no {kind} group {name} in the library")
    depth = 0
    for position in range(match.end() - 1, end):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return match.start(), position + 1
    pytest.fail(f"{kind} group {name} is not closed")


def library_cells(text: str) -> list[str]:
    return CELL_HEADER.findall(text)


def without_cells(text: str, cells) -> str:
    for cell in cells:
        if cell in library_cells(text):
            start, end = group_span(text, "cell", cell)
            text = text[:start] + text[end:]
    return text


def with_inverted_qn(text: str, cell: str) -> str:
    cell_start, cell_end = group_span(text, "cell", cell)
    pin_start, pin_end = group_span(text, "pin", "QN", cell_start, cell_end)
    pin_text, count = re.subn(r'function\s*:\s*"?\s*IQN\s*"?\s*;', 'function : "IQ";', text[pin_start:pin_end])
    assert count == 1, f"expected one IQN function on pin QN of {cell}, found {count}"
    return text[:pin_start] + pin_text + text[pin_end:]


def with_swapped_edge(text: str, cell: str) -> str:
    cell_start, cell_end = group_span(text, "cell", cell)
    swap = {"CLK": "!CLK", "!CLK": "CLK"}
    cell_text, count = re.subn(r'clocked_on\s*:\s*"\s*(!?CLK)\s*"\s*;',
                               lambda match: f'clocked_on : "{swap[match[1]]}";', text[cell_start:cell_end])
    assert count == 1, f"expected one clocked_on of CLK or !CLK in {cell}, found {count}"
    return text[:cell_start] + cell_text + text[cell_end:]


def clock_pins_off_port(netlist: Path, top: str, folder: Path) -> list[str]:
    """Cells of the mapped netlist whose CLK pin is not driven straight from the clock port."""
    netlist_json = folder / "netlist.json"
    code, log = run_yosys(["-p", f"read_verilog {netlist}; write_json {netlist_json}"], folder / "netlist.log")
    if code != 0:
        pytest.fail(f"cannot read back {netlist}: {error_lines(log)}")
    module = json.loads(netlist_json.read_text())["modules"].get(top)
    if module is None or CLOCK not in module["ports"]:
        pytest.fail(f"{netlist} has no module {top} with a port {CLOCK}")
    clock_bits = module["ports"][CLOCK]["bits"]
    return sorted(f"{name} ({cell['type']})" for name, cell in module["cells"].items()
                  if "CLK" in cell["connections"] and cell["connections"]["CLK"] != clock_bits)


@pytest.fixture(scope="session")
def yosys():
    path = shutil.which("yosys")
    if path is None:
        pytest.fail("yosys is not on PATH")
    if not SCRIPT.is_file():
        pytest.fail(f"mapping script {SCRIPT} is missing")
    return path


@pytest.fixture(scope="session")
def comb_liberties(kit) -> list[Path]:
    if kit.flow_home is None:
        pytest.fail("FLOW_HOME is not set; the kit logic libraries live under $FLOW_HOME/platforms/asap7/lib/NLDM")
    folder = kit.flow_home / "platforms" / "asap7" / "lib" / "NLDM"
    try:
        return [kit.require(folder / name) for name in COMB_LIBERTIES]
    except KitError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="session")
def kit_models(kit):
    def models(mapping: Mapping) -> list[Path]:
        written = set(library_cells(mapping.liberty.read_text()))
        try:
            vts = sorted({cell_vt(name) for name in mapping.cells if name in written}) or ["R"]
            return [kit.shipped_liberty(vt, "tt") for vt in vts]
        except KitError as error:
            pytest.fail(str(error))

    return models


@pytest.fixture(scope="session")
def register_edges(yosys, tmp_path_factory):
    done: dict[Design, dict[str, int]] = {}

    def count(design: Design) -> dict[str, int]:
        if design not in done:
            folder = tmp_path_factory.mktemp("rtl")
            stats = folder / "stats.json"
            commands = (f"read_verilog {design.path}; hierarchy -top {design.top}; proc; flatten; simplemap; "
                        f"tee -q -o {stats} stat -json")
            code, log = run_yosys(["-p", commands], folder / "rtl.log")
            assert code == 0, error_lines(log)
            edges = {"rising": 0, "falling": 0}
            for name, number in json.loads(stats.read_text())["design"]["num_cells_by_type"].items():
                if not GENERIC_FLOP.match(name):
                    continue
                match = EDGE_FLOP.match(name)
                if match is None:
                    pytest.fail(f"{design.path.name}: {name} is not a flop on one clock edge")
                edges["rising" if match[2] == "P" else "falling"] += number
            print(f"{design.path.name}: {edges['rising']} rising-edge and {edges['falling']} falling-edge "
                  f"register bits in the RTL", flush=True)
            done[design] = edges
        return done[design]

    return count


@pytest.fixture(scope="session")
def register_bits(register_edges) -> int:
    return sum(register_edges(PIPELINE).values())


@pytest.fixture(scope="session")
def mapper(yosys, comb_liberties, tmp_path_factory):
    done: dict[tuple[Design, Path], Mapping] = {}

    def map_design(design: Design, liberty: Path) -> Mapping:
        if (design, liberty) not in done:
            folder = tmp_path_factory.mktemp("map")
            netlist = folder / f"{design.top}_mapped.v"
            stats = folder / "stats.json"
            print(f"mapping {design.top} with {liberty}", flush=True)
            started = time.monotonic()
            args = ["-c", str(SCRIPT), "--", str(design.path), design.top, str(liberty), str(netlist), str(stats),
                    *(str(path) for path in comb_liberties)]
            code, log = run_yosys(args, folder / "map.log")
            seconds = time.monotonic() - started
            cells = json.loads(stats.read_text())["design"]["num_cells_by_type"] if code == 0 else {}
            off_port = clock_pins_off_port(netlist, design.top, folder) if code == 0 else []
            print(f"  yosys exit {code} in {seconds:.1f} s, log {folder / 'map.log'}", flush=True)
            done[design, liberty] = Mapping(design, liberty, netlist, code, log, cells, off_port)
        return done[design, liberty]

    return map_design


@pytest.fixture(scope="session")
def rising_choice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rising")
    done: dict[tuple[Path, str], Path] = {}

    def choose(library: Path, rising: str) -> Path:
        if rising == "all":
            return library
        if (library, rising) not in done:
            text = library.read_text()
            group_span(text, "cell", rising)
            path = folder / f"{rising}_{library.name}"
            path.write_text(without_cells(text, [cell for cell in RISING_CELLS if cell != rising]))
            done[library, rising] = path
        return done[library, rising]

    return choose


@pytest.fixture(scope="session")
def prover(yosys, comb_liberties, tmp_path_factory):
    def prove(design: Design, netlist: Path, flop_liberties: list[Path], label: str) -> Proof:
        folder = tmp_path_factory.mktemp("equiv")
        # Read the flop Liberty without -lib so that Yosys builds the cell from its ff group and
        # functions. -ignore_miss_func is needed for the kit's ICGx1, whose IQ has no function.
        # Turn every flop into logic on a global clock with clk2fflogic, because the SAT model of a
        # flop ignores its clock edge and would prove a flop on the wrong edge equivalent.
        script = "\n".join([
            f"read_verilog {design.path}",
            f"hierarchy -top {design.top}",
            "proc",
            "opt_clean",
            "clk2fflogic",
            f"rename {design.top} gold",
            "design -stash gold",
            *(f"read_liberty -ignore_miss_func {path}" for path in flop_liberties),
            *(f"read_liberty {path}" for path in comb_liberties),
            f"read_verilog {netlist}",
            f"hierarchy -top {design.top}",
            "flatten",
            "opt_clean",
            "clk2fflogic",
            f"rename {design.top} gate",
            "design -copy-from gold -as gold gold",
            "equiv_make gold gate equiv",
            "hierarchy -top equiv",
            "equiv_simple -seq 5",
            "equiv_induct -seq 5",
            "equiv_status -assert",
        ])
        (folder / "equiv.ys").write_text(script + "\n")
        started = time.monotonic()
        code, log = run_yosys(["-s", str(folder / "equiv.ys")], folder / "equiv.log")
        seconds = time.monotonic() - started
        passed = code == 0 and "Equivalence successfully proven!" in log
        print(f"  {label} proof: {'proven' if passed else 'FAILED'} in {seconds:.1f} s, log {folder / 'equiv.log'}",
              flush=True)
        return Proof(label, passed, log)

    return prove


def warning_lines(log: str) -> list[str]:
    return [line.strip() for line in log.splitlines() if "warning" in line.lower()]


def refused_warnings(log: str) -> list[str]:
    return [line for line in warning_lines(log) if not any(pattern.match(line) for pattern in ALLOWED_WARNINGS)]


def pipeline_cells(register_bits: int) -> list[tuple[tuple[str, ...], int, str]]:
    return [((CELL,), register_bits, "register")]


def edge_cells(edges: dict[str, int]) -> list[tuple[tuple[str, ...], int, str]]:
    return [(RISING_CELLS, edges["rising"], "rising-edge register"),
            ((FALLING_CELL,), edges["falling"], "falling-edge register")]


def mapping_problems(mapping: Mapping, expected: list[tuple[tuple[str, ...], int, str]]) -> list[str]:
    if mapping.returncode != 0:
        return [f"yosys exited with {mapping.returncode}: {error_lines(mapping.log)}"]

    problems = []
    for cells, bits, kind in expected:
        flops = sum(mapping.cells.get(cell, 0) for cell in cells)
        if flops != bits:
            problems.append(f"{flops} {' or '.join(cells)} cells for {bits} {kind} bits")
    generic = sorted(name for name in mapping.cells if GENERIC_FLOP.match(name))
    if generic:
        problems.append("generic flops left: " + ", ".join(f"{name} x{mapping.cells[name]}" for name in generic))
    if mapping.clock_off_port:
        problems.append(f"CLK not driven from port {CLOCK}: " + ", ".join(mapping.clock_off_port))
    refused = refused_warnings(mapping.log)
    if refused:
        problems.append("warnings: " + " | ".join(refused))
    return problems


def both_proofs(mapping: Mapping, prover, kit_models) -> tuple[Proof, Proof]:
    # Prove against the kit's own models of the cells as well, because a netlist mapped with a wrong
    # function or edge still matches a model built from that same function or edge.
    written = prover(mapping.design, mapping.netlist, [mapping.liberty], "written model")
    shipped = prover(mapping.design, mapping.netlist, kit_models(mapping), "kit model")
    return written, shipped


def assert_proven(proofs: tuple[Proof, Proof]):
    for proof in proofs:
        assert proof.passed, f"{proof.label}: {error_lines(proof.log)}"
        refused = refused_warnings(proof.log)
        assert not refused, f"{proof.label} warnings: " + " | ".join(refused)


def assert_kit_proof_fails(written: Proof, shipped: Proof, change: str):
    assert not shipped.passed, f"the kit model proof passed on a library with {change}"
    assert re.search(r"Found \d+ unproven \$equiv cells", shipped.log), error_lines(shipped.log)
    print(f"  {change}: written model {'proven' if written.passed else 'failed'}, kit model failed as required",
          flush=True)


def test_clock_check_finds_inverted_clock(yosys, tmp_path):
    netlist = CASES / "netlist_clock_inverted.v"
    assert clock_pins_off_port(netlist, "edge_pipeline", tmp_path) == ["inverted (DFFHQNx1_ASAP7_75t_R)"]


def test_clock_check_fails_without_clock_port(yosys, tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no module flop_pipeline"):
        clock_pins_off_port(CASES / "netlist_clock_inverted.v", "flop_pipeline", tmp_path)


def test_clock_check_fails_on_garbled_netlist(yosys, tmp_path):
    with pytest.raises(pytest.fail.Exception, match="cannot read back"):
        clock_pins_off_port(CASES / "netlist_garbled.v", "edge_pipeline", tmp_path)


def test_design_has_register_bits(register_edges):
    assert register_edges(PIPELINE) == {"rising": 8, "falling": 0}


@pytest.mark.parametrize("library", library_cases())
def test_flops_map_to_cell(library, mapper, register_bits):
    mapping = mapper(PIPELINE, written_library(library))
    print(f"  cells {mapping.cells}", flush=True)
    for line in warning_lines(mapping.log):
        print(f"  warning seen: {line}", flush=True)

    problems = mapping_problems(mapping, pipeline_cells(register_bits))
    assert not problems, "; ".join(problems)


@pytest.mark.parametrize("library", library_cases())
def test_mapped_design_equivalent(library, mapper, prover, kit_models):
    mapping = mapper(PIPELINE, written_library(library))
    assert mapping.returncode == 0, error_lines(mapping.log)

    assert_proven(both_proofs(mapping, prover, kit_models))


@pytest.mark.parametrize("library", library_cases())
def test_inverted_qn_fails_equivalence(library, mapper, prover, kit_models, register_bits, tmp_path):
    inverted = tmp_path / f"inverted_qn_{library.name}"
    inverted.write_text(with_inverted_qn(written_library(library).read_text(), CELL))

    mapping = mapper(PIPELINE, inverted)
    problems = mapping_problems(mapping, pipeline_cells(register_bits))
    assert not problems, "; ".join(problems)
    assert_kit_proof_fails(*both_proofs(mapping, prover, kit_models), "an inverted QN")


@pytest.mark.parametrize("library", library_cases())
def test_swapped_edge_fails(library, mapper, prover, kit_models, register_bits, tmp_path):
    swapped = tmp_path / f"swapped_edge_{library.name}"
    swapped.write_text(with_swapped_edge(written_library(library).read_text(), CELL))

    mapping = mapper(PIPELINE, swapped)
    problems = mapping_problems(mapping, pipeline_cells(register_bits))
    print(f"  swapped edge: {'; '.join(problems) or 'no problem found'}", flush=True)
    assert mapping.clock_off_port, f"no clock inverter in front of {CELL} clocked on !CLK"
    assert problems
    assert_kit_proof_fails(*both_proofs(mapping, prover, kit_models), "a swapped edge")


@pytest.mark.parametrize("change", ["removed", "renamed"])
@pytest.mark.parametrize("library", library_cases())
def test_library_without_cell_fails_mapping(library, change, mapper, register_bits, tmp_path):
    text = written_library(library).read_text()
    if change == "removed":
        text = without_cells(text, [CELL])
    else:
        start, end = group_span(text, "cell", CELL)
        text = text[:start] + text[start:end].replace(CELL, "DFFHQNx1_renamed", 1) + text[end:]
    assert CELL not in library_cells(text)
    without = tmp_path / f"{change}_cell_{library.name}"
    without.write_text(text)

    problems = mapping_problems(mapper(PIPELINE, without), pipeline_cells(register_bits))
    print(f"  cell {change}: {'; '.join(problems) or 'no problem found'}", flush=True)
    assert problems, f"mapping passed with {CELL} {change}"


def test_edge_design_has_register_bits(register_edges):
    assert register_edges(EDGES) == {"rising": 6, "falling": 3}


@pytest.mark.parametrize("rising", ["all", *RISING_CELLS])
@pytest.mark.parametrize("library", corner_cases())
def test_edge_flops_map_to_cells(library, rising, rising_choice, mapper, register_edges):
    mapping = mapper(EDGES, rising_choice(corner_library(library), rising))
    print(f"  cells {mapping.cells}", flush=True)

    problems = mapping_problems(mapping, edge_cells(register_edges(EDGES)))
    assert not problems, "; ".join(problems)
    if rising != "all":
        assert mapping.cells.get(rising, 0) == register_edges(EDGES)["rising"], f"rising-edge registers not on {rising}"


@pytest.mark.parametrize("rising", ["all", *RISING_CELLS])
@pytest.mark.parametrize("library", corner_cases())
def test_edge_mapping_equivalent(library, rising, rising_choice, mapper, prover, kit_models):
    mapping = mapper(EDGES, rising_choice(corner_library(library), rising))
    assert mapping.returncode == 0, error_lines(mapping.log)

    assert_proven(both_proofs(mapping, prover, kit_models))


@pytest.mark.parametrize("library", corner_cases())
def test_inverted_falling_qn_fails_equivalence(library, mapper, prover, kit_models, register_edges, tmp_path):
    inverted = tmp_path / f"inverted_qn_{library.name}"
    inverted.write_text(with_inverted_qn(corner_library(library).read_text(), FALLING_CELL))

    mapping = mapper(EDGES, inverted)
    problems = mapping_problems(mapping, edge_cells(register_edges(EDGES)))
    assert not problems, "; ".join(problems)
    assert_kit_proof_fails(*both_proofs(mapping, prover, kit_models), f"an inverted QN on {FALLING_CELL}")


@pytest.mark.parametrize("neighbours", ["beside rising cells", "alone"])
@pytest.mark.parametrize("library", corner_cases())
def test_swapped_falling_edge_fails(library, neighbours, mapper, prover, kit_models, register_edges, tmp_path):
    text = with_swapped_edge(corner_library(library).read_text(), FALLING_CELL)
    if neighbours == "alone":
        text = without_cells(text, RISING_CELLS)
    swapped = tmp_path / f"swapped_edge_{library.name}"
    swapped.write_text(text)

    mapping = mapper(EDGES, swapped)
    problems = mapping_problems(mapping, edge_cells(register_edges(EDGES)))
    print(f"  swapped edge {neighbours}: {'; '.join(problems) or 'no problem found'}", flush=True)
    assert problems, f"mapping passed with {FALLING_CELL} clocked on CLK"

    # Prove the netlist that uses the swapped cell, which only the kit model can refuse
    if neighbours == "alone":
        assert mapping.cells.get(FALLING_CELL, 0) > 0, f"no {FALLING_CELL} in the mapping"
        assert_kit_proof_fails(*both_proofs(mapping, prover, kit_models), f"{FALLING_CELL} on a swapped edge")


@pytest.mark.parametrize("change", ["removed", "renamed"])
@pytest.mark.parametrize("library", corner_cases())
def test_library_without_falling_cell_fails_mapping(library, change, mapper, register_edges, tmp_path):
    text = corner_library(library).read_text()
    if change == "removed":
        text = without_cells(text, [FALLING_CELL])
    else:
        start, end = group_span(text, "cell", FALLING_CELL)
        text = text[:start] + text[start:end].replace(FALLING_CELL, "DFFLQNx1_renamed", 1) + text[end:]
    assert FALLING_CELL not in library_cells(text)
    without = tmp_path / f"{change}_cell_{library.name}"
    without.write_text(text)

    mapping = mapper(EDGES, without)
    problems = mapping_problems(mapping, edge_cells(register_edges(EDGES)))
    print(f"  {FALLING_CELL} {change}: {'; '.join(problems) or 'no problem found'}", flush=True)
    assert mapping.returncode == 0, error_lines(mapping.log)
    assert problems, f"mapping passed with {FALLING_CELL} {change}"

    # Find every falling-edge register on the renamed cell, or generic, or behind a clock inverter
    # A rising-edge flop behind an inverter is equivalent in logic, so only the mapping check refuses it.
    falling = register_edges(EDGES)["falling"]
    if change == "renamed":
        assert mapping.cells.get("DFFLQNx1_renamed", 0) == falling, "; ".join(problems)
    else:
        generic = sum(count for name, count in mapping.cells.items() if GENERIC_FLOP.match(name))
        assert generic + len(mapping.clock_off_port) == falling, "; ".join(problems)
