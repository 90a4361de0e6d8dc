# Sample characterisation run

import sys
from collections.abc import Callable
from pathlib import Path

from ..cells import load as load_description
from ..config import kit_corners
from ..report import Stopwatch, run_identity
from ..report.signoff_figures import JudgedLibraries
from ..report.ci_sample import write_sample_report
from ..session import Setup, log
from .grid import configured_grid_dir
from .sample import (characterize_corner, committed_lib_dir, constraint_settings, failed_replays, first_arc,
                     generator_lines, judge_unseen, library_path, replay_table, sample_selection, sweep_values,
                     unseen_seed)


def characterize_sample(config: dict, sample: str | None, cells: list[str] | None, corners: list[str] | None,
                        build: Path, lib_dir: Path | None, unseen_count: int, report: Path,
                        open_setup: Callable[[], Setup], signoff_report: Path | None = None,
                        earlier_report: Path | None = None) -> int:
    """Characterise the cells at each corner, replay and sweep written values, and write the sample report.

    The kit and runner are opened only after the cells and corners check out. A signoff report.json of a
    run on the libraries already in the folder gives signoff's constraint median beside the report's own,
    as long as the libraries written again keep the tables it judged.
    """
    stopwatch = Stopwatch()
    identity = run_identity(sys.argv[1:])
    names, corner_list = sample_selection(config, sample, cells, corners)
    for name in names:
        load_description(name)
    folder = lib_dir or build / "lib" / (sample or "cells")
    committed = committed_lib_dir(config, sample)
    judged = None
    if signoff_report is not None:
        kit_names = kit_corners(config, [corner["name"] for corner in corner_list])
        judged = JudgedLibraries(signoff_report, [library_path(folder, name) for name in kit_names])
    setup = open_setup()
    generator = generator_lines(identity)

    settings = constraint_settings(config, sample)
    results = []
    for corner in corner_list:
        results += characterize_corner(setup.kit, setup.runner, build, corner, names, folder, generator,
                                       settings, log=log, grid_dir=configured_grid_dir(config), previous=results,
                                       committed=committed)

    # Replay one table a corner, sweep one setup and one hold value, and judge unseen points on request
    replays, sweeps, unseen = {}, {}, {}
    for result in results:
        models = str(setup.kit.models(result.corner["process"]))
        vdd, temp = float(result.corner["vdd"]), float(result.corner["temp"])
        key = result.corner["name"], result.cell
        log(f"{key[0]}: replaying {result.cell} setup rise_constraint")
        arc = first_arc(result, "setup", "rise")
        criteria = {item.point: "pass_fail" if item.failed_first else "pushout" for item in arc.points}
        replays[key] = replay_table(setup.runner, result.netlist, models, vdd, temp, result.cell, "setup", "rise",
                                    arc.pushout, settings, criteria)
        sweeps[key] = sweep_values(setup.runner, result, models, vdd, temp, settings)
        if unseen_count:
            unseen[key] = judge_unseen(setup.runner, result.library, load_description(result.cell), result.netlist,
                                       models, vdd, temp, settings, unseen_count, unseen_seed(config), log=log)
    report.parent.mkdir(parents=True, exist_ok=True)
    write_sample_report(report, identity, config, setup, build, results, stopwatch, replays,
                        sweeps, unseen, unseen_count, log=log, corners=[corner["name"] for corner in corner_list],
                        judged=judged, earlier=earlier_report)
    log(f"report written to {report}")

    # Fail on a replayed value that does not hold or is not broken 1 ps short
    failed = failed_replays(replays)
    for (corner, cell), item in failed:
        log(f"replay failed: {cell} setup rise_constraint at {corner}, D {item.point[0]:g} ps, CLK {item.point[1]:g} ps, "
            f"{item.value_ps:.2f} ps: {'holds' if item.holds else 'does not hold'} at the value, "
            f"{'broken' if item.broken_short else 'not broken'} 1 ps short")
    return 1 if failed else 0
