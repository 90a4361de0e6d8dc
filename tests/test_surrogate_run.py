# Surrogate run without ngspice

import copy
import math
from dataclasses import replace
from pathlib import Path

import pytest

from pinmargin.surrogate.command import read_values
from pinmargin import config as config_module
from pinmargin.ageing import write_netlist
from pinmargin.characterize.constraint_search import PointResult, Settings
from pinmargin.characterize.delay import clock_to_q_deck
from pinmargin.characterize.testbench import open_testbench
from pinmargin.characterize.unseen import unseen_error
from pinmargin.kit import cell_vt, open_kit
from pinmargin.netlist import CellNetlist
from pinmargin.spice import Deck, Simulator, deck_key
from pinmargin.surrogate.plan import Box, PlanPoint
from pinmargin.surrogate.run import (
    Bisection, LocalNetlists, SlowdownCheck, SurrogateRun, SurrogateRunError, TableResult, TableSpec, UnseenCheck,
    bisection_spread_ps, netlist_name, surrogate_settings,
)

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = "tt_0p70v_125c_10y_held1"
BOX = Box((5.0, 320.0), (5.0, 320.0), 60.752608776402305, 90.11675797044423)
SETUP_GRID = ((5.0, 40.0, 180.0, 320.0), (5.0, 40.0, 110.0, 180.0, 320.0))
HOLD_GRID = ((5.0, 40.0, 180.0, 320.0), (5.0, 22.5, 40.0, 110.0, 180.0, 320.0))


@pytest.fixture(scope="module")
def config():
    return config_module.load()


def section(config, **changes) -> dict:
    changed = copy.deepcopy(config)
    changed["surrogate"].update(changes)
    return changed


def point(nmos_mv: float, pmos_mv: float, data_ps: float = 30.69, clock_ps: float = 29.31,
          origin: str = "unseen") -> PlanPoint:
    return PlanPoint(data_ps, clock_ps, nmos_mv, pmos_mv, origin)


def point_result(value_ps: float, runs: int = 7, slews=(30.69, 29.31)) -> PointResult:
    return PointResult(slews, math.nan, value_ps, value_ps, False, (math.nan, math.nan),
                       (value_ps - 0.05, value_ps + 0.05), 0, runs, False, False, 0, runs, pass_fail_searched=False)


def spec(kind: str, edge: str = "rise") -> TableSpec:
    index_1, index_2 = SETUP_GRID if kind == "setup" else HOLD_GRID
    return TableSpec(("D", None, kind, edge), kind, edge, "D", None, index_1, index_2, BOX, None)


def check(table_ps: float, bisection_ps: float = 40.0, fit_ps: float | None = None) -> UnseenCheck:
    return UnseenCheck(point(20.0, 30.0), bisection_ps, table_ps, bisection_ps if fit_ps is None else fit_ps)


def table(kind: str, checks: list[UnseenCheck], edge: str = "rise", runs: int = 7) -> TableResult:
    training = [Bisection(point(0.0, 0.0, origin="corner"), point_result(12.0, runs))]
    unseen = [Bisection(item.point, point_result(item.bisection_ps, runs)) for item in checks]
    return TableResult(spec(kind, edge), training, unseen, None, checks)


def run(tables: list[TableResult], slowdown=(), states=3) -> SurrogateRun:
    return SurrogateRun(None, CELL, CORNER, 1, 0.7, 125.0, None, (40.0, 60.0), [None] * states, tables,
                        list(slowdown), {})


# Settings from the configuration

def test_settings_from_the_configuration(config):
    settings = surrogate_settings(config)
    print(f"settings {settings}")

    assert settings.cell == CELL and settings.corner == CORNER
    assert settings.years == (1.0, 5.0, 10.0, 15.0)
    assert settings.stress_vdds == (0.63, 0.70, 0.77)
    assert settings.box_factor == 1.2
    assert (settings.plan_points, settings.unseen_points) == (48, 8)
    assert (settings.plan_seed, settings.unseen_seed) == (20261221, 20261222)
    assert (settings.random_state, settings.restarts) == (0, 4)


