# Surrogate report

from pathlib import Path

# Error over the bound, the histogram's bins; the last is open
BINS = (0.0, 0.25, 0.5, 0.75, 1.0)
CLASSES = ("setup", "hold")


def _number(value: float, digits: int = 2) -> str:
    return f"{value:.{digits}f}"


def histogram_counts(ratios) -> list[int]:
    """Counts of error ratios in the bins [0, 0.25), [0.25, 0.5), [0.5, 0.75), [0.75, 1] and above 1."""
    counts = [0] * len(BINS)
    for ratio in ratios:
        if not ratio >= 0:
            raise ValueError(f"an error ratio must be 0 or more, not {ratio!r}")
        if ratio > BINS[-1]:
            counts[-1] += 1
            continue
        position = max(number for number, low in enumerate(BINS[:-1]) if ratio >= low)
        counts[position] += 1
    return counts


def bin_labels() -> list[str]:
    labels = [f"{low:g} to {high:g}" for low, high in zip(BINS, BINS[1:])]
    return labels + [f"above {BINS[-1]:g}"]


def class_ratios(run, kind: str, fit: bool = False) -> list[float]:
    return [check.fit_ratio if fit else check.table_ratio for table in run.tables if table.spec.kind == kind
            for check in table.checks]


def plot_errors(run, folder: Path) -> Path:
    """Histograms of the written tables' errors over the bound at the unseen points, one panel an arc class."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(1, len(CLASSES), figsize=(4.2 * len(CLASSES), 3.2), squeeze=False)
    for axis, kind in zip(axes[0], CLASSES):
        if not class_ratios(run, kind):
            axis.set_title(f"{run.cell} {kind}: no table")
            continue
        axis.hist([class_ratios(run, kind), class_ratios(run, kind, fit=True)],
                  bins=[*BINS, max(2.0, *class_ratios(run, kind), *class_ratios(run, kind, fit=True))],
                  label=["written table", "fit"])
        axis.axvline(1.0, color="black", linewidth=0.8)
        axis.set_title(f"{run.cell} {kind}")
        axis.set_xlabel("|value - bisection| / max(5%, 2 ps)")
        axis.set_ylabel("unseen points")
        axis.legend(fontsize=7)
    figure.tight_layout()
    path = folder / f"surrogate_errors_{run.cell}_{run.corner}.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def _states_section(run) -> list[str]:
    lines = ["## Ageing states", "",
             f"An ageing state is a mission time and a stress supply. It sets only the largest NMOS and PMOS "
             f"shift, and the cell is still timed at {run.vdd:g} V and {run.temp:g} C. Each device keeps its share "
             f"of the largest shift of its kind, from the held state's stress class (DC whole, AC half, "
             f"unstressed none) and its overdrive. The held netlist of {run.corner} carries "
             f"{_number(run.held_shifts[0], 3)} mV (NMOS) and {_number(run.held_shifts[1], 3)} mV (PMOS), the "
             f"shifts of {run.settings.corner}'s own state.", ""]
    names = [table.spec.name for table in run.tables]
    lines += ["The written tables are filled by the surrogate at each state; the columns give the greatest value "
              "of each table in ps.", "",
              "| state | years | stress supply (V) | NMOS shift (mV) | PMOS shift (mV) | "
              + " | ".join(names) + " |",
              "|---|---|---|---|---|" + "---|" * len(names)]
    for state, nmos, pmos in run.states:
        greatest = []
        for table in run.tables:
            written = table.surrogate.table(table.spec.index_1, table.spec.index_2, nmos, pmos)
            greatest.append(_number(max(max(row) for row in written.values)))
        lines.append(f"| {state.label} | {state.years:g} | {state.stress_vdd:.2f} | {_number(nmos, 3)} | "
                     f"{_number(pmos, 3)} | " + " | ".join(greatest) + " |")
    return lines + [""]


def _plan_section(run) -> list[str]:
    settings = run.settings
    boxes = {table.spec.box for table in run.tables}
    lines = ["## Sampling plan", "",
             f"Each table is sampled at the 16 corners of its box and at {settings.plan_points - 16} points of a "
             f"scrambled Sobol sequence in four dimensions (seed {settings.plan_seed}), {settings.plan_points} "
             f"points in all. The slews span the table's index on a log scale, and each shift runs from 0 to "
             f"{settings.box_factor:g} times the largest of the {len(run.states)} states. The unseen points come "
             f"from a second Sobol stream (seed {settings.unseen_seed}), off the grid in both slews. Every point is "
             f"bisected under the pushout criterion alone.", ""]
    for box in sorted(boxes, key=lambda box: (box.data_ps, box.clock_ps)):
        tables = [table for table in run.tables if table.spec.box == box]
        lines += [f"Box of {', '.join(table.spec.name for table in tables)}: data slew {box.data_ps[0]:g} to "
                  f"{box.data_ps[1]:g} ps, clock slew {box.clock_ps[0]:g} to {box.clock_ps[1]:g} ps, NMOS shift 0 to "
                  f"{box.nmos_mv:.3f} mV, PMOS shift 0 to {box.pmos_mv:.3f} mV.", "",
                  "| point | origin | data slew (ps) | clock slew (ps) | NMOS shift (mV) | PMOS shift (mV) |",
                  "|---|---|---|---|---|---|"]
        points = [bisection.point for bisection in tables[0].training]
        for table in tables:
            points += [bisection.point for bisection in table.unseen if bisection.point not in points]
        for number, point in enumerate(points, 1):
            lines.append(f"| {number} | {point.origin} | {point.data_ps:g} | {point.clock_ps:g} | "
                         f"{point.nmos_mv:g} | {point.pmos_mv:g} |")
        lines.append("")
    return lines


def _cost_section(run) -> list[str]:
    lines = ["## Bisections against direct search", "",
             f"A direct search of the same tables at the {len(run.states)} states would bisect every grid point of "
             f"every table at every state.", "",
             "| table | grid | plan points | unseen points | runs | runs a point | direct bisections |",
             "|---|---|---|---|---|---|---|"]
    for table in run.tables:
        spec = table.spec
        count = len(table.training) + len(table.unseen)
        lines.append(f"| {spec.name} | {len(spec.index_1)} x {len(spec.index_2)} | {len(table.training)} | "
                     f"{len(table.unseen)} | {table.runs} | {table.runs / count:.2f} | "
                     f"{len(run.states) * len(spec.index_1) * len(spec.index_2)} |")
    lines += ["", f"The surrogate spent {run.bisections} bisections against {run.direct_bisections} for direct "
                  f"search, a saving of {run.direct_bisections / run.bisections:.2f} times. Its searches started "
                  f"{next(iter(run.starts.values()))}.", ""]
    return lines


def _fit_section(run) -> list[str]:
    lines = ["## Fit", "",
             f"Each table has its own Gaussian process (scikit-learn, anisotropic Matern kernel with a white-noise "
             f"term) over the log of both slews and both shifts, each scaled to the box, with random_state "
             f"{run.settings.random_state} and {run.settings.restarts} restarts. Length scales are in units of the "
             f"box. The white noise is held at the spread of a value within the bisection's last bracket "
             f"({run.noise_ps:.4f} ps), given in units of the variance of the table's values, because "
             f"{run.settings.plan_points} points "
             f"fitted exactly cannot tell a smaller noise from none. A free hyperparameter at its bound fails the "
             f"fit.", "",
             "| table | data slew | clock slew | NMOS shift | PMOS shift | noise level | worst fit error at the plan (ps) |",
             "|---|---|---|---|---|---|---|"]
    for table in run.tables:
        scales = table.surrogate.length_scales
        worst = max(abs(float(value) - bisection.value_ps) for value, bisection in
                    zip(table.surrogate.predict([b.point.coordinates for b in table.training]), table.training))
        lines.append(f"| {table.spec.name} | {scales['data slew']:.3g} | {scales['clock slew']:.3g} | "
                     f"{scales['NMOS shift']:.3g} | {scales['PMOS shift']:.3g} | {table.surrogate.noise_level:.3g} | "
                     f"{worst:.3f} |")
    return lines + [""]


def _unseen_section(run) -> list[str]:
    lines = ["## Unseen points", "",
             "At each unseen point the surrogate fills the table's committed grid at the point's shifts, and that "
             "written table, interpolated bilinearly as OpenSTA does, is compared with a direct bisection at all "
             "four coordinates. The ratio is |value - bisection| over the larger of 5% of the bisection and 2 ps. "
             "The fit's own value at the point is given beside it, so a miss shows whether the fit or the grid "
             "caused it.", "",
             "| table | worst written ratio | at | worst fit ratio |", "|---|---|---|---|"]
    for table in run.tables:
        point = table.worst.point
        lines.append(f"| {table.spec.name} | {table.worst_ratio:.3f} | (D {point.data_ps:g} ps, CLK {point.clock_ps:g} "
                     f"ps, NMOS {point.nmos_mv:g} mV, PMOS {point.pmos_mv:g} mV) | {table.worst_fit_ratio:.3f} |")
    lines += ["", "| table | data slew (ps) | clock slew (ps) | NMOS (mV) | PMOS (mV) | bisection (ps) | written table "
                  "(ps) | fit (ps) | written ratio | fit ratio |", "|---|---|---|---|---|---|---|---|---|---|"]
    for table in run.tables:
        for check in table.checks:
            point = check.point
            lines.append(f"| {table.spec.name} | {point.data_ps:g} | {point.clock_ps:g} | {point.nmos_mv:g} | "
                         f"{point.pmos_mv:g} | {check.bisection_ps:.3f} | {check.table_ps:.3f} | {check.fit_ps:.3f} | "
                         f"{check.table_ratio:.3f} | {check.fit_ratio:.3f} |")
    return lines + [""]


def _histogram_section(run, plot: Path) -> list[str]:
    lines = ["## Error histogram", "",
             f"Counts of the unseen points by their ratio, for each arc class (the plot is `{plot}`, not committed).",
             "", "| arc class | values | " + " | ".join(bin_labels()) + " |",
             "|---|---|" + "---|" * len(BINS)]
    for kind in CLASSES:
        for fit in (False, True):
            counts = histogram_counts(class_ratios(run, kind, fit))
            lines.append(f"| {run.cell} {kind} | {'fit' if fit else 'written table'} | "
                         + " | ".join(str(count) for count in counts) + " |")
    lines += ["", "### Misses", ""]
    misses = [(table, check) for table in run.tables for check in table.checks if check.table_ratio > 1]
    if not misses:
        lines.append("No written table misses its bound at an unseen point.")
    for table, check in misses:
        point = check.point
        lines.append(f"- {run.cell} {table.spec.name} at D {point.data_ps:g} ps, CLK {point.clock_ps:g} ps, NMOS "
                     f"{point.nmos_mv:g} mV, PMOS {point.pmos_mv:g} mV: written {check.table_ps:.3f} ps against "
                     f"{check.bisection_ps:.3f} ps, {check.table_ratio:.3f} of the bound (fit "
                     f"{check.fit_ratio:.3f})")
    return lines + [""]


def _slowdown_section(run) -> list[str]:
    shifted = [check for check in run.slowdown if check.shifted]
    least = min(shifted, key=lambda check: check.growth_ps)
    faster = [check for check in shifted if min(a - f for a, f in zip(check.aged_ps, check.fresh_ps)) < 0]
    point = least.point
    return ["## Ageing slows the cell", "",
            f"Every plan and unseen point also times the nominal clock-to-output of both output edges at its clock "
            f"slew, aged and with no shift. The sum of both edges grew at all {len(shifted)} shifted points; the "
            f"least growth was {least.growth_ps:.3f} ps (D {point.data_ps:g} ps, CLK {point.clock_ps:g} ps, NMOS "
            f"{point.nmos_mv:g} mV, PMOS {point.pmos_mv:g} mV). One edge alone got faster at {len(faster)} of them, "
            f"which correct ageing allows where a weakened device loses a race it used to oppose.", ""]


def write_surrogate_report(path: Path, identity: dict, run, plot_folder: Path) -> None:
    plot = plot_errors(run, plot_folder)
    cached = f", {run.cached} read from the cache" if run.cached else ""
    lines = ["# Surrogate", "",
             f"This file is generated by `{identity['command']}`; edit the generator, not the file. It was made at "
             f"commit {identity['commit']} on {identity['date']} ({identity['machine']}).", "",
             f"The surrogate predicts the pushout setup and hold of {run.cell} held at {run.held_state} over data "
             f"slew, clock slew, NMOS shift and PMOS shift, one Gaussian process a table, and writes the tables of "
             f"any ageing state inside its box without a new bisection. The run took {run.seconds:.0f} s and "
             f"simulated {run.decks} decks{cached}, {run.cpu_s:.0f} CPU-seconds of ngspice.", ""]
    lines += _states_section(run)
    lines += _plan_section(run)
    lines += _cost_section(run)
    lines += _fit_section(run)
    lines += _unseen_section(run)
    lines += _histogram_section(run, plot)
    lines += _slowdown_section(run)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
