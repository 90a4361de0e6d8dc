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

from pinmargin.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "map_flops.tcl"
DESIGN = Path(__file__).parent / "cases" / "flop_pipeline.v"
TOP = "flop_pipeline"
CELL = "DFFHQNx1_ASAP7_75t_R"
SAMPLES = ("pinmargin_asap7_tt_0p70v_25c.lib", "pinmargin_asap7_tt_0p70v_125c_10y_held1.lib")
OVERRIDE = "PINMARGIN_MAPPING_LIBERTY"
TIMEOUT_S = 120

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

# ABC notes on the kit logic libraries that every mapping prints. The first two come from reading
# SIMPLE before INVBUF is merged in, the third from the kit's two-output full adders, which ABC
# leaves out, and the last from the flop-free logic that Yosys hands to ABC.
ALLOWED_WARNINGS = (
    re.compile(r"^ABC: Warnings: genlib library reader cannot detect the (buffer|invertor) gate\.$"),
    re.compile(r"^ABC: Warning: Detected \d+ multi-output cells \(for example, \"\w+_ASAP7_75t_R\"\)\.$"),
    re.compile(r"^ABC: Warning: The network is combinational \(run \"fraig\" or \"fraig_sweep\"\)\.$"),
)


def library_cases():
    override = os.environ.get(OVERRIDE)
    if override:
        paths = [Path(item) for item in override.split(os.pathsep) if item]
        return [pytest.param(path, id=path.stem) for path in paths]
    return [pytest.param(ROOT / "lib" / "ci" / name, id=name.removeprefix("pinmargin_asap7_").removesuffix(".lib"))
            for name in SAMPLES]


@dataclass
class Mapping:
    liberty: Path
    netlist: Path
    returncode: int
    log: str
    cells: dict[str, int]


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
def kit_flop_liberty(kit) -> Path:
    try:
        return kit.shipped_liberty("R", "tt")
    except KitError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="session")
def register_bits(yosys, tmp_path_factory) -> int:
    folder = tmp_path_factory.mktemp("rtl")
    stats = folder / "stats.json"
    commands = f"read_verilog {DESIGN}; hierarchy -top {TOP}; proc; flatten; simplemap; tee -q -o {stats} stat -json"
    code, log = run_yosys(["-p", commands], folder / "rtl.log")
    assert code == 0, error_lines(log)
    cells = json.loads(stats.read_text())["design"]["num_cells_by_type"]
    bits = sum(count for name, count in cells.items() if GENERIC_FLOP.match(name))
    print(f"{DESIGN.name}: {bits} register bits in the RTL", flush=True)
    return bits


@pytest.fixture(scope="session")
def mapper(yosys, comb_liberties, tmp_path_factory):
    done: dict[Path, Mapping] = {}

    def map_design(liberty: Path) -> Mapping:
        if liberty not in done:
            folder = tmp_path_factory.mktemp("map")
            netlist = folder / f"{TOP}_mapped.v"
            stats = folder / "stats.json"
            print(f"mapping {TOP} with {liberty}", flush=True)
            started = time.monotonic()
            args = ["-c", str(SCRIPT), "--", str(DESIGN), TOP, str(liberty), str(netlist), str(stats),
                    *(str(path) for path in comb_liberties)]
            code, log = run_yosys(args, folder / "map.log")
            seconds = time.monotonic() - started
            cells = json.loads(stats.read_text())["design"]["num_cells_by_type"] if code == 0 else {}
            print(f"  yosys exit {code} in {seconds:.1f} s, log {folder / 'map.log'}", flush=True)
            done[liberty] = Mapping(liberty, netlist, code, log, cells)
        return done[liberty]

    return map_design


