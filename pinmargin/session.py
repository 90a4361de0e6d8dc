# Command setup

import os
import sys
from pathlib import Path

from . import config as config_module
from .jobs import Runner
from .kit import KitError, cell_vt, check_condition, open_kit
from .netlist import CellNetlist, NetlistError, header_includes, included_netlist
from .ring.oscillator import Condition
from .spice import Simulator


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
            header = Path(environment("SIGNOFF_HEADER"))
            if not header.is_file():
                raise KitError(f"SIGNOFF_HEADER names {header}, which does not exist")
            includes = header_includes(header.read_text())
            if len(includes) != 1 or not includes[0].lower().startswith(".include"):
                raise NetlistError(f"{header}: expected one model .include, found {includes}")
            self.models = includes[0].split(None, 1)[1].strip("\"'")
            self.netlist_path = included_netlist(Path(environment("SIGNOFF_NETLIST")))
        else:
            self.models = str(self.kit.models(getattr(args, "process", "tt")))
            self.netlist_path = None

    def cell(self, name: str) -> CellNetlist:
        path = self.netlist_path or self.kit.netlist(cell_vt(name))
        return CellNetlist.from_file(path, name)


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise KitError(f"{name} is not set; signoff sets it for a command bench")
    return value


def _number(text: str, name: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{name} = {text!r} is not a number") from None


def signoff_condition() -> Condition:
    vdd = _number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temp = _number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    check_condition(vdd, temp, "SIGNOFF_VDD", "SIGNOFF_TEMP")
    return Condition(vdd, temp)


def signoff_library(config: dict, sample_name: str) -> tuple[dict, str, Path]:
    """The sample, the signoff corner and that corner's Liberty, which must exist."""
    from .characterize.sample import library_path

    sample = config_module.sample_table(config, sample_name)
    corner = environment("SIGNOFF_CORNER")
    library = library_path(Path(config_module.require(sample, "lib_dir", f"sample.{sample_name}")), corner)
    if not library.is_file():
        raise KitError(f"the Liberty of corner {corner} does not exist: {library}")
    return sample, corner, library
