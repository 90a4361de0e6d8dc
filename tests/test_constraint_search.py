# Constraint search on synthetic flops

import math

import pytest

from pinmargin.characterize.constraint_search import (ConstraintError, Guess, PointResult, Sample, Search, Settings,
                                                      boundary, brent, extend, finer_deck, point_search, predict,
                                                      pass_fail_points, run_naming_failure, run_searches,
                                                      subset_indexes, table_search)
from pinmargin.spice import Deck, SpiceError

LABEL = "DFFHQNx1_ASAP7_75t_R setup rise_constraint at D 20 ps, CLK 20 ps"
POINT = (20.0, 20.0)
SETTINGS = Settings()


class Flop:
    """A synthetic flop: the pushout margin rises smoothly through zero at the root, pass-fail is a step."""

    def __init__(self, root: float, pass_fail: float, width: float = 1.5):
        self.root = root
        self.pass_fail = pass_fail
        self.width = width

    def sample(self, skew: float) -> Sample:
        margin = max(-0.35, 0.116 * (1 - math.exp(-(skew - self.root) / self.width)))
        return Sample(skew, margin, skew >= self.pass_fail)


class SignFlop(Flop):
    """Both criteria change state at one skew, with margins of equal size, so Brent bisects."""

    def sample(self, skew: float) -> Sample:
        passes = skew >= self.root
        return Sample(skew, 0.1 if passes else -0.1, passes)


def drive(steps, sample):
    """Answer every batch of a search generator, and return its result and every probe it asked for."""
    asked = []
    probes = next(steps)
    try:
        while True:
            asked.extend(probes)
            probes = steps.send([sample(probe) for probe in probes])
    except StopIteration as stop:
        return stop.value, asked


def search(flop: Flop, settings: Settings = SETTINGS, guess: Guess | None = None) -> PointResult:
    result, asked = drive(point_search(POINT, LABEL, settings, guess), lambda probe: flop.sample(probe.skew))
    print(f"root {flop.root:g}, pass-fail {flop.pass_fail:g} ps: pushout {result.pushout:.4f}, pass-fail "
          f"{result.pass_fail:.4f} ps, {result.runs} runs, steps {result.pushout_steps}/{result.pass_fail_steps}, "
          f"{result.widenings} widenings")
    assert result.runs == len(asked) == len({probe.skew for probe in asked})
    return result


def straddles(bracket, value: float, tolerance: float = SETTINGS.tolerance_ps) -> bool:
    low, high = bracket
    return low < value <= high and high - low <= tolerance * (1 + 1e-9)


# Convergence

@pytest.mark.parametrize("root, pass_fail", [(9.7, 7.2), (-12.03, -12.49), (41.3, 36.7)])
def test_converges_from_the_bracket(root, pass_fail):
    result = search(Flop(root, pass_fail))

    assert straddles(result.pushout_bracket, root)
    assert straddles(result.pass_fail_bracket, pass_fail)
    assert (result.pushout, result.pass_fail) == (result.pushout_bracket[1], result.pass_fail_bracket[1])
    assert not result.failed_first and not result.stopped
    assert result.widenings == 0


@pytest.mark.parametrize("error", [0.0, 0.04, -0.3, 1.2, -4.0])
def test_converges_from_a_guess(error):
    flop = Flop(9.7, 7.2)
    result = search(flop, guess=Guess(flop.pass_fail + error, flop.root + error))

    assert straddles(result.pushout_bracket, flop.root)
    assert straddles(result.pass_fail_bracket, flop.pass_fail)
    assert (result.widenings == 0) == (abs(error) < SETTINGS.tolerance_ps / 2)


def test_exact_guess_takes_one_batch():
    flop = Flop(9.7, 7.2)
    result = search(flop, guess=Guess(7.23, 9.72))

    assert result.runs == 4
    assert result.pushout_steps == result.pass_fail_steps == result.widenings == 0


def test_tolerance_is_the_bracket_width():
    settings = Settings(tolerance_ps=0.125, bracket_ps=(-1024.0, 1024.0))
    flop = SignFlop(100 / 3, 100 / 3)
    result = search(flop, settings)

    for bracket in (result.pushout_bracket, result.pass_fail_bracket):
        assert bracket[1] - bracket[0] == 0.125
        assert bracket[0] < flop.root <= bracket[1]


# Step limit

