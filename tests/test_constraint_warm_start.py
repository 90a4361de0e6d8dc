# Constraint search from the committed Liberty

from pathlib import Path

import pytest

from pinmargin import config as config_module
from pinmargin.ageing import write_netlist
from pinmargin.cells import load as load_description
from pinmargin.characterize import constraint
from pinmargin.characterize.constraint import ArcTables, TableJob, guided_table_search, search_cell_tables, seed_guess
from pinmargin.characterize.constraint_search import Settings, point_search
from pinmargin.characterize.sample import (CornerResult, SearchStart, committed_lib_dir, committed_tables,
                                           constraint_settings, judge_unseen, library_path, search_start)
from pinmargin.liberty.model import ConstraintTable
from pinmargin.liberty.table import interpolate
from pinmargin.liberty.writer import number
from pinmargin.netlist import CellNetlist
from pinmargin.report.ci_sample import runs_lines

from test_constraint_search import Flop, drive, straddles
from test_report_runs import StubRunner

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = {"name": "tt_0p70v_25c", "process": "tt", "vdd": 0.7, "temp": 25}
ROOT = Path(__file__).parents[1]
KEY = ("D", None, "setup", "rise")
SETTINGS = Settings(pass_fail_points="subset")
SHIFT_PS = 20.0

# The synthetic flop fails the pass-fail criterion this far below its pushout root
GAP_PS = 1.5


@pytest.fixture(scope="module")
def description():
    return load_description(CELL)


@pytest.fixture(scope="module")
def committed_path() -> Path:
    folder = committed_lib_dir(config_module.load(), "ci")
    return library_path(ROOT / folder, CORNER["name"])


@pytest.fixture(scope="module")
def committed(committed_path, description) -> dict:
    tables, start = committed_tables(committed_path, description)
    assert start.origin == "warm" and not start.cold_tables
    return tables


def true_flop(table: ConstraintTable):
    """A synthetic flop whose pushout root is the table, interpolated between its points."""
    def flop(point) -> Flop:
        root = interpolate(table, point[0], point[1], "true table")
        return Flop(root, root - GAP_PS)

    return flop


def moved_copy(source: Path, folder: Path, table: ConstraintTable, position, shift_ps: float) -> Path:
    """A copy of a committed Liberty with one value of D's setup_rising rise_constraint moved by shift_ps."""
    text = source.read_text()
    start = text.index("rise_constraint", text.index("timing_type : setup_rising;"))
    end = text.index(");", start)
    row, column = position
    old = number(table.values[row][column])
    block = text[start:end]
    assert block.count(f"{old},") + block.count(f'{old}"') == 1
    new = number(table.values[row][column] + shift_ps)
    block = block.replace(f"{old},", f"{new},").replace(f'{old}"', f'{new}"')
    path = library_path(folder, CORNER["name"])
    path.write_text(text[:start] + block + text[end:])
    return path


def search_table(table: ConstraintTable, reference: ConstraintTable | None, flop):
    """Drive the guided search of one table on a synthetic flop; the rows, why guesses were dropped and all runs."""
    labels = [[f"D {x:g} ps, CLK {y:g} ps" for y in table.index_2] for x in table.index_1]
    steps = guided_table_search(table.index_1, table.index_2, labels, SETTINGS, reference, "setup rise_constraint")
    (rows, reason, spent), asked = drive(steps, lambda probe: flop(probe.point).sample(probe.skew))
    assert sum(result.runs for row in rows for result in row) + spent == len(asked)
    return rows, reason, len(asked)


def check_rows(rows, flop) -> None:
    for row in rows:
        for result in row:
            assert straddles(result.pushout_bracket, flop(result.point).root), result.point


# A moved committed value

