# Cell characterisation into Liberty

import statistics
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import cells as cell_module
from ..config import ConfigError, check_corner, sample_table
from ..kit import Kit, cell_vt
from ..liberty.header import read_library_header
from ..liberty.lef import kit_lef, macro_area_um2
from ..liberty.model import CellModel, ConstraintArc, LeakageState, OutputPin, Table, TimingArc
from ..liberty.table import interpolate
from ..liberty.writer import write_library
from .capacitance import measure_capacitance
from .constraint import ArcTables, search_tables
from .constraint_search import Settings
from .delay import QN_EDGES, TABLES, ClockToQ, clock_to_q_deck, measure_clock_to_q, read_edge, simulate_clock_to_q
from .grid import Grid, grid_path, read_grid
from .leakage import measure_leakage
from .testbench import CharacterizationError, open_testbench

# Report-only comparison of the aged corner with a fresh netlist at the same temperature
RATIO_INDEX_1 = (5.0, 40.0, 320.0)
RATIO_INDEX_2 = (0.72, 5.76, 46.08)
SECOND_POINT = (40.0, 5.76)


@dataclass(frozen=True)
class CornerResult:
    corner: dict
    cell: str
    netlist: Path
    model: CellModel
    clock_to_q: ClockToQ
    library: Path
    constraints: dict = field(default_factory=dict)


def constraint_settings(config: dict) -> Settings:
    section = config.get("constraint", {})
    return Settings(pushout_fraction=float(section.get("pushout_fraction", Settings.pushout_fraction)),
                    step_ps=float(section.get("step_ps", Settings.step_ps)))


def _flip_flop(description) -> None:
    if description.group != "ff":
        raise CharacterizationError(f"{description.name}: only flip-flops are characterised so far, "
                                    f"not a {description.group}")


def constraint_groups(description) -> list[tuple[str, str]]:
    """(kind, timing_type) of the data constraints of a cell, named after its active clock edge."""
    _flip_flop(description)
    return [(kind, f"{kind}_{description.active}") for kind in ("setup", "hold")]


def netlist_path(build: Path, corner: str, cell: str) -> Path:
    path = Path(build) / "netlists" / corner / f"{cell}.sp"
    if not path.is_file():
        raise CharacterizationError(f"netlist {path} does not exist; run `pinmargin age --cells {cell}` first")
    return path


def find_corner(config: dict, name: str) -> dict:
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    if name not in corners:
        raise CharacterizationError(f"no corner {name} in the configuration; corners: {', '.join(corners)}")
    return corners[name]


def sample_selection(config: dict, sample: str | None, cells, corners) -> tuple[list[str], list[dict]]:
    """Cells and corners of a [sample.NAME], or those named instead."""
    table = sample_table(config, sample) if sample is not None else {}
    names = cells or table.get("cells")
    corner_names = corners or table.get("corners")
    if not names or not corner_names:
        raise ConfigError("name the cells and corners with --sample or with --cells and --corners")
    found = [find_corner(config, name) for name in corner_names]
    for corner in found:
        check_corner(corner)
    return list(names), found


def library_path(folder: Path, corner: str) -> Path:
    return Path(folder) / f"pinmargin_asap7_{corner}.lib"


def _timing_type(description) -> str:
    _flip_flop(description)
    return f"{description.active}_edge"


