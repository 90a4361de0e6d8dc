# Input pin capacitance

from ..jobs import Runner
from ..liberty.model import InputPin
from ..spice import Deck, render
from .testbench import CharacterizationError, Testbench, check_level, node, open_testbench, pwl, ramp_ps, time_text

TEMPLATE = "pin_charge.sp.j2"
TRANSITION_PS = 20.0
STEP_PS = 1.0
STORED = 0

# Pin waveform in ps: rise, hold high, fall
RISE_START_PS = 50.0
HIGH_PS = 150.0

# Integrate 50 ps past each ramp, which takes in the first internal stage as it settles. A window
# 200 ps past the ramp raised the D rise charge by 0.5% only.
SETTLE_PS = 50.0

# Series capacitor check: the drive swings 1.25 VDD, so the pin ends close to VDD
SERIES_FF = 2.0
SERIES_SWING = 1.25
SERIES_SETTLE_PS = 200.0


def pins(bench: Testbench) -> list[str]:
    """The constrained pins and the clock, in the description's order."""
    return [pin for pin in bench.description.inputs if pin in bench.description.constrained
            or pin == bench.description.clock]


def _held_sources(bench: Testbench, pin: str, stored: int) -> list[str]:
    """Hold the other inputs: CLK before its active edge while a data pin moves, so that the pin drives
    the open master latch, and the data pins at the held state of the stored value while CLK moves, so
    that the edge writes no new value."""
    if pin not in pins(bench):
        raise ValueError(f"unknown input pin {pin!r}; expected one of {', '.join(pins(bench))}")
    held = bench.description.held[stored]
    sources = []
    for other in bench.description.inputs:
        if other == pin:
            continue
        level = bench.clock_level(0) if other == bench.description.clock else bench.level(held[other])
        sources.append(f"v{node(other)} {node(other)} 0 {level:.9g}")
    return sources


def _initial(bench: Testbench, pin: str, stored: int) -> str:
    """Start the flop at the stored value, the master too while CLK starts after its active edge."""
    phase = bench.clock_phase(0) if pin == bench.description.clock else 0
    return bench.hold_stored(stored, phase)


def capacitance_deck(bench: Testbench, pin: str, transition_ps: float = TRANSITION_PS, step_ps: float = STEP_PS,
                     stored: int = STORED) -> Deck:
    """Drive one input up and down with straight ramps and integrate the current of its source."""
    held = _held_sources(bench, pin, stored)
    pin_node = node(pin)
    ramp = ramp_ps(transition_ps)

    # Place the rise and the fall
    rise_end = RISE_START_PS + ramp
    fall = rise_end + HIGH_PS
    fall_end = fall + ramp
    stop = fall_end + SETTLE_PS
    wave = pwl([(0.0, 0.0), (RISE_START_PS, 0.0), (rise_end, bench.vdd), (fall, bench.vdd), (fall_end, 0.0)])

    current = f"integ i(v{pin_node})"
    measures = [
        f".measure tran charge_rise {current} from={time_text(RISE_START_PS)} to={time_text(rise_end + SETTLE_PS)}",
        f".measure tran charge_fall {current} from={time_text(fall)} to={time_text(stop)}",
    ]
    return render(
        TEMPLATE, f"{bench.cell} {pin} capacitance, {transition_ps:g} ps", ("charge_rise", "charge_fall", "qn_end"),
        title=bench.title(f"{pin} pin charge, {transition_ps:g} ps ramps"), models=bench.models,
        netlist=str(bench.netlist), temp=f"{bench.temp:g}", vdd=f"{bench.vdd:.9g}",
        sources=held + [f"v{pin_node} {pin_node} 0 pwl({wave})"], instance=bench.instance,
        initial=_initial(bench, pin, stored), max_step=time_text(step_ps), stop=time_text(stop), measure_lines=measures,
        output=bench.output,
    )