@pytest.mark.parametrize("high, stopped", [(1024.0, False), (1024.5, True)])
def test_step_limit(high, stopped):
    # A 2048 ps bracket halves to the 0.125 ps tolerance in exactly 14 steps, and a wider one needs 15
    settings = Settings(tolerance_ps=0.125, bracket_ps=(-1024.0, high))
    result = search(SignFlop(100 / 3, 100 / 3), settings)

    assert result.pushout_steps == result.pass_fail_steps == settings.max_steps
    assert result.pushout_stopped == result.pass_fail_stopped == result.stopped == stopped
    assert result.runs == 2 + settings.max_steps


def test_stopped_search_keeps_a_passing_value():
    flop = Flop(9.7, 7.2)
    settings = Settings(max_steps=2)
    result = search(flop, settings)

    assert result.stopped
    assert result.pushout_steps <= 2 and result.pass_fail_steps <= 2
    assert result.pushout >= flop.root and result.pass_fail >= flop.pass_fail


# Bracket ends

@pytest.mark.parametrize("flop, state", [
    (Flop(-110.0, -115.0), "pass"),
    (Flop(160.0, 155.0), "fail"),
    (Flop(160.0, 100.0), "fail"),
    (Flop(100.0, 160.0), "fail"),
])
def test_bracket_with_ends_in_one_state_fails(flop, state):
    with pytest.raises(ConstraintError, match=f"{LABEL}: both ends of the bracket \\[-100, 150\\] ps {state}"):
        search(flop)


# Widening about a guess

@pytest.mark.parametrize("distance, fails", [(0.44, False), (0.46, True)])
def test_widening_limit(distance, fails):
    # Two widenings by a factor of 3 reach 0.05 * 3**2 = 0.45 ps below the guess
    settings = Settings(widen_limit=2)
    flop = Flop(9.7, 7.2)
    guess = Guess(flop.pass_fail + distance, flop.root)

    if fails:
        with pytest.raises(ConstraintError, match=f"{LABEL}: every run passes the pass-fail criterion after 2 "
                                                  f"widenings"):
            search(flop, settings, guess)
    else:
        result = search(flop, settings, guess)
        assert result.widenings == 2
        assert straddles(result.pass_fail_bracket, flop.pass_fail)


@pytest.mark.parametrize("error", [0.3, -0.3])
def test_widening_follows_the_side_of_the_boundary(error):
    flop = Flop(9.7, 7.2)
    centre = flop.root + error
    result = search(flop, guess=Guess(flop.pass_fail, centre))

    pushout_probes = sorted(sample.skew for sample in result.samples if sample.skew > flop.pass_fail + 1.0)
    print(f"pushout probes {pushout_probes}")
    assert result.widenings >= 1
    assert straddles(result.pushout_bracket, flop.root)
    if error > 0:
        assert max(pushout_probes) <= centre + SETTINGS.tolerance_ps / 2
    else:
        assert min(pushout_probes) >= centre - SETTINGS.tolerance_ps / 2


# The two criteria

def test_pass_fail_lies_inside_the_pushout_bracket():
    flop = Flop(9.7, 7.2)
    result = search(flop)

    low, _ = SETTINGS.bracket_ps
    assert low <= result.pass_fail_bracket[0] < result.pass_fail_bracket[1] <= result.pushout_bracket[1]
    assert result.pass_fail < result.pushout
    # The pass-fail bisection reuses the runs of the pushout search, so it needs fewer steps than alone
    alone = math.ceil(math.log2((SETTINGS.bracket_ps[1] - low) / SETTINGS.tolerance_ps))
    assert result.pass_fail_steps < alone


@pytest.mark.parametrize("root, pass_fail, failed_first", [(9.7, 7.2, False), (7.2, 9.7, True)])
def test_value_is_the_later_boundary(root, pass_fail, failed_first):
    result = search(Flop(root, pass_fail))

    assert result.failed_first == failed_first
    assert result.pushout == max(result.pushout_root, result.pass_fail)
    if failed_first:
        assert result.pushout == result.pass_fail
        assert straddles(result.pass_fail_bracket, pass_fail)
    else:
        assert straddles(result.pushout_bracket, root)


def test_cell_that_fails_with_every_pushout_passing():
    result = search(Flop(-1000.0, 9.7))

    assert result.failed_first
    assert result.pushout_root is None and result.pushout_bracket is None
    assert result.pushout == result.pass_fail
    assert straddles(result.pass_fail_bracket, 9.7)


