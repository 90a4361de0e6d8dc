# Ageing of a cell's tables in the library report

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import pytest

from pinmargin.characterize.grid import Grid, grid_path, write_grid
from pinmargin.liberty.model import CellModel, ConstraintArc, ConstraintTable, InputPin, OutputPin, Table, TimingArc
from pinmargin.report.ageing import DIFFERENCE, RATIO, AgeingError, ageing_pairs, ageing_rows, table_change
from pinmargin.report.library import write_library_report

CELL = "DFFHQNx1_ASAP7_75t_R"
LOADS = (0.72, 5.76, 46.08)
SLEWS = (5.0, 40.0, 320.0)
CLOCK_SLEWS = (10.0, 40.0, 110.0)
DELAY_ARC = "CLK to QN rising_edge"
SETUP_ARC = "D to CLK setup_rising"
HOLD_ARC = "D to CLK hold_rising"

# Tables of the hand calculation, every ratio distinct at the corners
FRESH_DELAY = ((10.0, 20.0, 40.0),
               (15.0, 25.0, 50.0),
               (30.0, 45.0, 80.0))
AGED_DELAY = ((11.0, 21.0, 46.0),
              (16.5, 26.0, 53.0),
              (31.5, 49.5, 84.0))
FRESH_SETUP = ((41.7, 20.0, 5.0),
               (30.0, 12.0, -8.0),
               (10.0, -6.0, -30.0))
AGED_SETUP = ((44.0, 21.5, 4.0),
              (31.0, 14.0, -9.5),
              (8.0, -5.0, -47.6))


def delay_table(values, index_1=SLEWS, index_2=LOADS) -> Table:
    return Table(tuple(index_1), tuple(index_2), tuple(tuple(row) for row in values))


def constraint_table(values, index_1=SLEWS, index_2=CLOCK_SLEWS) -> ConstraintTable:
    return ConstraintTable(tuple(index_1), tuple(index_2), tuple(tuple(row) for row in values))


def model(delay=FRESH_DELAY, setup=FRESH_SETUP, hold=FRESH_SETUP, name=CELL, delay_index=LOADS) -> CellModel:
    table = delay_table(delay, index_2=delay_index)
    arc = TimingArc("CLK", "rising_edge", "non_unate", table, table, table, table)
    constraints = (ConstraintArc("CLK", "setup_rising", constraint_table(setup), constraint_table(setup)),
                   ConstraintArc("CLK", "hold_rising", constraint_table(hold), constraint_table(hold)))
    inputs = (InputPin("CLK", 0.5, 0.5, clock=True), InputPin("D", 0.6, 0.6, constraints=constraints))
    return CellModel(name, 0.29, {"variables": ("IQN", "IQNN")}, inputs, (OutputPin("QN", "IQN", 46.08, (arc,)),))


def row_of(rows, arc: str, table: str):
    return next(row for row in rows if row.arc == arc and row.table == table)


# Hand calculation

def test_delay_ratio_by_hand():
    rows = ageing_rows(model(), model(AGED_DELAY, AGED_SETUP, AGED_SETUP))
    row = row_of(rows, DELAY_ARC, "cell_rise")
    print(f"cell_rise: least {row.least} at {row.least_at}, greatest {row.greatest} at {row.greatest_at}")
    assert row.measure == RATIO
    assert math.isclose(row.least, 26.0 / 25.0)
    assert row.least_at == (40.0, 5.76)
    assert math.isclose(row.greatest, 46.0 / 40.0)
    assert row.greatest_at == (5.0, 46.08)


def test_constraint_difference_by_hand():
    rows = ageing_rows(model(), model(AGED_DELAY, AGED_SETUP, AGED_SETUP))
    row = row_of(rows, SETUP_ARC, "fall_constraint")
    assert row.measure == DIFFERENCE
    assert math.isclose(row.least, -47.6 - -30.0)
    assert row.least_at == (320.0, 110.0)
    assert math.isclose(row.greatest, 44.0 - 41.7)
    assert row.greatest_at == (5.0, 10.0)


