# Batched constraint search

import math
import re
from collections.abc import Callable, Generator
from dataclasses import dataclass, field

from ..spice import Deck, SpiceError
from .testbench import CharacterizationError

Point = tuple[float, float]


class ConstraintError(CharacterizationError):
    pass


PASS_FAIL_POINTS = ("every", "subset")


@dataclass(frozen=True)
class Settings:
    """Criteria, deck and search limits. Skews and times are in ps and the load in fF."""

    pushout_fraction: float = 0.10
    check_delays: float = 3.0
    rail_fraction: float = 0.10
    tolerance_ps: float = 0.1
    max_steps: int = 14
    step_ps: float = 1.0
    # The QN load is a delay index point, so the relaxed decks are those of the delay tables, and it is
    # the load of the time step study
    load_ff: float = 2.88
    # The first bracket holds both boundaries of every arc of DFFHQNx1 between 5 and 320 ps at both CI
    # corners (-50 to 74 ps) with room to spare
    bracket_ps: tuple[float, float] = (-100.0, 150.0)
    widen_factor: float = 3.0
    widen_limit: int = 6
    # Where a table searches the pass-fail boundary beside the pushout root: at every point, or at the
    # first, a middle and the last index value of each axis
    pass_fail_points: str = "every"

    def __post_init__(self):
        low, high = self.bracket_ps
        if not high > low:
            raise ValueError(f"the first bracket must rise, not [{low:g}, {high:g}] ps")
        if not 0 < self.pushout_fraction < self.check_delays - 1:
            raise ValueError(f"the pushout fraction {self.pushout_fraction:g} must lie between 0 and "
                             f"{self.check_delays - 1:g}, short of the pass-fail check")
        if not 0 < self.rail_fraction < 0.5:
            raise ValueError(f"the rail fraction must lie between 0 and 0.5, not {self.rail_fraction:g}")
        if self.tolerance_ps <= 0 or self.step_ps <= 0 or self.load_ff < 0:
            raise ValueError("the tolerance and time step must be positive and the load not negative")
        if self.pass_fail_points not in PASS_FAIL_POINTS:
            raise ValueError(f"pass_fail_points must be one of {', '.join(PASS_FAIL_POINTS)}, "
                             f"not {self.pass_fail_points!r}")
        if self.max_steps < 1 or self.widen_limit < 0 or self.widen_factor <= 1:
            raise ValueError("the step limit must be at least 1, the widening limit not negative and the "
                             "widening factor above 1")


@dataclass(frozen=True)
class Probe:
    point: Point
    skew: float


@dataclass(frozen=True)
class Sample:
    """One run: the pushout margin in volts (QN past VDD/2 towards its new level) and the pass-fail state."""

    skew: float
    pushout_margin: float
    passes: bool

    @property
    def pushout_passes(self) -> bool:
        return self.pushout_margin >= 0


@dataclass(frozen=True)
class Boundary:
    """The greatest failing skew and the least passing skew above it, None while a side is not seen."""

    failing: float | None
    passing: float | None

    @property
    def width(self) -> float:
        if self.failing is None or self.passing is None:
            return math.inf
        return self.passing - self.failing

    def fits(self, tolerance: float) -> bool:
        # Allow for rounding, so that two probes a tolerance apart count as converged
        return self.width <= tolerance * (1 + 1e-9)


@dataclass(frozen=True)
class Guess:
    """Expected pass-fail boundary and pushout root of a point, in ps."""

    pass_fail: float
    pushout: float