# Pieces of the search

def test_boundary_takes_the_greatest_failing_run():
    samples = [Sample(1.0, 0.0, True), Sample(2.0, 0.0, False), Sample(3.0, 0.0, True), Sample(0.0, 0.0, False)]

    assert boundary(samples, lambda sample: sample.passes) == boundary(samples[::-1], lambda sample: sample.passes)
    assert (boundary(samples, lambda sample: sample.passes).failing,
            boundary(samples, lambda sample: sample.passes).passing) == (2.0, 3.0)


def test_brent_converges_on_a_smooth_function():
    steps = brent(0.0, -1.0, 3.0, math.exp(3.0) - 2.0, 1e-9)
    count = 0
    try:
        value = next(steps)
        while True:
            count += 1
            value = steps.send(math.exp(value) - 2.0)
    except StopIteration as stop:
        low, high = stop.value
    print(f"{count} steps to [{low:.12f}, {high:.12f}]")
    assert low <= math.log(2.0) <= high and high - low <= 1e-9
    assert count < 14


def test_extend_is_exact_for_a_quadratic_in_the_logarithm():
    def curve(x):
        return 3.0 - 2.0 * math.log(x) + 0.4 * math.log(x) ** 2

    assert extend(320.0, (40.0, 80.0, 160.0), [curve(x) for x in (40.0, 80.0, 160.0)]) == pytest.approx(curve(320.0))
    assert extend(30.0, (10.0, 20.0), [5.0, 7.0]) == pytest.approx(7.0 + 2.0 * math.log(1.5) / math.log(2.0))


def exact_results(surface, index_1, index_2) -> dict:
    results = {}
    for row, x in enumerate(index_1):
        for column, y in enumerate(index_2):
            value = surface(x, y)
            results[row, column] = PointResult((x, y), value - 2.0, value, value, False, (value - 2.1, value - 2.0),
                                               (value - 0.1, value), 0, 0, False, False, 0, 0)
    return results


def test_prediction_of_a_surface_quadratic_in_the_logarithm():
    index = (5.0, 10.0, 20.0, 40.0, 80.0)

    def surface(x, y):
        return 4.0 + 2.0 * math.log(x) + 0.3 * math.log(x) ** 2 - 1.5 * math.log(y) + 0.2 * math.log(y) ** 2 \
            + 0.25 * math.log(x) * math.log(y)

    results = exact_results(surface, index, index)
    for row in range(len(index)):
        for column in range(len(index)):
            exact = (row >= 1 and column >= 2) or (row >= 2 and column >= 1) or (row == 0 and column >= 3) or (
                column == 0 and row >= 3)
            if exact:
                guess = predict(results, row, column, index, index)
                assert guess.pushout == pytest.approx(surface(index[row], index[column]))
                assert guess.pass_fail == pytest.approx(surface(index[row], index[column]) - 2.0)
    assert predict(results, 0, 0, index, index) is None
    assert predict(results, 0, 1, index, index) == results[0, 0].guess()


# Tables and batches

def surface_flop(point) -> Flop:
    x, y = point
    root = 8.0 + 4.0 * math.log(x / 5) - 2.5 * math.log(y / 5) + 0.3 * math.log(x / 5) ** 2
    return Flop(root, root - 2.0 - 0.2 * math.log(y / 5))


def test_table_search_seeds_each_point_from_its_neighbours():
    index_1, index_2 = (5.0, 20.0, 80.0, 320.0), (5.0, 10.0, 40.0, 160.0)
    labels = [[f"D {x:g} ps, CLK {y:g} ps" for y in index_2] for x in index_1]
    rows, asked = drive(table_search(index_1, index_2, labels, SETTINGS),
                        lambda probe: surface_flop(probe.point).sample(probe.skew))

    results = [result for row in rows for result in row]
    for result in results:
        flop = surface_flop(result.point)
        assert straddles(result.pushout_bracket, flop.root)
        assert straddles(result.pass_fail_bracket, flop.pass_fail)
    first, others = results[0], results[1:]
    mean = sum(result.runs for result in others) / len(others)
    print(f"first point {first.runs} runs, the others {mean:.2f} runs on average, {len(asked)} runs in all")
    assert first.widenings == 0 and first.runs > mean
    assert sum(result.runs for result in results) == len(asked)