def cell_model(kit: Kit, description, grid: Grid, clock_to_q: ClockToQ, pins: dict, leakage,
               constraints: dict | None = None) -> CellModel:
    """Assemble the cell from its description and the measured tables, capacitances and leakage.

    constraints maps (kind, edge) to the searched tables; the pushout tables go into the data pin.
    """
    liberty = description.liberty
    if constraints:
        arcs = tuple(ConstraintArc(description.clock, timing_type, constraints[kind, "rise"].pushout,
                                   constraints[kind, "fall"].pushout)
                     for kind, timing_type in constraint_groups(description))
        data_pins = list(description.constrained)
        if len(data_pins) != 1:
            raise CharacterizationError(f"{description.source}: constraints need one constrained pin, "
                                        f"not {data_pins}")
        pins = dict(pins)
        pins[data_pins[0]] = replace(pins[data_pins[0]], constraints=arcs)
    arc = TimingArc(description.clock, _timing_type(description), "non_unate", clock_to_q.cell_rise,
                    clock_to_q.cell_fall, clock_to_q.rise_transition, clock_to_q.fall_transition)
    outputs = tuple(OutputPin(pin, liberty["functions"][pin], max(grid.index_2), (arc,))
                    for pin, direction in description.pins.items() if direction == "output")
    inputs = tuple(pins[pin] for pin in description.inputs)
    area = macro_area_um2(kit_lef(kit, description.vt), description.name)
    return CellModel(description.name, area, dict(liberty["ff"]), inputs, outputs,
                     tuple(LeakageState(when, power) for when, power in leakage))


def search_constraints(runner, description, netlist: Path, models: str, vdd: float, temp: float,
                       settings: Settings, log=print, grid_dir: Path | None = None) -> dict[tuple[str, str], ArcTables]:
    """Setup and hold tables of the data pin on the committed grid of each timing group."""
    found = {}
    for kind, timing_type in constraint_groups(description):
        grid = read_grid(grid_path(description.name, timing_type, grid_dir), description.name)
        log(f"{description.name} {timing_type} on a {len(grid.index_1)} x {len(grid.index_2)} grid")
        found.update(search_tables(runner, netlist, models, vdd, temp, grid.index_1, grid.index_2, settings,
                                   kinds=(kind,), cell=description.name, log=log))
    return found


def characterize_corner(kit: Kit, runner, build: Path, corner: dict, names, folder: Path, generator: list[str],
                        settings: Settings, log=print, grid_dir: Path | None = None) -> list[CornerResult]:
    """Simulate every cell at one corner and write the corner's library."""
    models = str(kit.models(corner["process"]))
    vdd, temp = float(corner["vdd"]), float(corner["temp"])
    results = []
    for name in names:
        description = cell_module.load(name)
        grid = read_grid(grid_path(name, folder=grid_dir), name)
        netlist = netlist_path(build, corner["name"], name)
        log(f"{corner['name']}: {name} on a {len(grid.index_1)} x {len(grid.index_2)} grid from {netlist}")
        clock_to_q = measure_clock_to_q(runner, netlist, models, vdd, temp, grid.index_1, grid.index_2, name)
        pins = measure_capacitance(runner, netlist, models, vdd, temp, name)
        leakage = measure_leakage(runner, netlist, models, vdd, temp, name)
        constraints = search_constraints(runner, description, netlist, models, vdd, temp, settings, log=log,
                                         grid_dir=grid_dir)
        model = cell_model(kit, description, grid, clock_to_q, pins, leakage, constraints)
        results.append(CornerResult(corner, name, netlist, model, clock_to_q, library_path(folder, corner["name"]),
                                    constraints))

    # Write one library for the corner, its header equal in the shipped libraries of all its Vts
    header = read_library_header(kit, {cell_vt(name) for name in names}, corner["process"])
    path = library_path(folder, corner["name"])
    write_library(path, kit.name, header, corner, [result.model for result in results], generator)
    log(f"{corner['name']}: library written to {path}")
    return results


# Ageing ratios

@dataclass(frozen=True)
class RatioRange:
    table: str
    least: float
    least_at: tuple[float, float]
    greatest: float
    greatest_at: tuple[float, float]


def ratio_ranges(aged: ClockToQ, fresh: ClockToQ) -> list[RatioRange]:
    """Least and greatest aged-over-fresh ratio of each table at the fresh table's points."""
    ranges = []
    for name in TABLES:
        fresh_table, aged_table = getattr(fresh, name), getattr(aged, name)
        ratios = []
        for row, x in enumerate(fresh_table.index_1):
            for column, y in enumerate(fresh_table.index_2):
                ratios.append((interpolate(aged_table, x, y, f"aged {name}") / fresh_table.values[row][column], (x, y)))
        if not ratios:
            raise CharacterizationError(f"no points to compare for {name}")
        least = min(ratios, key=lambda item: item[0])
        greatest = max(ratios, key=lambda item: item[0])
        ranges.append(RatioRange(name, least[0], least[1], greatest[0], greatest[1]))
    return ranges


