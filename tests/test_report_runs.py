# Report figures of runs and kit sections

import hashlib
import json
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from pinmargin import config as config_module
from pinmargin.cells import load as load_description
from pinmargin.characterize.constraint import ArcTables
from pinmargin.characterize.constraint_search import PointResult
from pinmargin.characterize.delay import ClockToQ
from pinmargin.characterize.grid import Grid
from pinmargin.characterize.sample import CornerResult, cell_model, find_corner
from pinmargin.jobs import cpu_seconds
from pinmargin.liberty.model import ConstraintTable, InputPin, Table
from pinmargin import library as library_module
from pinmargin.library import corner_run, run_library
from pinmargin.report import Stopwatch, counted
from pinmargin.report.ci_sample import ReportError, check_kit_sections, runs_lines, write_sample_report
from pinmargin.report.signoff_figures import JudgedLibraries, signoff_report_path
from pinmargin.report.library import write_library_report

CELL = "DFFHQNx1_ASAP7_75t_R"
IDENTITY = {"command": "pinmargin characterize", "commit": "0000000", "date": "2000-01-01", "machine": "test"}


@dataclass
class Reading:
    ru_utime: float
    ru_stime: float


@dataclass
class StubRunner:
    simulated: int
    cached: int
    jobs: int
    cpu_s: float

    def ngspice_cpu_s(self) -> float:
        return self.cpu_s


def readings(*values: float):
    """A clock that gives these readings in turn and fails when asked once more."""
    given = iter(values)
    return lambda: next(given)


# Wall time

def test_stopwatch_of_given_readings():
    """Started at 100 s: 161.25 - 100 = 61.25 s, then 170 - 100 = 70 s."""
    stopwatch = Stopwatch(readings(100.0, 161.25, 170.0))
    assert stopwatch.elapsed_s() == pytest.approx(61.25, abs=1e-12)
    assert stopwatch.elapsed_s() == pytest.approx(70.0, abs=1e-12)


def test_stopwatch_of_a_clock_that_goes_back_fails():
    stopwatch = Stopwatch(readings(100.0, 99.5))
    with pytest.raises(ValueError, match="the clock went back from 100 s to 99.5 s"):
        stopwatch.elapsed_s()


def test_stopwatch_of_an_unchanged_clock_is_zero():
    assert Stopwatch(readings(5.0, 5.0)).elapsed_s() == 0.0


@pytest.mark.parametrize("count, text", [(0, "0 side states"), (1, "1 side state"), (2, "2 side states")])
def test_counted_side_states(count, text):
    assert counted(count, "side state") == text


# CPU time

def test_cpu_seconds_of_two_readings():
    """4.0 + 1.0 - (1.5 + 0.25) = 3.25 s; the readings taken the other way round give the negative."""
    before, after = Reading(1.5, 0.25), Reading(4.0, 1.0)
    assert cpu_seconds(before, after) == pytest.approx(3.25, abs=1e-12)
    assert cpu_seconds(after, before) == pytest.approx(-3.25, abs=1e-12)


def test_cpu_seconds_count_user_and_system_time_apart():
    assert cpu_seconds(Reading(1.0, 2.0), Reading(1.0, 2.5)) == pytest.approx(0.5, abs=1e-12)
    assert cpu_seconds(Reading(1.0, 2.0), Reading(1.75, 2.0)) == pytest.approx(0.75, abs=1e-12)


def arc(runs_per_point: int, points: int = 4, searched: bool = True):
    table = ConstraintTable((5.0, 40.0), (5.0, 40.0), ((1.0, 2.0), (3.0, 4.0)))

    @dataclass
    class Point:
        runs: int
        pass_fail_searched: bool

    return ArcTables("setup", "rise", table, table, tuple(Point(runs_per_point, searched) for _ in range(points)), ())