def test_command_line_overrides(config):
    settings = surrogate_settings(config, unseen=3, cell="DFFHQNx3_ASAP7_75t_L", corner="tt_0p70v_125c_10y_held0")
    print(f"overridden: {settings.cell}, {settings.corner}, {settings.unseen_points} unseen")

    assert settings.unseen_points == 3
    assert settings.cell == "DFFHQNx3_ASAP7_75t_L" and settings.corner == "tt_0p70v_125c_10y_held0"


def test_override_skips_a_broken_unseen_key(config):
    settings = surrogate_settings(section(config, unseen_points="eight"), unseen=2)
    print(f"{settings.unseen_points} unseen points from the command line")

    assert settings.unseen_points == 2


@pytest.mark.parametrize("key", ["cell", "corner", "years", "stress_vdds", "box_factor", "plan_points", "plan_seed",
                                 "unseen_seed", "unseen_points", "random_state", "restarts", "committed_lib_dir"])
def test_missing_key_fails(config, key):
    broken = copy.deepcopy(config)
    del broken["surrogate"][key]
    print(f"expecting [surrogate] without {key} to fail")

    with pytest.raises(config_module.ConfigError, match=f"\\[surrogate\\] has no {key}"):
        surrogate_settings(broken)


def test_missing_section_fails(config):
    broken = copy.deepcopy(config)
    del broken["surrogate"]
    print("expecting a configuration without [surrogate] to fail")

    with pytest.raises(config_module.ConfigError, match="has no surrogate"):
        surrogate_settings(broken)


def test_plan_points_past_the_corners(config):
    print("plan_points 17 passes, 16 fails")

    assert surrogate_settings(section(config, plan_points=17)).plan_points == 17
    with pytest.raises(config_module.ConfigError, match="plan_points must be a whole number of at least 17, not 16"):
        surrogate_settings(section(config, plan_points=16))


@pytest.mark.parametrize("bad", ["", 3, None])
def test_garbled_committed_lib_dir_fails(config, bad):
    print(f"expecting committed_lib_dir = {bad!r} to fail")

    with pytest.raises(config_module.ConfigError, match="committed_lib_dir must name a folder"):
        surrogate_settings(section(config, committed_lib_dir=bad))


@pytest.mark.parametrize("key, bad", [
    ("plan_seed", True), ("unseen_seed", False), ("random_state", True), ("restarts", True), ("plan_points", 48.0),
    ("unseen_points", 0), ("unseen_points", "8"), ("plan_seed", -1), ("restarts", -1),
])
def test_garbled_whole_number_fails(config, key, bad):
    print(f"expecting {key} = {bad!r} to fail")

    with pytest.raises(config_module.ConfigError, match=f"\\[surrogate\\] {key} must be a whole number"):
        surrogate_settings(section(config, **{key: bad}))


def test_equal_seeds_fail(config):
    print("expecting unseen_seed equal to plan_seed to fail")

    with pytest.raises(config_module.ConfigError, match="unseen_seed must differ from plan_seed"):
        surrogate_settings(section(config, unseen_seed=20261221))
    assert surrogate_settings(section(config, plan_seed=0, unseen_seed=1)).unseen_seed == 1


def test_box_factor_at_and_below_one(config):
    print("box_factor 1 passes, 0.999 fails")

    assert surrogate_settings(section(config, box_factor=1)).box_factor == 1.0
    for bad in (0.999, math.nan, True, "1.2"):
        with pytest.raises(config_module.ConfigError, match="box_factor must be a number of at least 1"):
            surrogate_settings(section(config, box_factor=bad))


@pytest.mark.parametrize("key", ["years", "stress_vdds"])
@pytest.mark.parametrize("bad", [[], [10, 0], [10, -1.0], [True], ["10"], 10, [math.nan]])
def test_garbled_state_list_fails(config, key, bad):
    print(f"expecting {key} = {bad!r} to fail")

    with pytest.raises(config_module.ConfigError, match=f"\\[surrogate\\] {key} must be a list of positive numbers"):
        surrogate_settings(section(config, **{key: bad}))


def test_unseen_override_of_zero_fails(config):
    print("expecting 0 unseen points from the command line to fail")

    with pytest.raises(config_module.ConfigError, match="unseen points of at least 1, not 0"):
        surrogate_settings(config, unseen=0)


