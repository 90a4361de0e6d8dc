# Signoff command benches

import json
import os
from pathlib import Path

from .report import print_figures
from .ring.oscillator import Condition
from .session import Setup, log


def run_bench(bench: str, setup: Setup, condition: Condition, points: int, sample_name: str,
              cell: str | None) -> None:
    """Run one bench at the signoff condition, print its figures and keep them in SIGNOFF_DIR when set."""
    if bench == "constraints_unseen":
        from .characterize.unseen_bench import unseen_figures

        figures = unseen_figures(setup, condition, points, sample_name, cell)
    elif bench == "surrogate":
        from .surrogate.command import surrogate_bench

        figures = surrogate_bench(setup, condition.vdd, condition.temp, points)
    elif bench == "paths":
        from .paths.bench import path_figures

        figures = path_figures(setup, condition, sample_name)
    elif bench in ("ring_pbti", "ring_nbti"):
        from .ring.study import bench_configuration, run_ring_study

        kind = bench.split("_")[1]
        ring_cell = setup.cell(setup.config["ring"][kind]["cell"])
        configured, stride = bench_configuration(setup.config)
        study = run_ring_study(kind, configured, ring_cell, setup.models, condition, setup.runner, log=log,
                               series_stride=stride)
        figures = study.figures()
    else:
        from .inverter import run_inverter_check

        inverter_cell = setup.cell(setup.config["inverter"]["cell"])
        figures = run_inverter_check(setup.config, inverter_cell, setup.models, condition, setup.runner,
                                     log=log).figures()
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        (Path(folder) / f"{bench}.json").write_text(json.dumps(figures, indent=2) + "\n")
    print_figures(figures)
