# Ageing of a cell's tables

import math
from dataclasses import dataclass

from ..liberty.model import CellModel

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
RATIO = "aged / fresh"
DIFFERENCE = "aged - fresh (ps)"


class AgeingError(ValueError):
    pass


@dataclass(frozen=True)
class AgeingRow:
    """Least and greatest change of one table; points are (index_1, index_2)."""

    arc: str
    table: str
    measure: str
    least: float
    least_at: tuple[float, float]
    greatest: float
    greatest_at: tuple[float, float]


def _arc_name(pin: str, arc) -> str:
    name = f"{arc.related_pin} to {pin} {arc.timing_type}"
    return name if arc.when is None else f"{name} when {arc.when}"


def _constraint_name(pin: str, arc) -> str:
    name = f"{pin} to {arc.related_pin} {arc.timing_type}"
    return name if arc.when is None else f"{name} when {arc.when}"


def _arcs(model: CellModel) -> dict[str, tuple[tuple[str, ...], object]]:
    arcs = {}
    groups = [(_arc_name(pin.name, arc), DELAY_TABLES, arc) for pin in model.outputs for arc in pin.arcs]
    groups += [(_constraint_name(pin.name, arc), CONSTRAINT_TABLES, arc)
               for pin in model.inputs for arc in pin.constraints]
    for name, tables, arc in groups:
        if name in arcs:
            raise AgeingError(f"{model.name}: the arc {name} appears twice")
        arcs[name] = (tables, arc)
    return arcs


def _checked_values(table, where: str) -> tuple[tuple[float, ...], ...]:
    if not table.index_1 or not table.index_2:
        raise AgeingError(f"{where} has no points")
    if len(table.values) != len(table.index_1) or any(len(row) != len(table.index_2) for row in table.values):
        raise AgeingError(f"{where} holds {[len(row) for row in table.values]} values a row, not "
                          f"{len(table.index_1)} rows of {len(table.index_2)}")
    for row in table.values:
        for value in row:
            if not math.isfinite(value):
                raise AgeingError(f"{where} holds {value}")
    return table.values


def table_change(fresh, aged, measure: str, where: str) -> tuple[tuple[float, tuple], tuple[float, tuple]]:
    """(value, point) of the least and greatest aged-over-fresh ratio or aged-minus-fresh difference of two tables
    on one grid."""
    if measure not in (RATIO, DIFFERENCE):
        raise AgeingError(f"{where}: no measure {measure!r}")
    if (fresh.index_1, fresh.index_2) != (aged.index_1, aged.index_2):
        raise AgeingError(f"{where}: the fresh and aged tables have different indexes, fresh "
                          f"{list(fresh.index_1)} by {list(fresh.index_2)}, aged {list(aged.index_1)} by "
                          f"{list(aged.index_2)}")
    fresh_values = _checked_values(fresh, f"{where}, fresh table")
    aged_values = _checked_values(aged, f"{where}, aged table")

    # Compare point by point
    changes = []
    for row, x in enumerate(fresh.index_1):
        for column, y in enumerate(fresh.index_2):
            before, after = fresh_values[row][column], aged_values[row][column]
            if measure == RATIO:
                if before <= 0 or after <= 0:
                    raise AgeingError(f"{where}: a delay or transition must be positive, but at ({x:g}, {y:g}) "
                                      f"fresh is {before:g} and aged is {after:g}")
                changes.append((after / before, (x, y)))
            else:
                changes.append((after - before, (x, y)))

    return min(changes, key=lambda item: item[0]), max(changes, key=lambda item: item[0])


def ageing_rows(fresh: CellModel, aged: CellModel, corners: str = "fresh and aged") -> list[AgeingRow]:
    """Ratio of every delay and transition table, and difference of every setup and hold table, aged against fresh.

    Constraint values cross zero inside the slew box, so a ratio of them is unbounded or changes sign.
    """
    if fresh.name != aged.name:
        raise AgeingError(f"the fresh model is of {fresh.name} and the aged model of {aged.name}")
    fresh_arcs, aged_arcs = _arcs(fresh), _arcs(aged)
    if set(fresh_arcs) != set(aged_arcs):
        raise AgeingError(f"{fresh.name} ({corners}): the fresh arcs {sorted(fresh_arcs)} differ from the aged arcs "
                          f"{sorted(aged_arcs)}")

    rows = []
    for name, (tables, fresh_arc) in fresh_arcs.items():
        aged_arc = aged_arcs[name][1]
        measure = RATIO if tables == DELAY_TABLES else DIFFERENCE
        for table in tables:
            where = f"{fresh.name} ({corners}) {name} {table}"
            least, greatest = table_change(getattr(fresh_arc, table), getattr(aged_arc, table), measure, where)
            rows.append(AgeingRow(name, table, measure, *least, *greatest))
    return rows


def _same_conditions(fresh: dict, aged: dict) -> bool:
    return (str(fresh["process"]) == str(aged["process"]) and float(fresh["vdd"]) == float(aged["vdd"])
            and float(fresh["temp"]) == float(aged["temp"]))


def ageing_pairs(results) -> list[tuple[object, object]]:
    """(fresh, aged) result of every aged corner and cell, the fresh one at the aged corner's process, supply and
    temperature."""
    pairs = []
    for aged in results:
        if aged.corner.get("netlist") != "aged":
            continue
        if "held" not in aged.corner:
            raise AgeingError(f"the aged corner {aged.corner['name']} has no held state")
        partners = [fresh for fresh in results if fresh.cell == aged.cell and fresh.corner.get("netlist") == "fresh"
                    and _same_conditions(fresh.corner, aged.corner)]
        if not partners:
            raise AgeingError(f"{aged.cell} at the aged corner {aged.corner['name']} has no fresh corner of process "
                              f"{aged.corner['process']}, {float(aged.corner['vdd']):g} V and "
                              f"{float(aged.corner['temp']):g} C among the results, so its ageing cannot be given; "
                              f"characterise that corner too")
        if len(partners) > 1:
            raise AgeingError(f"{aged.cell} at the aged corner {aged.corner['name']} has more than one fresh partner: "
                              + ", ".join(fresh.corner["name"] for fresh in partners))
        pairs.append((partners[0], aged))
    return pairs
