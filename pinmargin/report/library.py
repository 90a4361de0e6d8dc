# Library run report

import statistics
from dataclasses import dataclass
from pathlib import Path

from ..cells import load as load_description
from ..characterize.grid import grid_path, read_grid
from ..characterize.sample import constraint_grid_path, constraint_groups, constraint_key, kit_medians
from ..characterize.unseen import ABSOLUTE_PS, RELATIVE
from .ageing import RATIO, ageing_pairs, ageing_rows
from .signoff_figures import constraint_median_formation


@dataclass(frozen=True)
class CornerRun:
    """Runs and times of one corner: characterisation and unseen points together."""

    corner: str
    simulated: int
    cached: int
    wall_s: float
    cpu_s: float


def _grid_text(table) -> str:
    return f"{len(table.index_1)} x {len(table.index_2)}"


def _unseen_cells(judged, table_kind: str, edge: str, pin: str = "", when: str | None = None) -> list[str]:
    found = next((table for table in judged if table.kind == table_kind and table.edge == edge
                  and table.pin == pin and table.when == when), None)
    if found is None:
        return ["not judged", "", ""]
    verdict = "yes" if found.worst_ratio <= 1 else "no"
    return [f"{found.worst_ratio:.3f}", f"({found.worst_at[0]:g}, {found.worst_at[1]:g})", verdict]


def _delay_rows(result, judged) -> list[str]:
    rows = []
    table = result.clock_to_q.cell_rise
    description = load_description(result.cell)
    runs = len(table.index_1) * len(table.index_2) * len(description.clock_to_output)
    arc = f"{description.clock} to {description.outputs[0]}"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        cells = [result.corner["name"], result.cell, f"{arc} {name}", _grid_text(getattr(result.clock_to_q, name))]
        cells += _unseen_cells(judged, "delay", name)
        cells += ["", str(runs)]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def _constraint_rows(result, judged) -> list[str]:
    """A row for each searched table, then, for a pin with side states, one for its table without when."""
    rows = []
    description = load_description(result.cell)
    several = len(description.constrained) > 1
    for pin in description.constrained:
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                entries = [entry for entry in description.entries(pin)
                           if constraint_key(entry, kind, edge) in result.constraints]
                name = f"{pin} {kind} {edge}_constraint" if several else f"{kind} {edge}_constraint"
                for entry in entries:
                    arc = result.constraints[constraint_key(entry, kind, edge)]
                    gaps = [item.pushout - item.pass_fail for item in arc.points if item.pass_fail_searched]
                    condition = "" if entry.when is None else f" when {entry.when}"
                    cells = [result.corner["name"], result.cell, f"{name}{condition}", _grid_text(arc.pushout)]
                    cells += _unseen_cells(judged, kind, edge, pin, entry.when)
                    gap_text = f"{statistics.median(gaps):.2f} / {max(gaps):.2f}" if gaps else "pushout alone"
                    cells += [gap_text, str(arc.runs)]
                    rows.append("| " + " | ".join(cells) + " |")
                if any(entry.when for entry in entries):
                    table = result.constraints[constraint_key(entries[0], kind, edge)].pushout
                    cells = [result.corner["name"], result.cell, f"{name}, greatest of the side states",
                             _grid_text(table)]
                    cells += _unseen_cells(judged, kind, edge, pin, None)
                    cells += ["", "0"]
                    rows.append("| " + " | ".join(cells) + " |")
    return rows


def _slowest(results) -> list[str]:
    """The side state that sets each delay and transition table of a cell with several."""
    chosen = [result for result in results if len(load_description(result.cell).clock_to_output) > 1]
    if not chosen:
        return []
    lines = ["## Slowest side states", "",
             "The clock-to-output arc carries no when, so each entry of its tables is the slowest of the side "
             "states that let the clock edge write a new value. The table lists, for each table, the side states "
             "that set its entries and how many entries each set.", "",
             "| corner | cell | table | slowest side state (entries) |", "|---|---|---|---|"]
    for result in chosen:
        total = len(result.clock_to_q.cell_rise.index_1) * len(result.clock_to_q.cell_rise.index_2)
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            counts = "; ".join(f"{label} ({count} of {total})" for label, count in result.clock_to_q.slowest_counts(name))
            lines.append(f"| {result.corner['name']} | {result.cell} | {name} | {counts} |")
    return lines + [""]


