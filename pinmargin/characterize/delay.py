# Clock-to-QN delay and transition

from dataclasses import dataclass, field

from ..jobs import Runner
from ..liberty.model import Table
from ..spice import Deck, render
from .testbench import CharacterizationError, Testbench, check_level, open_testbench, pwl, ramp_ps, time_text

TEMPLATE = "clock_to_qn_edge.sp.j2"
MEASURES = ("qn_start", "delay", "transition")
QN_EDGES = ("rise", "fall")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Deck timing in ps. An .ic start alone leaves the floating stack nodes at their DC level, which read
# up to 0.4 ps faster than after a write cycle, so a fast clock pulse writes the old value again
# first. D settles 120 ps before the measured ramp starts, and settling it 30 ps earlier moved no
# delay by more than 0.01 ps.
REWRITE_START_PS = 20.0
REWRITE_RAMP_PS = 10.0
REWRITE_END_PS = 120.0
DATA_CHANGE_PS = 170.0
DATA_RAMP_PS = 10.0
EDGE_PS = 300.0
POWER_UP_PS = 50.0
WRITE_LEAD_PS = 100.0

# In the write start QN toggles at the pulse, so the data change and the measured edge wait 35 ps per
# fF of load, about seven time constants of the QN driver on the aged netlist at 125 C.
WRITE_SETTLE_PS_PER_FF = 35.0

# Stop limit after the CLK ramp ends. The deck stops at its last measure (autostop), and QN passed
# its 90% point 557 ps after the ramp at 46.08 fF on the aged netlist at 125 C.
WINDOW_PS = 3000.0

STEP_PS = 1.0


@dataclass(frozen=True)
class ClockToQ:
    """Clock-to-QN tables in ps over CLK transition (ps) and QN load (fF)."""

    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    # The side state that set each entry, by table, row by row
    slowest: dict = field(default_factory=dict, compare=False)

    def slowest_counts(self, name: str) -> list[tuple[str, int]]:
        """Each side state that set entries of a table with the number of entries it set, most first."""
        return label_counts(self.slowest.get(name, ()))


def label_counts(labels) -> list[tuple[str, int]]:
    """Each label with the number of times it appears, most first, the first met first on a tie."""
    counts: dict[str, int] = {}
    for label in labels:
        counts[label] = counts.get(label, 0) + 1
    return sorted(counts.items(), key=lambda item: -item[1])


def clock_to_q_deck(bench: Testbench, transition_ps: float, load_ff: float, qn_edge: str,
                    step_ps: float = STEP_PS, start: str = "ic") -> Deck:
    """One active CLK edge that moves QN in the given direction.

    The "ic" start holds the old value on the slave latch for the operating point before the rewrite
    pulse. The "write" start ramps the supply up and lets that pulse write the old value, which is
    the reference for the "ic" start.
    """
    if qn_edge not in QN_EDGES:
        raise ValueError(f"unknown QN edge {qn_edge!r}")
    if start not in ("ic", "write"):
        raise ValueError(f"unknown start {start!r}")
    if transition_ps <= 0:
        raise ValueError(f"the CLK transition must be positive, not {transition_ps:g} ps")
    if load_ff < 0:
        raise ValueError(f"the load must not be negative, not {load_ff:g} fF")

    # Set the old and new stored values
    old = bench.stored_for_output(0 if qn_edge == "rise" else 1)
    new = 1 - old
    vdd = bench.vdd
    lead = WRITE_LEAD_PS if start == "write" else 0.0
    settle = WRITE_SETTLE_PS_PER_FF * load_ff if start == "write" else 0.0

    # Build the sources
    edge = lead + settle + EDGE_PS
    edge_end = edge + ramp_ps(transition_ps)
    change = lead + settle + DATA_CHANGE_PS
    clock = clock_wave(bench, [(0.0, 0), (lead + REWRITE_START_PS, 0), (lead + REWRITE_START_PS + REWRITE_RAMP_PS, 1),
                               (lead + REWRITE_END_PS, 1), (lead + REWRITE_END_PS + REWRITE_RAMP_PS, 0), (edge, 0),
                               (edge_end, 1)])
    old_pin, new_pin = bench.level(bench.pin_for_stored(old)), bench.level(bench.pin_for_stored(new))
    data = [(change, old_pin), (change + DATA_RAMP_PS, new_pin)]
    if start == "write":
        supply = f"pwl(0 0 {time_text(POWER_UP_PS)} {vdd:.9g})"
        data = [(0.0, 0.0), (POWER_UP_PS, old_pin)] + data
        initial = None
    else:
        supply = f"{vdd:.9g}"
        data = [(0.0, old_pin)] + data
        initial = bench.hold_stored(old)

    # Pick the QN thresholds in the order the output crosses them
    first, second = (0.1 * vdd, 0.9 * vdd) if qn_edge == "rise" else (0.9 * vdd, 0.1 * vdd)
    label = f"QN {qn_edge}, CLK {transition_ps:g} ps, load {load_ff:g} fF"
    return render(
        TEMPLATE, f"{bench.cell} clock to {label}, {start} start", MEASURES,
        title=bench.title(f"clock to {label}"), models=bench.models, netlist=str(bench.netlist),
        temp=f"{bench.temp:g}", supply=supply, data=pwl(data), clock=pwl(clock), load=f"{load_ff:.9g}f",
        instance=bench.instance, initial=initial, max_step=time_text(step_ps),
        stop=time_text(edge_end + WINDOW_PS), edge=time_text(edge), half=f"{bench.half:.9g}",
        first=f"{first:.9g}", second=f"{second:.9g}", output_edge=qn_edge, clock_edge=bench.clock_edge,
        clock_node=bench.clock, data_node=bench.data, side_sources=bench.side_sources, output=bench.output,
    )