def test_sample_runs_section_against_a_hand_calculation():
    """18.4 CPU-seconds over 8 decks is 2.30 a deck; (4 * 10 + 4 * 5) runs over 8 points is 7.5 a point."""
    result = CornerResult({"name": "tt_0p70v_25c"}, CELL, None, None, None, None,
                          {("D", None, "setup", "rise"): arc(10), ("D", None, "setup", "fall"): arc(5)})
    text = "\n".join(runs_lines(StubRunner(8, 3, 2, 18.4), 61.2, [result]))
    print(text)
    assert ("simulated 8 decks and read 3 from the cache, in 61 s wall time and 18 CPU-seconds of ngspice on 2 "
            "workers, 2.30 CPU-seconds a deck.") in text
    assert "7.5 runs a point over 8 points, with the pass-fail boundary searched beside the pushout root at every point" in text

    # Count the points searched for the pushout alone
    alone = CornerResult({"name": "tt_0p70v_25c"}, CELL, None, None, None, None,
                         {("D", None, "setup", "rise"): arc(10, searched=False), ("D", None, "setup", "fall"): arc(5)})
    text = "\n".join(runs_lines(StubRunner(8, 3, 2, 18.4), 61.2, [alone]))
    assert "7.5 runs a point over 8 points, with the pass-fail boundary searched beside the pushout root at 4 of them" in text


def test_library_corner_run_against_a_hand_calculation(tmp_path):
    """Before 10 simulated, 2 cached, 5.5 s; after 18, 7 and 17.75 s: 8 decks, 5 from the cache, 12.25 s."""
    run = corner_run("tt_0p70v_25c", (10, 2, 5.5), (18, 7, 17.75), 40.0)
    assert (run.simulated, run.cached, run.cpu_s) == (8, 5, pytest.approx(12.25, abs=1e-12))

    # Write the runs table of the library report
    report = tmp_path / "library.md"
    grids = tmp_path / "grids"
    grids.mkdir()
    for name in (f"{CELL}.toml", f"{CELL}.setup_rising.toml", f"{CELL}.hold_rising.toml"):
        (grids / name).write_text('# Generated by `test`\ncell = "DFFHQNx1_ASAP7_75t_R"\n'
                                  'index_1 = [5.0, 40.0]\nindex_2 = [5.0, 40.0]\n')
    write_library_report(report, dict(IDENTITY, command="pinmargin library"), [CELL], [], {}, [run], 0, 1, 2, None,
                         None, grids)
    assert "| tt_0p70v_25c | 8 | 5 | 40 | 12 |" in report.read_text()


# Kit sections

def test_kit_corner_is_the_fresh_corner_without_unlike_kit():
    config = config_module.load()
    corners = [corner["name"] for corner in config["corner"]]
    assert config_module.kit_corners(config, corners) == ["tt_0p70v_25c"]
    assert config_module.kit_corners(config, ["tt_0p70v_125c_10y_held1", "tt_0p70v_25c"]) == ["tt_0p70v_25c"]
    assert config_module.kit_corners(config, ["tt_0p70v_125c"]) == []


def test_kit_corner_of_an_unknown_corner_fails():
    with pytest.raises(config_module.ConfigError, match="no corner tt_0p70v_nokit"):
        config_module.kit_corners(config_module.load(), ["tt_0p70v_nokit"])


def test_kit_sections_missing_fail():
    lines = [f"## {CELL} against the kit at tt_0p70v_25c", "## Setup and hold against the kit at tt_0p70v_25c"]
    check_kit_sections(lines, [CELL], ["tt_0p70v_25c"])
    with pytest.raises(ReportError, match="no section 'Setup and hold against the kit at tt_0p70v_25c'"):
        check_kit_sections(lines[:1], [CELL], ["tt_0p70v_25c"])
    with pytest.raises(ReportError, match=f"no section '{CELL} against the kit at tt_0p70v_25c'"):
        check_kit_sections(lines[1:], [CELL], ["tt_0p70v_25c"])


@dataclass
class StubSetup:
    kit: object
    runner: StubRunner