@dataclass(frozen=True)
class PointResult:
    """Both boundaries of one table point in ps.

    pushout is the value written to Liberty. When the pass-fail boundary lies above the pushout root,
    pushout takes the pass-fail value and failed_first is set. A point searched for the pushout alone
    has no pass-fail value (NaN) and pass_fail_searched unset.
    """

    point: Point
    pass_fail: float
    pushout: float
    pushout_root: float | None
    failed_first: bool
    pass_fail_bracket: tuple[float, float]
    pushout_bracket: tuple[float, float] | None
    pass_fail_steps: int
    pushout_steps: int
    pass_fail_stopped: bool
    pushout_stopped: bool
    widenings: int
    runs: int
    samples: tuple[Sample, ...] = field(repr=False, default=())
    pass_fail_searched: bool = True

    @property
    def stopped(self) -> bool:
        return self.pass_fail_stopped or self.pushout_stopped

    def guess(self) -> Guess:
        """The boundaries to start a neighbour from; an unsearched pass-fail boundary is guessed at the root."""
        pushout = self.pushout if self.pushout_root is None else self.pushout_root
        return Guess(self.pass_fail if self.pass_fail_searched else pushout, pushout)


def boundary(samples, passes: Callable[[Sample], bool]) -> Boundary:
    failing = [sample.skew for sample in samples if not passes(sample)]
    if not failing:
        return Boundary(None, min((sample.skew for sample in samples), default=None))
    low = max(failing)
    return Boundary(low, min((sample.skew for sample in samples if passes(sample) and sample.skew > low),
                             default=None))


def _opposite(first: float, second: float) -> bool:
    # Compare signs, not the product, which underflows to zero for a margin of one ulp
    return (first < 0 < second) or (second < 0 < first)


def brent(low: float, low_value: float, high: float, high_value: float,
          tolerance: float) -> Generator[float, float, tuple[float, float]]:
    """Brent's root finder, one abscissa per step, returning the final sign-change bracket.

    The caller sends the function value at each yielded abscissa. The search ends when the bracket
    is no wider than the tolerance.
    """
    if not _opposite(low_value, high_value):
        raise ValueError(f"no sign change between {low:g} and {high:g}")
    previous, previous_value = low, low_value
    current, current_value = high, high_value
    block, block_value = previous, previous_value
    step = last_step = current - previous

    while True:
        # Keep the sign change between current and block
        if _opposite(previous_value, current_value):
            block, block_value = previous, previous_value
            step = last_step = current - previous
        if abs(block_value) < abs(current_value):
            previous, current, block = current, block, current
            previous_value, current_value, block_value = current_value, block_value, current_value

        # Stop once the bracket fits the tolerance
        delta = tolerance / 2
        bisection = (block - current) / 2
        if abs(bisection) <= delta * (1 + 1e-9):
            return tuple(sorted((current, block)))

        # Interpolate when the last step made progress, else bisect
        if abs(last_step) > delta and abs(current_value) < abs(previous_value):
            if previous == block:
                trial = -current_value * (current - previous) / (current_value - previous_value)
            else:
                slope_previous = (previous_value - current_value) / (previous - current)
                slope_block = (block_value - current_value) / (block - current)
                trial = -current_value * (block_value * slope_block - previous_value * slope_previous) / (
                    slope_block * slope_previous * (block_value - previous_value))
            if 2 * abs(trial) < min(abs(last_step), 3 * abs(bisection) - delta):
                last_step, step = step, trial
            else:
                last_step = step = bisection
        else:
            last_step = step = bisection

        # Step at least half the tolerance, so that the far side of the root is reached
        previous, previous_value = current, current_value
        current += step if abs(step) > delta else math.copysign(delta, bisection)
        current_value = yield current


def _sign_value(sample: Sample) -> float:
    # Brent needs a strict sign, and a margin of exactly zero counts as passing
    return sample.pushout_margin if sample.pushout_margin != 0 else math.ulp(0.0)


def _at(samples: list[Sample], skew: float) -> Sample:
    return next(sample for sample in reversed(samples) if sample.skew == skew)


@dataclass
class _Outcome:
    found: Boundary = Boundary(None, None)
    steps: int = 0
    stopped: bool = False
    widenings: int = 0