def test_every_arc_and_table_has_a_row():
    rows = ageing_rows(model(), model(AGED_DELAY, AGED_SETUP, AGED_SETUP))
    assert [(row.arc, row.table) for row in rows] == (
        [(DELAY_ARC, name) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
        + [(arc, name) for arc in (SETUP_ARC, HOLD_ARC) for name in ("rise_constraint", "fall_constraint")])


def test_constraint_crossing_zero_gives_differences():
    # Hold rise of the design review: +0.66 ps fresh and -2.71 ps aged at D 40 ps, CLK 110 ps
    fresh = ((3.0, 2.0, 1.5), (2.5, 1.2, 0.66), (2.0, 1.0, 0.5))
    aged = ((2.5, 1.0, 0.5), (1.5, 0.2, -2.71), (1.0, 0.0, -0.5))
    rows = ageing_rows(model(hold=fresh), model(hold=aged))
    row = row_of(rows, HOLD_ARC, "rise_constraint")
    assert row.measure == DIFFERENCE
    assert math.isclose(row.least, -2.71 - 0.66)
    assert row.least_at == (40.0, 110.0)
    assert math.isclose(row.greatest, 2.5 - 3.0)
    assert row.greatest_at == (5.0, 10.0)


# Least and greatest in both orders

@pytest.mark.parametrize("measure", [RATIO, DIFFERENCE])
@pytest.mark.parametrize("least_first", [True, False])
def test_least_and_greatest_in_both_orders(measure, least_first):
    fresh = [[10.0, 10.0], [10.0, 10.0]]
    aged = [[9.0, 10.5], [11.0, 13.0]] if least_first else [[13.0, 11.0], [10.5, 9.0]]
    where = (5.0, 0.72) if least_first else (40.0, 5.76)
    other = (40.0, 5.76) if least_first else (5.0, 0.72)
    least, greatest = table_change(delay_table(fresh, SLEWS[:2], LOADS[:2]), delay_table(aged, SLEWS[:2], LOADS[:2]),
                                   measure, "test table")
    if measure == RATIO:
        assert math.isclose(least[0], 9.0 / 10.0) and math.isclose(greatest[0], 13.0 / 10.0)
    else:
        assert math.isclose(least[0], 9.0 - 10.0) and math.isclose(greatest[0], 13.0 - 10.0)
    assert least[1] == where
    assert greatest[1] == other


# Garbled tables

@pytest.mark.parametrize("value", [0.0, -3.0])
def test_fresh_delay_not_positive_fails(value):
    fresh = ((10.0, 20.0, 40.0), (15.0, value, 50.0), (30.0, 45.0, 80.0))
    with pytest.raises(AgeingError, match=r"must be positive, but at \(40, 5.76\) fresh is"):
        ageing_rows(model(fresh), model(AGED_DELAY))


def test_aged_delay_not_positive_fails():
    aged = ((11.0, 21.0, 46.0), (16.5, 26.0, 53.0), (31.5, 49.5, -1.0))
    with pytest.raises(AgeingError, match="must be positive"):
        ageing_rows(model(), model(aged))


def test_value_not_a_number_fails():
    aged = ((44.0, 21.5, 4.0), (31.0, math.nan, -9.5), (8.0, -5.0, -47.6))
    with pytest.raises(AgeingError, match="aged table holds nan"):
        ageing_rows(model(), model(setup=aged))


def test_short_row_fails():
    aged = Table(SLEWS, LOADS, ((11.0, 21.0, 46.0), (16.5, 26.0), (31.5, 49.5, 84.0)))
    with pytest.raises(AgeingError, match="not 3 rows of 3"):
        table_change(delay_table(FRESH_DELAY), aged, RATIO, "test table")


def test_empty_table_fails():
    with pytest.raises(AgeingError, match="no points"):
        table_change(Table((), (), ()), Table((), (), ()), DIFFERENCE, "test table")


def test_different_indexes_fail():
    corners = "tt_0p70v_125c and tt_0p70v_125c_10y_held1"
    with pytest.raises(AgeingError, match=rf"{CELL} \({corners}\) {DELAY_ARC} cell_rise: the fresh and aged tables "
                                          r"have different indexes"):
        ageing_rows(model(), model(AGED_DELAY, delay_index=(0.72, 5.76, 23.04)), corners)


def test_different_arcs_fail():
    aged = model()
    aged = replace(aged, inputs=(aged.inputs[0], replace(aged.inputs[1], constraints=aged.inputs[1].constraints[:1])))
    with pytest.raises(AgeingError, match="the fresh arcs .* differ from the aged arcs"):
        ageing_rows(model(), aged)


def test_different_cells_fail():
    with pytest.raises(AgeingError, match="fresh model is of"):
        ageing_rows(model(), model(name="DFFHQNx2_ASAP7_75t_R"))


# Pairs of corners

CORNERS = {
    "tt_0p70v_25c": {"name": "tt_0p70v_25c", "process": "tt", "vdd": 0.7, "temp": 25, "netlist": "fresh"},
    "tt_0p70v_125c": {"name": "tt_0p70v_125c", "process": "tt", "vdd": 0.7, "temp": 125, "netlist": "fresh"},
    "tt_0p70v_125c_10y_held0": {"name": "tt_0p70v_125c_10y_held0", "process": "tt", "vdd": 0.7, "temp": 125,
                                "netlist": "aged", "held": 0},
    "tt_0p70v_125c_10y_held1": {"name": "tt_0p70v_125c_10y_held1", "process": "tt", "vdd": 0.7, "temp": 125,
                                "netlist": "aged", "held": 1},
}


@dataclass
class Result:
    corner: dict
    cell: str
    model: CellModel
    clock_to_q: object = None
    library: Path = Path("build/lib/test.lib")
    constraints: dict = field(default_factory=dict)


def results(*names, cell=CELL):
    aged = model(AGED_DELAY, AGED_SETUP, AGED_SETUP, name=cell)
    found = [Result(CORNERS[name], cell, aged if CORNERS[name]["netlist"] == "aged" else model(name=cell))
             for name in names]
    for result in found:
        result.clock_to_q = result.model.outputs[0].arcs[0]
    return found


def test_aged_corners_pair_with_the_fresh_corner_at_their_temperature():
    found = results("tt_0p70v_25c", "tt_0p70v_125c", "tt_0p70v_125c_10y_held0", "tt_0p70v_125c_10y_held1")
    pairs = ageing_pairs(found)
    assert [(fresh.corner["name"], aged.corner["name"]) for fresh, aged in pairs] == [
        ("tt_0p70v_125c", "tt_0p70v_125c_10y_held0"), ("tt_0p70v_125c", "tt_0p70v_125c_10y_held1")]


def test_missing_fresh_corner_fails():
    with pytest.raises(AgeingError, match=f"{CELL} at the aged corner tt_0p70v_125c_10y_held1 has no fresh corner"):
        ageing_pairs(results("tt_0p70v_25c", "tt_0p70v_125c_10y_held1"))


def test_fresh_corner_of_another_cell_fails():
    found = results("tt_0p70v_125c", cell="DFFHQNx2_ASAP7_75t_R") + results("tt_0p70v_125c_10y_held1")
    with pytest.raises(AgeingError, match="has no fresh corner"):
        ageing_pairs(found)


def test_two_fresh_partners_fail():
    found = results("tt_0p70v_125c", "tt_0p70v_125c_10y_held1")
    found.append(replace(found[0], corner=dict(CORNERS["tt_0p70v_125c"], name="tt_0p70v_125c_copy")))
    with pytest.raises(AgeingError, match="more than one fresh partner"):
        ageing_pairs(found)


def test_aged_corner_without_held_state_fails():
    found = results("tt_0p70v_125c", "tt_0p70v_125c_10y_held1")
    found[1] = replace(found[1], corner={key: value for key, value in found[1].corner.items() if key != "held"})
    with pytest.raises(AgeingError, match="has no held state"):
        ageing_pairs(found)


# The table of the library report

IDENTITY = {"command": "pinmargin library", "commit": "0000000", "date": "2000-01-01", "machine": "test"}


@pytest.fixture
def grids(tmp_path):
    folder = tmp_path / "grids"
    command = "tests/test_report_ageing.py grids"
    write_grid(grid_path(CELL, folder=folder), Grid(SLEWS, LOADS, ()), CELL, command)
    for group in ("setup_rising", "hold_rising"):
        write_grid(grid_path(CELL, group, folder), Grid(SLEWS, CLOCK_SLEWS, ()), CELL, command, axes="constraint")
    return folder


def write(path: Path, found, grids: Path) -> None:
    write_library_report(path, IDENTITY, [CELL], found, {}, [], 0, 1, 2, None, None, grids)


def test_report_gives_every_held_state_and_table(tmp_path, grids):
    report = tmp_path / "library.md"
    write(report, results("tt_0p70v_25c", "tt_0p70v_125c", "tt_0p70v_125c_10y_held0", "tt_0p70v_125c_10y_held1"),
          grids)
    text = report.read_text()
    print(text[text.index("## Ageing"):text.index("## Grids")])
    assert "tt_0p70v_125c_10y_held0 and tt_0p70v_125c_10y_held1 against tt_0p70v_125c" in text
    rows = [line for line in text.splitlines() if line.startswith(f"| {CELL} | ")]
    assert len(rows) == 2 * (4 + 4)
    assert (f"| {CELL} | 1 | {DELAY_ARC} | cell_rise | aged / fresh | {26.0 / 25.0:.4f} | (40 ps, 5.76 fF) | "
            f"{46.0 / 40.0:.4f} | (5 ps, 46.08 fF) |") in rows
    assert (f"| {CELL} | 0 | {SETUP_ARC} | fall_constraint | aged - fresh (ps) | {-47.6 - -30.0:+.2f} | "
            f"(320 ps, 110 ps) | {44.0 - 41.7:+.2f} | (5 ps, 10 ps) |") in rows


def test_report_without_aged_corners_says_so(tmp_path, grids):
    report = tmp_path / "library.md"
    write(report, results("tt_0p70v_25c"), grids)
    assert "No aged corner was characterised by this run" in report.read_text()


def test_report_without_fresh_partner_fails(tmp_path, grids):
    report = tmp_path / "library.md"
    with pytest.raises(AgeingError, match="has no fresh corner"):
        write(report, results("tt_0p70v_25c", "tt_0p70v_125c_10y_held0"), grids)
    assert not report.exists()


def test_report_gives_the_verdict_and_the_sign_off_time(tmp_path, grids):
    report = tmp_path / "library.md"
    write_library_report(report, IDENTITY, [CELL], results("tt_0p70v_25c"), {}, [], 0, 1, 2,
                         "SIGNOFF PASS pinmargin_library: 7 passed", "signoff/pinmargin_library.toml", grids,
                         signoff_s=377.6)
    text = report.read_text()
    assert "    SIGNOFF PASS pinmargin_library: 7 passed" in text
    assert "The sign-off took 378 s of wall time." in text
