# The library run's search: warm start from a written Liberty, gap from the subset, side-state counts

import math
import os
from dataclasses import replace
from pathlib import Path

import pytest

from pinmargin import config as config_module
from pinmargin.cells import load as load_description
from pinmargin.characterize.constraint import ArcTables, ConstraintError, subset_gaps
from pinmargin.characterize.constraint_search import PointResult
from pinmargin.characterize.sample import (committed_tables, constraint_settings, corner_mismatch, library_path,
                                           search_start, warm_candidates)
from pinmargin.liberty.model import ConstraintTable
from pinmargin.liberty.reader import ReaderError, read_library_conditions
from pinmargin.netlist import included_netlist
from pinmargin.report.library import gap_text, side_state_counts

from test_constraint_search import straddles
from test_constraint_warm_start import KEY, committed_path, description, search_table, true_flop  # noqa: F401

ROOT = Path(__file__).parents[1]
CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = {"name": "tt_0p70v_25c", "process": "tt", "vdd": 0.7, "temp": 25}
SCAN = "SDFHx1_ASAP7_75t_R"


def test_library_sample_searches_pass_fail_at_the_subset_from_the_committed_library():
    config = config_module.load()
    settings = constraint_settings(config, "library")
    assert settings.pass_fail_points == "subset"
    assert config_module.sample_table(config, "library")["committed_lib_dir"] == "lib/library"


# Warm start: a table all 20 ps off

def shifted(table: ConstraintTable, shift_ps: float) -> ConstraintTable:
    return ConstraintTable(table.index_1, table.index_2,
                           tuple(tuple(value + shift_ps for value in row) for row in table.values))


@pytest.mark.parametrize("shift_ps", [20.0, -20.0])
def test_start_from_a_table_all_20_ps_off_finds_the_true_values(committed_path, description, shift_ps):
    tables, start = committed_tables(committed_path, description, CORNER)
    assert start.origin == "warm"
    truth = tables[KEY]
    flop = true_flop(truth)

    rows, reason, runs = search_table(truth, shifted(truth, shift_ps), flop)
    _, _, true_runs = search_table(truth, truth, flop)
    print(f"start {shift_ps:+g} ps off: {runs} runs against {true_runs} from the true table"
          + (f"; guesses dropped: {reason}" if reason else ""))

    # Expect every point bracketed about its true value, at a cost
    for row in rows:
        for result in row:
            assert straddles(result.pushout_bracket, flop(result.point).root), result.point
            assert abs(result.pushout - flop(result.point).root) <= 0.1
    assert runs > true_runs


# Warm start: the file of another corner or cell is refused

def test_file_of_another_corner_is_refused(committed_path, description, tmp_path):
    other = library_path(tmp_path, "tt_0p70v_125c")
    other.write_text(committed_path.read_text())
    tables, start = committed_tables(other, description, {"name": "tt_0p70v_125c", "vdd": 0.7, "temp": 125})
    print(start)
    assert tables == {} and start.origin == "cold"
    assert "it is the library pinmargin_asap7_tt_0p70v_25c, not pinmargin_asap7_tt_0p70v_125c" in start.reason


@pytest.mark.parametrize("attribute, text, says", [
    ("nom_temperature : 25;", "nom_temperature : 125;", "nom_temperature is 125 C, not the corner's 25 C"),
    ("nom_voltage : 0.7;", "nom_voltage : 0.63;", "nom_voltage is 0.63 V, not the corner's 0.7 V"),
])
def test_file_of_another_condition_is_refused(committed_path, description, tmp_path, attribute, text, says):
    path = library_path(tmp_path, CORNER["name"])
    source = committed_path.read_text()
    assert source.count(attribute) == 1
    path.write_text(source.replace(attribute, text))
    tables, start = committed_tables(path, description, CORNER)
    assert tables == {} and start.origin == "cold" and says in start.reason


def test_file_without_the_cell_is_refused(committed_path, tmp_path):
    # The CI Liberty holds DFFHQNx1 alone, so the scan flop has no table in it
    scan = load_description(SCAN)
    tables, start = committed_tables(committed_path, scan, CORNER)
    print(start)
    assert tables == {} and start.origin == "cold" and f"no cell {SCAN}" in start.reason


def test_library_conditions_of_a_garbled_file_fail(committed_path, tmp_path):
    assert read_library_conditions(committed_path) == ("pinmargin_asap7_tt_0p70v_25c", 0.7, 25.0)
    path = tmp_path / "x.lib"
    path.write_text(committed_path.read_text().replace("nom_voltage : 0.7;", "nom_voltage : low;"))
    with pytest.raises(ReaderError, match="nom_voltage 'low' is not a number"):
        read_library_conditions(path)
    path.write_text(committed_path.read_text().replace("nom_voltage : 0.7;", ""))
    with pytest.raises(ReaderError, match="no nom_voltage"):
        read_library_conditions(path)
    assert corner_mismatch(committed_path, CORNER) is None


