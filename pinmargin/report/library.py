# Library run report

import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from ..cells import load as load_description
from ..characterize.grid import grid_path, read_grid
from ..characterize.constraint import subset_gaps
from ..characterize.delay import label_counts
from ..characterize.sample import constraint_grid_path, constraint_groups, constraint_key, kit_medians
from ..characterize.unseen import ABSOLUTE_PS, RELATIVE
from .ageing import RATIO, ageing_pairs, ageing_rows
from .ci_sample import EARLIER_COMMIT, ReportError, start_lines
from .signoff_figures import constraint_median_formation

START_INTRO = ("The first corner's search of each cell guesses its first runs from a written Liberty of that "
               "corner (warm: the committed file, or the last one built in the output folder where that is newer), "
               "later corners from the corner before (following), and a cell that neither gives is searched from "
               "the configured bracket (cold). A guess only places the first runs, and every value is bracketed "
               "by ngspice runs.")


@dataclass(frozen=True)
class CornerRun:
    """Runs and times of one corner: characterisation and unseen points together."""

    corner: str
    simulated: int
    cached: int
    wall_s: float
    cpu_s: float


@dataclass(frozen=True)
class EarlierLibrary:
    """The totals of an earlier library report and its setup and hold runs by (corner, cell) as (runs, points)."""

    path: str
    commit: str
    simulated: int
    wall_s: float
    cpu_s: float
    signoff_s: float | None
    runs: dict


EARLIER_ALL = re.compile(r"^\| all \| (\d+) \| (\d+) \| (\d+) \| (\d+) \|$", re.MULTILINE)
EARLIER_SIGNOFF = re.compile(r"^The sign-off took (\d+) s of wall time\.$", re.MULTILINE)
EARLIER_GRID = re.compile(r"^(\d+) x (\d+)$")