def test_searches_share_each_batch():
    flops = {"setup": Flop(9.7, 7.2), "hold": Flop(-4.0, -4.5)}

    class Recorder:
        def __init__(self):
            self.batches = []

        def run(self, decks, label=""):
            self.batches.append([deck.name for deck in decks])
            return [{} for _ in decks]

    def make(name):
        return Search(name, point_search(POINT, f"{name} at {POINT}", SETTINGS),
                      lambda probe: Deck(f"{name} {probe.skew!r}", f"{name}\n{probe.skew!r}\n", ()),
                      lambda probe, values, deck: flops[name].sample(probe.skew))

    runner = Recorder()
    results = run_searches(runner, [make("setup"), make("hold")], log=print)

    assert [result.point for result in results] == [POINT, POINT]
    assert straddles(results[0].pushout_bracket, 9.7) and straddles(results[1].pushout_bracket, -4.0)
    low, high = SETTINGS.bracket_ps
    assert sorted(runner.batches[0]) == [f"hold {low!r}", f"hold {high!r}", f"setup {low!r}", f"setup {high!r}"]
    both = [batch for batch in runner.batches if {name.split()[0] for name in batch} == {"setup", "hold"}]
    assert len(both) >= min(results[0].runs, results[1].runs) // 2
    assert sum(len(batch) for batch in runner.batches) == results[0].runs + results[1].runs


def test_failed_run_is_named():
    class Failing:
        def run(self, decks, label=""):
            if any("120.0" in deck.name and deck.name.startswith("hold") for deck in decks):
                raise SpiceError("runs/0123/deck.sp: ngspice reported: timestep too small")
            return [{} for _ in decks]

    def make(name):
        return Search(name, point_search(POINT, f"{name} at {POINT}", Settings(bracket_ps=(-60.0, 120.0))),
                      lambda probe: Deck(f"{name} at {POINT}, skew {probe.skew!r}", f"{name}\n{probe.skew!r}\n", ()),
                      lambda probe, values, deck: Flop(9.7, 7.2).sample(probe.skew))

    with pytest.raises(ConstraintError, match=r"^hold at \(20.0, 20.0\), skew 120.0: .*timestep too small"):
        run_searches(Failing(), [make("setup"), make("hold")])


# Half the time step on a failed run

class StopsAtTwoPicoseconds:
    """Fails every run of the named deck at a 2 ps step, and at the finer step too when asked."""

    def __init__(self, failing: str, finer_fails: bool = False):
        self.failing, self.finer_fails, self.runs = failing, finer_fails, []

    def run(self, decks, label=""):
        for deck in decks:
            self.runs.append(deck.name)
            coarse = ".tran 2p 100p 0 2p" in deck.text
            if deck.name.startswith(self.failing) and (coarse or self.finer_fails):
                raise SpiceError(f"runs/0123/deck.sp: ngspice exited with 1\ndoAnalyses: TRAN:  Timestep too small; "
                                 f"trouble with node \"qn\" ({deck.name})")
        return [{"coarse": ".tran 2p 100p 0 2p" in deck.text} for deck in decks]


def stepped_deck(name: str) -> Deck:
    return Deck(name, f"{name}\nv1 a 0 1\n.options noopiter gminsteps=0\n.tran 2p 100p 0 2p\n.end\n", ("x",))


def test_failed_run_is_run_again_at_half_the_step():
    logged = []
    runner = StopsAtTwoPicoseconds("second")

    results = run_naming_failure(runner, [stepped_deck("first"), stepped_deck("second")], "batch", logged.append)

    assert results == [{"coarse": True}, {"coarse": False}]
    assert runner.runs[-1] == "second, 1p step"
    assert len(logged) == 1 and "second: ngspice stopped" in logged[0] and "half the time step" in logged[0]
    assert "Timestep too small" in logged[0]


def test_run_that_fails_at_half_the_step_too_is_an_error():
    with pytest.raises(ConstraintError, match=r"(?s)^second: .*Timestep too small.*; at half the time step: .*1p step"):
        run_naming_failure(StopsAtTwoPicoseconds("second", finer_fails=True),
                           [stepped_deck("first"), stepped_deck("second")], "batch")


