# Flop-to-flop path in ngspice

import math
from collections.abc import Callable, Generator
from dataclasses import dataclass
from pathlib import Path

from ..characterize.constraint import WINDOW_DELAYS, captured_bit, holds, nominal_clock_to_q, read_sample
from ..characterize.constraint_search import Sample, Settings, run_naming_failure
from ..characterize.delay import (DATA_CHANGE_PS, DATA_RAMP_PS, EDGE_PS, REWRITE_END_PS, REWRITE_RAMP_PS,
                                  REWRITE_START_PS)
from ..characterize.testbench import (CharacterizationError, Testbench, check_level, open_testbench, pwl,
                                      ramp_ps, time_text)
from ..jobs import Runner
from ..spice import Deck, SpiceError, render
from . import EDGES, PathError, PathFigures

CELL = "DFFHQNx1_ASAP7_75t_R"
TEMPLATE = "flop_path.sp.j2"
MEASURES = ("arrival", "d_capture_transition", "d_capture_at_launch", "d_capture_at_capture", "d_capture_end",
            "qn_capture_start", "qn_capture_pushout", "qn_capture_check", "qn_capture_low", "qn_capture_high")
KINDS = ("setup", "hold")

LAUNCH = "xlaunch"
CAPTURE = "xcapture"
LAUNCH_NODES = {"VSS": "vss", "VDD": "vdd", "CLK": "clk_launch", "D": "d_launch", "QN": "d_capture"}
CAPTURE_NODES = {"VSS": "vss", "VDD": "vdd", "CLK": "clk_capture", "D": "d_capture", "QN": "qn_capture"}

# The capture flop is rewritten first, with the delay deck's pulse. The launch flop follows the delay
# deck's timing 50 ps later, so that in a hold deck its first pulse moves the capture D well after the
# capture rewrite edge has closed the capture master. The capture edge starts no earlier than the
# delay deck's data change, and the launch timing moves later when a short interval asks for it.
LAUNCH_LEAD_PS = 50.0
EARLIEST_CAPTURE_PS = DATA_CHANGE_PS

# The arrival deck is a setup deck with the capture edge this long after the launch edge
RELAXED_INTERVAL_PS = 300.0


@dataclass(frozen=True)
class Arrival:
    """Launch CLK to capture D (50% points) and the 10-90% transition of the capture D, in ps."""

    arrival_ps: float
    transition_ps: float


@dataclass(frozen=True)
class PathBench:
    """Two flops of one netlist at one corner and CLK transition, with the relaxed figures of the path."""

    bench: Testbench
    clock_slew_ps: float
    settings: Settings
    nominal_ps: dict[tuple[str, str], float]
    arrivals: dict[str, Arrival]


@dataclass(frozen=True)
class Bisection:
    """The passing and failing ends of the final bracket in ps, with the runs and halvings spent."""

    passing: float
    failing: float
    runs: int
    steps: int
    widenings: int


def check_kind(kind: str, edge: str) -> None:
    if kind not in KINDS:
        raise PathError(f"unknown check {kind!r}; checks: {', '.join(KINDS)}")
    if edge not in EDGES:
        raise PathError(f"unknown data edge {edge!r}; edges: {', '.join(EDGES)}")


def check_slew(clock_slew_ps: float) -> None:
    if not (math.isfinite(clock_slew_ps) and clock_slew_ps > 0):
        raise PathError(f"the CLK transition must be positive, not {clock_slew_ps:g} ps")


def check_name(kind: str, edge: str) -> str:
    return f"path {kind} {edge}"


# Decks

def instance(bench: Testbench, name: str, nodes: dict[str, str]) -> str:
    return f"{name} " + " ".join(nodes[port] for port in bench.ports) + f" {bench.cell}"


