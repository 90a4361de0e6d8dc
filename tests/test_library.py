# Library run: resume after an interrupt, report, sign-off verdict

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from pinmargin import cli
from pinmargin.library import run_signoff, signoff_verdict
from pinmargin.ageing import write_netlist
from pinmargin.characterize.grid import Grid, grid_path, write_grid
from pinmargin.jobs import ResultCache
from pinmargin.kit import KitError
from pinmargin.netlist import CellNetlist

ROOT = Path(__file__).resolve().parent.parent
PYTHON = sys.executable
CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"


def default_interrupt() -> None:
    # A shell that starts CI in the background ignores SIGINT for its children, and Python then never
    # raises KeyboardInterrupt, so the child gets the default action back as a terminal would give it
    signal.signal(signal.SIGINT, signal.SIG_DFL)


@pytest.fixture(scope="module")
def small_library(tmp_path_factory, kit):
    """A build folder with the kit netlist at one corner, and a configuration on 2 x 2 grids."""
    folder = tmp_path_factory.mktemp("library")
    grids = folder / "grids"
    command = "tests/test_library.py small_library"

    # Span the kit's delay index, because the report reads the delay tables at every kit point
    write_grid(grid_path(CELL, folder=grids), Grid((5.0, 320.0), (0.72, 46.08), ()), CELL, command)

    # Place the constraint grid at the kit's two fastest transitions. The boundary moves little between
    # neighbours there, so each guessed point needs few widenings.
    for group in ("setup_rising", "hold_rising"):
        write_grid(grid_path(CELL, group, grids), Grid((5.0, 10.0), (5.0, 10.0), ()), CELL, command,
                   axes="constraint")

    text = (ROOT / "config" / "asap7.toml").read_text()
    text = text.replace("[characterize]\n", f'[characterize]\ngrid_dir = "{grids}"\n', 1)
    text = text.replace('calibration/asap7_tt_125c.toml', str(ROOT / "calibration" / "asap7_tt_125c.toml"))
    config = folder / "config.toml"
    config.write_text(text)
    build = folder / "build"
    write_netlist(build / "netlists" / CORNER / f"{CELL}.sp", CellNetlist.from_file(kit.netlist("R"), CELL), {},
                  ["fresh netlist of the library tests"])
    return folder, config, build


def ngspice_line(stderr: str) -> str:
    """The decks and ngspice CPU-seconds that a pinmargin command prints at its end."""
    return next((line for line in reversed(stderr.splitlines()) if "ngspice:" in line), "no ngspice line")


def library_command(config: Path, build: Path, *extra) -> list[str]:
    return [PYTHON, "-m", "pinmargin", "--config", str(config), "--build", str(build), "--jobs", "2", "library",
            "--cells", CELL, "--corners", CORNER, "--unseen", "1", "--lib-dir", str(build / "lib"), *extra]