def kit_result(kit, shipped_flop_tables, corner: dict) -> CornerResult:
    """A result whose tables are the kit's own, so no ngspice run is needed to report it."""
    description = load_description(CELL)
    delays, kit_constraints = shipped_flop_tables(CELL, "rising")
    constraints = {}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            table = kit_constraints[kind][f"{edge}_constraint"]
            points = tuple(PointResult((data, clock), value, value, value, False, (value - 0.1, value),
                                       (value - 0.1, value), 3, 3, False, False, 0, 6)
                           for data, row in zip(table.index_1, table.values)
                           for clock, value in zip(table.index_2, row))
            constraints["D", None, kind, edge] = ArcTables(kind, edge, table, table, points, ())
    first = delays["cell_rise"]
    clock_to_q = ClockToQ(**delays)
    pins = {"CLK": InputPin("CLK", 0.5, 0.5, clock=True), "D": InputPin("D", 0.6, 0.6)}
    model = cell_model(kit, description, Grid(first.index_1, first.index_2), clock_to_q, pins, [("CLK", 1.0)],
                       constraints)
    return CornerResult(corner, CELL, Path("unused.sp"), model, clock_to_q, Path("unused.lib"), constraints)


def sample_report(kit, shipped_flop_tables, tmp_path, corners: list[str], asked: list[str],
                  stopwatch: Stopwatch | None = None, judged: JudgedLibraries | None = None) -> str:
    config = config_module.load()
    results = [kit_result(kit, shipped_flop_tables, find_corner(config, name)) for name in corners]
    keys = [(name, CELL) for name in corners]
    path = tmp_path / "ci_sample.md"
    write_sample_report(path, IDENTITY, config, StubSetup(kit, StubRunner(4, 0, 1, 1.0)), tmp_path, results,
                        stopwatch or Stopwatch(readings(0.0, 1.0)), {key: [] for key in keys},
                        {key: [] for key in keys}, {}, 0, log=print, corners=asked, judged=judged)
    return path.read_text()


def test_sample_report_wall_time_from_the_clock(kit, shipped_flop_tables, tmp_path):
    """Started at 1000 s and written at 1061.4 s: 61 s of wall time."""
    text = sample_report(kit, shipped_flop_tables, tmp_path, ["tt_0p70v_125c"], ["tt_0p70v_125c"],
                         Stopwatch(readings(1000.0, 1061.4)))
    assert "from the cache, in 61 s wall time and 1 CPU-seconds of ngspice" in text


def test_sample_report_of_the_kit_corner_has_both_kit_sections(kit, shipped_flop_tables, tmp_path):
    text = sample_report(kit, shipped_flop_tables, tmp_path, ["tt_0p70v_25c"], ["tt_0p70v_25c"])
    assert f"## {CELL} against the kit at tt_0p70v_25c" in text
    assert "## Setup and hold against the kit at tt_0p70v_25c" in text


def judged_sample_library(tmp_path, monkeypatch, figures: dict) -> JudgedLibraries:
    """The library of kit_result on disk, judged by a stub signoff report with these figures."""
    monkeypatch.chdir(tmp_path)
    library = Path("unused.lib")
    library.write_text("/*\n  Generated by a test\n*/\nlibrary (pinmargin_asap7_tt_0p70v_25c) {\n}\n")
    report = signoff_report_path("signoff/pinmargin.toml")
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({"verdict": "PASS", "figures": figures,
                                  "inputs": {"unused.lib": hashlib.sha256(library.read_bytes()).hexdigest()}}))
    return JudgedLibraries(report, [library])


def test_sample_report_gives_signoff_median_beside_its_own(kit, shipped_flop_tables, tmp_path, monkeypatch):
    judged = judged_sample_library(tmp_path, monkeypatch, {"kit_median_error_tt_0p70v_25c_constraints_pct": 24.135})
    text = sample_report(kit, shipped_flop_tables, tmp_path, ["tt_0p70v_25c"], ["tt_0p70v_25c"], judged=judged)
    assert "the median error is 0.00 ps" in text
    assert "is taken at the 88 index points of pinmargin's own tables" not in text
    assert "is taken at the 196 index points of pinmargin's own tables" in text
    assert ("Signoff's figure for this Liberty file is 24.1%, read from `build/signoff/pinmargin/report.json` "
            "(verdict PASS)") in text


def test_sample_report_without_a_signoff_report_says_so(kit, shipped_flop_tables, tmp_path):
    text = sample_report(kit, shipped_flop_tables, tmp_path, ["tt_0p70v_25c"], ["tt_0p70v_25c"])
    assert "Signoff's figure is not given here: no signoff report was named (--signoff-report)." in text


