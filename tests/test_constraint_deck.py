# Constraint decks and their output, without ngspice

import math
import re
from pathlib import Path

import pytest

from pinmargin.characterize import constraint, testbench
from pinmargin.characterize.constraint_search import ConstraintError, Guess, PointResult, Settings
from pinmargin.cells import load
from pinmargin.characterize.testbench import CharacterizationError, ramp_ps
from pinmargin.jobs import Runner, default_jobs
from pinmargin.liberty.model import ConstraintTable
from pinmargin.spice import Simulator, SpiceError, parse_output

CELL = "DFFHQNx1_ASAP7_75t_R"

VDD = 0.7
NOMINAL_PS = 62.4
SETTINGS = Settings()
BENCH = testbench.Testbench(Path("/cells/DFFHQNx1_ASAP7_75t_R.sp"), "/models/7nm_TT.pm", VDD, 25.0, load(CELL),
                            ("VSS", "VDD", "CLK", "D", "QN"), "N_M11_g", "N_M7_s").for_state("D", ())


def source(text: str, name: str) -> list[tuple[float, float]]:
    """The (time in ps, volts) corners of a PWL source of a deck."""
    line = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    return [(float(time.rstrip("p")), float(level)) for time, level in zip(line[::2], line[1::2])]


def crossings(corners, level: float) -> list[float]:
    """Times at which a piecewise-linear waveform crosses a level."""
    times = []
    for (start, low), (end, high) in zip(corners, corners[1:]):
        if (low - level) * (high - level) < 0:
            times.append(start + (level - low) / (high - low) * (end - start))
    return times


def measure_time(text: str, name: str, key: str = "at") -> float:
    return float(re.search(rf"^\.measure tran {name} .*\b{key}=([\d.]+)p", text, re.MULTILINE).group(1))


# Deck timing

@pytest.mark.parametrize("kind", constraint.KINDS)
@pytest.mark.parametrize("edge", constraint.EDGES)
@pytest.mark.parametrize("point", [(5.0, 5.0), (320.0, 5.0), (5.0, 320.0)])
@pytest.mark.parametrize("skew", [12.5, -30.0])
def test_data_edge_sits_at_the_skew(kind, edge, point, skew):
    deck = constraint.constraint_deck(BENCH, kind, edge, point, skew, NOMINAL_PS, SETTINGS)
    clock, data = source(deck.text, "vclk"), source(deck.text, "vd")

    # Check the CLK edge after the rewrite pulse
    clock_rises = crossings(clock, VDD / 2)[::2]
    assert len(clock_rises) == 2
    clock_half = clock_rises[1]
    assert clock[-1][0] - clock[-2][0] == pytest.approx(ramp_ps(point[1]))

    # Check the data edges
    captured = constraint.captured_bit(kind, edge)
    data_crossings = crossings(data, VDD / 2)
    if kind == "setup":
        assert data_crossings == pytest.approx([clock_half - skew])
        assert data[0][1] == VDD * (1 - captured) and data[-1][1] == VDD * captured
    else:
        assert data_crossings[1] == pytest.approx(clock_half + skew)
        assert [level for _, level in data[::2]] == [VDD * (1 - captured), VDD * captured, VDD * (1 - captured)]
    assert data[-1][0] - data[-2][0] == pytest.approx(ramp_ps(point[0]))
    assert data[-2][0] >= constraint.EARLIEST_RAMP_PS
    assert all(later > earlier for (earlier, _), (later, _) in zip(data, data[1:]))
    assert (edge == "rise") == (data[-2][1] < data[-1][1])

    # Check the start state and the measure instants
    assert f".ic v(x1.N_M11_g)={VDD * (1 - captured):.9g}" in deck.text
    assert measure_time(deck.text, "qn_pushout") == pytest.approx(clock_half + 1.1 * NOMINAL_PS)
    assert measure_time(deck.text, "qn_check") == pytest.approx(clock_half + 3 * NOMINAL_PS)
    window = measure_time(deck.text, "qn_low", "to") - measure_time(deck.text, "qn_low", "from")
    assert window >= 0.5 * NOMINAL_PS - 1e-6


