# Flop-to-flop path of DFFHQNx1 in ngspice

import pytest

from pinmargin.ageing import write_netlist
from pinmargin.characterize import capacitance, delay
from pinmargin.characterize.constraint_search import Settings
from pinmargin.characterize.testbench import CharacterizationError
from pinmargin.netlist import CellNetlist
from pinmargin.paths import EDGES, PathError
from pinmargin.paths import spice as path_spice

CELL = "DFFHQNx1_ASAP7_75t_R"

VDD = 0.7
TEMP = 25.0
CLOCK_SLEW_PS = 20.0

# Search at the 2 ps step of the paths bench, which takes about 40% less CPU time than 1 ps and moved
# every figure by under 0.06 ps. The 25 ps bracket holds all four boundaries at this corner
# (setup -0.1 to 9.2 ps, hold -3.9 to 12.6 ps) with 4 ps to spare and closes to 0.1 ps in 8 halvings.
SETTINGS = Settings(bracket_ps=(-8.0, 17.0), step_ps=2.0)

# The capture D loads the launch QN a little less than its charge capacitance does, so the arrival
# runs about 2% short of the clock-to-QN. The gap between the edges cancels that offset, and a swapped
# edge would turn its sign.
ARRIVAL_TOLERANCE = 0.03
EDGE_GAP_TOLERANCE_PS = 0.3

REPLAY_PS = 1.0


def drive(steps, passes):
    """Answer every batch of a bisection, and return its result and every interval it asked for."""
    asked = []
    intervals = next(steps)
    try:
        while True:
            asked.extend(intervals)
            intervals = steps.send([passes(interval) for interval in intervals])
    except StopIteration as stop:
        return stop.value, asked


@pytest.fixture(scope="module")
def models(kit) -> str:
    return str(kit.models("tt"))


