# Setup and hold of flip-flops

import functools
import math
from dataclasses import dataclass, replace

from ..cells import Constrained
from ..jobs import Runner
from ..liberty.model import ConstraintTable
from ..liberty.table import interpolate
from ..report import counted
from ..spice import Deck, SpiceError, render
from .constraint_search import (ConstraintError, Guess, Point, PointResult, Probe, Sample, Search, Settings,
                                point_search, run_naming_failure, run_searches, subset_indexes, table_search)
from .delay import (DATA_CHANGE_PS, DATA_RAMP_PS, EDGE_PS, REWRITE_END_PS, REWRITE_RAMP_PS, REWRITE_START_PS,
                    clock_to_q_deck, clock_wave, label_counts, read_edge)
from .grid import check_index
from .testbench import CharacterizationError, Testbench, check_level, open_testbench, pwl, ramp_ps, time_text

TEMPLATE = "constraint.sp.j2"
MEASURES = ("qn_start", "qn_pushout", "qn_check", "qn_low", "qn_high")
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")

# A hold deck moves D to the captured value at the delay deck's data change and keeps the delay
# deck's edge, so its setup is as relaxed as in the nominal clock-to-QN. The measured D ramp starts no
# earlier than that data change (40 ps after its end in a hold deck), and the CLK edge moves later
# when a skew asks for it.
EARLIEST_RAMP_PS = DATA_CHANGE_PS
HOLD_SETTLE_PS = 40.0

# The pass-fail window runs from the check instant to half a nominal clock-to-QN past it, and in a
# hold deck to at least one nominal clock-to-QN past the end of the D ramp, so that a QN that flips
# back after the check fails.
WINDOW_DELAYS = 0.5


def captured_bit(kind: str, edge: str) -> int:
    """The level of the constrained pin that the CLK edge must capture. A rise_constraint is for the pin rising."""
    if kind not in KINDS:
        raise ValueError(f"unknown constraint kind {kind!r}")
    if edge not in EDGES:
        raise ValueError(f"unknown data edge {edge!r}")
    rising = edge == "rise"
    if kind == "setup":
        return 1 if rising else 0
    return 0 if rising else 1


def qn_edge(kind: str, edge: str) -> str:
    """The flop starts at the complement of the captured value, so QN always switches at the edge."""
    return "fall" if captured_bit(kind, edge) else "rise"


def output_edge(bench: Testbench, kind: str, edge: str) -> str:
    """The edge of the cell's output when the flop captures the new value in the bench's side state."""
    return "rise" if bench.output_bit(bench.stored_from_pin(captured_bit(kind, edge))) else "fall"


def arc_name(kind: str, edge: str) -> str:
    return f"{kind} {edge}_constraint"


@dataclass(frozen=True)
class Timing:
    """Times in ps of one search deck."""

    edge: float
    clock_half: float
    data: tuple[tuple[float, float], ...]
    pushout: float
    check: float
    window_end: float


def deck_timing(bench: Testbench, kind: str, edge: str, data_ps: float, clock_ps: float, skew_ps: float,
                nominal_ps: float, pushout_fraction: float, check_delays: float) -> Timing:
    captured = captured_bit(kind, edge)
    data_ramp, clock_ramp = ramp_ps(data_ps), ramp_ps(clock_ps)
    old = bench.level(1 - captured)
    new = bench.level(captured)

    # Place the CLK edge late enough for the D ramp
    if kind == "setup":
        start = max(EARLIEST_RAMP_PS, EARLIEST_RAMP_PS + data_ramp / 2 + skew_ps - clock_ramp / 2)
    else:
        settled = DATA_CHANGE_PS + DATA_RAMP_PS + HOLD_SETTLE_PS
        start = max(EDGE_PS, settled + data_ramp / 2 - skew_ps - clock_ramp / 2)
    clock_half = start + clock_ramp / 2

    # Build D
    if kind == "setup":
        middle = clock_half - skew_ps
        data = ((0.0, old), (middle - data_ramp / 2, old), (middle + data_ramp / 2, new))
        data_end = middle + data_ramp / 2
    else:
        middle = clock_half + skew_ps
        data = ((0.0, old), (DATA_CHANGE_PS, old), (DATA_CHANGE_PS + DATA_RAMP_PS, new),
                (middle - data_ramp / 2, new), (middle + data_ramp / 2, old))
        data_end = middle + data_ramp / 2

    # Place the measures
    pushout = clock_half + (1 + pushout_fraction) * nominal_ps
    check = clock_half + check_delays * nominal_ps
    window_end = max(check + WINDOW_DELAYS * nominal_ps, data_end + nominal_ps)
    return Timing(start, clock_half, data, pushout, check, window_end)


