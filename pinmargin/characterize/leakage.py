# Leakage power by state

from ..jobs import Runner
from ..spice import Deck, render
from .testbench import CharacterizationError, Testbench, check_level, node, open_testbench, time_text

TEMPLATE = "leakage_state.sp.j2"
MEASURES = ("supply_current", "qn_end")

# Average the supply current from 100 to 200 ps. With the stored value 1 the clamped operating
# point read up to 19% low, while 100 ps and 1 ns after the release agreed to 0.3%.
SETTLED_PS = 100.0
STOP_PS = 200.0
STEP_PS = 5.0


def input_pins(bench: Testbench) -> list[str]:
    """The clock first, then the data and side inputs in the description's order."""
    clock = bench.description.clock
    return [clock] + [pin for pin in bench.description.inputs if pin != clock]


def states(bench: Testbench) -> list[tuple[dict[str, int], int]]:
    """Every combination of input levels and stored value, as (levels by pin, stored value)."""
    pins = input_pins(bench)
    found = []
    for number in range(1 << len(pins)):
        levels = {pin: (number >> (len(pins) - 1 - position)) & 1 for position, pin in enumerate(pins)}
        found += [(levels, stored) for stored in (0, 1)]
    return found


def when(bench: Testbench, levels: dict[str, int], stored: int) -> str:
    """The Liberty condition of a state over the inputs and the output."""
    terms = [(pin, levels[pin]) for pin in input_pins(bench)] + [(bench.output_pin, bench.output_bit(stored))]
    return " & ".join(("" if level else "!") + pin for pin, level in terms)


def leakage_deck(bench: Testbench, levels: dict[str, int], stored: int) -> Deck:
    condition = when(bench, levels, stored)
    clock = bench.description.clock

    # Name the sources as the other decks do, vd for the data pin and vclk for the clock
    names = {bench.data_pin: "vd", clock: "vclk"}
    order = [bench.data_pin, clock] + [pin for pin in input_pins(bench) if pin not in names]
    sources = [f"{names.get(pin, 'v' + node(pin))} {node(pin)} 0 {bench.level(levels[pin]):.9g}" for pin in order]
    return render(
        TEMPLATE, f"{bench.cell} leakage, {condition}", MEASURES,
        title=f"{bench.cell} leakage, {condition}, {bench.vdd:g} V, {bench.temp:g} C",
        models=bench.models, netlist=str(bench.netlist), temp=f"{bench.temp:g}", vdd=f"{bench.vdd:.9g}",
        sources=sources, instance=bench.instance, initial=bench.hold_stored(stored, bench.clock_phase(levels[clock])),
        output=bench.output, max_step=time_text(STEP_PS), stop=time_text(STOP_PS), settled=time_text(SETTLED_PS),
    )


def measure_leakage(runner: Runner, netlist_path, models, vdd: float, temp: float,
                    cell: str) -> list[tuple[str, float]]:
    """Leakage power in pW of every state of the inputs and the stored value, as (when, power) pairs."""
    bench = open_testbench(netlist_path, models, vdd, temp, cell)
    combinations = states(bench)
    decks = [leakage_deck(bench, *combination) for combination in combinations]
    results = runner.run(decks, label=f"{cell} leakage")

    powers = []
    for (levels, stored), deck, values in zip(combinations, decks, results):
        check_level(values["qn_end"], bench.level(bench.output_bit(stored)), bench.vdd, "the output at the end",
                    deck.name)
        power = -values["supply_current"] * bench.vdd * 1e12
        if power <= 0:
            raise CharacterizationError(f"{deck.name}: the supply delivered {power:.4g} pW")
        powers.append((when(bench, levels, stored), power))
    return powers