def test_finer_deck_changes_only_the_tran_line():
    deck = stepped_deck("one")
    changed = finer_deck(deck)
    assert changed.text.replace(".tran 1p 100p 0 1p", ".tran 2p 100p 0 2p") == deck.text
    assert changed.measures == deck.measures
    for text in ("bare\n.end\n", "two\n.tran 2p 100p 0 1p\n.end\n", "x\n.tran 2p 9p 0 2p\n.tran 2p 9p 0 2p\n"):
        with pytest.raises(ConstraintError, match="no single .tran line"):
            finer_deck(Deck("bad", text, ()))


# Settings

@pytest.mark.parametrize("options", [
    {"bracket_ps": (10.0, 10.0)}, {"pushout_fraction": 0.0}, {"pushout_fraction": 2.0}, {"rail_fraction": 0.5},
    {"tolerance_ps": 0.0}, {"max_steps": 0}, {"widen_factor": 1.0}, {"widen_limit": -1},
])
def test_settings_out_of_range(options):
    with pytest.raises(ValueError):
        Settings(**options)


def test_default_settings():
    assert (SETTINGS.pushout_fraction, SETTINGS.check_delays, SETTINGS.rail_fraction, SETTINGS.tolerance_ps,
            SETTINGS.max_steps, SETTINGS.step_ps, SETTINGS.load_ff) == (0.10, 3.0, 0.10, 0.1, 14, 1.0, 2.88)


# Pushout alone

@pytest.mark.parametrize("error", [0.0, 0.8, -2.5])
def test_pushout_alone_matches_both_criteria(error):
    flop = Flop(9.7, 7.2)
    guess = Guess(7.2 + error, 9.7 + error)
    both = search(flop, guess=guess)
    alone, asked = drive(point_search(POINT, LABEL, SETTINGS, guess, pass_fail=False),
                         lambda probe: flop.sample(probe.skew))

    assert not alone.pass_fail_searched and both.pass_fail_searched
    assert math.isnan(alone.pass_fail) and not alone.failed_first
    assert straddles(alone.pushout_bracket, flop.root)
    assert abs(alone.pushout - both.pushout) <= SETTINGS.tolerance_ps
    assert alone.runs == len(asked) < both.runs
    assert alone.guess() == Guess(alone.pushout, alone.pushout)


@pytest.mark.parametrize("guess", [None, Guess(9.0, 7.5)])
def test_pushout_alone_searches_the_pass_fail_boundary_when_the_root_fails_it(guess):
    flop = Flop(7.2, 9.7)
    result, _ = drive(point_search(POINT, LABEL, SETTINGS, guess, pass_fail=False),
                      lambda probe: flop.sample(probe.skew))

    assert result.pass_fail_searched and result.failed_first
    assert result.pushout == result.pass_fail
    assert straddles(result.pass_fail_bracket, 9.7)


def test_pushout_alone_with_every_pushout_passing():
    flop = Flop(-1000.0, 9.7)
    result, _ = drive(point_search(POINT, LABEL, SETTINGS, pass_fail=False), lambda probe: flop.sample(probe.skew))

    assert result.pass_fail_searched and result.failed_first and result.pushout_root is None
    assert straddles(result.pass_fail_bracket, 9.7)


@pytest.mark.parametrize("count, positions", [(1, [0]), (2, [0, 1]), (3, [0, 1, 2]), (4, [0, 1, 3]),
                                              (5, [0, 2, 4]), (8, [0, 3, 7])])
def test_subset_of_an_axis(count, positions):
    assert subset_indexes(count) == positions


def test_subset_of_an_empty_axis_fails():
    with pytest.raises(ValueError):
        subset_indexes(0)
    with pytest.raises(ValueError, match="pass_fail_points"):
        pass_fail_points(3, 3, "some")
    with pytest.raises(ValueError, match="pass_fail_points"):
        Settings(pass_fail_points="some")