# Warm start: the built file where it is newer

def two_folders(committed_path, tmp_path, built_newer: bool) -> tuple[Path, Path]:
    committed, built = tmp_path / "committed", tmp_path / "built"
    committed.mkdir()
    built.mkdir()
    for folder in (committed, built):
        library_path(folder, CORNER["name"]).write_text(committed_path.read_text())
    older, newer = (committed, built) if built_newer else (built, committed)
    os.utime(library_path(older, CORNER["name"]), ns=(1_000_000_000, 1_000_000_000))
    os.utime(library_path(newer, CORNER["name"]), ns=(2_000_000_000, 2_000_000_000))
    return committed, built


@pytest.mark.parametrize("built_newer", [True, False])
def test_newer_of_the_built_and_committed_files_is_tried_first(committed_path, description, tmp_path, built_newer):
    committed, built = two_folders(committed_path, tmp_path, built_newer)
    candidates = warm_candidates(CORNER["name"], committed, built)
    expected = [library_path(built, CORNER["name"])] if built_newer else []
    assert candidates == expected + [library_path(committed, CORNER["name"])]
    _, start = search_start(CORNER, description, [], committed, log=print, built=built)
    assert start.origin == "warm"
    assert start.source == str(library_path(built if built_newer else committed, CORNER["name"]))


def test_garbled_newer_built_file_falls_back_to_the_committed_one(committed_path, description, tmp_path):
    committed, built = two_folders(committed_path, tmp_path, True)
    path = library_path(built, CORNER["name"])
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    os.utime(path, ns=(2_000_000_000, 2_000_000_000))
    logged = []
    _, start = search_start(CORNER, description, [], committed, log=logged.append, built=built)
    assert start.origin == "warm" and start.source == str(library_path(committed, CORNER["name"]))


def test_every_file_missing_or_garbled_starts_cold(committed_path, description, tmp_path):
    committed, built = two_folders(committed_path, tmp_path, True)
    for folder in (committed, built):
        path = library_path(folder, CORNER["name"])
        path.write_text(path.read_text()[:200])
    tables, start = search_start(CORNER, description, [], committed, log=print, built=built)
    assert tables is None and start.origin == "cold"
    assert start.reason.count("not readable as Liberty") == 2

    tables, start = search_start(CORNER, description, [], tmp_path / "none", log=print, built=tmp_path / "none")
    assert tables is None and start.origin == "cold" and "does not exist" in start.reason


def test_built_file_alone_guides_the_search(committed_path, description, tmp_path):
    built = tmp_path / "built"
    built.mkdir()
    library_path(built, CORNER["name"]).write_text(committed_path.read_text())
    _, start = search_start(CORNER, description, [], tmp_path / "none", log=print, built=built)
    assert start.origin == "warm" and start.source == str(library_path(built, CORNER["name"]))


# Gap from the subset points only

def point(position, pushout: float, pass_fail: float, searched: bool = True) -> PointResult:
    return PointResult(position, pass_fail if searched else math.nan, pushout, pushout, False, (0.0, 0.0), None, 0, 0,
                       False, False, 0, 1, pass_fail_searched=searched)


def arc_on(index_1, index_2, gap) -> ArcTables:
    """An arc whose subset points have the gap of their place and every other point none searched."""
    points = []
    for row, x in enumerate(index_1):
        for column, y in enumerate(index_2):
            value = gap(row, column)
            points.append(point((x, y), 10.0, 10.0 - (value or 0.0), searched=value is not None))
    values = tuple(tuple(10.0 for _ in index_2) for _ in index_1)
    table = ConstraintTable(tuple(index_1), tuple(index_2), values)
    return ArcTables("setup", "rise", table, table, tuple(points), ())


def test_gap_is_read_from_the_subset_points_only():
    index_1, index_2 = (5.0, 10.0, 20.0, 40.0, 80.0), (5.0, 40.0, 320.0, 640.0)
    subset = {(0, 0): 1.0, (0, 1): 2.0, (0, 3): 3.0, (2, 0): 4.0, (2, 1): 5.0, (2, 3): 6.0, (4, 0): 7.0, (4, 1): 8.0,
              (4, 3): 9.0}
    # A point outside the subset searched after all, with a gap far above every subset gap
    outside = {(1, 2): 50.0}
    arc = arc_on(index_1, index_2, lambda row, column: subset.get((row, column), outside.get((row, column))))
    gaps = subset_gaps(arc)
    assert gaps == pytest.approx([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0])
    assert gap_text(arc) == "5.00 / 9.00"