def constraint_deck(bench: Testbench, kind: str, edge: str, point: Point, skew_ps: float, nominal_ps: float,
                    settings: Settings) -> Deck:
    """One active CLK edge with D changing at the given skew from it, the flop holding the opposite value."""
    data_ps, clock_ps = point
    if data_ps <= 0 or clock_ps <= 0:
        raise ValueError(f"the D and CLK transitions must be positive, not {data_ps:g} and {clock_ps:g} ps")
    if nominal_ps <= 0:
        raise ValueError(f"the nominal clock-to-QN must be positive, not {nominal_ps:g} ps")
    timing = deck_timing(bench, kind, edge, data_ps, clock_ps, skew_ps, nominal_ps, settings.pushout_fraction,
                         settings.check_delays)

    # Write the old value again, then ramp CLK
    vdd = bench.vdd
    clock = clock_wave(bench, [(0.0, 0), (REWRITE_START_PS, 0), (REWRITE_START_PS + REWRITE_RAMP_PS, 1),
                               (REWRITE_END_PS, 1), (REWRITE_END_PS + REWRITE_RAMP_PS, 0), (timing.edge, 0),
                               (timing.edge + ramp_ps(clock_ps), 1)])
    stored = bench.stored_from_pin(1 - captured_bit(kind, edge))

    label = f"{arc_name(kind, edge)}, D {data_ps:g} ps, CLK {clock_ps:g} ps, skew {skew_ps:.6g} ps"
    return render(
        TEMPLATE, f"{bench.cell} {label}", MEASURES, title=bench.title(label), models=bench.models,
        netlist=str(bench.netlist), temp=f"{bench.temp:g}", supply=f"{vdd:.9g}", data=pwl(list(timing.data)),
        clock=pwl(clock), load=f"{settings.load_ff:.9g}f", instance=bench.instance,
        initial=bench.hold_stored(stored), max_step=time_text(settings.step_ps), stop=time_text(timing.window_end),
        edge=time_text(timing.edge), pushout=time_text(timing.pushout), check=time_text(timing.check),
        window_end=time_text(timing.window_end), clock_node=bench.clock, data_node=bench.data,
        side_sources=bench.side_sources, output=bench.output,
    )


def read_sample(values: dict[str, float], bench: Testbench, kind: str, edge: str, skew_ps: float,
                settings: Settings, where: str) -> Sample:
    """Both criteria of one run, after checking that QN started at its old level."""
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise ConstraintError(f"{where}: no value for {', '.join(missing)}")
    for name in MEASURES:
        if not math.isfinite(values[name]):
            raise ConstraintError(f"{where}: {name} is {values[name]}")
    vdd = bench.vdd
    rising = output_edge(bench, kind, edge) == "rise"
    check_level(values["qn_start"], 0.0 if rising else vdd, vdd, "QN at the CLK edge", where)

    # Compare QN with VDD/2 at the pushout instant and with its new rail over the window
    limit = settings.rail_fraction * vdd
    if rising:
        margin = values["qn_pushout"] - bench.half
        passes = min(values["qn_check"], values["qn_low"]) >= vdd - limit
    else:
        margin = bench.half - values["qn_pushout"]
        passes = max(values["qn_check"], values["qn_high"]) <= limit
    return Sample(skew_ps, margin, passes)


