# Shared test fixtures

import shutil
from pathlib import Path

import pytest

from pinmargin.characterize.sample import kit_tables
from pinmargin.jobs import Runner, default_jobs
from pinmargin.kit import cell_vt, open_kit
from pinmargin.liberty.reader import read_constraint_tables
from pinmargin.netlist import read_library
from pinmargin.spice import Simulator

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return open_kit()


@pytest.fixture(scope="session")
def kit_library(kit):
    return read_library(kit.netlist("R"))


@pytest.fixture(scope="session")
def shipped_flop_tables(kit):
    """Delay tables of CLK to QN and setup and hold tables of D of a flop in the kit's TT Liberty."""
    found = {}

    # Parse the kit Liberty once an arc, because every read takes a few seconds
    def tables(cell: str, timing: str) -> tuple[dict, dict]:
        if (cell, timing) not in found:
            path = kit.shipped_liberty(cell_vt(cell), "tt")
            print(f"reading the kit tables of {cell}, {timing} edge", flush=True)
            delays = kit_tables(path, cell, "QN", "CLK", f"{timing}_edge")
            constraints = {kind: read_constraint_tables(path, cell, "D", "CLK", f"{kind}_{timing}")
                           for kind in ("setup", "hold")}
            found[cell, timing] = delays, constraints
        return found[cell, timing]

    return tables


@pytest.fixture(scope="module")
def runner(kit, tmp_path_factory):
    """An ngspice runner with a cache and a worker for each usable CPU, for one test module."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    runner = Runner(Simulator(str(kit.osdi())), build=tmp_path_factory.mktemp("build"), jobs=default_jobs(),
                    quiet=True)
    yield runner
    runner.close()


@pytest.fixture
def cases() -> Path:
    return CASES


def pytest_configure(config):
    config.addinivalue_line("markers", "spice: runs ngspice")


def pytest_sessionfinish(session):
    # Hand a worker's ngspice total to the controller when the tests run in several processes
    output = getattr(session.config, "workeroutput", None)
    if output is not None:
        from pinmargin.jobs import TALLY

        output["pinmargin_tally"] = TALLY.counts()


@pytest.hookimpl(optionalhook=True)
def pytest_testnodedown(node, error):
    from pinmargin.jobs import TALLY

    counts = getattr(node, "workeroutput", {}).get("pinmargin_tally")
    if counts is None:
        raise RuntimeError(f"test worker {node.gateway.id} ended without its ngspice total ({error})")
    TALLY.add(counts)


def pytest_terminal_summary(terminalreporter):
    # Give the ngspice total of the in-process runners, which the CI budget report reads
    from pinmargin.jobs import TALLY

    terminalreporter.write_line(f"pinmargin tests: {TALLY.line()}")
