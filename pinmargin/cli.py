# pinmargin command line

import argparse
import sys
import time
from functools import partial
from pathlib import Path

from . import config as config_module
from .kit import KitError, check_condition
from .calibration import CalibrationError
from .cells import CellError
from .jobs import TALLY
from .netlist import NetlistError
from .report import print_figures, run_identity
from .ring.extract import FitError, SeriesError
from .ring.oscillator import Condition
from .session import Setup, log, signoff_condition
from .spice import SpiceError
from .stress import StressError
from .characterize.testbench import CharacterizationError
from .paths import PathError

EXPECTED = (KitError, NetlistError, SpiceError, FitError, SeriesError, CalibrationError, CellError, StressError,
            CharacterizationError, PathError, config_module.ConfigError, ValueError)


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
    cpu_s = setup.runner.ngspice_cpu_s()
    report.parent.mkdir(parents=True, exist_ok=True)
    write_ring_report(report, identity, setup.runner, time.monotonic() - started, cpu_s, config,
                      link_studies, top_studies, supply_studies, written, calibration_path, inverter, plots)
    log(f"report written to {report}")
    return 1 if failures else 0


def command_ring_fit(args) -> int:
    from .ring.importer import fit_measured_series

    setup = Setup(args) if args.link_pct_per_mv is None else None
    return fit_measured_series(args, setup, log=log)


def command_age(args) -> int:
    from .ageing_run import age_cells

    config = config_module.load(args.config)
    return age_cells(config, args.cells, args.sample, Path(args.build),
                     _report_path(args, "stress_classification.md"), partial(Setup, args))


def command_check_stress(args) -> int:
    from .ageing_run import check_stress

    config = config_module.load(args.config)
    return check_stress(config, args.cells, partial(Setup, args))


def command_characterize(args) -> int:
    from .characterize.sample_run import characterize_sample

    config = config_module.load(args.config)
    return characterize_sample(config, args.sample, args.cells, args.corners, Path(args.build),
                               Path(args.lib_dir) if args.lib_dir else None, args.unseen,
                               _report_path(args, f"{args.sample or 'cells'}_sample.md"), partial(Setup, args),
                               Path(args.signoff_report) if args.signoff_report else None,
                               Path(args.earlier_report) if args.earlier_report else None)


def command_library(args) -> int:
    from .library import run_library

    config = config_module.load(args.config)
    return run_library(config, args.cells, args.corners, Path(args.lib_dir) if args.lib_dir else None, args.unseen,
                       _report_path(args, "library.md"), args.signoff, Path(args.build), partial(Setup, args),
                       earlier=Path(args.earlier_report) if args.earlier_report else None)


def command_surrogate(args) -> int:
    from .surrogate.command import surrogate_command

    config = config_module.load(args.config)
    return surrogate_command(config, args.cell, args.corner, args.unseen, Path(args.build),
                             _report_path(args, "surrogate.md"), partial(Setup, args),
                             Path(args.values) if args.values else None)


def command_grids(args) -> int:
    from .characterize.grid_growth import grow_grids

    config = config_module.load(args.config)
    return grow_grids(config, args.cells, args.corner, args.groups, Path(args.build), partial(Setup, args))


def command_inverter(args) -> int:
    from .inverter import run_inverter_check

    config = config_module.load(args.config)
    settings = config["inverter"]
    condition = _option_condition(args, settings, "vdd", "temp", "inverter")
    setup = Setup(args)
    result = run_inverter_check(setup.config, setup.cell(settings["cell"]), setup.models, condition, setup.runner, log=log)
    print_figures(result.figures())
    return 0


def command_bench(args) -> int:
    from .benches import run_bench

    condition = signoff_condition()
    run_bench(args.bench, Setup(args, signoff=True), condition, args.points, args.sample, args.cell)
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
    characterize.add_argument("--signoff-report", default=None,
                              help="signoff's report.json of a run on the same Liberty files, whose constraint "
                                   "median against the kit the report gives beside its own")
    characterize.add_argument("--earlier-report", default=None,
                              help="an earlier sample report of the same tables, whose runs a point the report "
                                   "gives beside its own")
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
    library.add_argument("--earlier-report", default=None,
                         help="an earlier library report, read before anything is simulated, whose decks, times and "
                              "runs a point the report gives beside its own (copy it first: the run writes its "
                              "report at the end)")
    library.set_defaults(handler=command_library)

    surrogate = commands.add_parser("surrogate", help="the Gaussian-process surrogate of one cell's setup and hold "
                                    "over slews and shifts, judged at unseen points", parents=[common])
    surrogate.add_argument("--cell", default=None, help="cell (default: [surrogate] cell)")
    surrogate.add_argument("--corner", default=None, help="aged corner whose held state is scaled "
                           "(default: [surrogate] corner)")
    surrogate.add_argument("--unseen", type=int, default=None,
                           help="unseen points a table (default: [surrogate] unseen_points)")
    surrogate.add_argument("--report", default=None,
                           help="Markdown report to write (default: BUILD/reports/surrogate.md; "
                                "make surrogate SURROGATE_REPORT=doc/reports/surrogate.md writes the committed one)")
    surrogate.add_argument("--values", default=None,
                           help="also write every bisected plan and unseen point to this CSV file")
    surrogate.set_defaults(handler=command_surrogate)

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
    bench.add_argument("bench", choices=("ring_pbti", "ring_nbti", "inverter", "constraints_unseen", "paths", "surrogate"),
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
    started = time.monotonic()
    try:
        return args.handler(args)
    except EXPECTED as error:
        log(f"error: {error}")
        return 1
    except KeyboardInterrupt:
        cache = Path(args.build) / "cache.sqlite"
        log(f"interrupted: {cache} keeps {_cache_count(Path(args.build))}; run the command again to resume")
        return 130
    finally:
        # Give the run's ngspice total, which the CI budget report reads
        if TALLY.simulated or TALLY.cached:
            log(f"{TALLY.line()} in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