def second_simulation(runner, models: str, vdd: float, temp: float, aged_netlist: Path, fresh_netlist: Path,
                      cell: str, point=SECOND_POINT) -> dict[str, float]:
    """Aged-over-fresh clock-to-QN of each edge from decks that write the old state with a clock pulse."""
    ratios = {}
    decks = []
    for netlist in (aged_netlist, fresh_netlist):
        bench = open_testbench(netlist, models, vdd, temp, cell)
        decks += [clock_to_q_deck(bench, point[0], point[1], edge, start="write") for edge in QN_EDGES]
    results = runner.run(decks, label=f"{cell} second simulation")
    for index, edge in enumerate(QN_EDGES):
        aged_delay, _ = read_edge(results[index], edge, vdd, decks[index].name)
        fresh_delay, _ = read_edge(results[len(QN_EDGES) + index], edge, vdd, decks[len(QN_EDGES) + index].name)
        ratios[f"cell_{edge}"] = aged_delay / fresh_delay
    return ratios


def fresh_subset(runner, models: str, vdd: float, temp: float, netlist: Path, cell: str) -> ClockToQ:
    return measure_clock_to_q(runner, netlist, models, vdd, temp, RATIO_INDEX_1, RATIO_INDEX_2, cell=cell)


# Kit tables for the report

def kit_tables(path: Path, cell: str, output: str, related_pin: str, timing_type: str) -> dict[str, Table]:
    """The shipped delay and transition tables of one arc, read for comparison in the report only."""
    from ..liberty.reader import ReaderError, read_delay_tables

    try:
        return read_delay_tables(path, cell, output, related_pin, timing_type)
    except ReaderError as error:
        raise CharacterizationError(str(error)) from None


@dataclass(frozen=True)
class KitComparison:
    table: str
    rows: list
    median_pct: float
    worst_pct: float
    worst_pct_at: tuple[float, float]
    median_ps: float
    worst_ps: float
    worst_ps_at: tuple[float, float]


def compare_with_kit(ours: ClockToQ, kit: dict[str, Table]) -> list[KitComparison]:
    """Each table against the kit's at the kit's points, which the grid holds."""
    comparisons = []
    for name in TABLES:
        table, reference = getattr(ours, name), kit[name]
        rows = []
        for row, x in enumerate(reference.index_1):
            for column, y in enumerate(reference.index_2):
                value = interpolate(table, x, y, f"{name}")
                kit_value = reference.values[row][column]
                rows.append((x, y, value, kit_value, value - kit_value, 100 * (value / kit_value - 1)))
        if not rows:
            raise CharacterizationError(f"no kit points to compare for {name}")
        worst_pct = max(rows, key=lambda item: abs(item[5]))
        worst_ps = max(rows, key=lambda item: abs(item[4]))
        comparisons.append(KitComparison(
            name, rows, statistics.median(abs(item[5]) for item in rows), worst_pct[5], worst_pct[:2],
            statistics.median(abs(item[4]) for item in rows), worst_ps[4], worst_ps[:2]))
    return comparisons


@dataclass(frozen=True)
class KitMedians:
    """One cell's median errors against the kit's tables at one corner."""

    cell: str
    corner: str
    delay_pct: float
    delay_points: int
    constraint_pct: float
    constraint_ps: float
    constraint_points: int