def _bracket(samples: list[Sample], centre: float | None, settings: Settings, label: str, criterion: str,
             outcome: _Outcome, passes: Callable[[Sample], bool], settled: Callable[[Boundary], bool] | None = None):
    """Widen about the guess until the runs bracket the boundary, and return that bracket.

    A probe is placed on the side where the boundary lies, at a distance from the guess that grows
    by the widening factor at each step. A bracket that is still open after widen_limit widenings is
    an error. A closed bracket stops the widening once the next probe would fall outside it.
    """
    tolerance = settings.tolerance_ps
    while True:
        found = boundary(samples, passes)
        if settled is not None and settled(found):
            return found
        closed = found.failing is not None and found.passing is not None
        if closed and (centre is None or found.fits(tolerance)):
            return found

        # Find the side of the guess where the boundary lies
        reach = tolerance / 2 * settings.widen_factor ** outcome.widenings
        slack = tolerance * 1e-6
        if not closed:
            upward = found.failing is not None
        elif found.failing >= centre + reach - slack:
            upward = True
        elif found.passing <= centre - reach + slack:
            upward = False
        else:
            return found

        # Probe further out on that side
        if centre is None or outcome.widenings == settings.widen_limit:
            if closed:
                return found
            raise ConstraintError(f"{label}: every run {'fails' if upward else 'passes'} the {criterion} criterion "
                                  f"after {outcome.widenings} widenings")
        skew = centre + reach * settings.widen_factor * (1 if upward else -1)
        if closed and not found.failing < skew < found.passing:
            return found
        if not closed:
            skews = [sample.skew for sample in samples]
            skew = max(skew, max(skews) + tolerance) if upward else min(skew, min(skews) - tolerance)
        outcome.widenings += 1
        yield skew


def _pass_fail_search(samples: list[Sample], centre: float | None, settings: Settings, label: str,
                      outcome: _Outcome):
    """Bisect the pass-fail boundary over every run of the point, widening about the guess first."""
    def passes(sample):
        return sample.passes

    found = yield from _bracket(samples, centre, settings, label, "pass-fail", outcome, passes)
    while not found.fits(settings.tolerance_ps):
        if outcome.steps == settings.max_steps:
            outcome.stopped = True
            break
        outcome.steps += 1
        yield (found.failing + found.passing) / 2
        found = boundary(samples, passes)
    outcome.found = found


def _pushout_search(samples: list[Sample], centre: float | None, settings: Settings, label: str,
                    outcome: _Outcome):
    """Find the pushout root with Brent's method, widening about the guess first.

    When a run fails the pass-fail criterion and every run passes the pushout, the root lies below
    the pass-fail boundary and is not searched.
    """
    def passes(sample):
        return sample.pushout_passes

    def below_pass_fail(found: Boundary) -> bool:
        return found.failing is None and any(not sample.passes for sample in samples)

    found = yield from _bracket(samples, centre, settings, label, "pushout", outcome, passes, below_pass_fail)
    if below_pass_fail(found):
        outcome.found = found
        return

    # Restart Brent on the bracket of every run until that bracket fits the tolerance
    while not found.fits(settings.tolerance_ps) and not outcome.stopped:
        lower, upper = _at(samples, found.failing), _at(samples, found.passing)
        steps = brent(lower.skew, _sign_value(lower), upper.skew, _sign_value(upper), settings.tolerance_ps)
        try:
            skew = next(steps)
            while True:
                if outcome.steps == settings.max_steps:
                    outcome.stopped = True
                    break
                outcome.steps += 1
                yield skew
                skew = steps.send(_sign_value(_at(samples, skew)))
        except StopIteration:
            pass
        found = boundary(samples, passes)
    outcome.found = found


