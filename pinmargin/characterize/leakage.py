# Leakage power by state

from ..jobs import Runner
from ..spice import Deck, render
from .testbench import CharacterizationError, Testbench, check_level, open_testbench, time_text

TEMPLATE = "leakage_state.sp.j2"
MEASURES = ("supply_current", "qn_end")

# Average the supply current from 100 to 200 ps. With the stored value 1 the clamped operating
# point read up to 19% low, while 100 ps and 1 ns after the release agreed to 0.3%.
SETTLED_PS = 100.0
STOP_PS = 200.0
STEP_PS = 5.0


def states() -> list[tuple[int, int, int]]:
    """Every (CLK, D, stored value) combination."""
    return [(clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]


def when(bench: Testbench, clock: int, data: int, stored: int) -> str:
    """The Liberty condition of a state over the clock, the data pin and the output."""
    output = bench.output_bit(stored)
    return " & ".join([("" if level else "!") + pin for pin, level in
                       ((bench.description.clock, clock), (bench.data_pin, data), (bench.output_pin, output))])


def leakage_deck(bench: Testbench, clock: int, data: int, stored: int) -> Deck:
    condition = when(bench, clock, data, stored)
    return render(
        TEMPLATE, f"{bench.cell} leakage, {condition}", MEASURES, title=bench.title(f"leakage, {condition}"),
        models=bench.models, netlist=str(bench.netlist), temp=f"{bench.temp:g}", vdd=f"{bench.vdd:.9g}",
        data=f"{bench.level(data):.9g}", clock=f"{bench.level(clock):.9g}", instance=bench.instance,
        initial=bench.hold_stored(stored, bench.clock_phase(clock)), clock_node=bench.clock, data_node=bench.data,
        output=bench.output, max_step=time_text(STEP_PS), stop=time_text(STOP_PS),
        settled=time_text(SETTLED_PS),
    )


def measure_leakage(runner: Runner, netlist_path, models, vdd: float, temp: float,
                    cell: str) -> list[tuple[str, float]]:
    """Leakage power in pW of the eight states, as (when, power) pairs."""
    bench = open_testbench(netlist_path, models, vdd, temp, cell)
    combinations = states()
    decks = [leakage_deck(bench, *combination) for combination in combinations]
    results = runner.run(decks, label=f"{cell} leakage")

    powers = []
    for (clock, data, stored), deck, values in zip(combinations, decks, results):
        check_level(values["qn_end"], bench.level(bench.output_bit(stored)), bench.vdd, "the output at the end",
                    deck.name)
        power = -values["supply_current"] * bench.vdd * 1e12
        if power <= 0:
            raise CharacterizationError(f"{deck.name}: the supply delivered {power:.4g} pW")
        powers.append((when(bench, clock, data, stored), power))
    return powers