@dataclass(frozen=True)
class ArcTables:
    """Both constraint tables of one arc with the search of every point, row by row.

    abandoned says why the guesses of a written table were dropped and the table searched again from the
    bracket, and abandoned_runs counts the runs spent before that, which count with the table.
    """

    kind: str
    edge: str
    pushout: ConstraintTable
    pass_fail: ConstraintTable
    points: tuple[PointResult, ...]
    nominal_ps: tuple[tuple[float, float], ...]
    pin: str = ""
    when: str | None = None
    abandoned: str | None = None
    abandoned_runs: int = 0
    # The side state whose search gave each point, row by row; empty where the when allows one state alone
    slowest: tuple[str, ...] = ()

    @property
    def runs(self) -> int:
        return sum(result.runs for result in self.points) + self.abandoned_runs

    def slowest_counts(self) -> list[tuple[str, int]]:
        """The side states that set this table's points and how many each set, most first."""
        return label_counts(self.slowest)


def subset_gaps(arc: ArcTables) -> list[float]:
    """Pushout minus pass-fail in ps at the points of the arc's 3x3 subset (the first, a middle and the
    last index value of each axis), row by row.

    A point outside the subset whose pass-fail boundary was searched after all, because the run at its
    pushout root failed, is left out, so that the gap of every arc comes from the same points. A subset
    point without a pass-fail value is an error."""
    index_1, index_2 = arc.pushout.index_1, arc.pushout.index_2
    if len(arc.points) != len(index_1) * len(index_2):
        raise ConstraintError(f"{arc_name(arc.kind, arc.edge)}: {len(arc.points)} point results for a "
                              f"{len(index_1)} x {len(index_2)} table")
    gaps = []
    for row in subset_indexes(len(index_1)):
        for column in subset_indexes(len(index_2)):
            result = arc.points[row * len(index_2) + column]
            if not result.pass_fail_searched or math.isnan(result.pass_fail):
                raise ConstraintError(f"{arc_name(arc.kind, arc.edge)}: the subset point {result.point} has no "
                                      f"pass-fail value")
            gaps.append(result.pushout - result.pass_fail)
    return gaps


def nominal_clock_to_q(runner: Runner, bench: Testbench, arcs, clocks, settings: Settings) -> dict:
    """Relaxed clock-to-QN in ps by (kind, edge, CLK transition), from the delay deck at the settings' load."""
    keys = [(kind, edge, float(clock)) for kind, edge in arcs for clock in clocks]
    decks = [clock_to_q_deck(bench, clock, settings.load_ff, output_edge(bench, kind, edge), settings.step_ps)
             for kind, edge, clock in keys]
    try:
        results = runner.run(decks, label=f"{bench.cell} relaxed clock to QN")
    except SpiceError:
        # Run the decks one at a time to name the failing one, the others come from the cache
        for (kind, edge, clock), deck in zip(keys, decks):
            try:
                runner.run([deck], label=f"{bench.cell} relaxed clock to QN")
            except SpiceError as error:
                raise ConstraintError(f"{arc_name(kind, edge)} at CLK {clock:g} ps, relaxed skew: the clock-to-QN "
                                      f"run failed ({error})") from error
        raise

    nominal = {}
    for (kind, edge, clock), deck, values in zip(keys, decks, results):
        try:
            nominal[kind, edge, clock], _ = read_edge(values, output_edge(bench, kind, edge), bench.vdd, deck.name)
        except CharacterizationError as error:
            raise ConstraintError(f"{arc_name(kind, edge)} at CLK {clock:g} ps, relaxed skew: {error}") from None
    return nominal


def arc_search(name: str, steps, bench: Testbench, kind: str, edge: str, nominal: dict,
               settings: Settings) -> Search:
    def deck(probe: Probe) -> Deck:
        return constraint_deck(bench, kind, edge, probe.point, probe.skew, nominal[kind, edge, probe.point[1]],
                               settings)

    def read(probe: Probe, values: dict, deck: Deck) -> Sample:
        return read_sample(values, bench, kind, edge, probe.skew, settings, deck.name)

    return Search(name, steps, deck, read)


def point_label(bench: Testbench, kind: str, edge: str, point: Point) -> str:
    state = f" ({bench.state_label})" if bench.side else ""
    return f"{bench.cell} {arc_name(kind, edge)}{state} at D {point[0]:g} ps, CLK {point[1]:g} ps"