def point_search(point: Point, label: str, settings: Settings, guess: Guess | None = None,
                 pass_fail: bool = True) -> Generator[list[Probe], list[Sample], PointResult]:
    """Search both boundaries of one point, or the pushout root alone. Every yielded list of probes is one batch.

    Without a guess the first batch is the settings' bracket, and ends that give the same state are an
    error. With a guess the first batch holds a probe half the tolerance on each side of each guessed
    boundary, and a criterion whose runs do not bracket it widens by the widening factor, at most
    widen_limit times. The pushout root (Brent's method) and the pass-fail boundary (bisection over
    every run of the point) then advance side by side, one probe each per batch. Without pass_fail the
    pass-fail boundary is searched only when the run at the root fails it, because the boundary then
    lies above the root and gives the value.
    """
    samples: list[Sample] = []
    tolerance = settings.tolerance_ps

    def run(skews):
        probes = [Probe(point, float(skew)) for skew in skews]
        received = yield probes
        if len(received) != len(probes):
            raise ConstraintError(f"{label}: {len(received)} results for {len(probes)} runs")
        samples.extend(received)

    def advance(searches):
        wanted = {}
        for search in searches:
            try:
                wanted[search] = next(search)
            except StopIteration:
                pass
        while wanted:
            done = {sample.skew for sample in samples}
            fresh = [skew for skew in dict.fromkeys(wanted.values()) if skew not in done]
            if fresh:
                yield from run(fresh)
            asked, wanted = wanted, {}
            for search in asked:
                try:
                    wanted[search] = next(search)
                except StopIteration:
                    pass

    # Run the bracket or the probes about the guess
    if guess is None:
        low, high = settings.bracket_ps
        yield from run([low, high])
        low_sample, high_sample = samples
        if low_sample.passes:
            raise ConstraintError(f"{label}: both ends of the bracket [{low:g}, {high:g}] ps pass")
        if not (high_sample.passes and high_sample.pushout_passes):
            raise ConstraintError(f"{label}: both ends of the bracket [{low:g}, {high:g}] ps fail")
        pass_fail_centre = pushout_centre = None
    else:
        pass_fail_centre, pushout_centre = guess.pass_fail, guess.pushout
        centres = (pass_fail_centre, pushout_centre) if pass_fail else (pushout_centre,)
        yield from run(sorted({centre + side * tolerance / 2 for centre in centres for side in (-1, 1)}))

    # Advance both searches side by side, or the pushout alone
    pushout, pass_fail_outcome = _Outcome(), _Outcome()
    searches = [_pushout_search(samples, pushout_centre, settings, label, pushout)]
    if pass_fail:
        searches.append(_pass_fail_search(samples, pass_fail_centre, settings, label, pass_fail_outcome))
    yield from advance(searches)
    pushout_bracket = None if pushout.found.failing is None else (pushout.found.failing, pushout.found.passing)
    root = None if pushout_bracket is None else pushout_bracket[1]

    # Search the pass-fail boundary after all where the run at the root fails it
    searched = pass_fail or root is None or not _at(samples, root).passes
    if not pass_fail and searched:
        yield from advance([_pass_fail_search(samples, pass_fail_centre, settings, label, pass_fail_outcome)])
    if not searched:
        return PointResult(point, math.nan, root, root, False, (math.nan, math.nan), pushout_bracket, 0,
                           pushout.steps, False, pushout.stopped, pushout.widenings, len(samples), tuple(samples),
                           pass_fail_searched=False)

    # Take the pass-fail value where the cell fails before the pushout
    value = pass_fail_outcome.found.passing
    failed_first = root is None or value > root
    return PointResult(point, value, value if failed_first else root, root, failed_first,
                       (pass_fail_outcome.found.failing, value), pushout_bracket, pass_fail_outcome.steps,
                       pushout.steps, pass_fail_outcome.stopped, pushout.stopped,
                       pushout.widenings + pass_fail_outcome.widenings, len(samples), tuple(samples))


def extend(at: float, positions, values) -> float:
    """The polynomial through up to three values, taken in the logarithm of their index and evaluated at a new index."""
    logs = [math.log(position) for position in positions]
    target = math.log(at)
    total = 0.0
    for number, (log, value) in enumerate(zip(logs, values)):
        weight = 1.0
        for other_number, other in enumerate(logs):
            if other_number != number:
                weight *= (target - other) / (log - other)
        total += weight * value
    return total


