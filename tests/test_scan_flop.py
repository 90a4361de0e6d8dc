# Scan flop: side states, when, the slowest side state and the greatest table

import re
from dataclasses import replace
from pathlib import Path

import pytest

from pinmargin.ageing import write_netlist
from pinmargin.cells import CellError, Constrained, load, parse
from pinmargin.cells.logic import LogicError, evaluate, names
from pinmargin.characterize import constraint, delay, leakage
from pinmargin.characterize.constraint_search import ConstraintError, Settings
from pinmargin.characterize.delay import ClockToQ, slowest
from pinmargin.characterize.grid import grow_grid
from pinmargin.characterize.sample import (CharacterizationError, cell_model, constraint_grid_path, greatest,
                                           greatest_values, pin_tables)
from pinmargin.characterize.testbench import open_testbench
from pinmargin.liberty.model import ConstraintArc, ConstraintTable, InputPin, Table
from pinmargin.liberty.writer import WriterError, write_library
from pinmargin.netlist import CellNetlist

SCAN = "SDFHx1_ASAP7_75t_R"
FLOP = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7
TEMP = 25.0
DESCRIPTION = Path(__file__).resolve().parents[1] / "pinmargin" / "cells" / f"{SCAN}.toml"


class NoRunner:
    """A runner that fails the test if anything is simulated."""

    jobs = 1

    def run(self, decks, label=""):
        raise AssertionError(f"simulated {len(decks)} decks ({label})")


@pytest.fixture(scope="module")
def models(kit) -> str:
    return str(kit.models("tt"))