def entry_bench(bench: Testbench, entry: Constrained | None, side=None) -> Testbench:
    """The bench of one constrained pin in one side state, by default the entry's first; the pin must be able
    to change the stored value there."""
    if entry is None:
        entry = bench.description.constraints[0]
    try:
        return bench.for_state(entry.pin, entry.sides[0] if side is None else side)
    except CharacterizationError as error:
        raise ConstraintError(f"{entry.pin}{'' if entry.when is None else ' when ' + entry.when}: {error}") from None


def entry_benches(bench: Testbench, entry: Constrained | None) -> list[Testbench]:
    """A bench for every side state that the entry's when allows."""
    entry = entry or bench.description.constraints[0]
    return [entry_bench(bench, entry, side) for side in entry.sides]


def slowest_state(results) -> int:
    """The position of the result with the greatest pushout value of one point over several side states,
    the first on a tie."""
    results = list(results)
    if not results or len({result.point for result in results}) != 1:
        raise ConstraintError(f"no single point to take the slowest side state of: "
                              f"{[result.point for result in results]}")
    return max(range(len(results)), key=lambda number: (results[number].pushout, -number))


def slowest_point(results) -> PointResult:
    """The result with the greatest pushout value of one point over several side states, the first on a tie,
    counting the runs of all of them."""
    results = list(results)
    return replace(results[slowest_state(results)], runs=sum(result.runs for result in results))


@dataclass(frozen=True)
class TableJob:
    """One constrained pin under one when, one kind, both edges, on one grid."""

    entry: Constrained | None
    kind: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]


def search_tables(runner: Runner, netlist_path, models, vdd: float, temp: float, index_1, index_2,
                  settings: Settings = Settings(), kinds=KINDS, edges=EDGES, *, cell: str, log=print,
                  entry: Constrained | None = None) -> dict[tuple[str, str], ArcTables]:
    """Search every arc of one constrained pin over its transition (index_1, ps) by CLK transition (index_2, ps).

    entry picks the pin and its when, by default the cell's first, and each table is the slowest of its side states.
    """
    jobs = [TableJob(entry, kind, index_1, index_2) for kind in kinds]
    found = search_cell_tables(runner, netlist_path, models, vdd, temp, jobs, settings, edges, cell=cell, log=log)
    return {(kind, edge): tables for (_, kind, edge), tables in found.items()}


def guided_table_search(index_1, index_2, labels, settings: Settings, reference: ArcTables | ConstraintTable | None,
                        name: str, log=print):
    """Search one table from the guesses of its reference. The result is the rows of point results, why the
    guesses were dropped (None when they were kept) and the runs spent before that.

    A written table, or the same table at the corner before, can hold a value far from the cell's own
    here, and the difference carried from it can then put a neighbour's guess beyond the widening
    limit. (DFFHQNx3's hold fall_constraint at D 320 ps, CLK 5 ps lay at -0.58 ps at
    tt_0p70v_125c_10y_held0 against 34.01 ps at tt_0p70v_125c, in the library run at commit b012b51.)
    Such a search is started again from the settings' bracket instead of failing the run, and the runs
    spent before it count with the table.
    """
    guide = None if reference is None else functools.partial(seed_guess, reference)
    steps = table_search(index_1, index_2, labels, settings, guide)
    if reference is None:
        rows = yield from steps
        return rows, None, 0

    # Follow the reference until a point cannot bracket its boundary
    spent = 0
    try:
        probes = next(steps)
        while True:
            spent += len(probes)
            probes = steps.send((yield probes))
    except StopIteration as stop:
        return stop.value, None, 0
    except ConstraintError as error:
        reason = str(error)
    what = "written table" if isinstance(reference, ConstraintTable) else "corner before"
    log(f"{name}: {reason}; the guesses of the {what} are dropped after {spent} runs and the table is "
        f"searched again from the bracket")

    # Search the table again without guesses
    rows = yield from table_search(index_1, index_2, labels, settings)
    return rows, reason, spent


