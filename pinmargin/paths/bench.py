# Flop-to-flop path bench

import os
from pathlib import Path

from .. import config as config_module
from ..characterize.sample import constraint_settings
from ..ring.oscillator import Condition
from ..session import Setup, log, signoff_library
from .judge import missed, path_errors
from .spice import spice_figures
from .sta import sta_figures


def path_figures(setup: Setup, condition: Condition, sample_name: str) -> dict[str, float]:
    """OpenSTA on the corner's Liberty against ngspice on its netlist, over the flop-to-flop path."""
    config = setup.config
    _, corner, library = signoff_library(config, sample_name)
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