@pytest.fixture(scope="module")
def fresh_netlist(kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("tt_0p70v_25c") / f"{CELL}.sp"
    write_netlist(path, CellNetlist.from_file(kit.netlist("R"), CELL), {}, ["fresh netlist of the path tests"])
    return path


@pytest.fixture(scope="module")
def path(runner, fresh_netlist, models):
    return path_spice.open_path(runner, fresh_netlist, models, VDD, TEMP, CLOCK_SLEW_PS, SETTINGS)


@pytest.fixture(scope="module")
def figures(runner, fresh_netlist, models):
    found = path_spice.spice_figures(runner, fresh_netlist, models, VDD, TEMP, CLOCK_SLEW_PS, SETTINGS, log=print)
    for edge in EDGES:
        print(found[edge])
    print(f"{runner.simulated} runs simulated, {runner.cached} read from the cache")
    return found


# Bisection on a synthetic flop

@pytest.mark.parametrize("passing_above", [True, False])
@pytest.mark.parametrize("low, high", [(-100.0, 150.0), (0.0, 10.0), (40.0, 90.0)])
def test_bisection_finds_boundary(low, high, passing_above):
    boundary = 12.34

    def passes(interval):
        return interval >= boundary if passing_above else interval <= boundary

    result, asked = drive(path_spice.bisection(low, high, passing_above, Settings(), "synthetic"), passes)
    print(f"bracket [{low:g}, {high:g}] ps: {result}")
    assert result.runs == len(asked)
    assert abs(result.passing - result.failing) <= Settings().tolerance_ps * (1 + 1e-9)
    assert passes(result.passing) and not passes(result.failing)
    assert result.widenings == (0 if low < boundary < high else 1)


def test_bisection_without_straddle_fails():
    settings = Settings(widen_limit=2)

    # Check that a bracket that passes everywhere fails after the widenings
    with pytest.raises(PathError, match="every run passes from .* after 2 widenings"):
        drive(path_spice.bisection(0.0, 10.0, True, settings, "synthetic"), lambda interval: True)

    # Check that ends in the wrong order fail at once
    with pytest.raises(PathError, match="the wrong way round"):
        drive(path_spice.bisection(0.0, 10.0, True, settings, "synthetic"), lambda interval: interval < 5.0)


def test_bisection_step_limit_fails():
    settings = Settings(max_steps=5)
    with pytest.raises(PathError, match="still wider than 0.1 ps after 5 halvings"):
        drive(path_spice.bisection(-100.0, 150.0, True, settings, "synthetic"), lambda interval: interval >= 12.34)


# Bad input

def test_bad_input_fails(runner, fresh_netlist, models, tmp_path):
    simulated = runner.simulated
    for netlist, model_file, slew in ((tmp_path / "missing.sp", models, CLOCK_SLEW_PS),
                                      (fresh_netlist, str(tmp_path / "missing.pm"), CLOCK_SLEW_PS),
                                      (fresh_netlist, models, 0.0), (fresh_netlist, models, -20.0)):
        with pytest.raises((PathError, CharacterizationError)) as error:
            path_spice.spice_figures(runner, netlist, model_file, VDD, TEMP, slew, SETTINGS, log=print)
        print(f"{netlist.name}, {model_file}, {slew:g} ps: {error.value}")
    assert runner.simulated == simulated


# Figures in ngspice

@pytest.mark.spice
def test_arrival_matches_clock_to_q(runner, path, figures):
    bench = path.bench

    # Measure the D pin capacitance and simulate the launch flop alone into it
    [values] = runner.run([capacitance.capacitance_deck(bench, "D")], label="D capacitance")
    loads = dict(zip(EDGES, capacitance.read_capacitance(values, VDD, bench.level(bench.output_bit(capacitance.STORED)), "D capacitance")))
    decks = [delay.clock_to_q_deck(bench, CLOCK_SLEW_PS, loads[edge], edge, SETTINGS.step_ps) for edge in EDGES]
    results = runner.run(decks, label="clock to QN at the D capacitance")
    reference = {edge: delay.read_edge(values, edge, VDD, deck.name)[0]
                 for edge, deck, values in zip(EDGES, decks, results)}

    # Compare each edge, then the gap between them
    for edge in EDGES:
        print(f"{edge}: arrival {figures[edge].arrival_ps:.3f} ps, clock to QN {reference[edge]:.3f} ps "
              f"into {loads[edge]:.4f} fF")
        assert figures[edge].arrival_ps == path.arrivals[edge].arrival_ps
        assert figures[edge].arrival_ps == pytest.approx(reference[edge], rel=ARRIVAL_TOLERANCE)
    gap = figures["rise"].arrival_ps - figures["fall"].arrival_ps
    reference_gap = reference["rise"] - reference["fall"]
    print(f"rise less fall: arrival {gap:.3f} ps, clock to QN {reference_gap:.3f} ps")
    assert abs(reference_gap) > 2 * EDGE_GAP_TOLERANCE_PS
    assert gap == pytest.approx(reference_gap, abs=EDGE_GAP_TOLERANCE_PS)


@pytest.mark.spice
def test_found_values_replay(runner, path, figures):
    probes = []
    for edge in EDGES:
        found = figures[edge]

        # Note that the setup interval of a falling D lies a little below its arrival, because the
        # flop's setup for that edge is slightly negative at this corner
        assert found.setup_interval_ps > found.hold_delay_ps > 0
        probes += [("setup", edge, found.setup_interval_ps), ("setup", edge, found.setup_interval_ps - REPLAY_PS),
                   ("hold", edge, found.hold_delay_ps), ("hold", edge, found.hold_delay_ps + REPLAY_PS)]

    # Replay each value and 1 ps past it on the failing side
    states = path_spice.run_intervals(runner, path, probes)
    for (kind, edge, interval), state in zip(probes, states):
        print(f"{kind} {edge} at {interval:.3f} ps: {'passes' if state else 'fails'}")
    assert states == [True, False, True, False] * len(EDGES)