def search_cell_tables(runner: Runner, netlist_path, models, vdd: float, temp: float, jobs, settings: Settings,
                       edges=EDGES, *, cell: str, log=print,
                       references: dict[tuple[int, str, str], ArcTables | ConstraintTable] | None = None
                       ) -> dict[tuple[int, str, str], ArcTables]:
    """Search the tables of several constrained pins, side states and kinds of one cell side by side.

    The result is keyed by (job number, kind, edge). Within an arc the rows advance together, each
    point starting from a guess made of the finished points before it in its row and column. An arc
    with a reference (its tables at another corner, or its written pushout table, by the same key)
    guesses from the difference to it, every side state alike. Every side state is checked before
    anything is simulated.
    """
    references = references or {}
    for (number, kind, edge), reference in references.items():
        if isinstance(reference, ArcTables) and (reference.kind, reference.edge) != (kind, edge):
            raise ValueError(f"a {arc_name(reference.kind, reference.edge)} table cannot be the reference of "
                             f"{arc_name(kind, edge)}")
    base = open_testbench(netlist_path, models, vdd, temp, cell)
    prepared = []
    for job in jobs:
        for edge in edges:
            captured_bit(job.kind, edge)
        prepared.append((job, entry_benches(base, job.entry), check_index(job.index_1, "index_1"),
                         check_index(job.index_2, "index_2")))

    # Start one search per arc and side state
    searches, keys = [], []
    for number, (job, benches, index_1, index_2) in enumerate(prepared):
        arcs = [(job.kind, edge) for edge in edges]
        for bench in benches:
            nominal = nominal_clock_to_q(runner, bench, arcs, index_2, settings)
            for kind, edge in arcs:
                labels = [[point_label(bench, kind, edge, (data, clock)) for clock in index_2] for data in index_1]
                name = f"{bench.data_pin} {arc_name(kind, edge)}"
                state = f" ({bench.state_label})" if bench.side else ""
                steps = guided_table_search(index_1, index_2, labels, settings, references.get((number, kind, edge)),
                                            f"{base.cell} {name}{state}", log)
                searches.append(arc_search(name, steps, bench, kind, edge, nominal, settings))
                keys.append((number, kind, edge, nominal, bench.state_label))
    found = run_searches(runner, searches, log, label=f"{base.cell} constraint search")

    # Take the slowest side state at every point
    states: dict[tuple[int, str, str], list] = {}
    for (number, kind, edge, nominal, label), outcome in zip(keys, found):
        states.setdefault((number, kind, edge), []).append((*outcome, nominal, label))
    tables = {}
    for (number, kind, edge), searched in states.items():
        job, _, index_1, index_2 = prepared[number]
        entry = job.entry or base.description.constraints[0]
        by_point = [results for row in range(len(index_1)) for results in zip(*(rows[row] for rows, *_ in searched))]
        chosen = [slowest_state(results) for results in by_point]
        results = tuple(replace(found_at[position], runs=sum(result.runs for result in found_at))
                        for found_at, position in zip(by_point, chosen))
        slowest = tuple(searched[position][4] for position in chosen) if len(searched) > 1 else ()
        rows = [results[row * len(index_2):(row + 1) * len(index_2)] for row in range(len(index_1))]
        pushout = ConstraintTable(index_1, index_2, tuple(tuple(result.pushout for result in row) for row in rows))
        pass_fail = ConstraintTable(index_1, index_2, tuple(tuple(result.pass_fail for result in row) for row in rows))
        arc_nominal = tuple((clock, max(nominal[kind, edge, clock] for _, _, _, nominal, _ in searched))
                            for clock in index_2)
        reasons = [reason for _, reason, _, _, _ in searched if reason is not None]
        abandoned_runs = sum(spent for _, _, spent, _, _ in searched)
        tables[number, kind, edge] = ArcTables(kind, edge, pushout, pass_fail, results, arc_nominal, entry.pin,
                                               entry.when, "; ".join(reasons) or None, abandoned_runs, slowest)
        runs = tables[number, kind, edge].runs
        state = "" if entry.when is None else f" when {entry.when}"
        dropped = f", {abandoned_runs} of them before the reference's guesses were dropped" if reasons else ""
        log(f"{entry.pin}{state} {arc_name(kind, edge)}: {len(results)} points, {counted(len(searched), 'side state')}, "
            f"{runs} runs{dropped}, {runs / len(results):.2f} per point, "
            f"{sum(result.failed_first for result in results)} fail before the pushout, "
            f"{sum(result.stopped for result in results)} stopped at the step limit")
    return tables


