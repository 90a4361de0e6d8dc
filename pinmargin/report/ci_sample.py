# Characterisation sample report

import re
from pathlib import Path

from ..characterize.grid import grid_path, read_grid
from ..characterize.sample import (SECOND_POINT, compare_with_kit, constraint_kit_points, find_corner, first_arc,
                                   fresh_subset, kit_point_medians, kit_tables, netlist_path, ratio_ranges,
                                   second_simulation, table_name)
from ..cells import load as load_description
from ..config import kit_corners
from ..kit import cell_vt
from ..liberty.table import interpolate
from .signoff_figures import (SignoffFigure, SignoffReportError, constraint_median_formation,
                              constraint_median_name)

EARLIER_COMMIT = re.compile(r"^It was made at commit (\S+) on ", re.MULTILINE)
EARLIER_CORNER = re.compile(r"^## Setup and hold of (\S+) at (\S+)$")
EARLIER_TABLE = re.compile(r"^### (setup|hold), .*\(`(rise|fall)_constraint`\), ([\d.]+) runs a point$")

TABLE_TITLES = {"cell_rise": "QN rise delay", "cell_fall": "QN fall delay",
                "rise_transition": "QN rise transition", "fall_transition": "QN fall transition"}


def _point(point) -> str:
    return f"({point[0]:g} ps, {point[1]:g} fF)"


def _slews(point) -> str:
    return f"D {point[0]:g} ps, CLK {point[1]:g} ps"


def _grid_section(names) -> list[str]:
    lines = ["## Grid", ""]
    for name in names:
        grid = read_grid(grid_path(name), name)
        lines += [f"{name} uses the grid of `{grid_path(name).relative_to(grid_path(name).parents[2])}`, "
                  f"{len(grid.index_1)} CLK transitions by {len(grid.index_2)} loads. It started from the kit's "
                  f"7x7 index, and `make grids` added {len(grid.additions)} index values.", ""]
        lines += [f"- CLK transition (ps): {', '.join(f'{value:g}' for value in grid.index_1)}",
                  f"- QN load (fF): {', '.join(f'{value:g}' for value in grid.index_2)}", ""]
        if grid.additions:
            lines += ["| round | axis | value added | worst miss |", "|---|---|---|---|"]
            lines += [f"| {addition.round_number} | {addition.axis} | {addition.value:g} | {addition.worst} |"
                      for addition in grid.additions]
            lines.append("")
    return lines