def path_deck(bench: Testbench, kind: str, edge: str, interval_ps: float, clock_slew_ps: float, nominal_ps: float,
              settings: Settings, arrival: Arrival | None = None) -> Deck:
    """One launch edge and one capture edge interval_ps apart (50% points).

    In a setup deck the capture flop holds the old D value and must capture the new one. In a hold
    deck it holds the new value and must capture the old one before the new value arrives. The
    arrival places the end of the hold window and can be left out of a setup deck.
    """
    check_kind(kind, edge)
    check_slew(clock_slew_ps)
    if nominal_ps <= 0:
        raise PathError(f"the nominal clock-to-QN must be positive, not {nominal_ps:g} ps")
    captured = captured_bit(kind, edge)
    old = 0 if edge == "rise" else 1
    vdd = bench.vdd
    ramp = ramp_ps(clock_slew_ps)

    # Place both CLK edges
    lead = max(LAUNCH_LEAD_PS, EARLIEST_CAPTURE_PS - EDGE_PS - interval_ps)
    launch_edge = lead + EDGE_PS
    launch_half = launch_edge + ramp / 2
    capture_half = launch_half + interval_ps
    capture_edge = capture_half - ramp / 2

    # Pulse the capture CLK, then the launch CLK, then ramp both
    clock_capture = [(0.0, 0.0), (REWRITE_START_PS, 0.0), (REWRITE_START_PS + REWRITE_RAMP_PS, vdd),
                     (REWRITE_END_PS, vdd), (REWRITE_END_PS + REWRITE_RAMP_PS, 0.0), (capture_edge, 0.0),
                     (capture_edge + ramp, vdd)]
    clock_launch = [(0.0, 0.0), (lead + REWRITE_START_PS, 0.0), (lead + REWRITE_START_PS + REWRITE_RAMP_PS, vdd),
                    (lead + REWRITE_END_PS, vdd), (lead + REWRITE_END_PS + REWRITE_RAMP_PS, 0.0),
                    (launch_edge, 0.0), (launch_edge + ramp, vdd)]

    # Drive the launch D opposite to the capture D wanted after each launch CLK edge, because QN inverts
    data = [(0.0, bench.level(1 - old)), (lead + DATA_CHANGE_PS, bench.level(1 - old)),
            (lead + DATA_CHANGE_PS + DATA_RAMP_PS, bench.level(old))]

    # Start the capture flop at the complement of the value it must capture, with the launch QN at that
    # value too, so that the capture pulse writes it again
    stored = {LAUNCH: captured, CAPTURE: 1 - captured}
    initial = ".ic " + " ".join(f"v({name}.{bench.slave_node})={bench.level(bit):.9g}" for name, bit in stored.items())

    # Place the measures, and stop one time step past the window because a sample at the stop time can miss
    data_end = launch_half if arrival is None else launch_half + arrival.arrival_ps + ramp_ps(arrival.transition_ps)
    pushout = capture_half + (1 + settings.pushout_fraction) * nominal_ps
    check = capture_half + settings.check_delays * nominal_ps
    window_end = max(check + WINDOW_DELAYS * nominal_ps, data_end + nominal_ps)
    stop = window_end + settings.step_ps
    first, second = (0.1 * vdd, 0.9 * vdd) if edge == "rise" else (0.9 * vdd, 0.1 * vdd)

    label = f"{check_name(kind, edge)}, CLK {clock_slew_ps:g} ps, interval {interval_ps:.6g} ps"
    return render(
        TEMPLATE, f"{bench.cell} {label}", MEASURES, title=bench.title(label), models=bench.models,
        netlist=str(bench.netlist), temp=f"{bench.temp:g}", supply=f"{vdd:.9g}", data=pwl(data),
        clock_launch=pwl(clock_launch), clock_capture=pwl(clock_capture), load=f"{settings.load_ff:.9g}f",
        launch=instance(bench, LAUNCH, LAUNCH_NODES), capture=instance(bench, CAPTURE, CAPTURE_NODES),
        initial=initial, max_step=time_text(settings.step_ps), stop=time_text(stop),
        launch_edge=time_text(launch_edge), capture_edge=time_text(capture_edge), pushout=time_text(pushout),
        check=time_text(check), window_end=time_text(window_end), half=f"{bench.half:.9g}", data_edge=edge,
        first=f"{first:.9g}", second=f"{second:.9g}",
    )


def read_path(values: dict[str, float], bench: Testbench, kind: str, edge: str, interval_ps: float,
              settings: Settings, where: str) -> tuple[Arrival, Sample]:
    """The arrival and the sample of one run, after checking the capture D before and after the launch edge."""
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise PathError(f"{where}: no value for {', '.join(missing)}")
    for name in MEASURES:
        if not math.isfinite(values[name]):
            raise PathError(f"{where}: {name} is {values[name]}")
    old = 0 if edge == "rise" else 1
    arrival = Arrival(values["arrival"] * 1e12, values["d_capture_transition"] * 1e12)
    if arrival.arrival_ps <= 0 or arrival.transition_ps <= 0:
        raise PathError(f"{where}: arrival {arrival.arrival_ps:.4g} ps, D transition {arrival.transition_ps:.4g} ps")

    # Judge the capture QN as the constraint decks do
    qn = {f"qn_{part}": values[f"qn_capture_{part}"] for part in ("start", "pushout", "check", "low", "high")}
    try:
        check_level(values["d_capture_at_launch"], bench.level(old), bench.vdd, "capture D at the launch edge", where)
        check_level(values["d_capture_end"], bench.level(1 - old), bench.vdd, "capture D at the end", where)
        sample = read_sample(qn, bench, kind, edge, interval_ps, settings, where)
    except CharacterizationError as error:
        raise PathError(str(error)) from None
    return arrival, sample