def seed_guess(seed: ArcTables | ConstraintTable, point: Point) -> Guess:
    """Interpolate a searched arc or a table of written values at a point, held at the table's edges.

    A table of written values guesses both boundaries at its value.
    """
    table = seed.pushout if isinstance(seed, ArcTables) else seed
    index_1, index_2 = table.index_1, table.index_2
    x = min(max(point[0], index_1[0]), index_1[-1])
    y = min(max(point[1], index_2[0]), index_2[-1])
    if not isinstance(seed, ArcTables):
        value = interpolate(table, x, y, "constraint seed")
        return Guess(value, value)
    guesses = [[result.guess() for result in seed.points[row * len(index_2):(row + 1) * len(index_2)]]
               for row in range(len(index_1))]
    roots = tuple(tuple(guess.pushout for guess in row) for row in guesses)
    boundaries = tuple(tuple(guess.pass_fail for guess in row) for row in guesses)
    where = f"{arc_name(seed.kind, seed.edge)} seed"
    return Guess(interpolate(ConstraintTable(index_1, index_2, boundaries), x, y, where),
                 interpolate(ConstraintTable(index_1, index_2, roots), x, y, where))


@dataclass(frozen=True)
class PointJob:
    """Points of one arc of one constrained pin under one when, with the table that seeds their guesses."""

    entry: Constrained | None
    kind: str
    edge: str
    points: tuple[Point, ...]
    seed: ArcTables | ConstraintTable | None = None


def search_points(runner: Runner, netlist_path, models, vdd: float, temp: float, kind: str, edge: str, points,
                  settings: Settings = Settings(), seed: ArcTables | ConstraintTable | None = None, *,
                  cell: str, log=print, entry: Constrained | None = None) -> list[PointResult]:
    """Search arbitrary (pin transition, CLK transition) points of one arc side by side.

    With a seed (a searched arc, or a table of its written values) every point starts from the seed
    interpolated there, or else from the settings' bracket. entry picks the pin and its when, by default
    the cell's first, and each point takes the slowest of its side states.
    """
    job = PointJob(entry, kind, edge, tuple(points), seed)
    return search_point_sets(runner, netlist_path, models, vdd, temp, [job], settings, cell=cell, log=log)[0]


def search_point_sets(runner: Runner, netlist_path, models, vdd: float, temp: float, jobs, settings: Settings,
                      *, cell: str, log=print) -> list[list[PointResult]]:
    """Search the points of several arcs side by side, one list of results a job. Every side state and
    seed is checked before anything is simulated.

    Points off a table's grid search the pass-fail boundary beside the pushout root only where the
    settings search it at every table point; otherwise the pushout root alone, with the pass-fail
    boundary where the run at the root fails it."""
    for job in jobs:
        captured_bit(job.kind, job.edge)
        if isinstance(job.seed, ArcTables) and (job.seed.kind, job.seed.edge) != (job.kind, job.edge):
            raise ValueError(f"a {arc_name(job.seed.kind, job.seed.edge)} table cannot seed "
                             f"{arc_name(job.kind, job.edge)}")
    base = open_testbench(netlist_path, models, vdd, temp, cell)
    prepared = []
    for job in jobs:
        points = [(float(data), float(clock)) for data, clock in job.points]
        prepared.append((job, entry_benches(base, job.entry), points))

    # Start one search per point and side state
    searches, owners = [], []
    for number, (job, benches, points) in enumerate(prepared):
        if not points:
            continue
        for state, bench in enumerate(benches):
            nominal = nominal_clock_to_q(runner, bench, [(job.kind, job.edge)],
                                         sorted({clock for _, clock in points}), settings)
            for position, point in enumerate(points):
                label = point_label(bench, job.kind, job.edge, point)
                guess = None if job.seed is None else seed_guess(job.seed, point)
                steps = point_search(point, label, settings, guess, pass_fail=settings.pass_fail_points == "every")
                searches.append(arc_search(label, steps, bench, job.kind, job.edge, nominal, settings))
                owners.append((number, position))
    results = run_searches(runner, searches, log, label=f"{base.cell} constraint points")

    # Take the slowest side state of every point
    by_point: dict[tuple[int, int], list[PointResult]] = {}
    for owner, result in zip(owners, results):
        by_point.setdefault(owner, []).append(result)
    found = [[slowest_point(by_point[number, position]) for position in range(len(points))]
             for number, (_, _, points) in enumerate(prepared)]
    for (job, benches, points), results in zip(prepared, found):
        if results:
            runs = sum(result.runs for result in results)
            log(f"{benches[0].data_pin} {arc_name(job.kind, job.edge)}: {len(results)} points, "
                f"{counted(len(benches), 'side state')}, {runs} runs, {runs / len(results):.2f} per point")
    return found