def read_earlier_library(path: Path) -> EarlierLibrary:
    """Read the commit, totals, sign-off time and setup and hold runs of an earlier library report."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"earlier library report {path} does not exist")
    text = path.read_text()
    commit = EARLIER_COMMIT.search(text)
    totals = EARLIER_ALL.search(text)
    if commit is None or totals is None:
        raise ReportError(f"earlier library report {path} names no commit or has no row of all runs")
    signoff = EARLIER_SIGNOFF.search(text)

    # Sum the runs and points of every searched setup and hold table by corner and cell
    runs: dict[tuple[str, str], tuple[int, int]] = {}
    section = None
    for line in text.splitlines():
        if line.startswith("## "):
            section = line[3:]
            continue
        if section != "Arcs" or not line.startswith("| ") or line.startswith("| corner ") or "_constraint" not in line:
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        grid = EARLIER_GRID.match(cells[3]) if len(cells) >= 9 else None
        if grid is None or not cells[8].isdigit():
            raise ReportError(f"earlier library report {path}: unreadable arc row {line!r}")
        if int(cells[8]):
            done, points = runs.get((cells[0], cells[1]), (0, 0))
            runs[cells[0], cells[1]] = (done + int(cells[8]), points + int(grid[1]) * int(grid[2]))
    if not runs:
        raise ReportError(f"earlier library report {path} gives no runs of a setup or hold table")
    return EarlierLibrary(str(path), commit.group(1), int(totals[1]), float(totals[3]), float(totals[4]),
                          float(signoff[1]) if signoff else None, runs)


def earlier_library_lines(results, runs, earlier: EarlierLibrary | None, signoff_s: float | None) -> list[str]:
    """This run's decks, times and setup and hold runs a point against an earlier library run's."""
    if earlier is None:
        return []
    simulated = sum(run.simulated for run in runs)
    wall_s = sum(run.wall_s for run in runs)
    cpu_s = sum(run.cpu_s for run in runs)
    signoff = ""
    if earlier.signoff_s is not None and signoff_s is not None:
        signoff = f", and the sign-off took {signoff_s:.0f} s against {earlier.signoff_s:.0f} s"
    lines = [f"Against the library report made at commit {earlier.commit} (`{earlier.path}`): this run simulated "
             f"{simulated} decks against {earlier.simulated} ({simulated / earlier.simulated:.0%}), in "
             f"{cpu_s:.0f} CPU-seconds of ngspice against {earlier.cpu_s:.0f} ({cpu_s / earlier.cpu_s:.0%}); "
             f"characterisation and unseen points took {wall_s:.0f} s of wall time against {earlier.wall_s:.0f} s"
             f"{signoff}.", "",
             "| corner | cell | setup and hold runs a point before | now |", "|---|---|---|---|"]
    for result in results:
        arcs = list(result.constraints.values())
        if not arcs:
            continue
        now = sum(arc.runs for arc in arcs) / sum(len(arc.points) for arc in arcs)
        done, points = earlier.runs.get((result.corner["name"], result.cell), (0, 0))
        before = f"{done / points:.1f}" if points else "not in that run"
        lines.append(f"| {result.corner['name']} | {result.cell} | {before} | {now:.1f} |")
    return lines + [""]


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
        cells += ["", str(runs), f"{runs / (len(table.index_1) * len(table.index_2)):.1f}"]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def gap_text(arc) -> str:
    """Median and largest gap of an arc over its subset points, in ps."""
    gaps = subset_gaps(arc)
    return f"{statistics.median(gaps):.2f} / {max(gaps):.2f}"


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
                    condition = "" if entry.when is None else f" when {entry.when}"
                    cells = [result.corner["name"], result.cell, f"{name}{condition}", _grid_text(arc.pushout)]
                    cells += _unseen_cells(judged, kind, edge, pin, entry.when)
                    cells += [gap_text(arc), str(arc.runs), f"{arc.runs / len(arc.points):.1f}"]
                    rows.append("| " + " | ".join(cells) + " |")
                if any(entry.when for entry in entries):
                    table = result.constraints[constraint_key(entries[0], kind, edge)].pushout
                    cells = [result.corner["name"], result.cell, f"{name}, greatest of the side states",
                             _grid_text(table)]
                    cells += _unseen_cells(judged, kind, edge, pin, None)
                    cells += ["", "0", ""]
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


def side_state_counts(description, constraints: dict) -> list[tuple[str, list[tuple[str, int]], int]]:
    """For every setup and hold table of a cell that takes the slowest of several side states, the states
    that set its points and how many each set: first the tables with a when whose when allows several
    levels of the other inputs, then each pin's table without when where the pin has several whens.
    A table that was not searched is left out, as in the arcs of the report. Each item is (table,
    [(side state, points)] most first, points of the table)."""
    found = []
    for pin in description.constrained:
        entries = description.entries(pin)
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                arcs = [(entry, constraints[constraint_key(entry, kind, edge)]) for entry in entries
                        if constraint_key(entry, kind, edge) in constraints]
                for entry, arc in arcs:
                    if len(entry.sides) > 1:
                        if len(arc.slowest) != len(arc.points):
                            raise ValueError(f"{pin} {kind} {edge}_constraint when {entry.when}: the search "
                                             f"recorded {len(arc.slowest)} slowest side states for "
                                             f"{len(arc.points)} points")
                        condition = "" if entry.when is None else f" when {entry.when}"
                        found.append((f"{pin} {kind} {edge}_constraint{condition}", arc.slowest_counts(),
                                      len(arc.points)))
                if len(arcs) > 1:
                    # The when whose table is greatest at each point, the first on a tie, as the table without when
                    tables = [arc.pushout for _, arc in arcs]
                    labels = []
                    for row in range(len(tables[0].index_1)):
                        for column in range(len(tables[0].index_2)):
                            values = [table.values[row][column] for table in tables]
                            chosen = max(range(len(values)), key=lambda number: (values[number], -number))
                            labels.append(f"when {arcs[chosen][0].when}")
                    found.append((f"{pin} {kind} {edge}_constraint without when", label_counts(labels),
                                  len(labels)))
    return found


def _side_states(results) -> list[str]:
    """How many points of each setup and hold table each side state set."""
    rows = []
    for result in results:
        description = load_description(result.cell)
        for table, counts, points in side_state_counts(description, result.constraints):
            text = "; ".join(f"{label} ({count} of {points})" for label, count in counts)
            rows.append(f"| {result.corner['name']} | {result.cell} | {table} | {text} |")
    if not rows:
        return []
    return ["## Side states of the setup and hold tables", "",
            "A setup or hold table whose when leaves other inputs free takes, at each point, the greatest pushout "
            "value of the side states of those inputs, and a pin's table without when takes the greatest of its "
            "tables with a when. The table gives, for each such table, the side states that set its points and "
            "at how many points each was the slowest; a state that is not named set none. No side state is "
            "dropped from the search.", "",
            "| corner | cell | table | slowest side state (points) |", "|---|---|---|---|", *rows, ""]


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
                         signoff_figures=None, pass_fail_points: str = "subset",
                         earlier: EarlierLibrary | None = None) -> None:
    """Write every cell, corner and arc with its grid, unseen-point error and search gap, the ageing of every
    table, and the run totals. With a kit, the results at kit_corners are compared with its shipped tables,
    beside signoff's figures of the same libraries (or the reason they are not given)."""
    pass_fail_elsewhere = {"subset": "for the pushout root alone, and the pass-fail boundary after all where the run "
                                     "at the root fails it (a starred entry)",
                           "every": "under both criteria too"}[pass_fail_points]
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
              f"minus the pass-fail value, median and largest in ps, over the 3x3 subset of the table's grid (the "
              f"first, a middle and the last index value of each axis), where the pass-fail boundary is searched "
              f"beside the pushout root; the other points are searched {pass_fail_elsewhere}, and a point outside "
              f"the subset whose pass-fail boundary was searched after all is left out of the gap. Delay arcs "
              f"have no gap. The runs of a setup or hold table count every side state of its when.",
              "",
              "| corner | cell | arc | grid | unseen ratio | at (ps, ps or fF) | within | gap (ps) | runs | "
              "runs a point |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        judged = unseen.get((result.corner["name"], result.cell), [])
        lines += _delay_rows(result, judged)
        lines += _constraint_rows(result, judged)
    lines.append("")
    lines += start_lines(results, START_INTRO)
    lines += _slowest(results)
    lines += _side_states(results)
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
    lines += earlier_library_lines(results, runs, earlier, signoff_s)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