def test_sample_report_with_a_signoff_report_without_the_median_fails(kit, shipped_flop_tables, tmp_path,
                                                                       monkeypatch):
    judged = judged_sample_library(tmp_path, monkeypatch, {"kit_median_error_tt_0p70v_25c_plain_pct": 3.97})
    with pytest.raises(ReportError, match="has no figure kit_median_error_tt_0p70v_25c_constraints_pct"):
        sample_report(kit, shipped_flop_tables, tmp_path, ["tt_0p70v_25c"], ["tt_0p70v_25c"], judged=judged)


def test_sample_report_of_a_fresh_corner_unlike_the_kit_has_none(kit, shipped_flop_tables, tmp_path):
    text = sample_report(kit, shipped_flop_tables, tmp_path, ["tt_0p70v_125c"], ["tt_0p70v_125c"])
    assert "against the kit" not in text


def test_sample_report_without_its_kit_corner_fails(kit, shipped_flop_tables, tmp_path):
    with pytest.raises(ReportError, match="no section .* tt_0p70v_25c is compared with the kit"):
        sample_report(kit, shipped_flop_tables, tmp_path, ["tt_0p70v_125c"], ["tt_0p70v_25c", "tt_0p70v_125c"])


# Library run figures

def library_report(kit, shipped_flop_tables, tmp_path, monkeypatch, config: dict, clock,
                   figures: dict | None = None) -> tuple[int, str]:
    """The library report of a run of tt_0p70v_25c whose tables are the kit's own and whose sign-off is a
    stub that writes a report.json of the written library with these figures."""
    monkeypatch.chdir(tmp_path)
    library = Path("build/lib/pinmargin_asap7_tt_0p70v_25c.lib")

    def characterize(kit_, runner, build, corner, *args, **options):
        library.parent.mkdir(parents=True, exist_ok=True)
        library.write_text("/*\n  Generated by a test\n*/\nlibrary (pinmargin_asap7_tt_0p70v_25c) {\n}\n")
        return [replace(kit_result(kit, shipped_flop_tables, corner), library=library)]

    def signoff(configuration, log_path):
        report = signoff_report_path(configuration)
        report.parent.mkdir(parents=True, exist_ok=True)
        digest = hashlib.sha256(library.read_bytes()).hexdigest()
        report.write_text(json.dumps({"verdict": "PASS", "figures": figures or {},
                                      "inputs": {str(library): digest}}))
        return "SIGNOFF PASS stub", 0

    monkeypatch.setattr(library_module, "characterize_corner", characterize)
    monkeypatch.setattr(library_module, "run_signoff", signoff)
    report = tmp_path / "library.md"
    code = run_library(config, [CELL], ["tt_0p70v_25c"], Path("build/lib"), 0, report, "signoff/stub.toml",
                       Path("build"), lambda: StubSetup(kit, StubRunner(0, 0, 2, 0.0)), clock)
    return code, report.read_text()


MEDIAN = {"kit_median_error_tt_0p70v_25c_constraints_pct": 24.135}


def test_library_report_wall_times_from_the_clock(kit, shipped_flop_tables, tmp_path, monkeypatch):
    """The corner runs from 100 to 161 s (61 s) and the sign-off from 200 to 452 s (252 s)."""
    code, text = library_report(kit, shipped_flop_tables, tmp_path, monkeypatch, config_module.load(),
                                readings(100.0, 161.0, 200.0, 452.0), MEDIAN)
    print(text[text.index("## Runs"):])
    assert code == 0
    assert "| tt_0p70v_25c | 0 | 0 | 61 | 0 |" in text
    assert "| all | 0 | 0 | 61 | 0 |" in text
    assert "The sign-off took 252 s of wall time." in text


