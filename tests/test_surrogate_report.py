# Surrogate report

import math
from dataclasses import replace
from pathlib import Path

import pytest

from pinmargin import config as config_module
from pinmargin.ageing import DeviceStress
from pinmargin.calibration import load
from pinmargin.cells import load as load_description
from pinmargin.characterize.constraint_search import PointResult
from pinmargin.characterize.grid import read_grid
from pinmargin.characterize.sample import constraint_grid_path, constraint_groups
from pinmargin.liberty.table import interpolate
from pinmargin.report import run_identity
from pinmargin.report.surrogate import BINS, bin_labels, histogram_counts, write_surrogate_report
from pinmargin.surrogate.command import read_values
from pinmargin.surrogate.model import fit_surrogate
from pinmargin.surrogate.plan import Box, PlanPoint
from pinmargin.surrogate.run import (
    Bisection, SlowdownCheck, SurrogateRun, TableResult, TableSpec, UnseenCheck, surrogate_settings,
)
from pinmargin.surrogate.states import AgeingState, device_shares, state_shifts

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "DFFHQNx1_ASAP7_75t_R"
TABLES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
NOISE_PS = 0.1 / math.sqrt(12)
FRESH_PS = (54.06, 54.49)

SECTIONS = ("## Ageing states", "## Sampling plan", "## Bisections against direct search", "## Fit",
            "## Unseen points", "## Error histogram", "### Misses", "## Ageing slows the cell")


def point_result(value_ps: float, runs: int, slews) -> PointResult:
    return PointResult(tuple(slews), math.nan, value_ps, value_ps, False, (math.nan, math.nan),
                       (value_ps - 0.05, value_ps + 0.05), 0, runs, False, False, 0, runs, pass_fail_searched=False)


def stress(name: str, polarity: str, stress_class: str, overdrive_v: float | None) -> DeviceStress:
    fraction = {"DC": 1.0, "AC": 0.5}.get(stress_class, 0.0)
    return DeviceStress(name, f"{polarity}_rvt", polarity, 2, f"N_{name}_g", stress_class, overdrive_v, fraction, 0.70)


def aged_ps(point: PlanPoint) -> tuple[float, float]:
    # Make QN fall a little faster with the NMOS shift, so that one edge alone gets faster at some points
    return (FRESH_PS[0] + 0.04 * point.nmos_mv + 0.05 * point.pmos_mv, FRESH_PS[1] - 0.0013 * point.nmos_mv)