# Replay and sweep of a value

CRITERIA = ("pushout", "pass_fail")


def check_criterion(criterion: str) -> None:
    if criterion not in CRITERIA:
        raise ValueError(f"unknown criterion {criterion!r}; criteria: {', '.join(CRITERIA)}")


def holds(sample: Sample, criterion: str) -> bool:
    """A pushout value must also pass the pass-fail criterion, which produced it when the cell fails first."""
    check_criterion(criterion)
    if criterion == "pushout":
        return sample.passes and sample.pushout_passes
    return sample.passes


def run_probes(runner: Runner, bench: Testbench, kind: str, edge: str, probes, settings: Settings) -> list[Sample]:
    """Run (point, skew) pairs of one arc as one batch."""
    probes = [((float(point[0]), float(point[1])), float(skew)) for point, skew in probes]
    nominal = nominal_clock_to_q(runner, bench, [(kind, edge)], sorted({point[1] for point, _ in probes}), settings)
    decks = [constraint_deck(bench, kind, edge, point, skew, nominal[kind, edge, point[1]], settings)
             for point, skew in probes]
    results = run_naming_failure(runner, decks, f"{bench.cell} {arc_name(kind, edge)}, {len(decks)} replays")
    return [read_sample(values, bench, kind, edge, skew, settings, deck.name)
            for (_, skew), deck, values in zip(probes, decks, results)]


def replay_values(runner: Runner, bench: Testbench, kind: str, edge: str, items, settings: Settings = Settings(),
                  short_ps: float = 1.0) -> list[tuple[bool, bool]]:
    """Replay (point, value in ps, criterion) items in one batch.

    Each item gives whether its criterion holds at the value and whether it is broken short_ps below it.
    """
    items = list(items)
    for _, _, criterion in items:
        check_criterion(criterion)
    probes = [(point, skew) for point, value, _ in items for skew in (value, value - short_ps)]
    samples = run_probes(runner, bench, kind, edge, probes, settings)
    return [(holds(samples[2 * number], criterion), not holds(samples[2 * number + 1], criterion))
            for number, (_, _, criterion) in enumerate(items)]


def replay(runner: Runner, bench: Testbench, kind: str, edge: str, point: Point, value_ps: float,
           criterion: str = "pushout", settings: Settings = Settings(), short_ps: float = 1.0) -> tuple[bool, bool]:
    """Whether the criterion holds at the value, and whether it is broken short_ps below it."""
    return replay_values(runner, bench, kind, edge, [(point, value_ps, criterion)], settings, short_ps)[0]


def sweep(runner: Runner, bench: Testbench, kind: str, edge: str, point: Point, centre_ps: float,
          half_width_ps: float, step_ps: float = 0.5, criterion: str = "pushout",
          settings: Settings = Settings()) -> list[tuple[float, bool]]:
    """The criterion at evenly spaced skews about the centre, lowest first."""
    check_criterion(criterion)
    if step_ps <= 0 or half_width_ps < 0:
        raise ValueError(f"the sweep needs a positive step and a half width of at least 0, not {step_ps:g} "
                         f"and {half_width_ps:g} ps")
    count = int(round(half_width_ps / step_ps))
    skews = [centre_ps + step * step_ps for step in range(-count, count + 1)]
    samples = run_probes(runner, bench, kind, edge, [(point, skew) for skew in skews], settings)
    return [(sample.skew, holds(sample, criterion)) for sample in samples]


def state_changes(swept: list[tuple[float, bool]]) -> list[tuple[float, float]]:
    """Every pair of neighbouring skews of a sweep whose states differ."""
    return [(low, high) for (low, low_state), (high, high_state) in zip(swept, swept[1:]) if low_state != high_state]
