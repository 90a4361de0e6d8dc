# NLDM table lookup

import math
from bisect import bisect_right
from numbers import Real

from .model import ConstraintTable, Table


class TableError(ValueError):
    pass


def is_number(value) -> bool:
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_axis(axis, name: str, where: str) -> None:
    if not isinstance(axis, (tuple, list)) or len(axis) < 2:
        raise TableError(f"{where}: {name} needs at least 2 points, has {axis!r}")
    for value in axis:
        if not is_number(value):
            raise TableError(f"{where}: {name} holds {value!r}, which is not a finite number")
    for low, high in zip(axis, axis[1:]):
        if not low < high:
            raise TableError(f"{where}: {name} is not strictly increasing at {low!r}, {high!r}")


def check_shape(table: Table | ConstraintTable, where: str = "table") -> None:
    """Raise TableError unless both indices increase strictly and the values fill the grid with finite numbers."""
    if not isinstance(table, (Table, ConstraintTable)):
        raise TableError(f"{where}: expected a Table or ConstraintTable, got {type(table).__name__}")
    _check_axis(table.index_1, "index_1", where)
    _check_axis(table.index_2, "index_2", where)

    rows = table.values
    if not isinstance(rows, (tuple, list)) or len(rows) != len(table.index_1):
        count = len(rows) if isinstance(rows, (tuple, list)) else type(rows).__name__
        raise TableError(f"{where}: values has {count} rows for {len(table.index_1)} index_1 points")
    for row_number, row in enumerate(rows):
        if not isinstance(row, (tuple, list)) or len(row) != len(table.index_2):
            count = len(row) if isinstance(row, (tuple, list)) else type(row).__name__
            raise TableError(f"{where}: values row {row_number} has {count} entries "
                             f"for {len(table.index_2)} index_2 points")
        for value in row:
            if not is_number(value):
                raise TableError(f"{where}: values row {row_number} holds {value!r}, which is not a finite number")


def check_table(table: Table | ConstraintTable, where: str = "table") -> None:
    """Check the shape as check_shape does, and refuse a negative value in a delay or transition Table.

    A ConstraintTable keeps its negative values, which setup and hold times often are.
    """
    check_shape(table, where)
    if isinstance(table, ConstraintTable):
        return
    for row_number, row in enumerate(table.values):
        for column, value in enumerate(row):
            if value < 0:
                raise TableError(f"{where}: values row {row_number} column {column} holds {value!r}, "
                                 f"but a delay or transition cannot be negative")


def _interval(axis: tuple[float, ...], value: float, name: str, where: str) -> int:
    if not is_number(value) or not axis[0] <= value <= axis[-1]:
        raise TableError(f"{where}: {name} query {value!r} lies outside {axis[0]!r} to {axis[-1]!r}")
    return min(bisect_right(axis, value) - 1, len(axis) - 2)


def interpolate(table: Table | ConstraintTable, x: float, y: float, where: str = "table") -> float:
    """Bilinear value at input transition x and load y, the NLDM lookup of OpenSTA without its extrapolation.

    Only the shape is checked, because a lookup also serves tables of signed values held in a Table.
    """
    check_shape(table, where)
    i = _interval(table.index_1, x, "index_1", where)
    j = _interval(table.index_2, y, "index_2", where)

    x1, x2 = table.index_1[i], table.index_1[i + 1]
    y1, y2 = table.index_2[j], table.index_2[j + 1]
    dx = (x - x1) / (x2 - x1)
    dy = (y - y1) / (y2 - y1)

    values = table.values
    return ((1 - dx) * (1 - dy) * values[i][j] + dx * (1 - dy) * values[i + 1][j]
            + (1 - dx) * dy * values[i][j + 1] + dx * dy * values[i + 1][j + 1])