def build_run() -> SurrogateRun:
    config = config_module.load()
    settings = surrogate_settings(config)
    description = load_description(CELL)
    rows = read_values(CASES / "surrogate" / "dffhqnx1_held1_ci.csv")
    box = Box((5.0, 320.0), (5.0, 320.0), max(float(row["nmos_mv"]) for row in rows),
              max(float(row["pmos_mv"]) for row in rows))

    # Take the states from the project calibration
    calibration = load(ROOT / "calibration" / "asap7_tt_125c.toml")
    shares = device_shares([stress("M6", "nmos", "DC", 0.70), stress("M3", "nmos", "AC", 0.66),
                            stress("M12", "pmos", "DC", 0.69), stress("M15", "pmos", "unstressed", None)],
                           calibration, 0.70, CELL, 1)
    held_shifts = state_shifts(calibration, shares, AgeingState(10, 0.70))
    states = [(state, *state_shifts(calibration, shares, state))
              for state in (AgeingState(years, vdd) for years in settings.years for vdd in settings.stress_vdds)]
    assert all(nmos <= box.nmos_mv and pmos <= box.pmos_mv for _, nmos, pmos in states)

    # Fit every table from the bisected values
    grids = {kind: read_grid(constraint_grid_path(description, "D", timing_type), CELL)
             for kind, timing_type in constraint_groups(description)}
    tables = []
    for name in TABLES:
        kind, edge = name.split("_")
        grid = grids[kind]
        spec = TableSpec(("D", None, kind, edge), kind, edge, "D", None, tuple(grid.index_1), tuple(grid.index_2), box,
                         None)
        bisections = []
        for row in (row for row in rows if row["table"] == name):
            point = PlanPoint(float(row["data_ps"]), float(row["clock_ps"]), float(row["nmos_mv"]),
                              float(row["pmos_mv"]), row["origin"])
            bisections.append(Bisection(point, point_result(float(row["value_ps"]), int(row["runs"]), point.slews)))
        training = [bisection for bisection in bisections if bisection.point.origin != "unseen"]
        unseen = [bisection for bisection in bisections if bisection.point.origin == "unseen"]
        surrogate = fit_surrogate([bisection.point for bisection in training],
                                  [bisection.value_ps for bisection in training], box, 48, 0, 4, NOISE_PS)
        checks = []
        for bisection in unseen:
            point = bisection.point
            written = surrogate.table(spec.index_1, spec.index_2, point.nmos_mv, point.pmos_mv)
            checks.append(UnseenCheck(point, bisection.value_ps, interpolate(written, point.data_ps, point.clock_ps),
                                      float(surrogate.predict([point.coordinates])[0])))
        tables.append(TableResult(spec, training, unseen, surrogate, checks))

    # Time both output edges at every distinct point
    distinct = {}
    for bisection in tables[0].training + tables[0].unseen:
        distinct.setdefault(bisection.point.coordinates, bisection.point)
    slowdown = [SlowdownCheck(point, aged_ps(point), FRESH_PS) for point in distinct.values()]
    run = SurrogateRun(settings, CELL, settings.corner, 1, 0.7, 125.0, shares, held_shifts, states, tables, slowdown,
                       {table.spec.name: "cold" for table in tables}, NOISE_PS)
    run.seconds, run.decks, run.cached, run.cpu_s = 812.0, 23456, 120, 5120.0
    return run


@pytest.fixture(scope="module")
def surrogate_run():
    run = build_run()
    print(f"fitted {len(run.tables)} tables from the bisected values")
    return run


@pytest.fixture(scope="module")
def identity():
    return run_identity(["surrogate"])


def with_check(run: SurrogateRun, table_ps: float, bisection_ps: float | None = None) -> SurrogateRun:
    """The run with the first unseen check of the hold rise table changed."""
    tables = list(run.tables)
    position = next(number for number, table in enumerate(tables) if table.spec.name == "D hold rise_constraint")
    old = tables[position]
    first = old.checks[0]
    bisection_ps = first.bisection_ps if bisection_ps is None else bisection_ps
    changed = replace(first, table_ps=table_ps, bisection_ps=bisection_ps)
    tables[position] = TableResult(old.spec, old.training, old.unseen, old.surrogate, [changed, *old.checks[1:]])
    return replace(run, tables=tables)


def with_miss(run: SurrogateRun) -> SurrogateRun:
    """The run with the written value of the first hold rise check at 1.001 of its bound."""
    first = next(table for table in run.tables if table.spec.name == "D hold rise_constraint").checks[0]
    return with_check(run, first.bisection_ps + 1.001 * max(0.05 * abs(first.bisection_ps), 2.0))


# Histogram bins

@pytest.mark.parametrize("ratio, position", [
    (0.0, 0), (0.25 - 1e-12, 0), (0.25, 1), (0.5 - 1e-12, 1), (0.5, 2), (0.75, 3), (1.0 - 1e-12, 3), (1.0, 3),
    (1.0 + 1e-12, 4), (7.5, 4), (math.inf, 4),
])
def test_histogram_bin_edges(ratio, position):
    counts = histogram_counts([ratio])
    print(f"ratio {ratio!r} in bin {counts.index(1)} ({bin_labels()[counts.index(1)]})")

    assert counts == [1 if number == position else 0 for number in range(len(BINS))]


def test_histogram_counts_many():
    counts = histogram_counts([0.1, 0.3, 0.26, 0.9, 1.0, 1.2, 0.0, 0.74])
    print(f"counts {counts}")

    assert counts == [2, 2, 1, 2, 1]
    assert histogram_counts([]) == [0, 0, 0, 0, 0]


