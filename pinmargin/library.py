# Library run

import shutil
import subprocess
import sys
import time
from collections.abc import Callable
from pathlib import Path

from . import config as config_module
from .cells import load as load_description
from .characterize.grid import configured_grid_dir
from .characterize.sample import (characterize_corner, committed_lib_dir, constraint_settings, generator_lines,
                                  judge_delay_unseen, judge_unseen, sample_selection, unseen_seed)
from .kit import KitError
from .report import Stopwatch, run_identity
from .report.library import CornerRun, read_earlier_library, write_library_report
from .report.signoff_figures import JudgedLibraries, SignoffReportError, constraint_median_name, signoff_report_path
from .session import Setup, log


def signoff_verdict(text: str) -> str:
    """The verdict line of a signoff run: its last line that is not empty."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise KitError("signoff printed no verdict line" + (f"; its last line was {lines[-1]!r}" if lines else ""))
    return lines[-1]


def run_signoff(configuration: str, log_path: Path, command: str = "signoff") -> tuple[str, int]:
    """Run signoff whole, echo its lines and keep them in a log; return its verdict line and exit code."""
    if shutil.which(command) is None:
        raise KitError(f"{command} is not on PATH, so the library sign-off cannot run")
    log_path.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    with subprocess.Popen([command, "run", configuration], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process, open(log_path, "w") as stream:
        for line in process.stdout:
            lines.append(line)
            stream.write(line)
            sys.stderr.write(line)
        code = process.wait()
    return signoff_verdict("".join(lines)), code


def run_counts(runner) -> tuple[int, int, float]:
    """Decks simulated, decks read from the cache and ngspice CPU-seconds of a runner so far."""
    return runner.simulated, runner.cached, runner.ngspice_cpu_s()


def corner_run(corner: str, before: tuple[int, int, float], after: tuple[int, int, float], wall_s: float) -> CornerRun:
    """The decks and CPU time of one corner from the runner's counts before and after it."""
    return CornerRun(corner, after[0] - before[0], after[1] - before[1], wall_s, after[2] - before[2])


def run_library(config: dict, cells: list[str] | None, corners: list[str] | None, lib_dir: Path | None,
                unseen_count: int | None, report: Path, signoff: str | None, build: Path,
                open_setup: Callable[[], Setup], clock: Callable[[], float] = time.monotonic,
                earlier: Path | None = None) -> int:
    """Characterise the library at every corner of [sample.library], judge it at unseen points, write the
    report and, when a signoff configuration is named, run it and add its verdict. clock gives the wall
    times of the report.

    The first corner's constraint search of each cell starts from the corner's Liberty in the sample's
    committed folder, or in the output folder where that file is newer; later corners follow the one before.

    An earlier library report, when given, is read before anything is simulated, and the report sets
    its decks, times and runs a point beside this run's.

    The kit and runner are opened only after the configuration and the cells check out.
    """
    identity = run_identity(sys.argv[1:])
    names, corner_list = sample_selection(config, "library", cells, corners)
    for name in names:
        load_description(name)
    sample = config_module.sample_table(config, "library")
    count = unseen_count if unseen_count is not None else int(config_module.require(sample, "unseen_points",
                                                                                    "sample.library"))
    if count < 0:
        raise config_module.ConfigError(f"the unseen point count must not be negative, not {count}")
    seed = unseen_seed(config)
    folder = lib_dir or Path(config_module.require(sample, "lib_dir", "sample.library"))
    grid_dir = configured_grid_dir(config)
    kit_names = config_module.kit_corners(config, [corner["name"] for corner in corner_list])
    earlier_run = None if earlier is None else read_earlier_library(earlier)
    setup = open_setup()
    settings = constraint_settings(config, "library")
    committed = committed_lib_dir(config, "library")
    generator = generator_lines(identity)

    # Characterise each corner, then judge its tables at unseen points
    results, unseen, runs = [], {}, []
    runner = setup.runner
    for number, corner in enumerate(corner_list, 1):
        log(f"corner {number} of {len(corner_list)}: {corner['name']}")
        stopwatch, before = Stopwatch(clock), run_counts(runner)
        found = characterize_corner(setup.kit, runner, build, corner, names, folder, generator, settings,
                                    log=log, grid_dir=grid_dir, previous=results, committed=committed, built=folder)
        models = str(setup.kit.models(corner["process"]))
        vdd, temp = float(corner["vdd"]), float(corner["temp"])
        for result in found:
            if count:
                log(f"{corner['name']}: {result.cell} at {count} unseen points a table")
                description = load_description(result.cell)
                unseen[corner["name"], result.cell] = (
                    judge_delay_unseen(runner, result.library, description, result.netlist, models, vdd, temp,
                                       count, seed)
                    + judge_unseen(runner, result.library, description, result.netlist, models, vdd, temp,
                                   settings, count, seed, log=log))
        runs.append(corner_run(corner["name"], before, run_counts(runner), stopwatch.elapsed_s()))
        log(f"{corner['name']}: simulated {runs[-1].simulated} decks and read {runs[-1].cached} from the cache "
            f"in {runs[-1].wall_s:.0f} s")
        results += found

    # Write the report, then run the library sign-off and write it again with the verdict
    report.parent.mkdir(parents=True, exist_ok=True)

    def write(verdict, signoff_s=None, figures=None):
        write_library_report(report, identity, names, results, unseen, runs, count, seed, runner.jobs, verdict,
                             signoff, grid_dir, setup.kit, signoff_s, kit_names, figures, settings.pass_fail_points,
                             earlier_run)

    write(None)
    log(f"report written to {report}")
    if not signoff:
        return 0
    log(f"running signoff run {signoff}")
    stopwatch = Stopwatch(clock)
    verdict, code = run_signoff(signoff, build / "reports" / "library_signoff.log")
    signoff_s = stopwatch.elapsed_s()

    # Read signoff's constraint medians of the libraries it judged
    kit_libraries = {name: [result.library for result in results if result.corner["name"] == name]
                     for name in kit_names}
    try:
        judged = JudgedLibraries(signoff_report_path(signoff),
                                 [library for libraries in kit_libraries.values() for library in libraries])
        figures = [judged.figure(constraint_median_name(name), libraries) for name, libraries in kit_libraries.items()]
    except SignoffReportError as error:
        write(verdict, signoff_s, f"it could not be read ({error})")
        log(f"report written to {report} with the verdict: {verdict}; signoff's figures could not be read: {error}")
        return 1
    write(verdict, signoff_s, figures)
    log(f"report written to {report} with the verdict: {verdict}")
    return 0 if code == 0 else 1
