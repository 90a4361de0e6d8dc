# Cell characterisation into Liberty

import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import cells as cell_module
from ..kit import Kit, cell_vt
from ..liberty.header import read_kit_header
from ..liberty.lef import kit_lef, macro_area_um2
from ..liberty.model import CellModel, LeakageState, OutputPin, Table, TimingArc
from ..liberty.table import interpolate
from ..liberty.writer import write_library
from .capacitance import measure_capacitance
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


def library_path(folder: Path, corner: str) -> Path:
    return Path(folder) / f"pinmargin_asap7_{corner}.lib"


def _timing_type(description) -> str:
    if description.group != "ff":
        raise CharacterizationError(f"{description.name}: only flip-flops are characterised so far, "
                                    f"not a {description.group}")
    return f"{description.active}_edge"


def cell_model(kit: Kit, description, grid: Grid, clock_to_q: ClockToQ, pins: dict, leakage) -> CellModel:
    """Assemble the cell from its description and the measured tables, capacitances and leakage."""
    liberty = description.liberty
    arc = TimingArc(description.clock, _timing_type(description), "non_unate", clock_to_q.cell_rise,
                    clock_to_q.cell_fall, clock_to_q.rise_transition, clock_to_q.fall_transition)
    outputs = tuple(OutputPin(pin, liberty["functions"][pin], max(grid.index_2), (arc,))
                    for pin, direction in description.pins.items() if direction == "output")
    inputs = tuple(pins[pin] for pin in description.inputs)
    area = macro_area_um2(kit_lef(kit, description.vt), description.name)
    return CellModel(description.name, area, dict(liberty["ff"]), inputs, outputs,
                     tuple(LeakageState(when, power) for when, power in leakage))


def characterize_corner(kit: Kit, runner, build: Path, corner: dict, names, folder: Path, generator: list[str],
                        log=print) -> list[CornerResult]:
    """Simulate every cell at one corner and write the corner's library."""
    models = str(kit.models(corner["process"]))
    vdd, temp = float(corner["vdd"]), float(corner["temp"])
    results = []
    for name in names:
        description = cell_module.load(name)
        grid = read_grid(grid_path(name), name)
        netlist = netlist_path(build, corner["name"], name)
        log(f"{corner['name']}: {name} on a {len(grid.index_1)} x {len(grid.index_2)} grid from {netlist}")
        clock_to_q = measure_clock_to_q(runner, netlist, models, vdd, temp, grid.index_1, grid.index_2, cell=name)
        pins = measure_capacitance(runner, netlist, models, vdd, temp, cell=name)
        leakage = measure_leakage(runner, netlist, models, vdd, temp, cell=name)
        model = cell_model(kit, description, grid, clock_to_q, pins, leakage)
        results.append(CornerResult(corner, name, netlist, model, clock_to_q, library_path(folder, corner["name"])))

    # Write one library for the corner
    vts = {cell_vt(name) for name in names}
    if len(vts) != 1:
        raise CharacterizationError(f"one library holds cells of one Vt, not {sorted(vts)}")
    header = read_kit_header(kit, vts.pop(), corner["process"])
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

def _cell_text(text: str, cell: str, source: Path) -> str:
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.MULTILINE)
    if not start:
        raise CharacterizationError(f"{source} has no cell {cell}")
    depth = 0
    for position in range(start.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start.start():position + 1]
    raise CharacterizationError(f"{source}: cell {cell} is not closed")


def kit_tables(path: Path, cell: str, output: str, related_pin: str, timing_type: str) -> dict[str, Table]:
    """The shipped delay and transition tables of one arc, read for comparison in the report only."""
    from liberty.parser import parse_liberty

    text = Path(path).read_text()
    group = parse_liberty("library (kit) {\n" + _cell_text(text, cell, path) + "\n}\n")
    cell_group = group.get_group("cell", cell)
    pin = cell_group.get_group("pin", output)
    for timing in pin.get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == related_pin and str(timing["timing_type"]) == timing_type:
            tables = {}
            for name in TABLES:
                table = timing.get_group(name)
                index_1 = tuple(float(value) for value in table.get_array("index_1")[0])
                index_2 = tuple(float(value) for value in table.get_array("index_2")[0])
                values = tuple(tuple(float(value) for value in row) for row in table.get_array("values"))
                tables[name] = Table(index_1, index_2, values)
            return tables
    raise CharacterizationError(f"{path}: {cell} pin {output} has no {timing_type} arc from {related_pin}")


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