def _at(row, point) -> str:
    unit = "fF" if row.measure == RATIO else "ps"
    return f"({point[0]:g} ps, {point[1]:g} {unit})"


def _ageing(results) -> list[str]:
    lines = ["## Ageing", ""]
    pairs = ageing_pairs(results)
    if not pairs:
        return lines + ["No aged corner was characterised by this run, so the effect of ageing is not given.", ""]

    # Name the corners compared
    compared = {}
    for fresh, aged in pairs:
        compared.setdefault(fresh.corner["name"], []).append(aged.corner["name"])
    against = "; ".join(f"{' and '.join(dict.fromkeys(names))} against {fresh}" for fresh, names in compared.items())
    lines += [f"Every table of an aged corner is set against the same table of the fresh corner with the same "
              f"process, supply and temperature ({against}). Delay and transition tables are given as the ratio of "
              f"aged to fresh. Setup and hold tables are given as aged minus fresh in ps, because their values "
              f"cross zero inside the slew box and a ratio of them is unbounded or changes sign there. The least "
              f"and greatest are taken over the grid points, which are (related pin transition, load) for a delay or "
              f"transition table and (constrained pin transition, related pin transition) for a setup or hold "
              f"table.",
              "",
              "| cell | held state | arc | table | measure | least | at | greatest | at |",
              "|---|---|---|---|---|---|---|---|---|"]

    # List every table of each cell and held state
    for cell in dict.fromkeys(aged.cell for _, aged in pairs):
        for fresh, aged in (pair for pair in pairs if pair[1].cell == cell):
            corners = f"{fresh.corner['name']} and {aged.corner['name']}"
            for row in ageing_rows(fresh.model, aged.model, corners):
                number = "{:.4f}" if row.measure == RATIO else "{:+.2f}"
                lines.append(f"| {cell} | {aged.corner['held']} | {row.arc} | {row.table} | {row.measure} | "
                             f"{number.format(row.least)} | {_at(row, row.least_at)} | "
                             f"{number.format(row.greatest)} | {_at(row, row.greatest_at)} |")
    return lines + [""]


def _kit_medians(kit, results, kit_corners, signoff_figures) -> list[str]:
    fresh = [result for result in results if result.corner["name"] in kit_corners]
    if not fresh:
        return ["## Against the kit", "", "The run held no corner that the kit's shipped tables describe, so nothing "
                "was compared with the kit.", ""]
    lines = ["## Against the kit", "",
             f"Each cell's tables at {', '.join(dict.fromkeys(result.corner['name'] for result in fresh))}, looked "
             f"up at the kit's index points, against the shipped tables of "
             f"its Vt. The delay and slew figure is the median absolute error in percent over the four tables. The "
             f"setup and hold figures are the median absolute error in percent over the kit values that are not "
             f"zero, and in ps over all values, of the pushout tables. These are the report's own figures.", "",
             "| corner | cell | delay and slew median (%) | points | setup and hold median (%) | "
             "setup and hold median (ps) | points |",
             "|---|---|---|---|---|---|---|"]
    for result in fresh:
        medians = kit_medians(kit, result)
        lines.append(f"| {medians.corner} | {medians.cell} | {medians.delay_pct:.2f} | {medians.delay_points} | "
                     f"{medians.constraint_pct:.2f} | {medians.constraint_ps:.2f} | {medians.constraint_points} |")
    lines += ["", "Signoff gives one setup and hold figure for the whole library at a corner. "
              + constraint_median_formation("kit_median_error_CORNER_constraints_pct")]
    if isinstance(signoff_figures, str):
        lines.append(f"Signoff's figure is not given here: {signoff_figures}.")
    else:
        lines += [f"Signoff's `{figure.name}` is {figure.value:.1f}%, read from `{figure.report}` (verdict "
                  f"{figure.verdict}), whose inputs hold the libraries of this run." for figure in signoff_figures]
    return lines + [""]


