# Characterisation sample report

import resource
import time
from pathlib import Path

from ..characterize.grid import grid_path, read_grid
from ..characterize.sample import (SECOND_POINT, compare_with_kit, find_corner, fresh_subset, kit_tables,
                                   netlist_path, ratio_ranges, second_simulation)
from ..kit import cell_vt
from ..liberty.table import interpolate

TABLE_TITLES = {"cell_rise": "QN rise delay", "cell_fall": "QN fall delay",
                "rise_transition": "QN rise transition", "fall_transition": "QN fall transition"}


def _point(point) -> str:
    return f"({point[0]:g} ps, {point[1]:g} fF)"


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
    reference = kit_tables(path, result.cell, "QN", "CLK", "rising_edge")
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


def write_sample_report(path: Path, identity: dict, config: dict, setup, build: Path, results, started: float,
                        cpu_before, log=print) -> None:
    names = sorted({result.cell for result in results})
    corner_names = list(dict.fromkeys(result.corner["name"] for result in results))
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
        if result.corner.get("netlist") == "fresh" and float(result.corner["temp"]) == 25.0:
            lines += _kit_section(setup.kit, result)
    lines += _pins_section(results)

    # Compare aged corners with a fresh run at their temperature
    reference = sample.get("fresh_reference")
    for result in results:
        if result.corner.get("netlist") == "aged":
            if not reference:
                raise ValueError("[sample.ci] fresh_reference is needed for the ageing ratios")
            lines += _ageing_section(config, setup, build, result, find_corner(config, reference), log)

    # Record runs and times
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu_after.ru_utime + cpu_after.ru_stime - cpu_before.ru_utime - cpu_before.ru_stime
    runner = setup.runner
    lines += ["## Runs", "",
              f"The command simulated {runner.simulated} decks and read {runner.cached} from the cache, in "
              f"{time.monotonic() - started:.0f} s wall time and {cpu_s:.0f} CPU-seconds of ngspice on "
              f"{runner.jobs} workers.", ""]
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
