# Setup and hold of DFFHQNx1 in ngspice

import re

import pytest

from pinmargin.ageing import write_netlist
from pinmargin.characterize import constraint
from pinmargin.characterize.constraint_search import ConstraintError, Settings
from pinmargin.characterize.testbench import open_testbench
from pinmargin.jobs import Runner, default_jobs
from pinmargin.netlist import CellNetlist
from pinmargin.spice import Deck, Simulator

CELL = "DFFHQNx1_ASAP7_75t_R"

VDD = 0.7
TEMP = 25.0
POINT = (20.0, 20.0)

# A bracket that holds both boundaries of every arc at the point, narrower than the default to save runs
SETTINGS = Settings(bracket_ps=(-30.0, 60.0))

SWEEP_STEP_PS = 0.5


@pytest.fixture(scope="module")
def models(kit) -> str:
    return str(kit.models("tt"))


@pytest.fixture(scope="module")
def bench(kit, models, tmp_path_factory):
    path = tmp_path_factory.mktemp("tt_0p70v_25c") / f"{CELL}.sp"
    write_netlist(path, CellNetlist.from_file(kit.netlist("R"), CELL), {}, ["fresh netlist of the constraint tests"])
    return open_testbench(path, models, VDD, TEMP, CELL)


# One point of each kind

@pytest.mark.spice
@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "rise")])
def test_value_replays_and_sweeps(bench, models, runner, kind, edge):
    [result] = constraint.search_points(runner, bench.netlist, models, VDD, TEMP, kind, edge, [POINT], SETTINGS,
                                        cell=CELL, log=print)
    print(f"{constraint.arc_name(kind, edge)} at {POINT}: pushout {result.pushout:.3f} ps, pass-fail "
          f"{result.pass_fail:.3f} ps, {result.runs} runs")
    assert not result.stopped
    assert result.pass_fail <= result.pushout

    for criterion, value in (("pushout", result.pushout), ("pass_fail", result.pass_fail)):
        # Replay the value and 1 ps short of it
        holds, broken = constraint.replay(runner, bench, kind, edge, POINT, value, criterion, SETTINGS)
        print(f"{criterion} replay at {value:.3f} ps: holds {holds}, broken 1 ps short {broken}")
        assert holds and broken

        # Sweep 1 ps either side in half-picosecond steps
        swept = constraint.sweep(runner, bench, kind, edge, POINT, value, 1.0, SWEEP_STEP_PS, criterion, SETTINGS)
        print(f"{criterion} sweep: " + ", ".join(f"{skew:.2f} {'pass' if state else 'fail'}" for skew, state in swept))
        [(low, high)] = constraint.state_changes(swept)
        assert not swept[0][1] and swept[-1][1]
        assert value - SWEEP_STEP_PS <= low < high <= value + SWEEP_STEP_PS


@pytest.mark.spice
def test_off_grid_point_searches_the_pushout_alone_under_the_subset(bench, models, runner):
    found = {}
    for where in ("every", "subset"):
        settings = Settings(bracket_ps=SETTINGS.bracket_ps, pass_fail_points=where)
        [found[where]] = constraint.search_points(runner, bench.netlist, models, VDD, TEMP, "setup", "rise", [POINT],
                                                  settings, cell=CELL, log=print)
        print(f"pass-fail points {where}: pushout {found[where].pushout:.3f} ps, {found[where].runs} runs")

    # Expect the subset to leave the pass-fail boundary of a point off every grid unsearched
    every, subset = found["every"], found["subset"]
    assert every.pass_fail_searched and not every.failed_first
    assert not subset.pass_fail_searched and subset.runs < every.runs
    assert abs(subset.pushout - every.pushout) <= SETTINGS.tolerance_ps


# Relaxed clock-to-QN

class HeldDataRunner(Runner):
    """Holds D at its first level in every relaxed clock-to-QN deck, so QN never switches."""

    def run(self, decks, label="ngspice"):
        held = []
        for deck in decks:
            text = deck.text
            if " clock to QN " in deck.name:
                level = re.search(r"^vd d 0 pwl\(\S+ (\S+)", text, re.MULTILINE).group(1)
                text = re.sub(r"^vd d 0 pwl\(.*\)$", f"vd d 0 {level}", text, flags=re.MULTILINE)
            held.append(Deck(deck.name, text, deck.measures, deck.files))
        return super().run(held, label)


@pytest.mark.spice
def test_relaxed_deck_without_capture_names_the_arc(kit, bench, models, tmp_path):
    runner = HeldDataRunner(Simulator(str(kit.osdi())), build=tmp_path / "build", jobs=default_jobs(), quiet=True)

    message = r"hold fall_constraint at CLK 40 ps, relaxed skew: the clock-to-QN run failed \(.*measure  delay"
    with pytest.raises(ConstraintError, match=message):
        constraint.search_points(runner, bench.netlist, models, VDD, TEMP, "hold", "fall", [(10.0, 40.0)], SETTINGS,
                                 cell=CELL, log=print)
    assert runner.simulated == 0
    runner.cache.close()