def test_qn_edge_is_the_complement_of_the_captured_value():
    assert {(kind, edge): constraint.qn_edge(kind, edge) for kind in constraint.KINDS for edge in constraint.EDGES} == {
        ("setup", "rise"): "fall", ("setup", "fall"): "rise", ("hold", "rise"): "rise", ("hold", "fall"): "fall"}


def test_unknown_arc_is_refused():
    with pytest.raises(ValueError, match="unknown constraint kind 'recovery'"):
        constraint.constraint_deck(BENCH, "recovery", "rise", (5.0, 5.0), 0.0, NOMINAL_PS, SETTINGS)
    with pytest.raises(ValueError, match="unknown data edge 'both'"):
        constraint.constraint_deck(BENCH, "setup", "both", (5.0, 5.0), 0.0, NOMINAL_PS, SETTINGS)


# Reading a run

def values(**changes) -> dict[str, float]:
    base = {"qn_start": VDD, "qn_pushout": 0.2, "qn_check": 0.0, "qn_low": 0.0, "qn_high": 0.0}
    return {**base, **changes}


def rising(**changes) -> dict[str, float]:
    base = {"qn_start": 0.0, "qn_pushout": 0.5, "qn_check": VDD, "qn_low": VDD, "qn_high": VDD}
    return {**base, **changes}


def read(measured, kind="setup", edge="rise"):
    return constraint.read_sample(measured, BENCH, kind, edge, 10.0, SETTINGS, "deck.sp")


@pytest.mark.parametrize("high, passes", [(0.1 * VDD, True), (0.1 * VDD + 1e-6, False)])
def test_rail_limit_of_a_falling_qn(high, passes):
    assert read(values(qn_high=high)).passes == passes


@pytest.mark.parametrize("low, passes", [(0.9 * VDD, True), (0.9 * VDD - 1e-6, False)])
def test_rail_limit_of_a_rising_qn(low, passes):
    assert read(rising(qn_low=low), "hold", "rise").passes == passes


@pytest.mark.parametrize("measured, kind", [(values(qn_high=0.6), "setup"), (rising(qn_low=0.1), "hold")])
def test_qn_that_comes_back_after_the_check_fails(measured, kind):
    # QN sits at its new rail at the check instant and leaves it later in the window
    assert not read(measured, kind, "rise").passes


@pytest.mark.parametrize("pushout, margin", [(VDD / 2, 0.0), (VDD / 2 + 0.01, -0.01), (VDD / 2 - 0.01, 0.01)])
def test_pushout_margin_of_a_falling_qn(pushout, margin):
    sample = read(values(qn_pushout=pushout))

    assert sample.pushout_margin == pytest.approx(margin)
    assert sample.pushout_passes == (margin >= 0)


def test_pushout_margin_of_a_rising_qn():
    assert read(rising(qn_pushout=0.4), "hold", "rise").pushout_margin == pytest.approx(0.05)


@pytest.mark.parametrize("start, fails", [(VDD * 0.95 + 1e-3, False), (VDD * 0.95 - 1e-3, True)])
def test_qn_must_start_at_its_old_level(start, fails):
    if fails:
        with pytest.raises(CharacterizationError, match="QN at the CLK edge was"):
            read(values(qn_start=start))
    else:
        read(values(qn_start=start))


def test_missing_or_non_finite_value_fails():
    measured = values()
    del measured["qn_low"]
    with pytest.raises(ConstraintError, match="deck.sp: no value for qn_low"):
        read(measured)
    with pytest.raises(ConstraintError, match="deck.sp: qn_check is nan"):
        read(values(qn_check=float("nan")))


# ngspice output

@pytest.fixture
def log_text(cases) -> str:
    return (cases / "constraint_search.out").read_text()


def test_log_values(log_text):
    sample = read(parse_output(log_text, constraint.MEASURES, "deck.sp"))

    assert sample.pushout_margin == pytest.approx(VDD / 2 - 0.2744049)
    assert sample.passes