def read_capacitance(values: dict[str, float], vdd: float, output_end: float, where: str) -> tuple[float, float]:
    """Return rise and fall capacitance in fF; the source delivers negative current while it charges the pin.

    output_end is the level in volts the output must hold at the end, which the stored value sets.
    """
    check_level(values["qn_end"], output_end, vdd, "the output at the end", where)
    rise = -values["charge_rise"] / vdd * 1e15
    fall = values["charge_fall"] / vdd * 1e15
    if rise <= 0 or fall <= 0:
        raise CharacterizationError(f"{where}: charge over swing gave {rise:.4g} fF rising and {fall:.4g} fF falling")
    return rise, fall


def measure_capacitance(runner: Runner, netlist_path, models, vdd: float, temp: float, cell: str,
                        transition_ps: float = TRANSITION_PS, step_ps: float = STEP_PS) -> dict[str, InputPin]:
    """Rise and fall capacitance of the data pins and the clock in fF, with the stored value 0."""
    bench = open_testbench(netlist_path, models, vdd, temp, cell)
    measured = pins(bench)
    decks = [capacitance_deck(bench, pin, transition_ps, step_ps) for pin in measured]
    results = runner.run(decks, label=f"{cell} pin capacitance")
    found = {}
    output_end = bench.level(bench.output_bit(STORED))
    for pin, deck, values in zip(measured, decks, results):
        rise, fall = read_capacitance(values, bench.vdd, output_end, deck.name)
        found[pin] = InputPin(pin, rise, fall, clock=pin == bench.description.clock)
    return found


def series_capacitance_deck(bench: Testbench, pin: str, transition_ps: float = TRANSITION_PS,
                            step_ps: float = STEP_PS, stored: int = STORED) -> Deck:
    """Drive one input through a known capacitor and read the voltage it settles at."""
    held = _held_sources(bench, pin, stored)
    pin_node = node(pin)
    rise_end = RISE_START_PS + ramp_ps(transition_ps)
    stop = rise_end + SERIES_SETTLE_PS
    swing = SERIES_SWING * bench.vdd
    wave = pwl([(0.0, 0.0), (RISE_START_PS, 0.0), (rise_end, swing)])

    # Clamp the pin at 0 V for the operating point. Left floating, it settles near VDD/2 where the gate
    # leakage balances, and the check would read the swing from there.
    sources = held + [f"v{pin_node} drive 0 pwl({wave})", f"cseries drive {pin_node} {SERIES_FF:g}f"]
    return render(
        TEMPLATE, f"{bench.cell} {pin} series capacitor, {transition_ps:g} ps", ("pin_end", "qn_end"),
        title=bench.title(f"{pin} pin through {SERIES_FF:g} fF"), models=bench.models, netlist=str(bench.netlist),
        temp=f"{bench.temp:g}", vdd=f"{bench.vdd:.9g}", sources=sources, instance=bench.instance,
        initial=f"{_initial(bench, pin, stored)} v({pin_node})=0", max_step=time_text(step_ps), stop=time_text(stop),
        measure_lines=[f".measure tran pin_end find v({pin_node}) at={time_text(stop)}"], output=bench.output,
    )


def measure_series_capacitance(runner: Runner, netlist_path, models, vdd: float, temp: float, pin: str, cell: str,
                               transition_ps: float = TRANSITION_PS, step_ps: float = STEP_PS) -> float:
    """Pin capacitance in fF from charge sharing with the series capacitor: C = Cs (Vdrive - Vpin) / Vpin."""
    bench = open_testbench(netlist_path, models, vdd, temp, cell)
    deck = series_capacitance_deck(bench, pin, transition_ps, step_ps)
    values = runner.run([deck], label=f"{cell} {pin} series capacitor")[0]
    check_level(values["qn_end"], bench.level(bench.output_bit(STORED)), bench.vdd, "the output at the end", deck.name)
    pin_end = values["pin_end"]
    swing = SERIES_SWING * bench.vdd
    if not 0 < pin_end < swing:
        raise CharacterizationError(f"{deck.name}: pin settled at {pin_end:.4g} V, outside 0 to {swing:g} V")
    return SERIES_FF * (swing - pin_end) / pin_end
