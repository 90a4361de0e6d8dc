# pinmargin command line

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

from . import config as config_module
from .jobs import Runner
from .kit import KitError, cell_vt, check_condition, open_kit
from .calibration import CalibrationError
from .cells import CellError
from .netlist import CellNetlist, NetlistError, header_includes
from .report import print_figures, run_identity
from .ring.extract import FitError, SeriesError
from .ring.oscillator import Condition
from .spice import Simulator, SpiceError
from .stress import StressError
from .characterize.testbench import CharacterizationError
from .paths import PathError

EXPECTED = (KitError, NetlistError, SpiceError, FitError, SeriesError, CalibrationError, CellError, StressError,
            CharacterizationError, PathError, config_module.ConfigError, ValueError)


def log(message: str) -> None:
    print(f"pinmargin: {message}", file=sys.stderr, flush=True)


class Setup:
    """Kit, models, cell netlists and runner, from the kit or from signoff's variables."""

    def __init__(self, args, signoff: bool = False):
        self.config = config_module.load(args.config)
        self.kit = open_kit(self.config.get("kit", "asap7"))
        self.simulator = Simulator(str(self.kit.osdi()))
        executor, jobs = None, args.jobs
        if getattr(args, "scheduler", None):
            from distributed import Client

            client = Client(args.scheduler)
            executor = client.get_executor()
            jobs = sum(client.nthreads().values())
            log(f"scheduler {args.scheduler}: {len(client.nthreads())} workers, {jobs} threads")
        self.runner = Runner(self.simulator, build=Path(args.build), jobs=jobs, executor=executor)
        self.signoff = signoff
        if signoff:
            header = Path(_environment("SIGNOFF_HEADER"))
            if not header.is_file():
                raise KitError(f"SIGNOFF_HEADER names {header}, which does not exist")
            includes = header_includes(header.read_text())
            if len(includes) != 1 or not includes[0].lower().startswith(".include"):
                raise NetlistError(f"{header}: expected one model .include, found {includes}")
            self.models = includes[0].split(None, 1)[1].strip("\"'")
            self.netlist_path = Path(_environment("SIGNOFF_NETLIST"))
        else:
            self.models = str(self.kit.models(getattr(args, "process", "tt")))
            self.netlist_path = None

    def cell(self, name: str) -> CellNetlist:
        path = self.netlist_path or self.kit.netlist(cell_vt(name))
        return CellNetlist.from_file(path, name)


def _environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise KitError(f"{name} is not set; signoff sets it for a command bench")
    return value


def _check_corner(corner: dict) -> None:
    check_condition(float(corner["vdd"]), float(corner["temp"]), f"corner {corner['name']} vdd",
                    f"corner {corner['name']} temp")