def run_decks(runner: Runner, decks: list[Deck], label: str) -> list[dict[str, float]]:
    try:
        return run_naming_failure(runner, decks, label)
    except (CharacterizationError, SpiceError) as error:
        raise PathError(str(error)) from error


# Relaxed figures

def open_path(runner: Runner, netlist: Path, models: str, vdd: float, temp: float, clock_slew_ps: float,
              settings: Settings = Settings(), cell: str = CELL) -> PathBench:
    """Check the inputs, then simulate the nominal clock-to-QN and the arrival of both edges."""
    check_slew(clock_slew_ps)
    try:
        bench = open_testbench(netlist, models, vdd, temp, cell)
    except CharacterizationError as error:
        raise PathError(str(error)) from None

    # Take the nominal clock-to-QN of the constraint tables
    arcs = [(kind, edge) for kind in KINDS for edge in EDGES]
    try:
        nominal = nominal_clock_to_q(runner, bench, arcs, [clock_slew_ps], settings)
    except CharacterizationError as error:
        raise PathError(str(error)) from error
    nominal_ps = {(kind, edge): nominal[kind, edge, float(clock_slew_ps)] for kind, edge in arcs}

    # Run one relaxed setup deck per edge, which must capture with room to spare
    decks = [path_deck(bench, "setup", edge, RELAXED_INTERVAL_PS, clock_slew_ps, nominal_ps["setup", edge], settings)
             for edge in EDGES]
    results = run_decks(runner, decks, f"{bench.cell} path arrival")
    arrivals = {}
    for edge, deck, values in zip(EDGES, decks, results):
        arrival, sample = read_path(values, bench, "setup", edge, RELAXED_INTERVAL_PS, settings, deck.name)
        new = bench.level(1 if edge == "rise" else 0)
        try:
            check_level(values["d_capture_at_capture"], new, bench.vdd, "capture D at the relaxed capture edge",
                        deck.name)
        except CharacterizationError as error:
            raise PathError(str(error)) from None
        if not holds(sample, "pushout"):
            raise PathError(f"{deck.name}: the capture flop misses the new D value at the relaxed capture edge")
        arrivals[edge] = arrival
    return PathBench(bench, float(clock_slew_ps), settings, nominal_ps, arrivals)


def run_intervals(runner: Runner, path: PathBench, probes, label: str = "path replay") -> list[bool]:
    """Whether the criterion holds at every (kind, edge, interval in ps) probe, run as one batch."""
    probes = [(kind, edge, float(interval)) for kind, edge, interval in probes]
    for kind, edge, _ in probes:
        check_kind(kind, edge)
    decks = [path_deck(path.bench, kind, edge, interval, path.clock_slew_ps, path.nominal_ps[kind, edge],
                       path.settings, path.arrivals[edge]) for kind, edge, interval in probes]
    results = run_decks(runner, decks, f"{path.bench.cell} {label}, {len(decks)} runs")
    return [holds(read_path(values, path.bench, kind, edge, interval, path.settings, deck.name)[1], "pushout")
            for (kind, edge, interval), deck, values in zip(probes, decks, results)]


# Search

