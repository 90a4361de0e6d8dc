# NLDM table lookup and table checks

import math
import re

import pytest

from pinmargin.liberty.model import ConstraintTable, Table
from pinmargin.liberty.table import TableError, check_shape, check_table, interpolate

# Every interval has four different corner values to catch a lookup that swaps or drops a term
GRID = Table(
    index_1=(5.0, 10.0, 20.0),
    index_2=(1.0, 2.0, 4.0),
    values=(
        (10.0, 12.0, 15.0),
        (14.0, 17.0, 21.0),
        (20.0, 26.0, 35.0),
    ),
)


def by_hand(x1, x2, y1, y2, v11, v12, v21, v22, x, y):
    dx = (x - x1) / (x2 - x1)
    dy = (y - y1) / (y2 - y1)
    return (1 - dx) * (1 - dy) * v11 + (1 - dx) * dy * v12 + dx * (1 - dy) * v21 + dx * dy * v22


@pytest.mark.parametrize("x, y, expected, hand", [
    # First interval of both axes, dx 0.4 and dy 0.5:
    # 0.6*0.5*10 + 0.6*0.5*12 + 0.4*0.5*14 + 0.4*0.5*17 = 3 + 3.6 + 2.8 + 3.4
    (7.0, 1.5, 12.8, (5, 10, 1, 2, 10, 12, 14, 17)),
    # Last interval of both axes, dx 0.6 and dy 0.5:
    # 0.4*0.5*17 + 0.4*0.5*21 + 0.6*0.5*26 + 0.6*0.5*35 = 3.4 + 4.2 + 7.8 + 10.5
    (16.0, 3.0, 25.9, (10, 20, 2, 4, 17, 21, 26, 35)),
    # Last interval of index_1 with the first of index_2, dx 0.6 and dy 0.5:
    # 0.4*0.5*14 + 0.4*0.5*17 + 0.6*0.5*20 + 0.6*0.5*26 = 2.8 + 3.4 + 6 + 7.8
    (16.0, 1.5, 20.0, (10, 20, 1, 2, 14, 17, 20, 26)),
    # First interval of index_1 with the last of index_2, dx 0.4 and dy 0.75:
    # 0.6*0.25*12 + 0.6*0.75*15 + 0.4*0.25*17 + 0.4*0.75*21 = 1.8 + 6.75 + 1.7 + 6.3
    (7.0, 3.5, 16.55, (5, 10, 2, 4, 12, 15, 17, 21)),
    # On the upper end of index_1, halfway along the last interval of index_2: (26 + 35) / 2
    (20.0, 3.0, 30.5, (10, 20, 2, 4, 17, 21, 26, 35)),
])
def test_off_grid_matches_hand_calculation(x, y, expected, hand):
    value = interpolate(GRID, x, y)
    print(f"({x}, {y}): lookup {value:.12g}, hand {expected}")
    assert value == pytest.approx(expected, rel=1e-12)
    assert by_hand(*hand, x, y) == pytest.approx(expected, rel=1e-12)


def test_grid_points_give_table_values():
    for i, x in enumerate(GRID.index_1):
        for j, y in enumerate(GRID.index_2):
            value = interpolate(GRID, x, y)
            print(f"grid ({x}, {y}): {value} against {GRID.values[i][j]}")
            assert value == GRID.values[i][j]


@pytest.mark.parametrize("x, y", [
    (math.nextafter(5.0, -math.inf), 2.0),
    (math.nextafter(20.0, math.inf), 2.0),
    (10.0, math.nextafter(1.0, -math.inf)),
    (10.0, math.nextafter(4.0, math.inf)),
    (math.nan, 2.0),
    (10.0, math.nan),
])
def test_query_outside_the_index_fails(x, y):
    print(f"query ({x!r}, {y!r}) must fail")
    with pytest.raises(TableError, match="lies outside"):
        interpolate(GRID, x, y)


def test_two_point_axes_are_enough():
    table = Table((1.0, 3.0), (10.0, 20.0), ((1.0, 2.0), (5.0, 9.0)))
    check_table(table)
    # dx 0.5, dy 0.5: (1 + 2 + 5 + 9) / 4
    assert interpolate(table, 2.0, 15.0) == pytest.approx(4.25)


