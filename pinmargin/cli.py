# pinmargin command line

import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import config as config_module
from .jobs import Runner
from .kit import KitError, open_kit
from .netlist import CellNetlist, NetlistError, header_includes
from .ring.extract import FitError, SeriesError
from .ring.oscillator import Condition
from .spice import Simulator, SpiceError

EXPECTED = (KitError, NetlistError, SpiceError, FitError, SeriesError, config_module.ConfigError, ValueError)


def log(message: str) -> None:
    print(f"pinmargin: {message}", file=sys.stderr, flush=True)


class Setup:
    """Kit, models, cell netlists and runner, from the kit or from signoff's variables."""

    def __init__(self, args, signoff: bool = False):
        self.config = config_module.load(args.config)
        self.kit = open_kit(self.config.get("kit", "asap7"))
        self.simulator = Simulator(str(self.kit.osdi()))
        self.runner = Runner(self.simulator, build=Path(args.build), jobs=args.jobs)
        self.signoff = signoff
        if signoff:
            header = _environment("SIGNOFF_HEADER")
            includes = header_includes(Path(header).read_text())
            if len(includes) != 1 or not includes[0].lower().startswith(".include"):
                raise NetlistError(f"{header}: expected one model .include, found {includes}")
            self.models = includes[0].split(None, 1)[1].strip("\"'")
            self.netlist_path = Path(_environment("SIGNOFF_NETLIST"))
        else:
            self.models = str(self.kit.models(getattr(args, "process", "tt")))
            self.netlist_path = None

    def cell(self, name: str) -> CellNetlist:
        path = self.netlist_path or self.kit.netlist(name.rsplit("_", 1)[-1])
        return CellNetlist.from_file(path, name)


def _environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise KitError(f"{name} is not set; signoff sets it for a command bench")
    return value


def _signoff_condition() -> Condition:
    return Condition(float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP")))


def print_figures(figures: dict[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def _ring_condition(setup: Setup, args) -> Condition:
    ring = setup.config["ring"]
    return Condition(args.vdd if args.vdd is not None else ring["stress_vdd"],
                     args.temp if args.temp is not None else ring["stress_temp"])


def _ring_studies(setup: Setup, kinds, condition: Condition) -> list:
    from .ring.study import run_ring_study

    studies = []
    for kind in kinds:
        cell = setup.cell(setup.config["ring"][kind]["cell"])
        study = run_ring_study(kind, setup.config, cell, setup.models, condition, setup.runner, log=log)
        studies.append(study)
        print_figures({f"{kind}.{name}": value for name, value in study.figures().items()})
    return studies


def command_ring(args) -> int:
    setup = Setup(args)
    studies = _ring_studies(setup, args.kinds, _ring_condition(setup, args))
    return 1 if any(study.failures for study in studies) else 0


def command_study(args) -> int:
    from .inverter import run_inverter_check
    from .report.release1 import write_release1_report

    started = time.monotonic()
    setup = Setup(args)
    studies = _ring_studies(setup, ("pbti", "nbti"), _ring_condition(setup, args))
    settings = setup.config["inverter"]
    inverter = run_inverter_check(setup.config, setup.cell(settings["cell"]), setup.models,
                                  Condition(settings["vdd"], settings["temp"]), setup.runner, log=log)
    print_figures({f"inverter.{name}": value for name, value in inverter.figures().items()})
    write_release1_report(Path(args.report), studies, inverter, setup.runner, sys.argv[1:],
                          time.monotonic() - started, setup.config)
    log(f"report written to {args.report}")
    return 1 if any(study.failures for study in studies) else 0


def command_inverter(args) -> int:
    from .inverter import run_inverter_check

    setup = Setup(args)
    settings = setup.config["inverter"]
    condition = Condition(args.vdd if args.vdd is not None else settings["vdd"],
                          args.temp if args.temp is not None else settings["temp"])
    result = run_inverter_check(setup.config, setup.cell(settings["cell"]), setup.models, condition, setup.runner, log=log)
    print_figures(result.figures())
    return 0


def command_bench(args) -> int:
    from .ring.study import run_ring_study

    setup = Setup(args, signoff=True)
    condition = _signoff_condition()
    if args.bench in ("ring_pbti", "ring_nbti"):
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


def parser() -> argparse.ArgumentParser:
    main = argparse.ArgumentParser(prog="pinmargin", description="Aged timing models from BTI ring oscillators")
    main.add_argument("--config", type=Path, default=None, help="configuration (default: the embedded asap7.toml)")
    main.add_argument("--build", default="build", help="build folder for the cache and run folders")
    main.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: one per core)")
    commands = main.add_subparsers(dest="command", required=True)

    ring = commands.add_parser("ring", help="first-order link, planted series and n recovery")
    ring.add_argument("--kinds", nargs="+", choices=("pbti", "nbti"), default=["pbti", "nbti"])
    ring.add_argument("--vdd", type=float, default=None, help="stress supply (default: [ring] stress_vdd)")
    ring.add_argument("--temp", type=float, default=None, help="stress temperature in C")
    ring.set_defaults(handler=command_ring)

    study = commands.add_parser("study", help="both ring pairs and the inverter check, with a report")
    study.add_argument("--vdd", type=float, default=None, help="stress supply (default: [ring] stress_vdd)")
    study.add_argument("--temp", type=float, default=None, help="stress temperature in C")
    study.add_argument("--report", default="doc/reports/release1.md", help="Markdown report to write")
    study.set_defaults(handler=command_study)

    inverter = commands.add_parser("inverter", help="maximum-gain shift of INVx1 against the formula")
    inverter.add_argument("--vdd", type=float, default=None)
    inverter.add_argument("--temp", type=float, default=None)
    inverter.set_defaults(handler=command_inverter)

    bench = commands.add_parser("bench", help="a signoff command bench; reads the SIGNOFF_* variables")
    bench.add_argument("bench", choices=("ring_pbti", "ring_nbti", "inverter"))
    bench.set_defaults(handler=command_bench)
    return main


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


if __name__ == "__main__":
    sys.exit(main())