@pytest.mark.parametrize("bad", [True, 2.5])
def test_garbled_unseen_override_fails(config, bad):
    print(f"expecting an unseen override of {bad!r} to fail")

    with pytest.raises(config_module.ConfigError):
        surrogate_settings(config, unseen=bad)


# Ageing check of one point

@pytest.mark.parametrize("nmos_mv, pmos_mv", [(20.0, 30.0), (20.0, 0.0), (0.0, 30.0), (0.001, 0.0)])
def test_shifted_point_slows_by_just_above_zero(nmos_mv, pmos_mv):
    just_above = SlowdownCheck(point(nmos_mv, pmos_mv), (54.06, 54.49 + 1e-9), (54.06, 54.49))
    exactly = SlowdownCheck(point(nmos_mv, pmos_mv), (54.06, 54.49), (54.06, 54.49))
    just_below = SlowdownCheck(point(nmos_mv, pmos_mv), (54.06, 54.49 - 1e-9), (54.06, 54.49))
    print(f"growth {just_above.growth_ps:.3g}, {exactly.growth_ps:.3g}, {just_below.growth_ps:.3g} ps")

    assert just_above.shifted and just_above.passes
    assert not exactly.passes
    assert not just_below.passes


def test_unshifted_point_passes_only_without_change():
    same = SlowdownCheck(point(0.0, 0.0), (54.06, 54.49), (54.06, 54.49))
    slower = SlowdownCheck(point(0.0, 0.0), (54.06, 54.49 + 1e-9), (54.06, 54.49))
    faster = SlowdownCheck(point(0.0, 0.0), (54.06, 54.49 - 1e-9), (54.06, 54.49))
    print(f"unshifted growth {same.growth_ps}, {slower.growth_ps:.3g}, {faster.growth_ps:.3g} ps")

    assert not same.shifted and same.passes
    assert not slower.passes
    assert not faster.passes


def test_one_edge_faster_but_sum_slower_passes():
    # Order both edges as QN rise then QN fall
    check = SlowdownCheck(point(60.507, 40.684), (60.03, 54.41), (54.06, 54.49))
    print(f"QN fall 54.49 -> 54.41 ps, QN rise 54.06 -> 60.03 ps: growth {check.growth_ps:.3f} ps")

    assert check.growth_ps == pytest.approx(5.89, abs=1e-9)
    assert check.passes


def test_both_edges_faster_fails():
    check = SlowdownCheck(point(60.507, 40.684), (54.03, 54.41), (54.06, 54.49))
    print(f"both edges faster: growth {check.growth_ps:.3f} ps")

    assert not check.passes


# Local netlists

@pytest.fixture(scope="module")
def kit():
    return open_kit("asap7")