def _kit_section(kit, result) -> list[str]:
    path = kit.shipped_liberty(cell_vt(result.cell), result.corner["process"])
    description = load_description(result.cell)
    reference = kit_tables(path, result.cell, description.outputs[0], description.clock, f"{description.active}_edge")
    comparisons = compare_with_kit(result.clock_to_q, reference)
    lines = [f"## {result.cell} against the kit at {result.corner['name']}", "",
             f"Each value is pinmargin's table at the kit's index points, beside the kit's shipped table "
             f"(`{path.name}`), which the kit characterised with its own driver waveform. Errors are "
             f"pinmargin minus kit.", "",
             "| table | median error (%) | worst error (%) | at | median error (ps) | worst error (ps) | at |",
             "|---|---|---|---|---|---|---|"]
    for comparison in comparisons:
        lines.append(f"| {TABLE_TITLES[comparison.table]} | {comparison.median_pct:.2f} | {comparison.worst_pct:+.2f} | "
                     f"{_point(comparison.worst_pct_at)} | {comparison.median_ps:.2f} | {comparison.worst_ps:+.2f} | "
                     f"{_point(comparison.worst_ps_at)} |")
    every = sorted(abs(row[5]) for comparison in comparisons for row in comparison.rows)
    middle = len(every) // 2
    median = every[middle] if len(every) % 2 else (every[middle - 1] + every[middle]) / 2
    lines += ["", f"The median error over all {len(every)} values of the four tables is {median:.2f}%.", ""]

    for comparison in comparisons:
        loads = sorted({row[1] for row in comparison.rows})
        lines += [f"### {TABLE_TITLES[comparison.table]} (ps), pinmargin / kit", "",
                  "| CLK transition (ps) | " + " | ".join(f"{load:g} fF" for load in loads) + " |",
                  "|---|" + "---|" * len(loads)]
        for transition in sorted({row[0] for row in comparison.rows}):
            cells = []
            for load in loads:
                row = next(item for item in comparison.rows if item[0] == transition and item[1] == load)
                cells.append(f"{row[2]:.2f} / {row[3]:.2f}")
            lines.append(f"| {transition:g} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def _pins_section(results) -> list[str]:
    lines = ["## Pin capacitance and leakage", "",
             "| corner | pin | rise capacitance (fF) | fall capacitance (fF) |", "|---|---|---|---|"]
    for result in results:
        for pin in result.model.inputs:
            lines.append(f"| {result.corner['name']} | {pin.name} | {pin.rise_capacitance_ff:.4f} | "
                         f"{pin.fall_capacitance_ff:.4f} |")
    lines += ["", "| corner | state | leakage (pW) |", "|---|---|---|"]
    for result in results:
        for state in result.model.leakage:
            lines.append(f"| {result.corner['name']} | `{state.when}` | {state.power_pw:.2f} |")
        lines.append(f"| {result.corner['name']} | mean (`cell_leakage_power`) | "
                     f"{result.model.cell_leakage_power_pw:.2f} |")
    lines.append("")
    return lines


def _ageing_section(config, setup, build: Path, result, fresh_corner: dict, log) -> list[str]:
    models = str(setup.kit.models(fresh_corner["process"]))
    vdd, temp = float(fresh_corner["vdd"]), float(fresh_corner["temp"])
    fresh_netlist = netlist_path(build, fresh_corner["name"], result.cell)
    log(f"ageing ratios: {result.cell} at {result.corner['name']} against {fresh_corner['name']}")
    fresh = fresh_subset(setup.runner, models, vdd, temp, fresh_netlist, result.cell)
    ranges = ratio_ranges(result.clock_to_q, fresh)
    second = second_simulation(setup.runner, models, vdd, temp, result.netlist, fresh_netlist, result.cell)

    lines = [f"## Ageing of {result.cell} at {result.corner['name']}", "",
             f"The aged tables are divided by a fresh run of `{fresh_netlist}` at {temp:g} C and {vdd:g} V on the "
             f"3x3 subset of the grid (5, 40 and 320 ps by 0.72, 5.76 and 46.08 fF), which is simulated for this "
             f"report only.", "",
             "| table | least aged / fresh | at | greatest aged / fresh | at |", "|---|---|---|---|---|"]
    for item in ranges:
        lines.append(f"| {TABLE_TITLES[item.table]} | {item.least:.4f} | {_point(item.least_at)} | "
                     f"{item.greatest:.4f} | {_point(item.greatest_at)} |")
    lines += ["", f"A second simulation at {_point(SECOND_POINT)} writes the old state with a clock pulse after "
                  f"power-up instead of starting from `.ic`, on both netlists:", "",
              "| edge | table ratio | second simulation | difference |", "|---|---|---|---|"]
    for name, ratio in second.items():
        table_ratio = (interpolate(getattr(result.clock_to_q, name), *SECOND_POINT)
                       / interpolate(getattr(fresh, name), *SECOND_POINT))
        lines.append(f"| {TABLE_TITLES[name]} | {table_ratio:.4f} | {ratio:.4f} | {ratio - table_ratio:+.4f} |")
    lines.append("")
    return lines


def _constraint_tables_section(result) -> list[str]:
    lines = [f"## Setup and hold of {result.cell} at {result.corner['name']}", "",
             "Each entry is the pushout value written to Liberty and, in brackets, its gap to the pass-fail "
             "value (pushout minus pass-fail) in ps. A star marks a point where the cell failed before the "
             "pushout was reached, so the entry is the pass-fail value. An entry without a gap was searched "
             "for the pushout alone, and its run at the root passed the pass-fail criterion.", ""]
    for (kind, edge), arc in sorted(((arc.kind, arc.edge), arc) for arc in result.constraints.values()):
        clocks = arc.pushout.index_2
        by_point = {item.point: item for item in arc.points}
        runs = arc.runs / len(arc.points)
        lines += [f"### {kind}, D {edge}s (`{edge}_constraint`), {runs:.1f} runs a point", "",
                  "| D transition (ps) | " + " | ".join(f"CLK {clock:g} ps" for clock in clocks) + " |",
                  "|---|" + "---|" * len(clocks)]
        for data in arc.pushout.index_1:
            cells = []
            for clock in clocks:
                item = by_point[data, clock]
                star = "*" if item.failed_first else ""
                gap = f" ({item.pushout - item.pass_fail:+.2f})" if item.pass_fail_searched else ""
                cells.append(f"{item.pushout:.2f}{star}{gap}")
            lines.append(f"| {data:g} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def _constraint_kit_section(kit, result, signoff) -> list[str]:
    from ..liberty.reader import read_constraint_tables

    path = kit.shipped_liberty(cell_vt(result.cell), result.corner["process"])
    lines = [f"## Setup and hold against the kit at {result.corner['name']}", "",
             "Errors are pinmargin's pushout table at the kit's index points minus the kit's value, in ps and "
             "in percent of the kit's value. Many kit values lie within a few ps of zero, where a percentage "
             "says little.", ""]
    description = load_description(result.cell)
    points, own_points = [], 0
    for kind in ("setup", "hold"):
        kit_tables_found = read_constraint_tables(path, result.cell, description.constrained[0], description.clock,
                                                  f"{kind}_{description.active}")
        for edge in ("rise", "fall"):
            ours = first_arc(result, kind, edge).pushout
            own_points += len(ours.index_1) * len(ours.index_2)
            reference = kit_tables_found[f"{edge}_constraint"]
            found = {(point.data_ps, point.clock_ps): point
                     for point in constraint_kit_points(ours, reference, f"{kind} {edge}_constraint")}
            points += found.values()
            lines += [f"### {kind} {edge}_constraint (ps), pinmargin / kit (error %)", "",
                      "| D transition (ps) | " + " | ".join(f"CLK {clock:g} ps" for clock in reference.index_2) + " |",
                      "|---|" + "---|" * len(reference.index_2)]
            for data in reference.index_1:
                cells = []
                for clock in reference.index_2:
                    point = found.get((data, clock))
                    if point is None:
                        cells.append("outside")
                    elif point.error_pct is None:
                        cells.append(f"{point.value_ps:.2f} / 0")
                    else:
                        signed = 100 * (point.value_ps - point.kit_ps) / abs(point.kit_ps)
                        cells.append(f"{point.value_ps:.2f} / {point.kit_ps:.2f} ({signed:+.0f}%)")
                lines.append(f"| {data:g} | " + " | ".join(cells) + " |")
            lines.append("")
    median_pct, percent_count, median_ps, count = kit_point_medians(points)
    worst_pct = max(point.error_pct for point in points if point.error_pct is not None)
    lines += [f"Over all {count} values the median error is {median_ps:.2f} ps and "
              f"the worst {max(point.error_ps for point in points):.2f} ps. Over the {percent_count} values where "
              f"the kit's is not zero the median error is {median_pct:.1f}% and the worst {worst_pct:.0f}%.", ""]
    lines += _signoff_median_lines(result, signoff, own_points)
    return lines


def _signoff_median_lines(result, signoff, own_points: int) -> list[str]:
    """Signoff's constraint median of the same corner beside the report's own, or why it is not given."""
    corner = result.corner["name"]
    lines = [f"The figure above is the report's own: it is taken at the kit's index points, with pinmargin's "
             f"table interpolated there, in percent of the kit's value over the values that are not zero. "
             + constraint_median_formation(constraint_median_name(corner), own_points)]
    if isinstance(signoff, SignoffFigure):
        lines.append(f"Signoff's figure for this Liberty file is {signoff.value:.1f}%, read from `{signoff.report}` "
                     f"(verdict {signoff.verdict}), which judged the same tables in this file.")
    else:
        lines.append(f"Signoff's figure is not given here: {signoff}.")
    return lines + [""]


def _replay_section(result, replays) -> list[str]:
    failed = [item for item in replays if not (item.holds and item.broken_short)]
    lines = [f"The replay of every setup rise_constraint value at {result.corner['name']} in a second deck found "
             f"{len(replays) - len(failed)} of {len(replays)} values holding and broken 1 ps short."]
    lines += [f"- D {item.point[0]:g} ps, CLK {item.point[1]:g} ps, {item.value_ps:.2f} ps: "
              f"{'holds' if item.holds else 'does not hold'}, {'broken' if item.broken_short else 'not broken'} "
              f"1 ps short" for item in failed]
    return lines + [""]


def _sweep_section(result, sweeps) -> list[str]:
    lines = [f"A second simulation sweeps the skew in 0.5 ps steps around one value of each kind at "
             f"{result.corner['name']}:", "",
             "| arc | point | value (ps) | change of state between (ps) | within one step |", "|---|---|---|---|---|"]
    for (kind, edge, point, value), changes in sweeps:
        within = len(changes) == 1 and changes[0][0] - 0.5 <= value <= changes[0][1] + 0.5
        between = ", ".join(f"{low:.2f} and {high:.2f}" for low, high in changes) or "none"
        lines.append(f"| {kind} {edge}_constraint | {_slews(point)} | {value:.2f} | {between} | "
                     f"{'yes' if within else 'no'} |")
    return lines + [""]


def plot_gaps(results, folder: Path) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, kind in zip(axes, ("setup", "hold")):
        for result in results:
            gaps = [item.pushout - item.pass_fail for arc in result.constraints.values() if arc.kind == kind
                    for item in arc.points if item.pass_fail_searched]
            axis.hist(gaps, bins=20, alpha=0.6, label=result.corner["name"])
        axis.set_title(f"{kind}: pushout minus pass-fail")
        axis.set_xlabel("gap (ps)")
        axis.set_ylabel("points")
        axis.legend(fontsize=7)
    figure.tight_layout()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "constraint_gaps.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


class ReportError(ValueError):
    pass


KIT_SECTIONS = ("## {cell} against the kit at {corner}", "## Setup and hold against the kit at {corner}")


def check_kit_sections(lines: list[str], cells, corners) -> None:
    """Every cell must have both kit sections at every corner that the kit's tables describe."""
    headings = set(lines)
    for corner in corners:
        for cell in cells:
            for heading in KIT_SECTIONS:
                wanted = heading.format(cell=cell, corner=corner)
                if wanted not in headings:
                    raise ReportError(f"the report has no section {wanted[3:]!r}; {corner} is compared with the kit, "
                                      f"so it must be characterised and reported")


def runs_lines(runner, wall_s: float, results, earlier: Path | None = None) -> list[str]:
    """Decks, wall time and ngspice CPU time of the run, and the runs a point of the setup and hold search."""
    cpu_s = runner.ngspice_cpu_s()
    constraint_runs = sum(arc.runs for result in results for arc in result.constraints.values())
    constraint_points = sum(len(arc.points) for result in results for arc in result.constraints.values())
    lines = ["## Runs", "",
             f"The command simulated {runner.simulated} decks and read {runner.cached} from the cache, in "
             f"{wall_s:.0f} s wall time and {cpu_s:.0f} CPU-seconds of ngspice on "
             f"{runner.jobs} workers, {cpu_s / max(runner.simulated, 1):.2f} CPU-seconds a deck."]
    searched = sum(item.pass_fail_searched for result in results for arc in result.constraints.values()
                   for item in arc.points)
    if constraint_points:
        where = "every point" if searched == constraint_points else f"{searched} of them"
        lines.append(f"The setup and hold search took {constraint_runs / constraint_points:.1f} runs a point over "
                     f"{constraint_points} points, with the pass-fail boundary searched beside the pushout root "
                     f"at {where}.")
    return lines + [""] + start_lines(results) + earlier_lines(results, earlier)


def read_earlier_runs(path: Path) -> tuple[str, dict[tuple[str, str, str, str], float]]:
    """The commit of an earlier sample report and its runs a point by (corner, cell, kind, edge)."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"earlier sample report {path} does not exist")
    text = path.read_text()
    commit = EARLIER_COMMIT.search(text)
    if commit is None:
        raise ReportError(f"earlier sample report {path} names no commit")
    runs, section = {}, None
    for line in text.splitlines():
        if match := EARLIER_CORNER.match(line):
            section = (match.group(2), match.group(1))
        elif line.startswith("## "):
            section = None
        elif section and (match := EARLIER_TABLE.match(line)):
            runs[(*section, match.group(1), match.group(2))] = float(match.group(3))
    if not runs:
        raise ReportError(f"earlier sample report {path} gives no runs a point of a table")
    return commit.group(1), runs


def earlier_lines(results, earlier: Path | None) -> list[str]:
    """Runs a point of every table against an earlier sample report of the same tables."""
    if earlier is None:
        return []
    commit, before = read_earlier_runs(earlier)
    rows = []
    for result in results:
        for arc in sorted(result.constraints.values(), key=lambda arc: (arc.kind, arc.edge)):
            kind, edge = arc.kind, arc.edge
            key = (result.corner["name"], result.cell, kind, edge)
            if key not in before:
                raise ReportError(f"earlier sample report {earlier} has no {kind} {edge}_constraint of "
                                  f"{result.cell} at {result.corner['name']}")
            rows.append(f"| {key[0]} | {result.cell} | {kind} {edge}_constraint | {before[key]:.1f} | "
                        f"{arc.runs / len(arc.points):.1f} |")
    return [f"Against the sample report made at commit {commit} (`{earlier}`):", "",
            "| corner | cell | table | runs a point before | runs a point now |", "|---|---|---|---|---|",
            *rows, ""]


START_INTRO = ("Each search guesses its first runs from the committed Liberty of the corner (warm), from the "
               "corner before it (following) or not at all (cold, from the configured bracket). A guess only "
               "places the first runs, and every value is bracketed by ngspice runs.")


def start_lines(results, intro: str = START_INTRO) -> list[str]:
    """The first guesses of each corner's setup and hold search, and every table that did without them."""
    rows = [result for result in results if result.constraints]
    if not rows:
        return []
    lines = [intro, "",
             "| corner | cell | start | runs a point |", "|---|---|---|---|"]
    notes = []
    for result in rows:
        arcs = list(result.constraints.values())
        runs = sum(arc.runs for arc in arcs) / sum(len(arc.points) for arc in arcs)
        start = "not recorded" if result.start is None else str(result.start).replace("|", "\\|")
        lines.append(f"| {result.corner['name']} | {result.cell} | {start} | {runs:.1f} |")
        if result.start is not None:
            notes += [f"- {result.corner['name']}, {result.cell} {name}: cold because {reason}"
                      for name, reason in result.start.cold_tables]
        description = load_description(result.cell)
        notes += [f"- {result.corner['name']}, {result.cell} "
                  f"{table_name(description, arc.pin, arc.when, arc.kind, arc.edge)}: guesses dropped after "
                  f"{arc.abandoned_runs} runs because {arc.abandoned}" for arc in arcs if arc.abandoned]
    if notes:
        lines += ["", "These tables were searched from the configured bracket instead:", "", *notes]
    return lines + [""]


def _signoff_median(judged, result, results) -> SignoffFigure | str:
    """Signoff's constraint median of the result's corner, which must have judged every library of that corner."""
    if judged is None:
        return "no signoff report was named (--signoff-report)"
    corner = result.corner["name"]
    libraries = [other.library for other in results if other.corner["name"] == corner]
    try:
        return judged.figure(constraint_median_name(corner), libraries)
    except SignoffReportError as error:
        raise ReportError(str(error)) from None


def write_sample_report(path: Path, identity: dict, config: dict, setup, build: Path, results, stopwatch,
                        replays: dict, sweeps: dict, unseen: dict, unseen_count: int,
                        log=print, corners=None, judged=None, earlier: Path | None = None) -> None:
    """Write the sample report. corners are the corners the run was asked for, by default those of the
    results; each of them that the kit describes must get both kit sections of every cell. Libraries that
    a signoff run judged (JudgedLibraries) give signoff's constraint median beside the report's own, and an
    earlier sample report gives each table's runs a point before."""
    names = sorted({result.cell for result in results})
    corner_names = list(dict.fromkeys(result.corner["name"] for result in results))
    kit_names = kit_corners(config, corners if corners is not None else corner_names)
    sample = config.get("sample", {}).get("ci", {})
    lines = [
        "# Characterisation sample",
        "",
        f"This file is generated by `{identity['command']}`; edit the generator, not the file.",
        f"It was made at commit {identity['commit']} on {identity['date']} ({identity['machine']}).",
        "",
        f"pinmargin characterised {', '.join(names)} at {', '.join(corner_names)} and wrote one Liberty file "
        f"a corner: " + ", ".join(f"`{result.library}`" for result in results) + ".",
        "Clock-to-QN delay is taken from CLK at 50% to QN at 50% of VDD, and transition from 10% to 90%. "
        "Every input edge is a straight ramp whose full length is the 10 to 90% transition divided by 0.8.",
        "",
    ]
    lines += _grid_section(names)

    # Compare fresh corners with the kit
    for result in results:
        if result.corner["name"] in kit_names:
            lines += _kit_section(setup.kit, result)
    lines += _pins_section(results)

    # List setup and hold with their checks
    for result in results:
        lines += _constraint_tables_section(result)
        lines += _replay_section(result, replays[result.corner["name"], result.cell])
        lines += _sweep_section(result, sweeps[result.corner["name"], result.cell])
        if result.corner["name"] in kit_names:
            lines += _constraint_kit_section(setup.kit, result, _signoff_median(judged, result, results))
    if unseen:
        lines += ["## Unseen constraint points", "",
                  f"Each table is judged at {unseen_count} Sobol points that no grid held, bisected under the "
                  f"pushout criterion. The ratio is |table - bisection| over the larger of 5% of the bisection "
                  f"value and 2 ps, and a row of the specification bounds the worst at 1.", "",
                  "| corner | table | worst ratio | at | runs a point |", "|---|---|---|---|---|"]
        for (corner, cell), tables in unseen.items():
            for table in tables:
                lines.append(f"| {corner} | {table.timing_type} {table.edge}_constraint | {table.worst_ratio:.3f} | "
                             f"{_slews(table.worst_at)} | {table.runs / len(table.rows):.1f} |")
        lines.append("")
    gaps = plot_gaps(results, build / "reports")
    lines += [f"The histogram of the pushout to pass-fail gaps is drawn in `{gaps}`, which is not committed.", ""]

    # Compare aged corners with a fresh run at their temperature
    reference = sample.get("fresh_reference")
    for result in results:
        if result.corner.get("netlist") == "aged":
            if not reference:
                raise ValueError("[sample.ci] fresh_reference is needed for the ageing ratios")
            lines += _ageing_section(config, setup, build, result, find_corner(config, reference), log)

    # Record runs and times
    lines += runs_lines(setup.runner, stopwatch.elapsed_s(), results, earlier)
    check_kit_sections(lines, names, kit_names)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