def test_bin_labels():
    print(f"labels {bin_labels()}")

    assert bin_labels() == ["0 to 0.25", "0.25 to 0.5", "0.5 to 0.75", "0.75 to 1", "above 1"]


@pytest.mark.parametrize("bad", [-1e-12, -0.5, math.nan, -math.inf])
def test_negative_or_missing_ratio_fails(bad):
    print(f"expecting ratio {bad!r} to fail")

    with pytest.raises(ValueError, match="an error ratio must be 0 or more"):
        histogram_counts([0.2, bad])


def test_garbled_ratio_fails():
    print("expecting a ratio given as text to fail")

    with pytest.raises(TypeError):
        histogram_counts([0.2, "0.3"])


# Written report

@pytest.fixture(scope="module")
def written(surrogate_run, identity, tmp_path_factory):
    folder = tmp_path_factory.mktemp("surrogate_report")
    path = folder / "reports" / "surrogate.md"
    write_surrogate_report(path, identity, surrogate_run, folder / "plots")
    print(f"report written to {path}")
    return path.read_text(), folder / "plots" / f"surrogate_errors_{CELL}_{surrogate_run.corner}.png"


def test_report_has_every_section(written, identity):
    text, _ = written
    print(f"report of {len(text.splitlines())} lines")

    # Check the sections come in order
    positions = [text.index(f"\n{heading}\n") for heading in SECTIONS]
    assert text.startswith("# Surrogate\n")
    assert positions == sorted(positions)
    assert text.endswith("\n") and not text.endswith("\n\n")

    # Check the run's own figures are given
    assert f"This file is generated by `{identity['command']}`" in text
    assert f"{CELL} held at 1" in text
    assert "The run took 812 s and simulated 23456 decks, 120 read from the cache, 5120 CPU-seconds" in text
    assert "Its searches started cold." in text


def test_report_states_and_tables(surrogate_run, written):
    text, _ = written
    print(f"states {[state.label for state, _, _ in surrogate_run.states]}")

    # Check a row for each of the 12 states and a column for each table
    assert len(surrogate_run.states) == 12
    for state, nmos, pmos in surrogate_run.states:
        assert f"| {state.label} | {state.years:g} | {state.stress_vdd:.2f} | {nmos:.3f} | {pmos:.3f} | " in text
    for name in ("D setup rise_constraint", "D setup fall_constraint", "D hold rise_constraint",
                 "D hold fall_constraint"):
        assert f"| {name} | " in text
    assert f"{surrogate_run.held_shifts[0]:.3f} mV (NMOS) and {surrogate_run.held_shifts[1]:.3f} mV (PMOS)" in text

    # Check the plan lists 48 plan and 8 unseen points in one box
    assert text.count("Box of ") == 1
    assert "| 56 | unseen | " in text and "| 57 | " not in text
    assert "at 32 points of a scrambled Sobol sequence in four dimensions (seed 20261221), 48 points in all" in text


def test_report_bisection_counts(surrogate_run, written):
    text, _ = written
    print(f"{surrogate_run.bisections} bisections against {surrogate_run.direct_bisections}")

    # Count 12 states of two 4 x 5 setup and two 4 x 6 hold grids
    assert surrogate_run.bisections == 4 * 56
    assert surrogate_run.direct_bisections == 12 * (2 * 20 + 2 * 24)
    assert "| D setup rise_constraint | 4 x 5 | 48 | 8 | " in text
    assert "| D hold fall_constraint | 4 x 6 | 48 | 8 | " in text
    assert "The surrogate spent 224 bisections against 1056 for direct search, a saving of 4.71 times." in text


def test_report_fit(surrogate_run, written):
    text, _ = written
    fit = text.split("## Fit\n", 1)[1].split("\n## ", 1)[0]
    print(f"fit rows {[line.split(' | ')[0] for line in fit.splitlines() if line.startswith('| D ')]}")

    assert "random_state 0 and 4 restarts" in fit
    assert "(0.0289 ps)" in fit
    for table in surrogate_run.tables:
        scales = table.surrogate.length_scales
        assert f"| {table.spec.name} | {scales['data slew']:.3g} | {scales['clock slew']:.3g} | " in fit