@pytest.mark.parametrize("table, message", [
    (Table((5.0,), (1.0, 2.0), ((1.0, 2.0),)), "index_1 needs at least 2 points"),
    (Table((5.0, 10.0), (1.0,), ((1.0,), (2.0,))), "index_2 needs at least 2 points"),
    (Table((5.0, 5.0), (1.0, 2.0), ((1.0, 2.0), (3.0, 4.0))), "index_1 is not strictly increasing"),
    (Table((5.0, 10.0), (2.0, 1.0), ((1.0, 2.0), (3.0, 4.0))), "index_2 is not strictly increasing"),
    (Table((5.0, 10.0), (1.0, 2.0), ((1.0, 2.0),)), "values has 1 rows for 2 index_1 points"),
    (Table((5.0, 10.0), (1.0, 2.0), ((1.0, 2.0), (3.0,))), "values row 1 has 1 entries"),
    (Table((5.0, 10.0), (1.0, 2.0), ((1.0, 2.0), (3.0, math.nan))), "not a finite number"),
    (Table((5.0, math.inf), (1.0, 2.0), ((1.0, 2.0), (3.0, 4.0))), "not a finite number"),
    (Table((5.0, 10.0), (1.0, 2.0), ((1.0, "2"), (3.0, 4.0))), "not a finite number"),
])
def test_bad_table_fails(table, message):
    print(f"expecting: {message}")
    with pytest.raises(TableError, match=message):
        check_table(table, "QN cell_rise")
    with pytest.raises(TableError, match="QN cell_rise"):
        check_table(table, "QN cell_rise")


def test_constraint_table_interpolates_like_a_delay_table():
    constraint = ConstraintTable((5.0, 40.0), (5.0, 320.0), ((-4.0, 2.0), (6.0, -10.0)))
    delay = Table(constraint.index_1, constraint.index_2, constraint.values)
    print(f"at (22.5, 162.5): {interpolate(constraint, 22.5, 162.5):.4f}")
    assert interpolate(constraint, 22.5, 162.5) == interpolate(delay, 22.5, 162.5) == pytest.approx(-1.5)


def test_other_object_is_refused():
    with pytest.raises(TableError, match="expected a Table or ConstraintTable, got tuple"):
        interpolate(((1.0, 2.0), (3.0, 4.0)), 1.0, 1.0)


def grid_with(row: int, column: int, value: float, kind=Table):
    rows = [list(values) for values in GRID.values]
    rows[row][column] = value
    return kind(GRID.index_1, GRID.index_2, tuple(tuple(values) for values in rows))


@pytest.mark.parametrize("row, column, value", [
    (1, 2, -1e-9), (0, 0, math.nextafter(0.0, -math.inf)), (2, 2, -35.0),
])
def test_negative_delay_fails_naming_where_and_entry(row, column, value):
    table = grid_with(row, column, value)
    print(f"row {row} column {column} holds {value!r}")
    with pytest.raises(TableError, match=rf"^QN cell_rise: values row {row} column {column} holds "
                                         rf"{re.escape(repr(value))}, but a delay or transition cannot be negative$"):
        check_table(table, "QN cell_rise")


@pytest.mark.parametrize("value", [0.0, -0.0, math.nextafter(0.0, math.inf), 1e-9])
def test_zero_or_positive_delay_passes(value):
    print(f"row 1 column 2 holds {value!r}")
    check_table(grid_with(1, 2, value), "QN cell_rise")


@pytest.mark.parametrize("value", [-1e-9, -35.0])
def test_negative_constraint_passes(value):
    table = grid_with(1, 2, value, kind=ConstraintTable)
    print(f"constraint row 1 column 2 holds {value!r}")
    check_table(table, "D hold_rising rise_constraint")
    check_table(ConstraintTable(GRID.index_1, GRID.index_2,
                                tuple(tuple(-value for value in row) for row in GRID.values)))


def test_lookup_checks_only_the_shape_of_a_signed_table():
    table = grid_with(0, 0, -1e-9)
    print(f"lookup at the negative grid point: {interpolate(table, 5.0, 1.0)!r}")
    check_shape(table, "signed roots")
    assert interpolate(table, 5.0, 1.0) == -1e-9
    with pytest.raises(TableError, match="cannot be negative"):
        check_table(table)