def test_table_search_with_the_pass_fail_subset():
    index_1, index_2 = (5.0, 20.0, 80.0, 320.0), (5.0, 10.0, 40.0, 160.0, 320.0)
    labels = [[f"D {x:g} ps, CLK {y:g} ps" for y in index_2] for x in index_1]
    subset = Settings(pass_fail_points="subset")
    rows, asked = drive(table_search(index_1, index_2, labels, subset),
                        lambda probe: surface_flop(probe.point).sample(probe.skew))
    every, every_asked = drive(table_search(index_1, index_2, labels, SETTINGS),
                               lambda probe: surface_flop(probe.point).sample(probe.skew))

    searched = {(row, column) for row, results in enumerate(rows) for column, result in enumerate(results)
                if result.pass_fail_searched}
    assert searched == {(row, column) for row in (0, 1, 3) for column in (0, 2, 4)}
    for row, results in enumerate(rows):
        for column, result in enumerate(results):
            flop = surface_flop(result.point)
            assert straddles(result.pushout_bracket, flop.root)
            assert abs(result.pushout - every[row][column].pushout) <= SETTINGS.tolerance_ps
            if result.pass_fail_searched:
                assert straddles(result.pass_fail_bracket, flop.pass_fail)
    print(f"pass-fail at the subset: {len(asked)} runs; at every point: {len(every_asked)} runs")
    assert len(asked) < len(every_asked)


def test_prediction_follows_the_difference_from_a_reference():
    index = (5.0, 10.0, 20.0, 40.0, 80.0)

    def reference_surface(x, y):
        return 30.0 * math.sin(x / 7.0) * math.cos(y / 5.0)

    def surface(x, y):
        return reference_surface(x, y) + 1.5 + 0.4 * math.log(x) - 0.3 * math.log(y)

    results = exact_results(surface, index, index)
    reference = {(row, column): Guess(reference_surface(x, y) - 2.0, reference_surface(x, y))
                 for row, x in enumerate(index) for column, y in enumerate(index)}

    # Expect the difference, linear in both logarithms, to be carried over exactly
    for row in range(len(index)):
        for column in range(len(index)):
            if (row, column) == (0, 0):
                assert predict(results, 0, 0, index, index, reference) == reference[0, 0]
                continue
            guess = predict(results, row, column, index, index, reference)
            expected = surface(index[row], index[column])
            if row >= 1 and column >= 1 or row >= 2 or column >= 2:
                assert guess.pushout == pytest.approx(expected)
                assert guess.pass_fail == pytest.approx(expected - 2.0)
    assert abs(predict(results, 3, 3, index, index).pushout - surface(40.0, 40.0)) > 1.0


@pytest.mark.parametrize("offset", [0.0, 1.7, -3.2])
def test_table_search_from_a_reference_corner(offset):
    index_1, index_2 = (5.0, 20.0, 80.0, 320.0), (5.0, 10.0, 40.0, 160.0)
    labels = [[f"D {x:g} ps, CLK {y:g} ps" for y in index_2] for x in index_1]

    def aged_flop(point) -> Flop:
        flop = surface_flop(point)
        return Flop(flop.root + offset, flop.pass_fail + offset)

    def reference(point) -> Guess:
        flop = surface_flop(point)
        return Guess(flop.pass_fail, flop.root)

    alone, alone_asked = drive(table_search(index_1, index_2, labels, SETTINGS),
                               lambda probe: aged_flop(probe.point).sample(probe.skew))
    guided, guided_asked = drive(table_search(index_1, index_2, labels, SETTINGS, reference),
                                 lambda probe: aged_flop(probe.point).sample(probe.skew))

    # Expect the same boundaries from fewer runs, the first point included
    for row, results in enumerate(guided):
        for column, result in enumerate(results):
            flop = aged_flop(result.point)
            assert straddles(result.pushout_bracket, flop.root)
            assert straddles(result.pass_fail_bracket, flop.pass_fail)
            assert abs(result.pushout - alone[row][column].pushout) <= SETTINGS.tolerance_ps
    print(f"offset {offset:+g} ps: {len(guided_asked)} runs with the reference, {len(alone_asked)} without")
    assert guided[0][0].runs < alone[0][0].runs
    assert len(guided_asked) < len(alone_asked)


def test_brent_with_a_margin_of_one_ulp():
    # A run exactly at the root passes with a margin of zero, which the search turns into one ulp
    steps = brent(8.623, -0.0257, 8.923, math.ulp(0.0), 0.1)
    skew = next(steps)
    assert 8.623 < skew < 8.923
    with pytest.raises(ValueError, match="no sign change"):
        next(brent(8.623, -0.0257, 8.923, -math.ulp(0.0), 0.1))
    with pytest.raises(ValueError, match="no sign change"):
        next(brent(8.623, 0.0257, 8.923, math.ulp(0.0), 0.1))