@pytest.mark.parametrize("shift_ps", [SHIFT_PS, -SHIFT_PS])
@pytest.mark.parametrize("position", [(0, 0), (1, 2), (1, 3), (3, 4)])
def test_moved_committed_value_still_gives_the_true_table(committed, committed_path, description, tmp_path,
                                                          position, shift_ps):
    truth = committed[KEY]
    flop = true_flop(truth)
    moved, start = committed_tables(moved_copy(committed_path, tmp_path, truth, position, shift_ps), description)
    assert start.origin == "warm"
    row, column = position
    assert moved[KEY].values[row][column] == pytest.approx(truth.values[row][column] + shift_ps)

    cold_rows, _, cold_runs = search_table(truth, None, flop)
    warm_rows, warm_reason, warm_runs = search_table(truth, truth, flop)
    moved_rows, moved_reason, moved_runs = search_table(truth, moved[KEY], flop)
    print(f"value at D {truth.index_1[row]:g} ps, CLK {truth.index_2[column]:g} ps moved by {shift_ps:+g} ps: "
          f"{moved_runs} runs, {warm_runs} from the committed table, {cold_runs} cold"
          + (f"; guesses dropped: {moved_reason}" if moved_reason else ""))

    # Expect the true value at every point, and more runs than from the committed table
    for rows in (cold_rows, warm_rows, moved_rows):
        check_rows(rows, flop)
    assert warm_reason is None
    assert warm_runs < cold_runs
    assert moved_runs > warm_runs


# Missing, garbled and partial committed files

def test_missing_committed_file_starts_cold(description, tmp_path):
    logged = []
    tables, start = search_start(CORNER, description, [], tmp_path, log=logged.append)
    print("\n".join(logged))

    assert tables is None
    assert start.origin == "cold"
    assert str(start) == f"cold because the committed Liberty {library_path(tmp_path, CORNER['name'])} does not exist"
    assert any(str(start) in line for line in logged)