@pytest.fixture(scope="module")
def held_path(kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("netlists") / CORNER / f"{CELL}.sp"
    write_netlist(path, CellNetlist.from_file(kit.netlist(cell_vt(CELL)), CELL), {"M6": 35.0, "M12": 25.0},
                  ["held netlist of the surrogate run tests"])
    return path


@pytest.fixture(scope="module")
def local_deck(kit, held_path):
    base = open_testbench(held_path, str(kit.models("tt")), 0.7, 125.0, CELL)
    bench = replace(base, netlist=Path(netlist_name(CELL, 10.0, 20.0)))
    return clock_to_q_deck(bench, 29.31, 2.88, "rise")


def test_netlist_name():
    name = netlist_name(CELL, 10.0, 20.0)
    print(f"netlist name {name}")

    assert name == f"{CELL}_n10.000_p20.000.sp"
    assert netlist_name(CELL, 60.752608776402305, 0.0) == f"{CELL}_n60.753_p0.000.sp"


def test_attach_puts_the_included_netlist_beside_the_deck(kit, local_deck):
    name = netlist_name(CELL, 10.0, 20.0)
    files = {name: "* netlist at 10 mV and 20 mV\n", netlist_name(CELL, 0.0, 0.0): "* zero shift\n"}
    attached = LocalNetlists(None, files).attach(local_deck)
    print(f"attached files {[file for file, _ in attached.files]}")

    # Check the deck text and the model include are untouched
    assert f'.include "{name}"' in local_deck.text
    assert f'.include "{kit.models("tt")}"' in local_deck.text
    assert attached.text == local_deck.text
    assert (attached.name, attached.measures) == (local_deck.name, local_deck.measures)

    # Check only the included netlist is attached
    assert dict(attached.files) == {name: files[name]}


def test_attach_keeps_the_deck_files():
    deck = Deck("local", f'local netlist\n.include "/models/tt.pm"\n.include "extra.sp"\n'
                         f'.include "{netlist_name(CELL, 1.0, 2.0)}"\n.end\n', ("tcq",),
                (("extra.sp", "* extra\n"),))
    attached = LocalNetlists(None, {netlist_name(CELL, 1.0, 2.0): "* scaled\n"}).attach(deck)
    print(f"attached files {attached.files}")

    assert dict(attached.files) == {"extra.sp": "* extra\n", netlist_name(CELL, 1.0, 2.0): "* scaled\n"}
    assert list(attached.files) == sorted(attached.files)
    assert "/models/tt.pm" not in dict(attached.files)


def test_run_hands_attached_decks_to_the_runner(local_deck):
    calls = []

    class Recorder:
        def run(self, decks, label):
            calls.append((decks, label))
            return [{"tcq_rise": 1.0} for _ in decks]

    name = netlist_name(CELL, 10.0, 20.0)
    results = LocalNetlists(Recorder(), {name: "* scaled\n"}).run([local_deck, local_deck], label="clock to output")
    print(f"runner got {len(calls[0][0])} decks labelled {calls[0][1]!r}")

    assert results == [{"tcq_rise": 1.0}, {"tcq_rise": 1.0}]
    assert calls[0][1] == "clock to output"
    assert all(dict(deck.files) == {name: "* scaled\n"} for deck in calls[0][0])


def test_deck_key_holds_the_netlist_text_not_its_folder(kit, held_path, local_deck, tmp_path, monkeypatch):
    simulator = Simulator(str(kit.osdi()))
    name = netlist_name(CELL, 10.0, 20.0)
    text = held_path.read_text()

    # Place the same netlist in two project folders
    keys, attached_keys = [], []
    for folder in ("first", "second"):
        project = tmp_path / folder
        project.mkdir()
        (project / name).write_text(text)
        monkeypatch.chdir(project)
        keys.append(deck_key(local_deck, simulator))
        attached_keys.append(deck_key(LocalNetlists(None, {name: text}).attach(local_deck), simulator))
    print(f"by path {[key[:12] for key in keys]}, attached {[key[:12] for key in attached_keys]}")

    # Check the path changes the key of a plain include and not that of an attached one
    assert keys[0] != keys[1]
    assert attached_keys[0] == attached_keys[1]

    # Check the attached key still follows the text
    changed = deck_key(LocalNetlists(None, {name: text.replace("0.035", "0.036")}).attach(local_deck), simulator)
    assert "0.035" in text
    assert changed != attached_keys[0]


# Unseen checks and worst ratios

@pytest.mark.parametrize("bisection_ps, table_ps, fit_ps, table_ratio, fit_ratio", [
    (40.0, 41.0, 40.5, 0.5, 0.25), (100.0, 106.0, 97.5, 1.2, 0.5), (-40.0, -38.0, -42.5, 1.0, 1.25),
    (20.0, 22.0, 20.0, 1.0, 0.0),
])
def test_unseen_check_ratios(bisection_ps, table_ps, fit_ps, table_ratio, fit_ratio):
    item = check(table_ps, bisection_ps, fit_ps)
    print(f"bisection {bisection_ps} ps, table {table_ps} ps, fit {fit_ps} ps: {item.table_ratio}, {item.fit_ratio}")

    assert item.table_ratio == unseen_error(table_ps, bisection_ps)
    assert item.fit_ratio == unseen_error(fit_ps, bisection_ps)
    assert item.table_ratio == pytest.approx(table_ratio, abs=1e-12)
    assert item.fit_ratio == pytest.approx(fit_ratio, abs=1e-12)


@pytest.mark.parametrize("greatest_first", [True, False])
def test_table_worst_is_the_greatest_ratio(greatest_first):
    checks = [check(41.2, fit_ps=40.2), check(40.6, fit_ps=41.8)]
    if not greatest_first:
        checks.reverse()
    result = table("setup", checks)
    print(f"worst written {result.worst_ratio:.3f}, worst fit {result.worst_fit_ratio:.3f}")

    assert result.worst.table_ps == 41.2
    assert result.worst_ratio == pytest.approx(0.6, abs=1e-12)
    assert result.worst_fit_ratio == pytest.approx(0.9, abs=1e-12)


def test_table_runs_add_training_and_unseen():
    result = table("hold", [check(41.0), check(39.0)], runs=9)
    print(f"{result.runs} runs")

    assert result.runs == 27


@pytest.mark.parametrize("greatest_first", [True, False])
def test_run_worst_by_kind(greatest_first):
    setups = [table("setup", [check(41.0, fit_ps=40.1)], "rise"), table("setup", [check(42.5, fit_ps=40.3)], "fall")]
    holds = [table("hold", [check(38.5, fit_ps=41.7)], "rise"), table("hold", [check(40.2, fit_ps=39.7)], "fall")]
    if not greatest_first:
        setups.reverse()
        holds.reverse()
    result = run(setups + holds)
    print(f"setup {result.worst('setup'):.3f}, hold {result.worst('hold'):.3f}")

    assert result.worst("setup") == pytest.approx(1.25, abs=1e-12)
    assert result.worst("hold") == pytest.approx(0.75, abs=1e-12)
    assert result.worst("setup", fit=True) == pytest.approx(0.15, abs=1e-12)
    assert result.worst("hold", fit=True) == pytest.approx(0.85, abs=1e-12)


def test_run_without_a_kind_fails():
    result = run([table("setup", [check(41.0)])])
    print("expecting a run without a hold table to fail")

    with pytest.raises(SurrogateRunError, match="no hold table in the surrogate run"):
        result.worst("hold")
    with pytest.raises(SurrogateRunError, match="no nokit table"):
        result.worst("nokit")


def test_run_figures():
    tables = [table("setup", [check(41.0)]), table("hold", [check(39.0)])]
    slowdown = [SlowdownCheck(point(0.0, 0.0), (54.06, 54.49), (54.06, 54.49)),
                SlowdownCheck(point(60.507, 40.684), (60.03, 54.41), (54.06, 54.49)),
                SlowdownCheck(point(5.776, 48.226), (55.0, 54.6), (54.06, 54.49))]
    figures = run(tables, slowdown, states=12).figures()
    print(f"figures {figures}")

    # Count 12 states of a 4 x 5 and a 4 x 6 grid against 2 bisections a table
    assert figures["bisections"] == 4
    assert figures["direct_bisections"] == 12 * (20 + 24)
    assert figures["saving"] == pytest.approx(132.0)
    assert figures["runs_per_point"] == pytest.approx(7.0)
    assert figures["least_growth_ps"] == pytest.approx(1.05, abs=1e-9)
    assert figures["setup_worst_ratio"] == pytest.approx(0.5) and figures["hold_worst_ratio"] == pytest.approx(0.5)


def test_bisection_spread_of_the_default_tolerance():
    spread = bisection_spread_ps(Settings())
    print(f"spread {spread:.6f} ps")

    assert spread == 0.1 / math.sqrt(12)
    assert spread == pytest.approx(0.028868, abs=1e-6)
    assert bisection_spread_ps(Settings(tolerance_ps=0.2)) == pytest.approx(2 * spread, rel=1e-12)


# Read the bisected values

def test_committed_values_read_back():
    rows = read_values(Path(__file__).parent / "cases" / "surrogate" / "dffhqnx1_held1_ci.csv")
    print(f"{len(rows)} rows of {sorted({row['table'] for row in rows})}")
    assert len(rows) == 4 * (48 + 8)
    assert {row["origin"] for row in rows} == {"corner", "sobol", "unseen"}


@pytest.mark.parametrize("text", ["", "# only a comment\n", "table,origin,data_ps\nsetup_rise,corner,5.0\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    print(f"values file {text!r}")
    with pytest.raises(ValueError, match="expected the columns"):
        read_values(path)