def bisection(low_ps: float, high_ps: float, passing_above: bool, settings: Settings,
              label: str) -> Generator[list[float], list[bool], Bisection]:
    """Find where the criterion changes state between two intervals, sending back its state at each.

    The first batch holds both ends. When they agree, the bracket grows by the widening factor on
    the side where the change must lie, at most widen_limit times. Ends in the wrong order are an
    error. Halving then goes on until the bracket fits the tolerance, at most max_steps times.
    """
    if not high_ps > low_ps:
        raise PathError(f"{label}: the bracket must rise, not [{low_ps:g}, {high_ps:g}] ps")
    low_holds, high_holds = yield [low_ps, high_ps]
    runs = 2

    # Widen until the ends differ
    widenings = 0
    while low_holds == high_holds:
        if widenings == settings.widen_limit:
            raise PathError(f"{label}: every run {'passes' if low_holds else 'fails'} from {low_ps:g} to "
                            f"{high_ps:g} ps after {widenings} widenings")
        widenings += 1
        span = (high_ps - low_ps) * settings.widen_factor
        downward = low_holds == passing_above
        if downward:
            high_ps, high_holds = low_ps, low_holds
            low_ps = high_ps - span
            [low_holds] = yield [low_ps]
        else:
            low_ps, low_holds = high_ps, high_holds
            high_ps = low_ps + span
            [high_holds] = yield [high_ps]
        runs += 1
    if high_holds != passing_above:
        raise PathError(f"{label}: the run at {low_ps:g} ps {'passes' if low_holds else 'fails'} and the run at "
                        f"{high_ps:g} ps {'passes' if high_holds else 'fails'}, the wrong way round")

    # Halve the bracket
    passing, failing = (high_ps, low_ps) if passing_above else (low_ps, high_ps)
    steps = 0
    while abs(passing - failing) > settings.tolerance_ps * (1 + 1e-9):
        if steps == settings.max_steps:
            raise PathError(f"{label}: the bracket [{min(passing, failing):g}, {max(passing, failing):g}] ps is "
                            f"still wider than {settings.tolerance_ps:g} ps after {steps} halvings")
        steps += 1
        middle = (passing + failing) / 2
        [middle_holds] = yield [middle]
        runs += 1
        if middle_holds:
            passing = middle
        else:
            failing = middle
    return Bisection(passing, failing, runs, steps, widenings)


def first_bracket(kind: str, arrival: Arrival, settings: Settings) -> tuple[float, float]:
    """The settings' skew bracket taken to intervals: setup is the interval less the arrival, hold the reverse."""
    low, high = settings.bracket_ps
    if kind == "setup":
        return arrival.arrival_ps + low, arrival.arrival_ps + high
    return arrival.arrival_ps - high, arrival.arrival_ps - low


def run_bisections(runner: Runner, path: PathBench, checks, log: Callable[[str], None] | None = print
                   ) -> dict[tuple[str, str], Bisection]:
    """Advance the bisection of every (kind, edge) together, one batch of decks per round."""
    searches, requests, found = {}, {}, {}
    for kind, edge in checks:
        check_kind(kind, edge)
        low, high = first_bracket(kind, path.arrivals[edge], path.settings)
        label = f"{path.bench.cell} {check_name(kind, edge)}"
        searches[kind, edge] = bisection(low, high, kind == "setup", path.settings, label)
        requests[kind, edge] = next(searches[kind, edge])

    round_number = 0
    while requests:
        round_number += 1

        # Run the intervals of every active search as one batch
        probes = [(kind, edge, interval) for (kind, edge), intervals in requests.items() for interval in intervals]
        states = iter(run_intervals(runner, path, probes, f"path search, round {round_number}"))

        # Hand each search its states
        asked, requests = requests, {}
        for key, intervals in asked.items():
            try:
                requests[key] = searches[key].send([next(states) for _ in intervals])
            except StopIteration as stop:
                found[key] = stop.value
        if log:
            log(f"path search: round {round_number}, {len(probes)} runs, {len(requests)} searches active")
    return found


def spice_figures(runner: Runner, netlist: Path, models: str, vdd: float, temp: float, clock_slew_ps: float,
                  settings: Settings = Settings(), cell: str = CELL,
                  log: Callable[[str], None] | None = print) -> dict[str, PathFigures]:
    """Arrival, least setup interval and largest hold delay of the path for each edge at the capture D, in ps."""
    path = open_path(runner, netlist, models, vdd, temp, clock_slew_ps, settings, cell)
    if log:
        log(", ".join(f"{edge} arrival {path.arrivals[edge].arrival_ps:.3f} ps" for edge in EDGES) + ", nominal "
            + ", ".join(f"{kind} {edge} {value:.3f} ps" for (kind, edge), value in path.nominal_ps.items()))

    found = run_bisections(runner, path, [(kind, edge) for kind in KINDS for edge in EDGES], log)
    if log:
        for (kind, edge), result in found.items():
            log(f"{check_name(kind, edge)}: {result.passing:.3f} ps, {result.runs} runs, {result.steps} halvings, "
                f"{result.widenings} widenings")
    return {edge: PathFigures(edge, path.arrivals[edge].arrival_ps, found["setup", edge].passing,
                              found["hold", edge].passing) for edge in EDGES}