def test_garbled_committed_file_starts_cold(description, committed_path, tmp_path):
    text = committed_path.read_text()
    library_path(tmp_path, CORNER["name"]).write_text(text[:len(text) // 2])
    logged = []
    tables, start = search_start(CORNER, description, [], tmp_path, log=logged.append)
    print("\n".join(logged))

    assert tables is None
    assert start.origin == "cold" and "not readable as Liberty" in start.reason
    assert any(line.endswith(f"constraint search {start}") for line in logged)


def test_table_missing_in_the_committed_file_starts_that_table_cold(description, committed_path, tmp_path):
    text = committed_path.read_text()
    library_path(tmp_path, CORNER["name"]).write_text(text.replace("timing_type : hold_rising;",
                                                                   "timing_type : hold_falling;"))
    logged = []
    tables, start = search_start(CORNER, description, [], tmp_path, log=logged.append)
    print("\n".join(logged))

    assert start.origin == "warm"
    assert set(tables) == {("D", None, "setup", "rise"), ("D", None, "setup", "fall")}
    assert [name for name, _ in start.cold_tables] == ["D hold_rising rise_constraint", "D hold_rising fall_constraint"]
    assert all("no hold_rising timing group" in reason for _, reason in start.cold_tables)
    assert sum("is searched cold because" in line for line in logged) == 2


def test_scan_flop_reads_the_table_of_each_when():
    # The committed library run holds SDFHx1, whose constrained pins have side states
    scan = load_description("SDFHx1_ASAP7_75t_R")
    tables, start = committed_tables(library_path(ROOT / "lib" / "library", CORNER["name"]), scan)
    print(f"{scan.name}: {start}, {len(tables)} tables")

    assert start.origin == "warm" and not start.cold_tables
    assert set(tables) == {(entry.pin, entry.when, kind, edge) for entry in scan.constraints
                           for kind in ("setup", "hold") for edge in ("rise", "fall")}
    assert all(entry.when for entry in scan.constraints)


def test_no_committed_folder_and_a_corner_before(description):
    tables, start = search_start(CORNER, description, [], None, log=print)
    assert tables is None and str(start) == "cold because no committed Liberty folder is configured"

    earlier = CornerResult(CORNER, CELL, None, None, None, None, {KEY: "tables"})
    tables, start = search_start({"name": "tt_0p70v_125c_10y_held1"}, description, [earlier], Path("lib/ci"), log=print)
    assert tables == {KEY: "tables"} and str(start) == "following tt_0p70v_25c"


def test_committed_folder_must_be_a_name():
    config = config_module.load()
    print(f"[sample.ci] committed_lib_dir = {committed_lib_dir(config, 'ci')}")
    assert committed_lib_dir(config, "ci") == Path("lib/ci")
    assert committed_lib_dir(config, "library") == Path("lib/library")
    assert committed_lib_dir(config, None) is None
    config["sample"]["ci"]["committed_lib_dir"] = 3
    with pytest.raises(config_module.ConfigError, match="committed_lib_dir must name a folder"):
        committed_lib_dir(config, "ci")


def arcs(runs: int, abandoned: str | None = None) -> dict:
    table = ConstraintTable((5.0, 40.0), (5.0, 40.0), ((1.0, 2.0), (3.0, 4.0)))

    class Point:
        def __init__(self):
            self.runs, self.pass_fail_searched = runs, True

    found = {}
    for kind, edge in (("setup", "rise"), ("hold", "rise")):
        found["D", None, kind, edge] = ArcTables(kind, edge, table, table, tuple(Point() for _ in range(4)), (), "D",
                                                 None, abandoned if kind == "setup" else None,
                                                 8 if abandoned and kind == "setup" else 0)
    return found


def test_runs_section_gives_the_start_of_each_corner(tmp_path):
    missing = SearchStart("cold", reason=f"the committed Liberty {tmp_path / 'x.lib'} does not exist")
    garbled = SearchStart("cold", reason="lib/ci/x.lib: not readable as Liberty (a | b)")
    warm = SearchStart("warm", "lib/ci/pinmargin_asap7_tt_0p70v_25c.lib",
                       cold_tables=(("D hold_rising rise_constraint", "no hold_rising timing group"),))
    results = [CornerResult({"name": name}, CELL, None, None, None, None, arcs(runs, abandoned), start)
               for name, runs, abandoned, start in (
                   ("tt_0p70v_25c", 6, None, missing), ("tt_0p70v_125c", 7, None, garbled),
                   ("tt_0p70v_125c_10y_held0", 5, "every run passes the pushout criterion after 6 widenings", warm),
                   ("tt_0p70v_125c_10y_held1", 9, None, SearchStart("following", "tt_0p70v_125c_10y_held0")))]
    text = "\n".join(runs_lines(StubRunner(8, 3, 2, 18.4), 61.2, results))
    print(text)

    assert (f"| tt_0p70v_25c | {CELL} | cold because the committed Liberty {tmp_path / 'x.lib'} does not exist "
            f"| 6.0 |") in text
    assert f"| tt_0p70v_125c | {CELL} | cold because lib/ci/x.lib: not readable as Liberty (a \\| b) | 7.0 |" in text
    # (4 * 5 + 8 + 4 * 5) runs over 8 points
    assert f"| tt_0p70v_125c_10y_held0 | {CELL} | warm from lib/ci/pinmargin_asap7_tt_0p70v_25c.lib | 6.0 |" in text
    assert f"| tt_0p70v_125c_10y_held1 | {CELL} | following tt_0p70v_125c_10y_held0 | 9.0 |" in text
    assert (f"- tt_0p70v_125c_10y_held0, {CELL} D hold_rising rise_constraint: cold because no hold_rising timing "
            f"group") in text
    assert (f"- tt_0p70v_125c_10y_held0, {CELL} D setup_rising rise_constraint: guesses dropped after 8 runs "
            f"because every run passes the pushout criterion after 6 widenings") in text


# Unseen points

def test_unseen_point_starts_from_the_committed_table(committed, committed_path, description, monkeypatch):
    asked = []

    def search_point_sets(runner, netlist, models, vdd, temp, jobs, settings, *, cell, log):
        found = []
        for job in jobs:
            results = []
            for point in job.points:
                guess = seed_guess(job.seed, point)
                asked.append((job, point, guess))
                flop = shifted(job.seed)
                result, _ = drive(point_search(point, f"{job.kind} {job.edge} at {point}", settings, guess,
                                               pass_fail=False), lambda probe: flop(probe.point).sample(probe.skew))
                results.append(result)
            found.append(results)
        return found

    def shifted(table):
        # Off the grid the cell's value is taken 0.3 ps above the bilinear table
        return lambda point: Flop(interpolate(table, *point, "unseen truth") + 0.3,
                                  interpolate(table, *point, "unseen truth") + 0.3 - GAP_PS)

    monkeypatch.setattr(constraint, "search_point_sets", search_point_sets)
    judged = judge_unseen(None, committed_path, description, Path("unused.sp"), "models", 0.7, 25.0, SETTINGS, 4, 7,
                          log=print)

    # Expect every guess at the committed table, interpolated at the point
    assert len(asked) == 16 and len(judged) == 4
    for job, point, guess in asked:
        table = committed[job.entry.pin, job.entry.when, job.kind, job.edge]
        assert job.seed == table
        assert guess.pushout == guess.pass_fail == pytest.approx(interpolate(table, *point, "committed"))

    # Expect fewer runs than from the bracket, and the same values
    job, point, guess = asked[0]
    flop = shifted(job.seed)
    warm, _ = drive(point_search(point, "warm", SETTINGS, guess, pass_fail=False),
                    lambda probe: flop(probe.point).sample(probe.skew))
    cold, _ = drive(point_search(point, "cold", SETTINGS, None, pass_fail=False),
                    lambda probe: flop(probe.point).sample(probe.skew))
    print(f"unseen point {point}: {warm.runs} runs from the committed table, {cold.runs} from the bracket")
    assert straddles(warm.pushout_bracket, flop(point).root) and straddles(cold.pushout_bracket, flop(point).root)
    assert warm.runs < cold.runs


# ngspice on a 2x2 grid

@pytest.mark.spice
def test_moved_committed_value_in_ngspice(kit, runner, committed, committed_path, description, tmp_path):
    netlist = tmp_path / f"{CELL}.sp"
    write_netlist(netlist, CellNetlist.from_file(kit.netlist("R"), CELL), {}, ["fresh netlist of the warm start test"])
    settings = constraint_settings(config_module.load(), "ci")
    truth = committed[KEY]
    index_1, index_2 = truth.index_1[1:3], truth.index_2[1:3]
    # Move the last point's value, which no other point follows, to keep the run short
    moved, _ = committed_tables(moved_copy(committed_path, tmp_path, truth, (2, 2), SHIFT_PS), description)
    job = TableJob(description.constraints[0], "setup", index_1, index_2)

    def search(reference):
        found = search_cell_tables(runner, netlist, str(kit.models("tt")), 0.7, 25.0, [job], settings, ("rise",),
                                   cell=CELL, log=print, references={(0, "setup", "rise"): reference})
        return found[0, "setup", "rise"]

    warm, shifted = search(truth), search(moved[KEY])
    print(f"2x2 setup rise_constraint: {warm.runs} runs from the committed table, {shifted.runs} with one value "
          f"moved by {SHIFT_PS:g} ps")
    for first, second in zip(warm.points, shifted.points):
        committed_ps = interpolate(truth, *first.point, "committed")
        print(f"D {first.point[0]:g} ps, CLK {first.point[1]:g} ps: {first.pushout:.3f} and {second.pushout:.3f} ps, "
              f"committed {committed_ps:.3f} ps")
        for result in (first, second):
            low, high = result.pushout_bracket if not result.failed_first else result.pass_fail_bracket
            assert high - low <= settings.tolerance_ps * (1 + 1e-9)
        assert abs(first.pushout - second.pushout) < settings.tolerance_ps
    assert shifted.runs > warm.runs