def test_subset_point_without_a_pass_fail_value_fails():
    arc = arc_on((5.0, 40.0, 320.0), (5.0, 40.0, 320.0), lambda row, column: None if (row, column) == (1, 1) else 1.0)
    with pytest.raises(ConstraintError, match="subset point .* has no pass-fail value"):
        subset_gaps(arc)
    short = replace(arc, points=arc.points[:-1])
    with pytest.raises(ConstraintError, match="8 point results for a 3 x 3 table"):
        subset_gaps(short)


# Side states of the scan flop's tables

def scan_constraints(slowest_d, values_se) -> dict:
    """The scan flop's searched tables on a 1 x 2 grid: D and SI with the side state of each point, SE's two
    whens with the given values."""
    scan = load_description(SCAN)
    index = ((5.0,), (5.0, 40.0))
    found = {}
    for entry in scan.constraints:
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                values = values_se[entry.when] if entry.pin == "SE" else (1.0, 2.0)
                table = ConstraintTable(*index, (tuple(values),))
                points = tuple(point((5.0, y), value, value) for y, value in zip(index[1], values))
                slowest = tuple(slowest_d) if len(entry.sides) > 1 else ()
                found[entry.pin, entry.when, kind, edge] = ArcTables(kind, edge, table, table, points, (), entry.pin,
                                                                     entry.when, slowest=slowest)
    return found


@pytest.mark.parametrize("order", [("SI = 0", "SI = 1"), ("SI = 1", "SI = 0")])
def test_side_state_counts_of_the_scan_flop(order):
    scan = load_description(SCAN)
    slowest = (f"D moving, {order[0]}", f"D moving, {order[1]}")
    counts = side_state_counts(scan, scan_constraints(slowest, {"D * !SI": (3.0, 1.0), "!D * SI": (2.0, 4.0)}))
    by_table = {table: (found, points) for table, found, points in counts}
    print("\n".join(f"{table}: {found}" for table, found, _ in counts))

    # D and SI each have two side states a when; SE has one a when, and its table without when takes the greater
    assert by_table["D setup rise_constraint when !SE"] == ([(slowest[0], 1), (slowest[1], 1)], 2)
    assert "SE setup rise_constraint when D * !SI" not in by_table
    assert by_table["SE hold fall_constraint without when"] == ([("when D * !SI", 1), ("when !D * SI", 1)], 2)
    assert len(counts) == 2 * 4 + 4


@pytest.mark.parametrize("values, expected", [
    ({"D * !SI": (3.0, 5.0), "!D * SI": (2.0, 4.0)}, [("when D * !SI", 2)]),
    ({"D * !SI": (2.0, 4.0), "!D * SI": (3.0, 5.0)}, [("when !D * SI", 2)]),
    ({"D * !SI": (3.0, 4.0), "!D * SI": (3.0, 4.0)}, [("when D * !SI", 2)]),
])
def test_table_without_when_takes_the_greater_when_in_either_order(values, expected):
    scan = load_description(SCAN)
    counts = side_state_counts(scan, scan_constraints(("D moving, SI = 0",) * 2, values))
    assert dict((table, found) for table, found, _ in counts)["SE setup rise_constraint without when"] == expected


def test_missing_side_state_record_fails():
    scan = load_description(SCAN)
    constraints = scan_constraints(("D moving, SI = 0",), {"D * !SI": (1.0, 2.0), "!D * SI": (1.0, 2.0)})
    with pytest.raises(ValueError, match="recorded 1 slowest side states for 2 points"):
        side_state_counts(scan, constraints)


# The netlist that signoff hands a bench

def test_included_netlist_is_the_one_include(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt X a b\n.ends\n")
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f'* The cells of bench x\n.include "{netlist}"\n')
    assert included_netlist(wrapper) == netlist
    wrapper.write_text("* relative\n.include cell.sp\n")
    assert included_netlist(wrapper) == netlist


@pytest.mark.parametrize("text", [
    ".include cell.sp\n.include other.sp\n",     # two files
    ".include cell.sp\n.subckt Y a\n.ends\n",    # a line of its own
    ".include missing.sp\n",                     # an include that does not exist
    ".lib cell.sp tt\n",                         # not an include
])
def test_wrapper_with_more_is_kept(tmp_path, text):
    (tmp_path / "cell.sp").write_text(".subckt X a b\n.ends\n")
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(text)
    assert included_netlist(wrapper) == wrapper
    assert included_netlist(tmp_path / "absent.spice") == tmp_path / "absent.spice"