def predict(results: dict[tuple[int, int], PointResult], row: int, column: int, index_1, index_2,
            reference: dict[tuple[int, int], Guess] | None = None) -> Guess | None:
    """Guess a point from the finished points before it in its row and column.

    With a reference (the same table at another corner) the difference from the reference is carried
    over instead of the value, and the first point starts at the reference.

    Inside the table the step from the row above is carried over from the two columns before, linear
    in the logarithm of the CLK transition. In the second column the step from the column before is
    carried along the D transition instead. Along the first row or column the last three points are
    extended as a quadratic in the logarithm of the transition.
    """
    def value(key, pick) -> float:
        own = pick(results[key].guess())
        return own if reference is None else own - pick(reference[key])

    def combine(pick) -> float:
        if row > 0 and column >= 2:
            columns = (column - 2, column - 1)
            steps = [value((row, other), pick) - value((row - 1, other), pick) for other in columns]
            return value((row - 1, column), pick) + extend(index_2[column], index_2[column - 2:column], steps)
        if row >= 2 and column > 0:
            rows = (row - 2, row - 1)
            steps = [value((other, column), pick) - value((other, column - 1), pick) for other in rows]
            return value((row, column - 1), pick) + extend(index_1[row], index_1[row - 2:row], steps)
        if row > 0 and column > 0:
            return value((row, column - 1), pick) + value((row - 1, column), pick) - value((row - 1, column - 1), pick)
        if row == 0:
            first = max(0, column - 3)
            return extend(index_2[column], index_2[first:column],
                          [value((0, other), pick) for other in range(first, column)])
        first = max(0, row - 3)
        return extend(index_1[row], index_1[first:row], [value((other, 0), pick) for other in range(first, row)])

    if (row, column) == (0, 0):
        return None if reference is None else reference[0, 0]
    guess = Guess(combine(lambda guess: guess.pass_fail), combine(lambda guess: guess.pushout))
    if reference is None:
        return guess
    return Guess(guess.pass_fail + reference[row, column].pass_fail, guess.pushout + reference[row, column].pushout)