@pytest.mark.spice
def test_library_resumes_from_the_cache(small_library):
    folder, config, build = small_library
    report = folder / "library.md"

    # Stop the first run part way
    print("running the library on 2 x 2 grids and interrupting it")
    process = subprocess.Popen(library_command(config, build, "--report", report), cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True,
                               preexec_fn=default_interrupt)
    cache = build / "cache.sqlite"
    deadline = time.monotonic() + 300
    while time.monotonic() < deadline and process.poll() is None:
        if cache.is_file() and ResultCache(cache).count() >= 6:
            break
        time.sleep(0.2)
    assert process.poll() is None, "the run ended before it could be interrupted"
    os.killpg(process.pid, signal.SIGINT)
    _, stderr = process.communicate(timeout=300)
    assert process.returncode == 130, stderr[-2000:]
    kept = ResultCache(cache).count()
    print(f"interrupted run: {ngspice_line(stderr)}")
    assert not report.exists()

    # Run again: every kept result is read, only the rest is simulated
    print(f"running it again over {kept} kept results")
    finished = subprocess.run(library_command(config, build, "--report", report), cwd=ROOT, capture_output=True,
                              text=True, timeout=900)
    assert finished.returncode == 0, finished.stderr[-3000:]
    found = re.search(r"simulated (\d+) decks and read (\d+) from the cache", finished.stderr)
    assert found, finished.stderr[-2000:]
    simulated, cached = int(found[1]), int(found[2])
    print(f"second run: {ngspice_line(finished.stderr)}")
    # A deck asked for twice is read from the cache the second time, so more can be read than were kept
    assert simulated == ResultCache(cache).count() - kept
    assert cached >= kept
    assert "corner 1 of 1: tt_0p70v_25c" in finished.stderr
    assert (build / "lib" / f"pinmargin_asap7_{CORNER}.lib").is_file()

    # The report lists every arc of the cell with its grid, unseen ratio and gap
    text = report.read_text()
    for arc in ("CLK to QN cell_rise", "CLK to QN fall_transition", "setup rise_constraint", "setup fall_constraint",
                "hold rise_constraint", "hold fall_constraint"):
        row = next(line for line in text.splitlines() if f"| {CORNER} | {CELL} | {arc} |" in line)
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        assert cells[3] == "2 x 2"
        assert float(cells[4]) >= 0
    assert f"| {CORNER} | {simulated} | {cached} |" in text
    # The first corner starts from the committed Liberty of the library sample, which holds the cell
    assert f"| {CORNER} | {CELL} | warm from lib/library/pinmargin_asap7_{CORNER}.lib |" in text
    assert "The library sign-off was not run by this command." in text
    assert "No aged corner was characterised by this run" in text


# Sign-off verdict

def test_verdict_is_the_last_line():
    text = "checks\n  spec: 2 of 2 passed\nSIGNOFF OPEN: 3 items pending\n\n"
    assert signoff_verdict(text) == "SIGNOFF OPEN: 3 items pending"


@pytest.mark.parametrize("text", ["", "\n\n", "SIGNOFF PASS\nTraceback (most recent call last):\n"])
def test_missing_verdict_fails(text):
    with pytest.raises(KitError, match="no verdict line"):
        signoff_verdict(text)


def test_verdict_and_exit_code_of_a_command(tmp_path):
    script = tmp_path / "fake_signoff"
    script.write_text("#!/bin/sh\necho \"run $1 $2\"\necho 'SIGNOFF FAIL'\nexit 1\n")
    script.chmod(0o755)
    verdict, code = run_signoff("signoff/x.toml", tmp_path / "log", command=str(script))
    assert (verdict, code) == ("SIGNOFF FAIL", 1)
    assert (tmp_path / "log").read_text() == "run run signoff/x.toml\nSIGNOFF FAIL\n"


def test_missing_signoff_command_fails(tmp_path):
    with pytest.raises(KitError, match="not on PATH"):
        run_signoff("signoff/x.toml", tmp_path / "log", command="no_such_signoff")


def test_negative_unseen_count_fails(small_library, capsys):
    folder, config, build = small_library
    code = cli.main(["--config", str(config), "--build", str(build), "library", "--corners", CORNER, "--unseen", "-1"])
    assert code == 1
    assert "must not be negative" in capsys.readouterr().err


def test_unknown_corner_fails_before_simulation(small_library, capsys):
    folder, config, build = small_library
    code = cli.main(["--config", str(config), "--build", str(folder / "other"), "library", "--corners", "nokit_corner"])
    assert code == 1
    assert "no corner nokit_corner" in capsys.readouterr().err
    assert not (folder / "other").exists()


def test_missing_corner_netlist_fails(small_library, capsys):
    folder, config, build = small_library
    code = cli.main(["--config", str(config), "--build", str(folder / "empty"), "library", "--corners", CORNER,
                     "--unseen", "0"])
    assert code == 1
    assert "does not exist" in capsys.readouterr().err