# An earlier library report

EARLIER = ROOT / "tests" / "cases" / "library" / "library_at_e2c12a8.md"


def test_earlier_library_report_is_read():
    from pinmargin.report.library import read_earlier_library

    earlier = read_earlier_library(EARLIER)
    assert (earlier.commit, earlier.simulated, earlier.wall_s, earlier.cpu_s, earlier.signoff_s) == (
        "e2c12a829673", 80578, 11640.0, 61494.0, 3467.0)
    # DFFHQNx1 at tt_0p70v_25c: 276 + 309 + 264 + 324 runs over 20 + 20 + 24 + 24 points
    assert earlier.runs["tt_0p70v_25c", CELL] == (1173, 88)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("| all |", "| every |"), "no row of all runs"),
    (lambda text: text.replace("It was made at commit", "It was made at"), "names no commit"),
    (lambda text: text.replace("| 4 x 5 | 0.481 |", "| 4 by 5 | 0.481 |", 1), "unreadable arc row"),
    (lambda text: text.replace("| yes | 1.27 / 4.52 | 276 |", "| yes | 1.27 / 4.52 | many |", 1), "unreadable arc row"),
])
def test_garbled_earlier_library_report_fails(tmp_path, edit, message):
    from pinmargin.report.ci_sample import ReportError
    from pinmargin.report.library import read_earlier_library

    text = EARLIER.read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / "library.md"
    path.write_text(changed)
    with pytest.raises(ReportError, match=message):
        read_earlier_library(path)
    with pytest.raises(ReportError, match="does not exist"):
        read_earlier_library(tmp_path / "absent.md")


def test_earlier_library_lines_by_hand():
    from pinmargin.characterize.sample import CornerResult
    from pinmargin.report.library import CornerRun, EarlierLibrary, earlier_library_lines

    earlier = EarlierLibrary("old.md", "abc123", 1000, 500.0, 2000.0, 300.0, {("c1", CELL): (120, 10)})
    table = ConstraintTable((5.0,), (5.0, 40.0), ((1.0, 2.0),))
    arc = ArcTables("setup", "rise", table, table, (point((5.0, 5.0), 1.0, 0.5), point((5.0, 40.0), 2.0, 1.5)), ())
    arc = replace(arc, points=tuple(replace(item, runs=7) for item in arc.points))
    results = [CornerResult({"name": "c1"}, CELL, None, None, None, None, {KEY: arc}),
               CornerResult({"name": "c2"}, CELL, None, None, None, None, {KEY: arc})]
    runs = [CornerRun("c1", 250, 0, 100.0, 400.0), CornerRun("c2", 150, 5, 60.0, 200.0)]
    text = "\n".join(earlier_library_lines(results, runs, earlier, 120.0))
    print(text)
    # 400 of 1000 decks, 600 of 2000 CPU-s, 160 of 500 s; 120 runs over 10 points before, 14 over 2 now
    assert ("this run simulated 400 decks against 1000 (40%), in 600 CPU-seconds of ngspice against 2000 (30%); "
            "characterisation and unseen points took 160 s of wall time against 500 s, and the sign-off took 120 s "
            "against 300 s.") in text
    assert f"| c1 | {CELL} | 12.0 | 7.0 |" in text
    assert f"| c2 | {CELL} | not in that run | 7.0 |" in text
    assert earlier_library_lines(results, runs, None, 120.0) == []


# A corner before whose value lies beyond the widening limit

@pytest.mark.parametrize("shift_ps", [60.0, -60.0])
def test_following_a_corner_far_off_at_one_point_searches_again_from_the_bracket(committed_path, description,
                                                                                 shift_ps):
    tables, _ = committed_tables(committed_path, description, CORNER)
    truth = tables[KEY]
    flop = true_flop(truth)

    # The same table at the corner before, equal to this corner's but at its last row and first column
    last = len(truth.index_1) - 1
    values = [list(row) for row in truth.values]
    values[last][0] += shift_ps
    before_table = ConstraintTable(truth.index_1, truth.index_2, tuple(tuple(row) for row in values))
    points = tuple(point((x, y), values[row][column], values[row][column] - 1.5)
                   for row, x in enumerate(truth.index_1) for column, y in enumerate(truth.index_2))
    before = ArcTables("setup", "rise", before_table, before_table, points, ())

    rows, reason, runs = search_table(truth, before, flop)
    print(f"corner before {shift_ps:+g} ps off at one point: {runs} runs; guesses dropped: {reason}")
    assert reason is not None and "widening" in reason
    for row in rows:
        for result in row:
            assert straddles(result.pushout_bracket, flop(result.point).root), result.point