def test_report_without_a_miss(surrogate_run, written):
    text, _ = written
    worst = max(surrogate_run.worst("setup"), surrogate_run.worst("hold"))
    print(f"worst written ratio of the bisected run {worst:.3f}")

    assert worst <= 1
    assert "No written table misses its bound at an unseen point." in text
    for kind in ("setup", "hold"):
        counts = histogram_counts(check.table_ratio for table in surrogate_run.tables if table.spec.kind == kind
                                  for check in table.checks)
        assert sum(counts) == 16 and counts[-1] == 0
        assert f"| {CELL} {kind} | written table | " + " | ".join(map(str, counts)) + " |" in text


def test_report_lists_a_miss_by_cell_and_table(surrogate_run, identity, tmp_path):
    missed = with_miss(surrogate_run)
    check = next(table for table in missed.tables if table.spec.name == "D hold rise_constraint").checks[0]
    path = tmp_path / "surrogate.md"
    write_surrogate_report(path, identity, missed, tmp_path)
    text = path.read_text()
    misses = text.split("### Misses\n", 1)[1].split("\n## ", 1)[0]
    print(f"misses section:{misses}")

    point = check.point
    assert check.table_ratio == pytest.approx(1.001, abs=1e-9)
    assert (f"- {CELL} D hold rise_constraint at D {point.data_ps:g} ps, CLK {point.clock_ps:g} ps, NMOS "
            f"{point.nmos_mv:g} mV, PMOS {point.pmos_mv:g} mV: written {check.table_ps:.3f} ps against "
            f"{check.bisection_ps:.3f} ps, 1.001 of the bound") in misses
    assert misses.count("\n- ") == 1
    assert "No written table misses" not in text
    counts = histogram_counts(check.table_ratio for table in missed.tables if table.spec.kind == "hold"
                              for check in table.checks)
    assert counts[-1] == 1
    assert f"| {CELL} hold | written table | " + " | ".join(map(str, counts)) + " |" in text


def test_ratio_of_exactly_one_is_no_miss(surrogate_run, identity, tmp_path):
    run = with_check(surrogate_run, 22.0, 20.0)
    check = next(table for table in run.tables if table.spec.name == "D hold rise_constraint").checks[0]
    path = tmp_path / "surrogate.md"
    write_surrogate_report(path, identity, run, tmp_path)
    print(f"written 22 ps against 20 ps: ratio {check.table_ratio!r}")

    assert check.table_ratio == 1.0
    assert "No written table misses its bound at an unseen point." in path.read_text()


def test_report_slowdown(surrogate_run, written):
    text, _ = written
    shifted = [check for check in surrogate_run.slowdown if check.shifted]
    least = min(shifted, key=lambda check: check.growth_ps)
    faster = [check for check in shifted if check.aged_ps[1] < check.fresh_ps[1]]
    print(f"{len(shifted)} shifted points, least growth {least.growth_ps:.3f} ps, {len(faster)} with QN fall faster")

    # Leave out the 4 slew corners of the box at no shift
    assert len(surrogate_run.slowdown) == 56 and len(shifted) == 52
    assert f"The sum of both edges grew at all 52 shifted points; the least growth was {least.growth_ps:.3f} ps" in text
    assert f"One edge alone got faster at {len(faster)} of them" in text
    assert 0 < len(faster) < 52


def test_plot_is_written(written):
    text, plot = written
    print(f"plot {plot.name} of {plot.stat().st_size} bytes")

    assert plot.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")
    assert f"the plot is `{plot}`, not committed" in text


def test_plot_of_a_miss_is_written(surrogate_run, identity, tmp_path):
    write_surrogate_report(tmp_path / "surrogate.md", identity, with_miss(surrogate_run), tmp_path / "plots")
    plot = tmp_path / "plots" / f"surrogate_errors_{CELL}_{surrogate_run.corner}.png"
    print(f"plot with a miss: {plot.stat().st_size} bytes")

    assert plot.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")