@pytest.fixture(scope="module")
def scan_netlist(kit, tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("scan") / f"{SCAN}.sp"
    write_netlist(path, CellNetlist.from_file(kit.netlist("R"), SCAN), {}, [f"fresh {SCAN} for the scan tests"])
    return path


# Liberty expressions

@pytest.mark.parametrize("expression, levels, value", [
    ("((SE * SI) + (!SE * D))", {"SE": 0, "SI": 1, "D": 0}, 0),
    ("((SE * SI) + (!SE * D))", {"SE": 1, "SI": 1, "D": 0}, 1),
    ("D & !SI", {"D": 1, "SI": 0}, 1),
    ("D & !SI", {"D": 1, "SI": 1}, 0),
    ("SE' D", {"SE": 0, "D": 1}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A | B", {"A": 0, "B": 1}, 1),
    ("!(A + B)", {"A": 0, "B": 0}, 1),
    ("1 * A", {"A": 0}, 0),
])
def test_expression_values(expression, levels, value):
    assert evaluate(expression, levels) == value


@pytest.mark.parametrize("expression, message", [
    ("", "empty"),
    ("(A * B", "unbalanced"),
    ("A * ", "ends early"),
    ("A $ B", "not a Liberty operator"),
    ("A * C", "names C"),
    ("A)", "unexpected"),
])
def test_garbled_expressions_fail(expression, message):
    with pytest.raises(LogicError, match=re.escape(message)):
        evaluate(expression, {"A": 1, "B": 0})


def test_expression_names():
    assert names("((SE * SI) + (!SE * D))") == {"SE", "SI", "D"}


# Description

def test_scan_flop_constraints_and_side_states():
    description = load(SCAN)

    assert description.constrained == ("D", "SI", "SE")
    assert [(entry.pin, entry.when) for entry in description.constraints] == [
        ("D", "!SE"), ("SI", "SE"), ("SE", "D * !SI"), ("SE", "!D * SI")]
    assert all(entry.sdf_cond for entry in description.constraints)
    assert [entry.sides for entry in description.constraints] == [
        ((("SE", 0), ("SI", 0)), (("SE", 0), ("SI", 1))), ((("SE", 1), ("D", 0)), (("SE", 1), ("D", 1))),
        ((("D", 1), ("SI", 0)),), ((("D", 0), ("SI", 1)),)]
    assert [state.label for state in description.clock_to_output] == [
        "D moving, SE = 0, SI = 0", "D moving, SE = 0, SI = 1", "SI moving, SE = 1, D = 0", "SI moving, SE = 1, D = 1"]


@pytest.mark.parametrize("pin, side, captures", [
    ("D", {"SE": 0, "SI": 1}, (0, 1)),
    ("SI", {"SE": 1, "D": 1}, (0, 1)),
    ("SE", {"D": 1, "SI": 0}, (1, 0)),
    ("SE", {"D": 0, "SI": 1}, (0, 1)),
])
def test_captured_values_follow_the_next_state(pin, side, captures):
    assert load(SCAN).captures(pin, side) == captures


@pytest.mark.parametrize("side", [{"D": 1, "SI": 1}, {"D": 0, "SI": 0}])
def test_select_pin_without_a_difference_to_select_is_refused(side):
    with pytest.raises(CellError, match="SE cannot change the stored value .* no criterion can see the CLK edge"):
        load(SCAN).captures("SE", side)


@pytest.mark.parametrize("old, new, message", [
    ('when = "D * !SI"\nsdf_cond = "D == 1\'b1 && SI == 1\'b0"', 'when = "D"\nsdf_cond = "D == 1\'b1"',
     "SE cannot change the stored value with D = 1, SI = 1"),
    ('when = "D * !SI"', 'when = "D * !D"', "no level of D, SI meets the when"),
    ('when = "!SE"', 'when = "!SE * CLK"', "when names CLK, which is not another data or side input"),
    ('when = "!SE"', 'when = "!SE *"', "ends early"),
    ('sdf_cond = "SE == 1\'b0"\n', '', "needs a when and an sdf_cond"),
    ('when = "!SE"\n', '', "needs a when and an sdf_cond"),
    ('when = "!SE"\n', 'when = "!SE"\nside = { SE = 0 }\n', "constrained pin D has unknown keys side"),
    ('[[clock_to_output]]\npin = "D"\nside = { SE = 0, SI = 1 }',
     '[[clock_to_output]]\npin = "D"\nside = { SE = 0, SI = 0 }', "is listed twice"),
    ('[[clock_to_output]]\npin = "SI"\nside = { SE = 1, D = 0 }',
     '[[clock_to_output]]\npin = "SI"\nside = { SE = 0, D = 0 }', "SI cannot change the stored value"),
    ('[[clock_to_output]]\npin = "D"\nside = { SE = 0, SI = 0 }', '[[clock_to_output]]\npin = "D"\nside = { SE = 0 }',
     "clock_to_output pin D: side leaves SI unset"),
    ('[[clock_to_output]]\npin = "D"\nside = { SE = 0, SI = 0 }',
     '[[clock_to_output]]\npin = "D"\nside = { SE = 0, SI = 2 }', "side sets SI to 2, not 0 or 1"),
])
def test_bad_side_state_names_file(old, new, message):
    text = DESCRIPTION.read_text()
    assert old in text
    with pytest.raises(CellError, match=message):
        parse(text.replace(old, new, 1), "edited.toml")


def test_observability_is_checked_before_anything_is_simulated(scan_netlist, models):
    """A search asked for SE where D equals SI stops with the reason, and no deck is run."""
    entry = Constrained("SE", ((("D", 1), ("SI", 1)),), "D * SI", "D == 1'b1 && SI == 1'b1")

    with pytest.raises(ConstraintError, match="SE when D \\* SI: .*SE cannot change the stored value with D = 1, "
                                              "SI = 1, so no criterion can see the CLK edge"):
        constraint.search_tables(NoRunner(), scan_netlist, models, VDD, TEMP, (5.0, 40.0), (5.0, 40.0),
                                 Settings(), cell=SCAN, entry=entry)
    with pytest.raises(ConstraintError, match="SE cannot change the stored value"):
        constraint.search_points(NoRunner(), scan_netlist, models, VDD, TEMP, "setup", "rise", [(10.0, 10.0)],
                                 cell=SCAN, entry=entry)


# Decks

def test_select_pin_deck_starts_at_the_value_the_old_level_selects(scan_netlist, models):
    """SE rising with D = 1 and SI = 0 captures 0, so the flop starts at 1 and QN rises."""
    base = open_testbench(scan_netlist, models, VDD, TEMP, SCAN)
    entry = load(SCAN).constraints[2]
    bench = constraint.entry_bench(base, entry)

    deck = constraint.constraint_deck(bench, "setup", "rise", (20.0, 20.0), 30.0, 60.0, Settings())

    assert constraint.output_edge(bench, "setup", "rise") == "rise"
    assert f".ic v(x1.{bench.slave_node})=0.7" in deck.text
    assert re.search(r"^vd se 0 pwl\(0p 0 ", deck.text, re.MULTILINE)
    assert "vside_d d 0 0.7" in deck.text and "vside_si si 0 0" in deck.text
    assert "(SE moving, D = 1, SI = 0)" in deck.text.splitlines()[0]


def test_scan_path_delay_deck_moves_si_with_se_high(scan_netlist, models):
    base = open_testbench(scan_netlist, models, VDD, TEMP, SCAN)
    bench = base.for_state("SI", {"SE": 1, "D": 1})

    deck = delay.clock_to_q_deck(bench, 20.0, 2.88, "fall")

    assert re.search(r"^vd si 0 pwl\(0p 0 170p 0 180p 0.7\)$", deck.text, re.MULTILINE)
    assert "vside_se se 0 0.7" in deck.text and "vside_d d 0 0.7" in deck.text


def test_flop_decks_have_no_side_sources(kit, tmp_path, models):
    path = tmp_path / f"{FLOP}.sp"
    write_netlist(path, CellNetlist.from_file(kit.netlist("R"), FLOP), {}, ["fresh flop"])
    bench = open_testbench(path, models, VDD, TEMP, FLOP)

    deck = constraint.constraint_deck(bench, "hold", "fall", (20.0, 20.0), 0.0, 60.0, Settings())

    assert "vside" not in deck.text and bench.side == ()


def test_scan_leakage_covers_every_input_and_stored_state(scan_netlist, models):
    bench = open_testbench(scan_netlist, models, VDD, TEMP, SCAN)

    states = leakage.states(bench)
    conditions = [leakage.when(bench, levels, stored) for levels, stored in states]

    assert len(states) == 32 and len(set(conditions)) == 32
    assert conditions[0] == "!CLK & !SE & !D & !SI & QN"
    assert conditions[-1] == "CLK & SE & D & SI & !QN"
    deck = leakage.leakage_deck(bench, {"CLK": 1, "SE": 0, "D": 1, "SI": 0}, 1)
    assert {"vd d 0 0.7", "vclk clk 0 0.7", "vse se 0 0", "vsi si 0 0"} <= set(deck.text.splitlines())


# The slowest side state

def test_slowest_takes_the_greater_in_either_order():
    first = {"cell_rise": [10.0, 30.0], "fall_transition": [5.0, 5.0]}
    second = {"cell_rise": [20.0, 25.0], "fall_transition": [6.0, 4.0]}

    values, chosen = slowest({"a": first, "b": second})
    assert values == {"cell_rise": [20.0, 30.0], "fall_transition": [6.0, 5.0]}
    assert chosen == {"cell_rise": ["b", "a"], "fall_transition": ["b", "a"]}

    values, chosen = slowest({"b": second, "a": first})
    assert values == {"cell_rise": [20.0, 30.0], "fall_transition": [6.0, 5.0]}
    assert chosen == {"cell_rise": ["b", "a"], "fall_transition": ["b", "a"]}


def test_slowest_tie_goes_to_the_first_state():
    _, chosen = slowest({"a": {"cell_fall": [7.0]}, "b": {"cell_fall": [7.0]}})
    assert chosen == {"cell_fall": ["a"]}


@pytest.mark.parametrize("states, message", [
    ({}, "no side state"),
    ({"a": {"cell_rise": [1.0, 2.0]}, "b": {"cell_rise": [1.0]}}, "side state b gives no cell_rise value"),
    ({"a": {"cell_rise": [1.0]}, "b": {"cell_fall": [1.0]}}, "side state b gives no cell_rise value"),
])
def test_slowest_of_missing_values_fails(states, message):
    with pytest.raises(CharacterizationError, match=message):
        slowest(states)


def test_slowest_counts_name_the_states():
    table = Table((1.0, 2.0), (1.0, 2.0), ((1.0, 2.0), (3.0, 4.0)))
    found = ClockToQ(table, table, table, table, slowest={"cell_rise": ("b", "a", "b", "b")})
    assert found.slowest_counts("cell_rise") == [("b", 3), ("a", 1)]


# The table without when

def crossing(first_low: float, first_high: float, second_low: float, second_high: float) -> tuple:
    index = (5.0, 40.0)
    one = ConstraintTable(index, index, ((first_low, first_low), (first_high, first_high)))
    two = ConstraintTable(index, index, ((second_low, second_low), (second_high, second_high)))
    return one, two


def test_greatest_in_either_order():
    one, two = crossing(10.0, -5.0, 0.0, 3.0)
    expected = ((10.0, 10.0), (3.0, 3.0))
    assert greatest([one, two]).values == expected
    assert greatest([two, one]).values == expected


def test_greatest_of_tables_on_different_grids_fails():
    one, _ = crossing(1.0, 2.0, 0.0, 0.0)
    other = ConstraintTable((5.0, 80.0), (5.0, 40.0), ((0.0, 0.0), (0.0, 0.0)))
    with pytest.raises(CharacterizationError, match="different grids"):
        greatest([one, other])
    with pytest.raises(CharacterizationError, match="no table"):
        greatest([])


@pytest.mark.parametrize("values, groups, message", [
    ({"a": [1.0]}, {"greatest": ["a", "b"]}, "no table b"),
    ({"a": [1.0]}, {"a": ["a"]}, "table a is there already"),
    ({"a": [1.0]}, {"greatest": []}, "no table given"),
])
def test_greatest_values_of_a_missing_table_fail(values, groups, message):
    with pytest.raises(CharacterizationError, match=message):
        greatest_values(values, groups)


def plane(slope_1: float, slope_2: float, offset: float):
    return lambda points: [offset + slope_1 * x + slope_2 * y for x, y in points]


def test_crossing_surfaces_grow_the_grid_of_their_greatest():
    """Two planes are exact under bilinear interpolation, but their greatest has a ridge where they cross."""
    first, second = plane(0.5, 0.0, 0.0), plane(-0.5, 0.0, 100.0)

    def both(points):
        return {"first": first(points), "second": second(points)}

    def with_ridge(points):
        return greatest_values(both(points), {"greatest": ["first", "second"]})

    plain = grow_grid((0.0, 400.0), (0.0, 400.0), both)
    grown = grow_grid((0.0, 400.0), (0.0, 400.0), with_ridge)

    print(f"planes alone: {plain.index_1} by {plain.index_2}; with their greatest: {grown.index_1} by "
          f"{grown.index_2}")
    assert plain.additions == ()
    assert grown.additions and all(addition.worst.table == "greatest" for addition in grown.additions)
    assert 200.0 in grown.index_1 and grown.index_2 == (0.0, 400.0)


def fake_arc(value: float, index=(5.0, 40.0)):
    table = ConstraintTable(index, index, ((value, value + 1), (value + 2, value + 3)))
    return constraint.ArcTables("setup", "rise", table, table, (), ())


def scan_constraints(values: dict) -> dict:
    """Searched tables of every entry, one base value an entry and kind, rise 0 and fall 10 above."""
    found = {}
    for entry in load(SCAN).constraints:
        for kind in ("setup", "hold"):
            for offset, edge in ((0.0, "rise"), (10.0, "fall")):
                found[entry.pin, entry.when, kind, edge] = fake_arc(values[entry.pin, entry.when, kind] + offset)
    return found


VALUES = {("D", "!SE", "setup"): 20.0, ("D", "!SE", "hold"): -5.0, ("SI", "SE", "setup"): 15.0,
          ("SI", "SE", "hold"): -3.0, ("SE", "D * !SI", "setup"): 30.0, ("SE", "D * !SI", "hold"): -20.0,
          ("SE", "!D * SI", "setup"): 12.0, ("SE", "!D * SI", "hold"): 4.0}


def test_pin_table_without_when_is_the_greatest_of_its_side_states():
    description = load(SCAN)
    tables = pin_tables(description, scan_constraints(VALUES), "SE", "setup")
    assert tables["rise"].values == ((30.0, 31.0), (32.0, 33.0))

    swapped = dict(VALUES)
    swapped["SE", "D * !SI", "setup"], swapped["SE", "!D * SI", "setup"] = 12.0, 30.0
    assert pin_tables(description, scan_constraints(swapped), "SE", "setup")["rise"].values == tables["rise"].values


def test_scan_cell_model_writes_when_sdf_cond_and_the_table_without_when(kit, tmp_path):
    from pinmargin.characterize.grid import Grid
    from pinmargin.liberty.header import read_library_header
    from pinmargin.liberty.reader import read_constraint_tables

    description = load(SCAN)
    table = Table((5.0, 40.0), (1.0, 4.0), ((10.0, 20.0), (30.0, 40.0)))
    pins = {pin: InputPin(pin, 0.5, 0.5, clock=pin == "CLK") for pin in description.inputs}
    model = cell_model(kit, description, Grid((5.0, 40.0), (1.0, 4.0)), ClockToQ(table, table, table, table), pins,
                       [("CLK & SE & D & SI & QN", 1.0)], scan_constraints(VALUES))
    select = next(pin for pin in model.inputs if pin.name == "SE")
    assert [(arc.timing_type, arc.when) for arc in select.constraints] == [
        ("setup_rising", "D * !SI"), ("setup_rising", "!D * SI"), ("setup_rising", None),
        ("hold_rising", "D * !SI"), ("hold_rising", "!D * SI"), ("hold_rising", None)]
    hold_plain = select.constraints[-1]
    assert hold_plain.rise_constraint.values == ((4.0, 5.0), (6.0, 7.0))
    assert hold_plain.fall_constraint.values == ((14.0, 15.0), (16.0, 17.0))

    # Read the written groups back by their when
    path = tmp_path / "scan.lib"
    header = read_library_header(kit, {"R"}, "tt")
    write_library(path, kit.name, header, {"name": "tt_0p70v_25c", "process": "tt", "vdd": 0.7, "temp": 25.0},
                  [model], ["scan test"])
    text = path.read_text()
    assert 'when : "D * !SI";' in text and "sdf_cond : \"D == 1'b1 && SI == 1'b0\";" in text
    data = read_constraint_tables(path, SCAN, "D", "CLK", "setup_rising", "!SE")
    plain = read_constraint_tables(path, SCAN, "D", "CLK", "setup_rising")
    assert data["rise_constraint"].values == plain["rise_constraint"].values == ((20.0, 21.0), (22.0, 23.0))


def test_sdf_cond_without_when_is_refused(kit, tmp_path):
    from pinmargin.liberty.header import read_library_header

    table = ConstraintTable((5.0, 40.0), (5.0, 40.0), ((1.0, 2.0), (3.0, 4.0)))
    arc = ConstraintArc("CLK", "setup_rising", table, table, None, "SE == 1'b0")
    flop = load(FLOP)
    delay_table = Table((5.0, 40.0), (1.0, 4.0), ((10.0, 20.0), (30.0, 40.0)))
    from pinmargin.characterize.grid import Grid

    pins = {"CLK": InputPin("CLK", 0.5, 0.5, clock=True), "D": InputPin("D", 0.5, 0.5)}
    model = cell_model(kit, flop, Grid((5.0, 40.0), (1.0, 4.0)),
                       ClockToQ(delay_table, delay_table, delay_table, delay_table), pins, [("CLK", 1.0)])
    model = replace(model, inputs=(model.inputs[0], replace(model.inputs[1], constraints=(arc,))))
    with pytest.raises(WriterError, match="sdf_cond .* needs a when"):
        write_library(tmp_path / "x.lib", kit.name, read_library_header(kit, {"R"}, "tt"),
                      {"name": "tt_0p70v_25c", "process": "tt", "vdd": 0.7, "temp": 25.0}, [model], ["test"])


def test_grid_files_of_a_cell_with_several_pins_carry_the_pin():
    assert constraint_grid_path(load(SCAN), "SE", "hold_rising").name == f"{SCAN}.SE.hold_rising.toml"
    assert constraint_grid_path(load(FLOP), "D", "hold_rising").name == f"{FLOP}.hold_rising.toml"


# Unseen points of the tables with and without when

def written_scan_library(kit, tmp_path) -> Path:
    from pinmargin.characterize.grid import Grid
    from pinmargin.liberty.header import read_library_header

    description = load(SCAN)
    table = Table((5.0, 40.0), (1.0, 4.0), ((10.0, 20.0), (30.0, 40.0)))
    pins = {pin: InputPin(pin, 0.5, 0.5, clock=pin == "CLK") for pin in description.inputs}
    model = cell_model(kit, description, Grid((5.0, 40.0), (1.0, 4.0)), ClockToQ(table, table, table, table), pins,
                       [("CLK & SE & D & SI & QN", 1.0)], scan_constraints(VALUES))
    path = tmp_path / "scan.lib"
    write_library(path, kit.name, read_library_header(kit, {"R"}, "tt"),
                  {"name": "tt_0p70v_25c", "process": "tt", "vdd": 0.7, "temp": 25.0}, [model], ["scan test"])
    return path


@pytest.mark.parametrize("first, second", [(30.0, 12.0), (12.0, 30.0)])
def test_table_without_when_is_judged_against_the_greater_bisection(kit, tmp_path, monkeypatch, first, second):
    """Bisections of SE setup rise at 1 ps over and under the tables: the conditional tables are judged on their
    own, the table without when on the greater of the two at each point."""
    from pinmargin.characterize import sample
    from pinmargin.characterize.constraint_search import PointResult
    from pinmargin.characterize.unseen import table_at

    library = written_scan_library(kit, tmp_path)
    bisected = {"D * !SI": first, "!D * SI": second}
    seen = []

    def fake_search(runner, netlist, models, vdd, temp, jobs, settings, *, cell, log=print):
        found = []
        for job in jobs:
            seen.append((job.entry.pin, job.entry.when, job.kind, job.edge, job.points))
            base = bisected.get(job.entry.when, 0.0) if job.kind == "setup" and job.edge == "rise" else None
            values = [table_at(job.seed, point) if base is None else base + 1.0 for point in job.points]
            found.append([PointResult(point, value, value, value, False, (value - 0.1, value), (value - 0.1, value),
                                      1, 1, False, False, 0, 4) for point, value in zip(job.points, values)])
        return found

    monkeypatch.setattr(constraint, "search_point_sets", fake_search)
    judged = sample.judge_unseen(None, library, load(SCAN), Path("x.sp"), "m", VDD, TEMP, Settings(), 3, 7)

    # The two side states of SE share their points, and every pin and kind is judged
    se_rise = [item for item in seen if item[0] == "SE" and item[2] == "setup" and item[3] == "rise"]
    assert len(se_rise) == 2 and se_rise[0][4] == se_rise[1][4]
    assert len(judged) == 8 + 8 + 12
    by_name = {table.name: table for table in judged}

    # Compare the conditional tables with their own bisections and the plain table with the greater
    plain = by_name["SE setup_rising rise_constraint"]
    for when, value in bisected.items():
        table = by_name[f"SE setup_rising rise_constraint when {when}"]
        assert [row[2] for row in table.rows] == [value + 1.0] * 3
    assert [row[2] for row in plain.rows] == [max(first, second) + 1.0] * 3
    assert plain.runs == 0
    assert plain.worst_ratio == pytest.approx(max(abs(row[1] - row[2]) / max(0.05 * abs(row[2]), 2.0)
                                                  for row in plain.rows))
    assert by_name["D setup_rising fall_constraint"].worst_ratio == pytest.approx(0.0)


def point_result(point, pushout: float, runs: int):
    from pinmargin.characterize.constraint_search import PointResult

    return PointResult(point, pushout - 1.0, pushout, pushout, False, (pushout - 1.1, pushout - 1.0),
                       (pushout - 0.1, pushout), 1, 1, False, False, 0, runs)


def test_slowest_point_takes_the_greater_pushout_in_either_order():
    low, high = point_result((5.0, 180.0), -27.7, 12), point_result((5.0, 180.0), -25.6, 14)
    for order in ([low, high], [high, low]):
        chosen = constraint.slowest_point(order)
        assert chosen.pushout == -25.6 and chosen.pass_fail == -26.6 and chosen.runs == 26


def test_slowest_point_of_different_points_fails():
    with pytest.raises(ConstraintError, match="no single point"):
        constraint.slowest_point([point_result((5.0, 5.0), 1.0, 1), point_result((5.0, 40.0), 1.0, 1)])
    with pytest.raises(ConstraintError, match="no single point"):
        constraint.slowest_point([])


def test_slowest_state_gives_the_position_of_the_greater_pushout_in_either_order():
    low, high = point_result((5.0, 180.0), -27.7, 12), point_result((5.0, 180.0), -25.6, 14)
    assert constraint.slowest_state([low, high]) == 1
    assert constraint.slowest_state([high, low]) == 0
    assert constraint.slowest_state([low, low]) == 0
    with pytest.raises(ConstraintError, match="no single point"):
        constraint.slowest_state([])