@pytest.mark.parametrize("name, edit, message", [
    ("qn_low", "", "no value for qn_low"),
    ("qn_pushout", "qn_pushout          =  failed", "measure qn_pushout failed"),
    ("qn_check", "qn_check            =  4.2.58226e-06", "no value for qn_check"),
    ("qn_start", "Error: measure  qn_start  : out of interval", "ngspice reported: Error: measure  qn_start"),
])
def test_garbled_log_fails(log_text, name, edit, message):
    line = re.search(rf"^{name} .*$", log_text, re.MULTILINE).group(0)

    with pytest.raises(SpiceError, match=re.escape(message)):
        parse_output(log_text.replace(line, edit), constraint.MEASURES, "deck.sp")


# Netlist input

def test_missing_netlist_fails_before_simulation(kit, tmp_path):
    runner = Runner(Simulator(str(kit.osdi())), build=tmp_path / "build", jobs=default_jobs(), quiet=True)
    missing = tmp_path / "netlists" / "tt_0p70v_125c_10y_held1" / f"{CELL}.sp"
    models = str(kit.models("tt"))
    calls = [
        lambda: constraint.search_tables(runner, missing, models, VDD, 125.0, [5.0, 40.0], [5.0, 40.0], cell=CELL, log=print),
        lambda: constraint.search_points(runner, missing, models, VDD, 125.0, "hold", "fall", [(20.0, 20.0)],
                                         cell=CELL, log=print),
    ]

    for call in calls:
        with pytest.raises(CharacterizationError, match=f"{re.escape(str(missing))} does not exist"):
            call()
    assert runner.simulated == 0
    assert not (tmp_path / "build").exists()


# Seeds for points off the table

def test_seed_from_a_table_of_values():
    table = ConstraintTable((5.0, 45.0), (5.0, 45.0), ((10.0, 6.0), (14.0, 2.0)))

    assert constraint.seed_guess(table, (25.0, 25.0)) == Guess(8.0, 8.0)
    assert constraint.seed_guess(table, (400.0, 1.0)) == Guess(14.0, 14.0)


def test_seed_from_a_searched_arc():
    index = (5.0, 45.0)
    results = []
    for row, data in enumerate(index):
        for column, clock in enumerate(index):
            pass_fail = 4.0 + row * 4 - column * 2
            results.append(PointResult((data, clock), pass_fail, pass_fail + 3.0, pass_fail + 3.0, False,
                                       (pass_fail - 0.1, pass_fail), (pass_fail + 2.9, pass_fail + 3.0), 0, 0, False,
                                       False, 0, 6))
    pass_fail = ConstraintTable(index, index, ((4.0, 2.0), (8.0, 6.0)))
    pushout = ConstraintTable(index, index, ((7.0, 5.0), (11.0, 9.0)))
    arc = constraint.ArcTables("hold", "fall", pushout, pass_fail, tuple(results), ((5.0, 60.0), (45.0, 70.0)))

    assert constraint.seed_guess(arc, (25.0, 5.0)) == Guess(6.0, 9.0)

    # Guess a point searched for the pushout alone at its root
    alone = list(results)
    alone[2] = PointResult((45.0, 5.0), math.nan, 11.0, 11.0, False, (math.nan, math.nan), (10.9, 11.0), 0, 0, False,
                           False, 0, 4, pass_fail_searched=False)
    partial = constraint.ArcTables("hold", "fall", pushout, ConstraintTable(index, index, ((4.0, 2.0), (math.nan, 6.0))),
                                   tuple(alone), ((5.0, 60.0), (45.0, 70.0)))
    assert constraint.seed_guess(partial, (25.0, 5.0)) == Guess(7.5, 9.0)
    with pytest.raises(ValueError, match="a hold fall_constraint table cannot seed setup fall_constraint"):
        constraint.search_points(None, Path("/missing.sp"), "/missing.pm", VDD, 25.0, "setup", "fall", [(5.0, 5.0)],
                                 seed=arc, cell=CELL)