def _number(text: str, name: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{name} = {text!r} is not a number") from None


def _signoff_condition() -> Condition:
    vdd = _number(_environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temp = _number(_environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    check_condition(vdd, temp, "SIGNOFF_VDD", "SIGNOFF_TEMP")
    return Condition(vdd, temp)


def _option_condition(args, defaults: dict, vdd_key: str, temp_key: str, section: str) -> Condition:
    """Supply and temperature from --vdd and --temp or the configuration, checked before any simulation."""
    vdd = args.vdd if args.vdd is not None else config_module.require(defaults, vdd_key, section)
    temp = args.temp if args.temp is not None else config_module.require(defaults, temp_key, section)
    check_condition(float(vdd), float(temp),
                    "--vdd" if args.vdd is not None else f"[{section}] {vdd_key}",
                    "--temp" if args.temp is not None else f"[{section}] {temp_key}")
    return Condition(float(vdd), float(temp))


def _report_path(args, name: str) -> Path:
    return Path(args.report) if args.report else Path(args.build) / "reports" / name


def command_ring_run(args) -> int:
    from .ring.study import run_ring_study

    config = config_module.load(args.config)
    condition = _option_condition(args, config["ring"], "stress_vdd", "stress_temp", "ring")
    setup = Setup(args)
    failed = False
    for kind in args.kinds:
        cell = setup.cell(setup.config["ring"][kind]["cell"])
        study = run_ring_study(kind, setup.config, cell, setup.models, condition, setup.runner, log=log)
        print_figures({f"{kind}.{name}": value for name, value in study.figures().items()})
        failed = failed or bool(study.failures)
    return 1 if failed else 0


def command_ring_study(args) -> int:
    from . import calibration
    from .inverter import run_inverter_check
    from .report.plots import plot_supply_study
    from .report.ring_study import write_ring_report
    from .ring.supply import run_supply_study, write_calibration

    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    identity = run_identity(sys.argv[1:])
    config = config_module.load(args.config)
    ring = config["ring"]
    for vdd in [ring["stress_vdd"], *ring["study_vdds"]]:
        check_condition(float(vdd), float(ring["stress_temp"]), "[ring] study_vdds", "[ring] stress_temp")
    _option_condition(argparse.Namespace(vdd=None, temp=None), config["inverter"], "vdd", "temp", "inverter")
    report = _report_path(args, "ring_study.md")
    setup = Setup(args)
    cells = {kind: setup.cell(config["ring"][kind]["cell"]) for kind in ("nbti", "pbti")}
    supply_studies = run_supply_study(config, cells, setup.models, setup.runner, log=log)

    settings = config["inverter"]
    inverter = run_inverter_check(config, setup.cell(settings["cell"]), setup.models,
                                  Condition(settings["vdd"], settings["temp"]), setup.runner, log=log)

    # Write the calibration only when every fit stands
    calibration_path = Path(args.calibration or config["calibration"]["path"])
    failures = [failure for study in supply_studies for failure in study.failures]
    written = None
    if failures:
        for failure in failures:
            log(f"fit failed: {failure}")
        log(f"calibration not written; {calibration_path} is left as it was")
    else:
        write_calibration(calibration_path, supply_studies, config, identity)
        written = calibration.load(calibration_path)
        log(f"calibration written to {calibration_path}")

    plots = plot_supply_study(supply_studies, Path(args.build) / "reports")
    stress_vdd = float(config["ring"]["stress_vdd"])
    top_studies = [study.point(stress_vdd).study for study in supply_studies if study.points]
    link_studies = sorted((point.study for study in supply_studies for point in study.points),
                          key=lambda study: (study.kind, study.condition.vdd))
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu_after.ru_utime + cpu_after.ru_stime - cpu_before.ru_utime - cpu_before.ru_stime
    report.parent.mkdir(parents=True, exist_ok=True)
    write_ring_report(report, identity, setup.runner, time.monotonic() - started, cpu_s, config,
                      link_studies, top_studies, supply_studies, written, calibration_path, inverter, plots)
    log(f"report written to {report}")
    return 1 if failures else 0


def command_ring_fit(args) -> int:
    from .ring.importer import fit_measured_series

    setup = Setup(args) if args.link_pct_per_mv is None else None
    return fit_measured_series(args, setup, log=log)


def _ageing_clock(config: dict):
    from .ageing import Clock

    ageing = config_module.require(config, "ageing", "configuration")
    values = {key: config_module.require(ageing, key, "ageing")
              for key in ("clock_period_ns", "clock_slew_ps", "cycles", "sample_step_ps")}
    return Clock(values["clock_period_ns"] * 1e-9, values["clock_slew_ps"] * 1e-12, int(values["cycles"]),
                 values["sample_step_ps"] * 1e-12)


def _aged_condition(config: dict) -> Condition:
    """Stress supply of the aged corners and the stress temperature."""
    corners = config.get("corner", [])
    for corner in corners:
        _check_corner(corner)
    supplies = sorted({float(corner["vdd"]) for corner in corners if corner["netlist"] == "aged"})
    if len(supplies) != 1:
        raise config_module.ConfigError(f"the aged corners must share one supply, not {supplies}")
    stress_temp = float(config_module.require(config["ageing"], "stress_temp", "ageing"))
    check_condition(supplies[0], stress_temp, "aged corner vdd", "[ageing] stress_temp")
    return Condition(supplies[0], stress_temp)


def classify_cells(setup: Setup, names, clock, condition: Condition):
    """Classify every cell and held state; returns (cell, held state, netlist, description, stresses)."""
    from . import cells as cell_module
    from .ageing import classify_cells as classify

    jobs = []
    for name in names:
        description = cell_module.load(name)
        cell = setup.cell(name)
        description.check_netlist(cell)
        jobs += [(description, cell, held_state) for held_state in sorted(description.held)]
    stresses = classify(jobs, condition, clock, setup.models, setup.runner)
    return [(description.name, held_state, cell, description, found)
            for (description, cell, held_state), found in zip(jobs, stresses)]


def classify_and_check(setup: Setup, names, condition: Condition):
    """Classify every cell and held state and run the structural cross-check on each."""
    from .structure import cross_check

    results = classify_cells(setup, names, _ageing_clock(setup.config), condition)
    violations = []
    for name, held_state, cell, description, stresses in results:
        found = cross_check(cell, stresses, condition.vdd, description.clock)
        classes = {key: sum(1 for stress in stresses if stress.stress_class == key) for key in ("DC", "AC", "unstressed")}
        log(f"{name} held {held_state}: {classes['DC']} DC, {classes['AC']} AC, {classes['unstressed']} unstressed, "
            f"{len(found)} cross-check violations")
        violations += found
    return results, violations


def _sample_table(config: dict, name: str) -> dict:
    samples = config.get("sample", {})
    if name not in samples:
        raise config_module.ConfigError(f"no [sample.{name}] in the configuration; samples: "
                                        f"{', '.join(samples) or 'none'}")
    return samples[name]


def _sample_cells(config: dict, name: str) -> list[str]:
    return list(config_module.require(_sample_table(config, name), "cells", f"sample.{name}"))


def command_age(args) -> int:
    from . import calibration
    from .ageing import assign_shifts, write_netlist
    from .cells import CHARACTERISED, load as load_description
    from .report.classification import write_classification_report

    identity = run_identity(sys.argv[1:])
    config = config_module.load(args.config)
    ageing = config_module.require(config, "ageing", "configuration")
    years = float(config_module.require(ageing, "years", "ageing"))
    calibration_path = Path(config["calibration"]["path"])
    cal = calibration.load(calibration_path)
    condition = _aged_condition(config)
    names = args.cells or (_sample_cells(config, args.sample) if args.sample else list(CHARACTERISED))
    for name in names:
        load_description(name)
    report = _report_path(args, "stress_classification.md")
    setup = Setup(args)

    # Classify, check, then give each device its shift
    results, violations = classify_and_check(setup, names, condition)
    cells, shifts = {}, {}
    for name, held_state, cell, _, stresses in results:
        assign_shifts(stresses, cal, years, condition.vdd)
        cells[name] = cell
        shifts[name, held_state] = {stress.name: stress.shift_mv for stress in stresses}

    # Write a netlist for every cell and corner
    written = []
    folder = Path(args.build) / "netlists"
    for corner in config.get("corner", []):
        for name in names:
            aged = shifts[name, corner["held"]] if corner["netlist"] == "aged" else {}
            path = folder / corner["name"] / f"{name}.sp"
            header = [f"{name} for corner {corner['name']}, generated by `{identity['command']}`",
                      f"at commit {identity['commit']}; gate sources hold the threshold shifts in volts"]
            write_netlist(path, cells[name], aged, header)
            written.append(path)
    log(f"{len(written)} netlists written under {folder}")

    report_rows = [(name, held_state, stresses) for name, held_state, _, _, stresses in results]
    report.parent.mkdir(parents=True, exist_ok=True)
    write_classification_report(report, identity, condition, _ageing_clock(config), years, calibration_path,
                                report_rows, violations, written)
    log(f"report written to {report}")
    for violation in violations:
        log(f"cross-check: {violation}")
    return 1 if violations else 0


def command_check_stress(args) -> int:
    from .cells import CHARACTERISED, load as load_description

    config = config_module.load(args.config)
    condition = _aged_condition(config)
    names = args.cells or list(CHARACTERISED)
    for name in names:
        load_description(name)
    setup = Setup(args)
    results, violations = classify_and_check(setup, names, condition)
    for violation in violations:
        print(f"cross-check failed: {violation}")
    if not violations:
        print(f"cross-check passed: {len(results)} cells and held states")
    return 1 if violations else 0


def _sample(config: dict, args) -> tuple[list[str], list[dict]]:
    """Cells and corners from --sample, or from --cells and --corners."""
    from .characterize.sample import find_corner

    sample = _sample_table(config, args.sample) if args.sample is not None else {}
    names = args.cells or sample.get("cells")
    corner_names = args.corners or sample.get("corners")
    if not names or not corner_names:
        raise config_module.ConfigError("name the cells and corners with --sample or with --cells and --corners")
    corners = [find_corner(config, name) for name in corner_names]
    for corner in corners:
        _check_corner(corner)
    return list(names), corners


def command_characterize(args) -> int:
    from .cells import load as load_description
    from .characterize.sample import (characterize_corner, constraint_settings, failed_replays, judge_unseen,
                                      replay_table, sweep_values)
    from .report.ci_sample import write_sample_report

    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    identity = run_identity(sys.argv[1:])
    config = config_module.load(args.config)
    names, corners = _sample(config, args)
    for name in names:
        load_description(name)
    folder = Path(args.lib_dir) if args.lib_dir else Path(args.build) / "lib" / (args.sample or "cells")
    report = _report_path(args, f"{args.sample or 'cells'}_sample.md")
    setup = Setup(args)
    generator = [f"Generated by `{identity['command']}` at commit {identity['commit']}; "
                 f"edit the generator, not this file.",
                 "Every value comes from ngspice runs of pinmargin on the netlist of the corner."]

    settings = constraint_settings(config)
    results = []
    for corner in corners:
        results += characterize_corner(setup.kit, setup.runner, Path(args.build), corner, names, folder, generator,
                                       settings, log=log, grid_dir=_grid_dir(config))

    # Replay one table a corner, sweep one setup and one hold value, and judge unseen points on request
    replays, sweeps, unseen = {}, {}, {}
    for result in results:
        models = str(setup.kit.models(result.corner["process"]))
        vdd, temp = float(result.corner["vdd"]), float(result.corner["temp"])
        key = result.corner["name"], result.cell
        log(f"{key[0]}: replaying {result.cell} setup rise_constraint")
        arc = result.constraints["setup", "rise"]
        criteria = {item.point: "pass_fail" if item.failed_first else "pushout" for item in arc.points}
        replays[key] = replay_table(setup.runner, result.netlist, models, vdd, temp, result.cell, "setup", "rise",
                                    arc.pushout, settings, criteria)
        sweeps[key] = sweep_values(setup.runner, result, models, vdd, temp, settings)
        if args.unseen:
            seed = int(config_module.require(config["constraint"], "unseen_seed", "constraint"))
            unseen[key] = judge_unseen(setup.runner, result.library, load_description(result.cell), result.netlist,
                                       models, vdd, temp, settings, args.unseen, seed, log=log)
    report.parent.mkdir(parents=True, exist_ok=True)
    write_sample_report(report, identity, config, setup, Path(args.build), results, started, cpu_before, replays,
                        sweeps, unseen, args.unseen, log=log)
    log(f"report written to {report}")

    # Fail on a replayed value that does not hold or is not broken 1 ps short
    failed = failed_replays(replays)
    for (corner, cell), item in failed:
        log(f"replay failed: {cell} setup rise_constraint at {corner}, D {item.point[0]:g} ps, CLK {item.point[1]:g} ps, "
            f"{item.value_ps:.2f} ps: {'holds' if item.holds else 'does not hold'} at the value, "
            f"{'broken' if item.broken_short else 'not broken'} 1 ps short")
    return 1 if failed else 0


def _grid_dir(config: dict) -> Path | None:
    folder = config.get("characterize", {}).get("grid_dir")
    return Path(folder) if folder else None


def signoff_verdict(text: str) -> str:
    """The verdict line of a signoff run: its last line that is not empty."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise KitError("signoff printed no verdict line" + (f"; its last line was {lines[-1]!r}" if lines else ""))
    return lines[-1]


def run_signoff(configuration: str, log_path: Path, command: str = "signoff") -> tuple[str, int]:
    """Run signoff whole, echo its lines and keep them in a log; return its verdict line and exit code."""
    import shutil
    import subprocess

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


def command_library(args) -> int:
    from .cells import load as load_description
    from .characterize.sample import (characterize_corner, constraint_settings, judge_delay_unseen, judge_unseen)
    from .report.library import CornerRun, write_library_report

    identity = run_identity(sys.argv[1:])
    config = config_module.load(args.config)
    args.sample = "library"
    names, corners = _sample(config, args)
    for name in names:
        load_description(name)
    sample = _sample_table(config, "library")
    count = args.unseen if args.unseen is not None else int(config_module.require(sample, "unseen_points",
                                                                                  "sample.library"))
    if count < 0:
        raise config_module.ConfigError(f"the unseen point count must not be negative, not {count}")
    seed = int(config_module.require(config_module.require(config, "constraint", "configuration"), "unseen_seed",
                                     "constraint"))
    folder = Path(args.lib_dir) if args.lib_dir else Path(config_module.require(sample, "lib_dir", "sample.library"))
    report = _report_path(args, "library.md")
    grid_dir = _grid_dir(config)
    setup = Setup(args)
    settings = constraint_settings(config)
    generator = [f"Generated by `{identity['command']}` at commit {identity['commit']}; "
                 f"edit the generator, not this file.",
                 "Every value comes from ngspice runs of pinmargin on the netlist of the corner."]

    # Characterise each corner, then judge its tables at unseen points
    results, unseen, runs = [], {}, []
    runner = setup.runner
    for number, corner in enumerate(corners, 1):
        log(f"corner {number} of {len(corners)}: {corner['name']}")
        started, simulated, cached = time.monotonic(), runner.simulated, runner.cached
        cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
        found = characterize_corner(setup.kit, runner, Path(args.build), corner, names, folder, generator, settings,
                                    log=log, grid_dir=grid_dir)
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
        cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_s = cpu_after.ru_utime + cpu_after.ru_stime - cpu_before.ru_utime - cpu_before.ru_stime
        runs.append(CornerRun(corner["name"], runner.simulated - simulated, runner.cached - cached,
                              time.monotonic() - started, cpu_s))
        log(f"{corner['name']}: simulated {runs[-1].simulated} decks and read {runs[-1].cached} from the cache "
            f"in {runs[-1].wall_s:.0f} s")
        results += found

    # Write the report, then run the library sign-off and write it again with the verdict
    report.parent.mkdir(parents=True, exist_ok=True)

    def write(verdict):
        write_library_report(report, identity, names, results, unseen, runs, count, seed, runner.jobs, verdict,
                             args.signoff, grid_dir, setup.kit)

    write(None)
    log(f"report written to {report}")
    if not args.signoff:
        return 0
    log(f"running signoff run {args.signoff}")
    verdict, code = run_signoff(args.signoff, Path(args.build) / "reports" / "library_signoff.log")
    write(verdict)
    log(f"report written to {report} with the verdict: {verdict}")
    return 0 if code == 0 else 1


def command_grids(args) -> int:
    from .cells import load as load_description
    from .characterize.grid import grid_path, write_grid
    from .characterize.sample import (constraint_groups, constraint_settings, find_corner, grow_cell_grid,
                                      grow_constraint_grid)

    identity = run_identity(sys.argv[1:])
    config = config_module.load(args.config)
    settings = config_module.require(config, "characterize", "configuration")
    corner = find_corner(config, args.corner or config_module.require(settings, "grid_corner", "characterize"))
    _check_corner(corner)
    names = args.cells or config.get("sample", {}).get("ci", {}).get("cells", [])
    for name in names:
        load_description(name)
    index_1 = config_module.require(settings, "index_1", "characterize")
    index_2 = config_module.require(settings, "index_2", "characterize")
    constraint = config_module.require(config, "constraint", "configuration")
    constraint_index = [config_module.require(constraint, key, "constraint") for key in ("index_1", "index_2")]
    groups = args.groups or ["delay", "setup", "hold"]
    setup = Setup(args)
    command = f"{identity['command']}` at commit `{identity['commit']}"
    for name in names:
        description = load_description(name)
        if "delay" in groups:
            log(f"{name}: growing the delay grid at {corner['name']}")
            grid = grow_cell_grid(setup.runner, setup.kit, Path(args.build), corner, name, index_1, index_2, log=log)
            path = grid_path(name)
            write_grid(path, grid, name, command)
            log(f"{name}: {len(grid.index_1)} x {len(grid.index_2)} delay grid, {len(grid.additions)} index values "
                f"added, written to {path}")
        for kind, timing_type in constraint_groups(description):
            if kind not in groups:
                continue
            log(f"{name}: growing the {timing_type} grid at {corner['name']}")
            grid = grow_constraint_grid(setup.runner, setup.kit, Path(args.build), corner, name, kind,
                                        *constraint_index, constraint_settings(config), log=log)
            path = grid_path(name, timing_type)
            write_grid(path, grid, name, command, axes="constraint")
            log(f"{name}: {len(grid.index_1)} x {len(grid.index_2)} {timing_type} grid, {len(grid.additions)} "
                f"index values added, written to {path}")
    return 0


def command_inverter(args) -> int:
    from .inverter import run_inverter_check

    config = config_module.load(args.config)
    settings = config["inverter"]
    condition = _option_condition(args, settings, "vdd", "temp", "inverter")
    setup = Setup(args)
    result = run_inverter_check(setup.config, setup.cell(settings["cell"]), setup.models, condition, setup.runner, log=log)
    print_figures(result.figures())
    return 0


def _signoff_library(config: dict, sample_name: str) -> tuple[dict, str, Path]:
    """The sample, the signoff corner and that corner's Liberty, which must exist."""
    from .characterize.sample import library_path

    sample = _sample_table(config, sample_name)
    corner = _environment("SIGNOFF_CORNER")
    library = library_path(Path(config_module.require(sample, "lib_dir", f"sample.{sample_name}")), corner)
    if not library.is_file():
        raise KitError(f"the Liberty of corner {corner} does not exist: {library}")
    return sample, corner, library


def _unseen_figures(setup: Setup, condition: Condition, count: int, sample_name: str,
                    cell: str | None) -> dict[str, float]:
    """Worst unseen-point ratio of each constraint table of one cell of the sample at the signoff corner."""
    from .cells import load as load_description
    from .characterize.sample import constraint_settings, judge_unseen

    config = setup.config
    sample, corner, library = _signoff_library(config, sample_name)
    seed = int(config_module.require(config_module.require(config, "constraint", "configuration"), "unseen_seed",
                                     "constraint"))
    names = config_module.require(sample, "cells", f"sample.{sample_name}")
    if cell is None and len(names) != 1:
        raise config_module.ConfigError(f"[sample.{sample_name}] holds {len(names)} cells; name one with --cell")
    if cell is not None and cell not in names:
        raise config_module.ConfigError(f"{cell} is not a cell of [sample.{sample_name}]: {', '.join(names)}")
    judged = judge_unseen(setup.runner, library, load_description(cell or names[0]), setup.netlist_path, setup.models,
                          condition.vdd, condition.temp, constraint_settings(config), count, seed, log=log)
    figures = {}
    for table in judged:
        figures[f"{table.kind}_{table.edge}_worst_ratio"] = table.worst_ratio
        for point, table_ps, bisection_ps in table.rows:
            log(f"{table.timing_type} {table.edge}_constraint at D {point[0]:g} ps, CLK {point[1]:g} ps: "
                f"table {table_ps:.3f} ps, bisection {bisection_ps:.3f} ps")
    for kind in ("setup", "hold"):
        figures[f"{kind}_worst_ratio"] = max(table.worst_ratio for table in judged if table.kind == kind)
    figures["runs_per_point"] = sum(table.runs for table in judged) / sum(len(table.rows) for table in judged)
    return figures


def _path_figures(setup: Setup, condition: Condition, sample_name: str) -> dict[str, float]:
    """OpenSTA on the corner's Liberty against ngspice on its netlist, over the flop-to-flop path."""
    from .characterize.sample import constraint_settings
    from .paths.judge import missed, path_errors
    from .paths.spice import spice_figures
    from .paths.sta import sta_figures

    config = setup.config
    _, corner, library = _signoff_library(config, sample_name)
    clock_slew_ps = float(config_module.require(config_module.require(config, "paths", "configuration"),
                                                "clock_slew_ps", "paths"))
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path(setup.runner.build) / "paths" / corner)
    log(f"{corner}: OpenSTA on {library}")
    sta = sta_figures(library, clock_slew_ps, folder / "sta")
    log(f"{corner}: ngspice on {setup.netlist_path}")
    spice = spice_figures(setup.runner, setup.netlist_path, setup.models, condition.vdd, condition.temp,
                          clock_slew_ps, constraint_settings(config), log=log)
    printed = path_errors(sta, spice)
    for name in missed(printed):
        log(f"{corner}: {name} = {printed[name]:.2f} is over the limit")
    return printed


def command_bench(args) -> int:
    from .ring.study import run_ring_study

    condition = _signoff_condition()
    setup = Setup(args, signoff=True)
    if args.bench == "constraints_unseen":
        figures = _unseen_figures(setup, condition, args.points, args.sample, args.cell)
    elif args.bench == "paths":
        figures = _path_figures(setup, condition, args.sample)
    elif args.bench in ("ring_pbti", "ring_nbti"):
        kind = args.bench.split("_")[1]
        cell = setup.cell(setup.config["ring"][kind]["cell"])
        study = run_ring_study(kind, setup.config, cell, setup.models, condition, setup.runner, log=log)
        figures = study.figures()
    else:
        from .inverter import run_inverter_check

        cell = setup.cell(setup.config["inverter"]["cell"])
        figures = run_inverter_check(setup.config, cell, setup.models, condition, setup.runner, log=log).figures()
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        (Path(folder) / f"{args.bench}.json").write_text(json.dumps(figures, indent=2) + "\n")
    print_figures(figures)
    return 0


def _version() -> str:
    from importlib.metadata import PackageNotFoundError, version

    try:
        number = version("pinmargin")
    except PackageNotFoundError:
        number = "unknown (not installed)"
    return f"pinmargin {number}, commit {run_identity([])['commit']}"


def _common_options(defaults: bool) -> argparse.ArgumentParser:
    """Options that go before or after the subcommand; after it they override the ones before."""
    def default(value):
        return value if defaults else argparse.SUPPRESS

    options = argparse.ArgumentParser(add_help=False)
    options.add_argument("--config", type=Path, default=default(None),
                         help="configuration file (default: the embedded config/asap7.toml)")
    options.add_argument("--build", default=default("build"),
                         help="build folder for the cache, run folders, netlists, plots and unasked reports "
                              "(default: build)")
    options.add_argument("--jobs", type=int, default=default(None),
                         help="ngspice processes at once (default: one for each CPU this process may use)")
    options.add_argument("--scheduler", default=default(None),
                         help="address of a Dask distributed scheduler to run the decks on (default: local workers)")
    return options


def parser() -> argparse.ArgumentParser:
    common = _common_options(defaults=False)
    main = argparse.ArgumentParser(prog="pinmargin", description="Aged timing models from BTI ring oscillators",
                                   parents=[_common_options(defaults=True)],
                                   epilog="Reports go to BUILD/reports/ring_study.md and "
                                          "BUILD/reports/stress_classification.md unless --report names a file; "
                                          "make study writes them to doc/reports/. The options above may also "
                                          "follow the command.")
    main.add_argument("--version", action="version", version=_version(), help="print the version and commit")
    commands = main.add_subparsers(dest="command", required=True, metavar="COMMAND", help="what to run")

    ring = commands.add_parser("ring", help="ring-oscillator method", parents=[common])
    ring = ring.add_subparsers(dest="ring_command", required=True, metavar="STEP", help="ring step to run")

    run = ring.add_parser("run", help="first-order link, planted series and n recovery at one supply", parents=[common])
    run.add_argument("--kinds", nargs="+", choices=("pbti", "nbti"), default=["pbti", "nbti"],
                     help="ring pairs to run (default: pbti nbti)")
    run.add_argument("--vdd", type=float, default=None, help="stress supply in V (default: [ring] stress_vdd)")
    run.add_argument("--temp", type=float, default=None, help="stress temperature in C (default: [ring] stress_temp)")
    run.set_defaults(handler=command_ring_run)

    study = ring.add_parser("study", help="supply study, calibration, inverter check and report", parents=[common])
    study.add_argument("--report", default=None,
                       help="Markdown report to write (default: BUILD/reports/ring_study.md; "
                            "make study writes doc/reports/ring_study.md)")
    study.add_argument("--calibration", default=None,
                       help="calibration to write (default: [calibration] path, calibration/asap7_tt_125c.toml)")
    study.set_defaults(handler=command_ring_study)

    fit = ring.add_parser("fit", help="extract and fit measured ring frequencies", parents=[common])
    fit.add_argument("--series", type=Path, required=True, help="CSV of time_s, f_sensitive_hz, f_insensitive_hz")
    fit.add_argument("--kind", choices=("pbti", "nbti"), required=True, help="which ring pair measured the series")
    fit.add_argument("--link-pct-per-mv", type=float, default=None,
                     help="first-order link S; simulated at the series supply and temperature when left out")
    fit.add_argument("--output", type=Path, default=None, help="write the fitted A, n and B here as TOML")
    fit.set_defaults(handler=command_ring_fit)

    age = commands.add_parser("age", help="stress classes, aged netlists and the classification report",
                              parents=[common])
    age.add_argument("--cells", nargs="+", default=None, help="cells to age (default: the six characterised cells)")
    age.add_argument("--sample", default=None, help="age the cells of this [sample.NAME] instead, e.g. library")
    age.add_argument("--report", default=None,
                     help="Markdown report to write (default: BUILD/reports/stress_classification.md; "
                          "make study writes doc/reports/stress_classification.md)")
    age.set_defaults(handler=command_age)

    check = commands.add_parser("check-stress", help="structural cross-check of the stress classes", parents=[common])
    check.add_argument("--cells", nargs="+", default=None, help="cells to check (default: the six characterised cells)")
    check.set_defaults(handler=command_check_stress)

    characterize = commands.add_parser("characterize", help="delay, slew, capacitance and leakage into Liberty",
                                       parents=[common])
    characterize.add_argument("--sample", default=None, help="a [sample.NAME] of the configuration, e.g. ci")
    characterize.add_argument("--cells", nargs="+", default=None, help="cells (default: those of the sample)")
    characterize.add_argument("--corners", nargs="+", default=None, help="corners (default: those of the sample)")
    characterize.add_argument("--lib-dir", default=None,
                              help="folder of the written libraries (default: BUILD/lib/SAMPLE, or BUILD/lib/cells)")
    characterize.add_argument("--unseen", type=int, default=0,
                              help="judge each constraint table at this many unseen points for the report "
                                   "(default: 0; signoff's bench judges them in CI)")
    characterize.add_argument("--report", default=None,
                              help="Markdown report to write (default: BUILD/reports/SAMPLE_sample.md; "
                                   "make ci-sample REPORT=doc/reports/ci_sample.md writes the committed one)")
    characterize.set_defaults(handler=command_characterize)

    library = commands.add_parser("library", help="the whole library at every corner of [sample.library], "
                                  "its report and its sign-off", parents=[common])
    library.add_argument("--cells", nargs="+", default=None, help="cells (default: those of [sample.library])")
    library.add_argument("--corners", nargs="+", default=None, help="corners (default: those of [sample.library])")
    library.add_argument("--lib-dir", default=None, help="folder of the libraries (default: [sample.library] lib_dir)")
    library.add_argument("--unseen", type=int, default=None,
                         help="unseen points a table (default: [sample.library] unseen_points)")
    library.add_argument("--report", default=None,
                         help="Markdown report to write (default: BUILD/reports/library.md; "
                              "make library writes doc/reports/library.md)")
    library.add_argument("--signoff", default=None,
                         help="signoff configuration to run whole at the end, its verdict going into the report")
    library.set_defaults(handler=command_library)

    grids = commands.add_parser("grids", help="grow the delay grid of each cell and write pinmargin/grids/CELL.toml",
                                parents=[common])
    grids.add_argument("--cells", nargs="+", default=None, help="cells (default: those of [sample.ci])")
    grids.add_argument("--corner", default=None, help="corner to grow at (default: [characterize] grid_corner)")
    grids.add_argument("--groups", nargs="+", choices=("delay", "setup", "hold"), default=None,
                       help="grids to grow (default: delay setup hold)")
    grids.set_defaults(handler=command_grids)

    inverter = commands.add_parser("inverter", help="maximum-gain shift of INVx1 against the formula", parents=[common])
    inverter.add_argument("--vdd", type=float, default=None, help="supply in V (default: [inverter] vdd)")
    inverter.add_argument("--temp", type=float, default=None, help="temperature in C (default: [inverter] temp)")
    inverter.set_defaults(handler=command_inverter)

    bench = commands.add_parser("bench", help="a signoff command bench; reads the SIGNOFF_* variables", parents=[common])
    bench.add_argument("bench", choices=("ring_pbti", "ring_nbti", "inverter", "constraints_unseen", "paths"),
                       help="bench to run")
    bench.add_argument("--points", type=int, default=8,
                       help="unseen points a constraint table (default: 8, as in CI; the library run takes 16)")
    bench.add_argument("--sample", default="ci",
                       help="the [sample.NAME] whose Liberty folder and cell the bench reads (default: ci)")
    bench.add_argument("--cell", default=None,
                       help="the cell of the sample that constraints_unseen judges (default: the sample's only cell)")
    bench.set_defaults(handler=command_bench)
    return main


def _cache_count(build: Path) -> str:
    import sqlite3

    from .jobs import ResultCache

    cache = ResultCache(build / "cache.sqlite")
    try:
        return f"{cache.count()} results"
    except sqlite3.Error as error:
        return f"an unknown number of results ({error})"
    finally:
        cache.close()


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        log("--jobs must be at least 1")
        return 2
    try:
        return args.handler(args)
    except EXPECTED as error:
        log(f"error: {error}")
        return 1
    except KeyboardInterrupt:
        cache = Path(args.build) / "cache.sqlite"
        log(f"interrupted: {cache} keeps {_cache_count(Path(args.build))}; run the command again to resume")
        return 130


if __name__ == "__main__":
    sys.exit(main())