def subset_indexes(count: int) -> list[int]:
    """The first, a middle and the last position of an axis of count index values."""
    if count < 1:
        raise ValueError("an axis needs at least one index value")
    return sorted({0, (count - 1) // 2, count - 1})


def pass_fail_points(rows: int, columns: int, where: str) -> set[tuple[int, int]]:
    """The table points whose pass-fail boundary is searched."""
    if where == "every":
        return {(row, column) for row in range(rows) for column in range(columns)}
    if where == "subset":
        return {(row, column) for row in subset_indexes(rows) for column in subset_indexes(columns)}
    raise ValueError(f"pass_fail_points must be one of {', '.join(PASS_FAIL_POINTS)}, not {where!r}")


def table_search(index_1, index_2, labels, settings: Settings,
                 reference: Callable[[Point], Guess] | None = None) -> Generator[list[Probe], list[Sample], list]:
    """Search every point of a table, each as soon as the points before it in its row and column are done.

    The points that can run form a front across the table, so the rows advance side by side, each one
    point behind the row before it. A reference gives the same table's boundaries at another corner,
    and the guesses follow the difference from it. The result holds the rows of point results.
    """
    results: dict[tuple[int, int], PointResult] = {}
    guesses = None if reference is None else {
        (row, column): reference((index_1[row], index_2[column]))
        for row in range(len(index_1)) for column in range(len(index_2))}
    active: dict[tuple[int, int], tuple[Generator, list[Probe]]] = {}
    started: set[tuple[int, int]] = set()
    pass_fail_at = pass_fail_points(len(index_1), len(index_2), settings.pass_fail_points)

    while True:
        # Start every point whose neighbours are done
        for row in range(len(index_1)):
            for column in range(len(index_2)):
                if (row, column) in started or (row > 0 and (row - 1, column) not in results) or (
                        column > 0 and (row, column - 1) not in results):
                    continue
                started.add((row, column))
                steps = point_search((index_1[row], index_2[column]), labels[row][column], settings,
                                     predict(results, row, column, index_1, index_2, guesses),
                                     pass_fail=(row, column) in pass_fail_at)
                active[row, column] = (steps, next(steps))
        if not active:
            break

        # Run the probes of every active point as one batch
        keys = list(active)
        received = yield [probe for key in keys for probe in active[key][1]]
        position = 0
        for key in keys:
            steps, probes = active.pop(key)
            part = received[position:position + len(probes)]
            position += len(probes)
            try:
                active[key] = (steps, steps.send(part))
            except StopIteration as stop:
                results[key] = stop.value
    return [[results[row, column] for column in range(len(index_2))] for row in range(len(index_1))]


@dataclass
class Search:
    """A search generator with the deck of a probe and the reading of its values."""

    name: str
    steps: Generator
    deck: Callable[[Probe], Deck]
    read: Callable[[Probe, dict, Deck], Sample]


# A run that stops with a time step too small is run once more at half the maximum time step. At the
# 2 ps step both trapezoidal and Gear integration stopped on QN of SDFHx1 where SE ramps during the CLK
# edge, while the same decks at 1 ps and 1.5 ps ran through.
TRAN_LINE = re.compile(r"^\.tran (\S+)p (\S+) 0 (\S+)p$", re.MULTILINE)


def finer_deck(deck: Deck) -> Deck:
    """The same deck at half the maximum time step; a deck without one .tran line of that form cannot be changed."""
    found = TRAN_LINE.findall(deck.text)
    if len(found) != 1 or found[0][0] != found[0][2]:
        raise ConstraintError(f"{deck.name}: no single .tran line with a step and an equal maximum step in ps")
    step, stop, _ = found[0]
    half = f"{float(step) / 2:.9g}p"
    text = TRAN_LINE.sub(f".tran {half} {stop} 0 {half}", deck.text)
    return Deck(f"{deck.name}, {half} step", text, deck.measures, deck.files)


def run_naming_failure(runner, decks: list[Deck], label: str, log: Callable[[str], None] | None = None) -> list[dict]:
    """Run a batch. When a run fails, the decks run one at a time to name the one that failed; a run that
    fails is run once more at half the time step, and a second failure is an error."""
    try:
        return runner.run(decks, label=label)
    except SpiceError:
        # The runs that ended before the failure come from the cache
        results = []
        for deck in decks:
            try:
                results.append(runner.run([deck], label=deck.name)[0])
            except SpiceError as error:
                if len(TRAN_LINE.findall(deck.text)) != 1:
                    raise ConstraintError(f"{deck.name}: {error}") from error
                retry = finer_deck(deck)
                try:
                    results.append(runner.run([retry], label=retry.name)[0])
                except SpiceError as second:
                    raise ConstraintError(f"{deck.name}: {error}; at half the time step: {second}") from second
                lines = str(error).splitlines()
                reason = next((line.strip() for line in lines if "timestep too small" in line.lower()), lines[0])
                (log or print)(f"{deck.name}: ngspice stopped ({reason}); the run at half the time step went "
                               f"through")
        return results


def run_searches(runner, searches: list[Search], log: Callable[[str], None] | None = None,
                 label: str = "constraint search") -> list:
    """Advance every search together, one batch of decks per round, and return their results in order."""
    results: list = [None] * len(searches)
    requests: dict[int, list[Probe]] = {}
    for index, search in enumerate(searches):
        try:
            requests[index] = next(search.steps)
        except StopIteration as stop:
            results[index] = stop.value

    round_number = 0
    while requests:
        round_number += 1

        # Run the probes of every active search as one batch
        batch = [(index, probe, searches[index].deck(probe)) for index, probes in requests.items()
                 for probe in probes]
        values = run_naming_failure(runner, [deck for _, _, deck in batch], f"{label}, round {round_number}", log)
        received: dict[int, list[Sample]] = {index: [] for index in requests}
        for (index, probe, deck), result in zip(batch, values):
            received[index].append(searches[index].read(probe, result, deck))

        # Hand each search its samples
        requests = {}
        for index, samples in received.items():
            try:
                requests[index] = searches[index].steps.send(samples)
            except StopIteration as stop:
                results[index] = stop.value
                if log:
                    log(f"{searches[index].name}: done in round {round_number}")
        if log:
            log(f"{label}: round {round_number}, {len(batch)} runs, {len(requests)} searches active")
    return results