def kit_medians(kit: Kit, result: CornerResult) -> KitMedians:
    """Median absolute error of the delay and slew tables and of the setup and hold tables against the kit's.

    The constraint percentage is taken over the kit values that are not zero, the ps figure over all, at the
    kit's points inside the table's index.
    """
    from ..liberty.reader import ReaderError, read_constraint_tables

    description = cell_module.load(result.cell)
    path = kit.shipped_liberty(description.vt, result.corner["process"])
    delays = []
    for output in description.outputs:
        reference = kit_tables(path, result.cell, output, description.clock, _timing_type(description))
        delays += [abs(row[5]) for comparison in compare_with_kit(result.clock_to_q, reference)
                   for row in comparison.rows]
    percents, differences = [], []
    for (kind, timing_type), pin in ((group, pin) for group in constraint_groups(description)
                                     for pin in description.constrained):
        try:
            tables = read_constraint_tables(path, result.cell, pin, description.clock, timing_type)
        except ReaderError as error:
            raise CharacterizationError(str(error)) from None
        for edge in ("rise", "fall"):
            ours, reference = result.constraints[kind, edge].pushout, tables[f"{edge}_constraint"]
            for row, x in enumerate(reference.index_1):
                for column, y in enumerate(reference.index_2):
                    if not (ours.index_1[0] <= x <= ours.index_1[-1] and ours.index_2[0] <= y <= ours.index_2[-1]):
                        continue
                    value = interpolate(ours, x, y, f"{timing_type} {edge}_constraint")
                    kit_value = reference.values[row][column]
                    differences.append(abs(value - kit_value))
                    if kit_value:
                        percents.append(100 * abs(value - kit_value) / abs(kit_value))
    if not delays or not percents:
        raise CharacterizationError(f"{result.cell}: no kit points to compare at {result.corner['name']}")
    return KitMedians(result.cell, result.corner["name"], statistics.median(delays), len(delays),
                      statistics.median(percents), statistics.median(differences), len(differences))


# Grid growth

def grow_cell_grid(runner, kit: Kit, build: Path, corner: dict, cell: str, index_1, index_2, log=print) -> Grid:
    """Grow the delay grid of one cell at one corner on its clock-to-QN delay and transition tables."""
    from .grid import grow_grid

    netlist = netlist_path(build, corner["name"], cell)
    models = str(kit.models(corner["process"]))

    def simulate(points):
        return simulate_clock_to_q(runner, netlist, models, float(corner["vdd"]), float(corner["temp"]), points,
                                   cell=cell)

    return grow_grid(index_1, index_2, simulate, log=log)


def grow_constraint_grid(runner, kit: Kit, build: Path, corner: dict, cell: str, kind: str, index_1, index_2,
                         settings: Settings, log=print) -> Grid:
    """Grow the grid of one constraint group on the pushout values of its rise and fall tables."""
    from .constraint import search_points
    from .grid import grow_grid

    netlist = netlist_path(build, corner["name"], cell)
    models = str(kit.models(corner["process"]))

    def simulate(points):
        return {f"{edge}_constraint": [result.pushout for result in search_points(
                    runner, netlist, models, float(corner["vdd"]), float(corner["temp"]), kind, edge, points,
                    settings, cell=cell, log=log)]
                for edge in ("rise", "fall")}

    return grow_grid(index_1, index_2, simulate, log=log)


# Unseen constraint points

@dataclass(frozen=True)
class UnseenTable:
    kind: str
    timing_type: str
    edge: str
    rows: tuple
    worst_ratio: float
    worst_at: tuple[float, float]
    runs: int


def judge_unseen(runner, library: Path, description, netlist: Path, models: str, vdd: float, temp: float,
                 settings: Settings, count: int, seed: int, log=print) -> list[UnseenTable]:
    """Bisect points that no grid held and compare them with the written tables, one Sobol draw a table."""
    from ..liberty.reader import ReaderError, read_constraint_tables
    from .constraint import search_points
    from .unseen import table_at, unseen_points, worst_unseen

    judged = []
    for number, (kind, timing_type) in enumerate(constraint_groups(description)):
        [data_pin] = description.constrained
        try:
            tables = read_constraint_tables(library, description.name, data_pin, description.clock, timing_type)
        except ReaderError as error:
            raise CharacterizationError(str(error)) from None
        for offset, edge in enumerate(("rise", "fall")):
            table = tables[f"{edge}_constraint"]
            points = unseen_points(count, table.index_1, table.index_2, seed + 2 * number + offset)
            results = search_points(runner, netlist, models, vdd, temp, kind, edge, points, settings,
                                    seed=table, cell=description.name, log=log)
            rows = tuple((result.point, table_at(table, result.point, f"{timing_type} {edge}_constraint"),
                          result.pushout) for result in results)
            ratio, point = worst_unseen(list(rows))
            judged.append(UnseenTable(kind, timing_type, edge, rows, ratio, point,
                                      sum(result.runs for result in results)))
    return judged