def clock_wave(bench: Testbench, phases) -> list[tuple[float, float]]:
    """A CLK waveform from (time in ps, phase) pairs, phase 1 lying after the active edge."""
    return [(time, bench.clock_level(phase)) for time, phase in phases]


def clock_to_q_decks(netlist_path, models, vdd: float, temp: float, points, cell: str,
                     step_ps: float = STEP_PS) -> list[Deck]:
    """Two decks per side state and (CLK transition ps, load fF) point, QN rise then QN fall."""
    bench = open_testbench(netlist_path, models, vdd, temp, cell)
    benches = [bench.for_state(state.pin, state.side) for state in bench.description.clock_to_output]
    return [clock_to_q_deck(state_bench, transition, load, edge, step_ps)
            for state_bench in benches for transition, load in points for edge in QN_EDGES]


def slowest(by_state: dict[str, dict[str, list[float]]]) -> tuple[dict[str, list[float]], dict[str, list[str]]]:
    """The greatest value of each table at each point over the side states, and the state that gave it.

    The first state in order wins a tie.
    """
    if not by_state:
        raise CharacterizationError("no side state to take the slowest of")
    labels = list(by_state)
    tables = list(by_state[labels[0]])
    values: dict[str, list[float]] = {}
    chosen: dict[str, list[str]] = {}
    for name in tables:
        columns = []
        for label in labels:
            if name not in by_state[label] or len(by_state[label][name]) != len(by_state[labels[0]][name]):
                raise CharacterizationError(f"side state {label} gives no {name} value at every point")
            columns.append(by_state[label][name])
        values[name], chosen[name] = [], []
        for point_values in zip(*columns):
            best = max(range(len(labels)), key=lambda number: (point_values[number], -number))
            values[name].append(point_values[best])
            chosen[name].append(labels[best])
    return values, chosen


def read_edge(values: dict[str, float], qn_edge: str, vdd: float, where: str) -> tuple[float, float]:
    """Return delay and transition in ps after checking that QN started at its old level."""
    check_level(values["qn_start"], 0.0 if qn_edge == "rise" else vdd, vdd, "QN at the CLK edge", where)
    delay, transition = values["delay"] * 1e12, values["transition"] * 1e12
    if delay <= 0 or transition <= 0:
        raise CharacterizationError(f"{where}: delay {delay:.4g} ps, transition {transition:.4g} ps")
    return delay, transition


def simulate_side_states(runner: Runner, netlist_path, models, vdd: float, temp: float, points, cell: str,
                         step_ps: float = STEP_PS) -> tuple[dict[str, list[float]], dict[str, list[str]]]:
    """Values in ps of the four tables at every point, the slowest of the cell's side states, and the state
    that gave each value."""
    points = [(float(transition), float(load)) for transition, load in points]
    bench = open_testbench(netlist_path, models, vdd, temp, cell)
    states = bench.description.clock_to_output
    decks = clock_to_q_decks(netlist_path, models, vdd, temp, points, cell, step_ps)
    results = runner.run(decks, label=f"{cell} clock to QN")

    by_state: dict[str, dict[str, list[float]]] = {}
    for number, state in enumerate(states):
        tables: dict[str, list[float]] = {name: [] for name in TABLES}
        for index in range(len(points)):
            for offset, edge in enumerate(QN_EDGES):
                position = (number * len(points) + index) * len(QN_EDGES) + offset
                delay, transition = read_edge(results[position], edge, vdd, decks[position].name)
                tables[f"cell_{edge}"].append(delay)
                tables[f"{edge}_transition"].append(transition)
        by_state[state.label] = tables
    return slowest(by_state)


def simulate_clock_to_q(runner: Runner, netlist_path, models, vdd: float, temp: float, points, cell: str,
                        step_ps: float = STEP_PS) -> dict[str, list[float]]:
    """Values in ps of the four tables at every point, in the order of the points, the slowest side state's."""
    return simulate_side_states(runner, netlist_path, models, vdd, temp, points, cell, step_ps)[0]


def measure_clock_to_q(runner: Runner, netlist_path, models, vdd: float, temp: float, index_1, index_2, cell: str,
                       step_ps: float = STEP_PS) -> ClockToQ:
    """Simulate the full grid of CLK transition (index_1, ps) by QN load (index_2, fF)."""
    index_1, index_2 = tuple(float(value) for value in index_1), tuple(float(value) for value in index_2)
    points = [(transition, load) for transition in index_1 for load in index_2]
    values, chosen = simulate_side_states(runner, netlist_path, models, vdd, temp, points, cell, step_ps)

    def table(name: str) -> Table:
        flat = values[name]
        rows = tuple(tuple(flat[row * len(index_2):(row + 1) * len(index_2)]) for row in range(len(index_1)))
        return Table(index_1, index_2, rows)

    return ClockToQ(*(table(name) for name in TABLES), slowest={name: tuple(chosen[name]) for name in TABLES})