def _grids(names, grid_dir) -> list[str]:
    lines = ["## Grids", ""]
    for name in names:
        description = load_description(name)
        paths = [("delay", grid_path(name, None, grid_dir))]
        paths += [(f"{pin} {timing_type}" if len(description.constrained) > 1 else timing_type,
                   constraint_grid_path(description, pin, timing_type, grid_dir))
                  for pin in description.constrained for _, timing_type in constraint_groups(description)]
        for what, path in paths:
            grid = read_grid(path, name)
            lines.append(f"- {name} {what}: `{path.name}`, index_1 "
                         f"{', '.join(f'{value:g}' for value in grid.index_1)}; index_2 "
                         f"{', '.join(f'{value:g}' for value in grid.index_2)}")
    return lines + [""]


def write_library_report(path: Path, identity: dict, names, results, unseen: dict, runs: list[CornerRun],
                         unseen_count: int, seed: int, jobs: int, verdict: str | None, signoff_config: str | None,
                         grid_dir=None, kit=None, signoff_s: float | None = None, kit_corners=(),
                         signoff_figures=None) -> None:
    """Write every cell, corner and arc with its grid, unseen-point error and search gap, the ageing of every
    table, and the run totals. With a kit, the results at kit_corners are compared with its shipped tables,
    beside signoff's figures of the same libraries (or the reason they are not given)."""
    corners = list(dict.fromkeys(result.corner["name"] for result in results))
    libraries = list(dict.fromkeys(str(result.library) for result in results))
    lines = [
        "# Library run",
        "",
        f"This file is generated by `{identity['command']}`; edit the generator, not the file.",
        f"It was made at commit {identity['commit']} on {identity['date']} ({identity['machine']}).",
        "",
        f"pinmargin characterised {', '.join(names)} at {', '.join(corners)} on the committed grids, from the "
        f"committed calibration, and wrote one Liberty file a corner: "
        + ", ".join(f"`{library}`" for library in libraries) + ". Every value comes from ngspice runs of the "
        "corner's netlist.",
        "",
        "## Sign-off",
        "",
    ]
    if verdict is None:
        lines += ["The library sign-off was not run by this command.", ""]
    else:
        lines += [f"`signoff run {signoff_config}` ended with this line:", "", f"    {verdict}", ""]
        if signoff_s is not None:
            lines += [f"The sign-off took {signoff_s:.0f} s of wall time.", ""]

    # List every arc
    lines += ["## Arcs", "",
              f"The unseen-point ratio is |table - simulation| over the larger of {RELATIVE:.0%} of the simulated "
              f"value and {ABSOLUTE_PS:g} ps, the worst of {unseen_count} Sobol points (seed {seed} and up) that no "
              f"grid held; a ratio of 1 or less is within the limit. Delay and transition points are simulated "
              f"directly, setup and hold points bisected under the pushout criterion. The gap is the pushout value "
              f"minus the pass-fail value over the grid points, median and largest, in ps; delay arcs have none.",
              "",
              "| corner | cell | arc | grid | unseen ratio | at (ps, ps or fF) | within | gap (ps) | runs |",
              "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        judged = unseen.get((result.corner["name"], result.cell), [])
        lines += _delay_rows(result, judged)
        lines += _constraint_rows(result, judged)
    lines.append("")
    lines += _slowest(results)
    if kit is not None:
        if signoff_figures is None:
            signoff_figures = ("the library sign-off was not run by this command" if verdict is None else
                               "the library sign-off gave no figures to this report")
        lines += _kit_medians(kit, results, kit_corners, signoff_figures)
    lines += _ageing(results)
    lines += _grids(names, grid_dir)

    # Record runs and times
    lines += ["## Runs", "",
              "| corner | decks simulated | read from the cache | wall time (s) | ngspice CPU time (s) |",
              "|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run.corner} | {run.simulated} | {run.cached} | {run.wall_s:.0f} | {run.cpu_s:.0f} |")
    lines.append(f"| all | {sum(run.simulated for run in runs)} | {sum(run.cached for run in runs)} | "
                 f"{sum(run.wall_s for run in runs):.0f} | {sum(run.cpu_s for run in runs):.0f} |")
    lines += ["", f"The runs used {jobs} workers. The wall time of the sign-off is given with its verdict.", ""]
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