@pytest.fixture(scope="session")
def prover(yosys, comb_liberties, tmp_path_factory):
    def prove(netlist: Path, flop_liberty: Path, label: str) -> Proof:
        folder = tmp_path_factory.mktemp("equiv")
        # Read the flop Liberty without -lib so that Yosys builds the cell from its ff group and
        # functions. -ignore_miss_func is needed for the kit's ICGx1, whose IQ has no function.
        script = "\n".join([
            f"read_verilog {DESIGN}",
            f"hierarchy -top {TOP}",
            "proc",
            "opt_clean",
            f"rename {TOP} gold",
            "design -stash gold",
            f"read_liberty -ignore_miss_func {flop_liberty}",
            *(f"read_liberty {path}" for path in comb_liberties),
            f"read_verilog {netlist}",
            f"hierarchy -top {TOP}",
            "flatten",
            "opt_clean",
            f"rename {TOP} gate",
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


def mapping_problems(mapping: Mapping, register_bits: int) -> list[str]:
    if mapping.returncode != 0:
        return [f"yosys exited with {mapping.returncode}: {error_lines(mapping.log)}"]

    problems = []
    flops = mapping.cells.get(CELL, 0)
    if flops != register_bits:
        problems.append(f"{flops} {CELL} cells for {register_bits} register bits")
    generic = sorted(name for name in mapping.cells if GENERIC_FLOP.match(name))
    if generic:
        problems.append("generic flops left: " + ", ".join(f"{name} x{mapping.cells[name]}" for name in generic))
    refused = refused_warnings(mapping.log)
    if refused:
        problems.append("warnings: " + " | ".join(refused))
    return problems


def both_proofs(mapping: Mapping, prover, kit_flop_liberty: Path) -> tuple[Proof, Proof]:
    # Prove against the kit's own model of the cell as well, because a netlist mapped with a wrong
    # function still matches a model built from that same function.
    written = prover(mapping.netlist, mapping.liberty, "written model")
    shipped = prover(mapping.netlist, kit_flop_liberty, "kit model")
    return written, shipped


def test_design_has_register_bits(register_bits):
    assert register_bits == 8


@pytest.mark.parametrize("library", library_cases())
def test_flops_map_to_cell(library, mapper, register_bits):
    mapping = mapper(written_library(library))
    print(f"  cells {mapping.cells}", flush=True)
    for line in warning_lines(mapping.log):
        print(f"  warning seen: {line}", flush=True)

    problems = mapping_problems(mapping, register_bits)
    assert not problems, "; ".join(problems)


@pytest.mark.parametrize("library", library_cases())
def test_mapped_design_equivalent(library, mapper, prover, kit_flop_liberty):
    mapping = mapper(written_library(library))
    assert mapping.returncode == 0, error_lines(mapping.log)

    for proof in both_proofs(mapping, prover, kit_flop_liberty):
        assert proof.passed, f"{proof.label}: {error_lines(proof.log)}"
        refused = refused_warnings(proof.log)
        assert not refused, f"{proof.label} warnings: " + " | ".join(refused)


@pytest.mark.parametrize("library", library_cases())
def test_inverted_qn_fails_equivalence(library, mapper, prover, kit_flop_liberty, register_bits, tmp_path):
    text = written_library(library).read_text()
    cell_start, cell_end = group_span(text, "cell", CELL)
    pin_start, pin_end = group_span(text, "pin", "QN", cell_start, cell_end)
    pin_text, count = re.subn(r'function\s*:\s*"?\s*IQN\s*"?\s*;', 'function : "IQ";', text[pin_start:pin_end])
    assert count == 1, f"expected one IQN function on pin QN of {CELL}, found {count}"
    inverted = tmp_path / f"inverted_qn_{library.name}"
    inverted.write_text(text[:pin_start] + pin_text + text[pin_end:])

    mapping = mapper(inverted)
    problems = mapping_problems(mapping, register_bits)
    assert not problems, "; ".join(problems)
    written, shipped = both_proofs(mapping, prover, kit_flop_liberty)

    assert not shipped.passed, "the kit model proof passed on a library with an inverted QN"
    assert re.search(r"Found \d+ unproven \$equiv cells", shipped.log), error_lines(shipped.log)
    print(f"  inverted QN: written model {'proven' if written.passed else 'failed'}, kit model failed as required",
          flush=True)


@pytest.mark.parametrize("change", ["removed", "renamed"])
@pytest.mark.parametrize("library", library_cases())
def test_library_without_cell_fails_mapping(library, change, mapper, register_bits, tmp_path):
    text = written_library(library).read_text()
    start, end = group_span(text, "cell", CELL)
    if change == "removed":
        text = text[:start] + text[end:]
    else:
        text = text[:start] + text[start:end].replace(CELL, "DFFHQNx1_renamed", 1) + text[end:]
    assert not re.search(rf'\bcell\s*\(\s*"?{CELL}"?\s*\)', text)
    without = tmp_path / f"{change}_cell_{library.name}"
    without.write_text(text)

    problems = mapping_problems(mapper(without), register_bits)
    print(f"  cell {change}: {'; '.join(problems) or 'no problem found'}", flush=True)
    assert problems, f"mapping passed with {CELL} {change}"