def judge_delay_unseen(runner, library: Path, description, netlist: Path, models: str, vdd: float, temp: float,
                       count: int, seed: int) -> list[UnseenTable]:
    """Simulate clock-to-QN at points that the delay grid never held and compare them with the written tables.

    One Sobol draw in the box of CLK transition and QN load serves all four tables.
    """
    from ..liberty.reader import ReaderError, read_delay_tables
    from .unseen import table_at, unseen_points, worst_unseen

    timing_type = _timing_type(description)
    outputs = [pin for pin, direction in description.pins.items() if direction == "output"]
    judged = []
    for output in outputs:
        try:
            tables = read_delay_tables(library, description.name, output, description.clock, timing_type)
        except ReaderError as error:
            raise CharacterizationError(str(error)) from None
        first = tables["cell_rise"]
        points = unseen_points(count, first.index_1, first.index_2, seed)
        simulated = simulate_clock_to_q(runner, netlist, models, vdd, temp, points, cell=description.name)
        for name in TABLES:
            rows = tuple((point, table_at(tables[name], point, f"{output} {name}"), value)
                         for point, value in zip(points, simulated[name]))
            ratio, where = worst_unseen(list(rows))
            judged.append(UnseenTable("delay", f"{description.clock} to {output}", name, rows, ratio, where,
                                      len(points)))
    return judged


# Replay of written values

@dataclass(frozen=True)
class Replay:
    point: tuple[float, float]
    value_ps: float
    holds: bool
    broken_short: bool


def replay_table(runner, netlist: Path, models: str, vdd: float, temp: float, cell: str, kind: str, edge: str,
                 table, settings: Settings, criteria=None) -> list[Replay]:
    """Replay every value of one table: the criterion holds at the value and is broken 1 ps short.

    criteria maps a point to the criterion that produced its value (pushout, or pass_fail where the
    cell failed before the pushout was reached).
    """
    from .constraint import replay_values

    bench = open_testbench(netlist, models, vdd, temp, cell)
    items = [((data, clock), table.values[row][column], (criteria or {}).get((data, clock), "pushout"))
             for row, data in enumerate(table.index_1) for column, clock in enumerate(table.index_2)]
    found = replay_values(runner, bench, kind, edge, items, settings)
    return [Replay(point, value, holds, broken) for (point, value, _), (holds, broken) in zip(items, found)]


def failed_replays(replays: dict) -> list:
    """(corner and cell, replay) of every value that does not hold or is not broken 1 ps short."""
    return [(key, item) for key, items in replays.items() for item in items if not (item.holds and item.broken_short)]


# Sweep of one setup and one hold value

SWEEP_POINT = (40.0, 40.0)
SWEEP_HALF_WIDTH_PS = 2.0
SWEEP_STEP_PS = 0.5


def sweep_values(runner, result: CornerResult, models: str, vdd: float, temp: float, settings: Settings) -> list:
    """Sweep the skew around the rise_constraint value of setup and of hold at one point."""
    from .constraint import state_changes, sweep

    bench = open_testbench(result.netlist, models, vdd, temp, result.cell)
    found = []
    for kind in ("setup", "hold"):
        arc = result.constraints[kind, "rise"]
        item = next((entry for entry in arc.points if entry.point == SWEEP_POINT), None)
        if item is None:
            raise CharacterizationError(f"the {kind} grid of {result.cell} holds no point {SWEEP_POINT}")
        criterion = "pass_fail" if item.failed_first else "pushout"
        swept = sweep(runner, bench, kind, "rise", SWEEP_POINT, item.pushout, SWEEP_HALF_WIDTH_PS, SWEEP_STEP_PS,
                      criterion, settings)
        found.append(((kind, "rise", SWEEP_POINT, item.pushout), state_changes(swept)))
    return found
