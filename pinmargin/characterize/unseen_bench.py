# Unseen-point bench

from .. import config as config_module
from ..cells import load as load_description
from ..ring.oscillator import Condition
from ..session import Setup, log, signoff_library
from .sample import constraint_settings, judge_unseen, unseen_seed


def unseen_figures(setup: Setup, condition: Condition, count: int, sample_name: str,
                   cell: str | None) -> dict[str, float]:
    """Worst unseen-point ratio of each constraint table of one cell of the sample at the signoff corner."""
    config = setup.config
    sample, corner, library = signoff_library(config, sample_name)
    seed = unseen_seed(config)
    names = config_module.require(sample, "cells", f"sample.{sample_name}")
    if cell is None and len(names) != 1:
        raise config_module.ConfigError(f"[sample.{sample_name}] holds {len(names)} cells; name one with --cell")
    if cell is not None and cell not in names:
        raise config_module.ConfigError(f"{cell} is not a cell of [sample.{sample_name}]: {', '.join(names)}")
    judged = judge_unseen(setup.runner, library, load_description(cell or names[0]), setup.netlist_path, setup.models,
                          condition.vdd, condition.temp, constraint_settings(config, sample_name), count, seed,
                          log=log)
    description = load_description(cell or names[0])
    several = len(description.constrained) > 1
    figures = {}
    for table in judged:
        if not several:
            figures[f"{table.kind}_{table.edge}_worst_ratio"] = table.worst_ratio
        for point, table_ps, bisection_ps in table.rows:
            log(f"{table.name} at {table.pin} {point[0]:g} ps, CLK {point[1]:g} ps: "
                f"table {table_ps:.3f} ps, bisection {bisection_ps:.3f} ps")
    for kind in ("setup", "hold"):
        figures[f"{kind}_worst_ratio"] = max(table.worst_ratio for table in judged if table.kind == kind)

    # Give each pin of a cell with several its own figures, its tables with and without when together
    if several:
        for pin in description.constrained:
            for kind in ("setup", "hold"):
                figures[f"{pin}_{kind}_worst_ratio"] = max(table.worst_ratio for table in judged
                                                           if table.kind == kind and table.pin == pin)
    searched = [table for table in judged if table.runs]
    figures["runs_per_point"] = sum(table.runs for table in searched) / sum(len(table.rows) for table in searched)
    return figures