def test_library_report_kit_corner_from_the_configuration(kit, shipped_flop_tables, tmp_path, monkeypatch):
    config = config_module.load()
    code, text = library_report(kit, shipped_flop_tables, tmp_path, monkeypatch, config,
                                readings(0.0, 1.0, 2.0, 3.0), MEDIAN)
    assert code == 0
    assert f"| tt_0p70v_25c | {CELL} | 0.00 | " in text

    # Mark the corner as unlike the kit, so that the run holds no kit corner
    for corner in config["corner"]:
        if corner["name"] == "tt_0p70v_25c":
            corner["unlike_kit"] = "a test marks it unlike the kit"
    code, text = library_report(kit, shipped_flop_tables, tmp_path, monkeypatch, config,
                                readings(0.0, 1.0, 2.0, 3.0))
    assert code == 0
    assert "The run held no corner that the kit's shipped tables describe" in text
    assert f"| tt_0p70v_25c | {CELL} | 0.00 | " not in text


def test_library_report_gives_signoff_median_beside_its_own(kit, shipped_flop_tables, tmp_path, monkeypatch):
    code, text = library_report(kit, shipped_flop_tables, tmp_path, monkeypatch, config_module.load(),
                                readings(0.0, 1.0, 2.0, 3.0), MEDIAN)
    assert code == 0
    assert ("Signoff's `kit_median_error_tt_0p70v_25c_constraints_pct` is 24.1%, read from "
            "`build/signoff/stub/report.json` (verdict PASS)") in text


def test_library_report_without_signoff_median_fails(kit, shipped_flop_tables, tmp_path, monkeypatch):
    code, text = library_report(kit, shipped_flop_tables, tmp_path, monkeypatch, config_module.load(),
                                readings(0.0, 1.0, 2.0, 3.0), {})
    assert code == 1
    assert ("Signoff's figure is not given here: it could not be read (signoff report build/signoff/stub/report.json "
            "has no figure kit_median_error_tt_0p70v_25c_constraints_pct)") in text


# Runs a point against an earlier sample report

EARLIER = """# Characterisation sample

It was made at commit 465cfa240666 on 2026-12-21 13:17 UTC (x86_64, 8 cores, 8 usable).

## Setup and hold of DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c

### setup, D falls (`fall_constraint`), 12.0 runs a point

### setup, D rises (`rise_constraint`), 10.8 runs a point

## Setup and hold against the kit at tt_0p70v_25c

### setup rise_constraint (ps), pinmargin / kit (error %)
"""


def earlier_result() -> CornerResult:
    return CornerResult({"name": "tt_0p70v_25c"}, CELL, None, None, None, None,
                        {("D", None, "setup", "rise"): arc(7), ("D", None, "setup", "fall"): replace(arc(8), edge="fall")})


def test_runs_against_an_earlier_report(tmp_path):
    earlier = tmp_path / "earlier.md"
    earlier.write_text(EARLIER)
    text = "\n".join(runs_lines(StubRunner(8, 3, 2, 18.4), 61.2, [earlier_result()], earlier))
    print(text)
    assert f"Against the sample report made at commit 465cfa240666 (`{earlier}`):" in text
    assert f"| tt_0p70v_25c | {CELL} | setup fall_constraint | 12.0 | 8.0 |" in text
    assert f"| tt_0p70v_25c | {CELL} | setup rise_constraint | 10.8 | 7.0 |" in text


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    (EARLIER.replace("It was made at commit", "It was written at"), "names no commit"),
    (EARLIER.replace("runs a point", "runs"), "gives no runs a point of a table"),
    (EARLIER.replace("### setup, D falls (`fall_constraint`), 12.0 runs a point", ""),
     "has no setup fall_constraint of DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c"),
])
def test_earlier_report_missing_or_garbled_fails(tmp_path, text, message):
    earlier = tmp_path / "earlier.md"
    if text is not None:
        earlier.write_text(text)
    with pytest.raises(ReportError, match=message):
        runs_lines(StubRunner(8, 3, 2, 18.4), 61.2, [earlier_result()], earlier)


def test_kit_section_tables_are_not_read_as_runs(tmp_path):
    """The kit section's table headings follow a heading of another section, so they count for no corner."""
    earlier = tmp_path / "earlier.md"
    earlier.write_text(EARLIER + "### setup, D falls (`fall_constraint`), 99.0 runs a point\n")
    text = "\n".join(runs_lines(StubRunner(8, 3, 2, 18.4), 61.2, [earlier_result()], earlier))
    assert "| 12.0 | 8.0 |" in text and "99.0" not in text
