# Stress classification and aged netlists

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .calibration import Calibration
from .cells import CellDescription
from .netlist import CellNetlist
from .ring.oscillator import Condition
from .spice import CELL_FILE, render
from .stress import SECONDS_PER_YEAR, StressError, law_kind, overdrive_samples

# A logic transition moves a net by at least half the supply. Clock feedthrough moves the storage
# nodes of DFFHQNx1 by up to 0.14 V (20% of VDD) while they keep their level.
CONSTANT_SWING_FRACTION = 0.5


@dataclass(frozen=True)
class Clock:
    period_s: float
    slew_s: float
    cycles: int
    sample_step_s: float


@dataclass
class DeviceStress:
    name: str
    model: str
    polarity: str
    nfin: int
    gate_net: str
    stress_class: str
    mean_overdrive_v: float | None
    stressed_fraction: float
    gate_swing_v: float
    shift_mv: float = 0.0


def classify_overdrive(samples, vdd: float) -> tuple[str, float | None, float]:
    """DC if the overdrive exceeds VDD/2 at every sample of the cycle, AC at some, unstressed at none.

    Returns the class, the mean overdrive over the stressed samples and the stressed fraction.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2:
        raise StressError("a cycle needs at least two overdrive samples")
    if not np.all(np.isfinite(samples)):
        raise StressError("an overdrive sample is missing")
    stressed = samples > vdd / 2
    if stressed.all():
        stress_class = "DC"
    elif stressed.any():
        stress_class = "AC"
    else:
        stress_class = "unstressed"
    mean = float(samples[stressed].mean()) if stressed.any() else None
    return stress_class, mean, float(stressed.mean())


def _node_label(node: str) -> str:
    return "v_" + "".join(character if character.isalnum() else "_" for character in node.lower())


def stress_deck(description: CellDescription, cell: CellNetlist, held_state: int, condition: Condition,
                clock: Clock, models: str):
    """Hold the state, toggle the clock and sample every device terminal over the last cycle."""
    if held_state not in description.held:
        raise StressError(f"{description.name} has no held state {held_state}")
    description.check_netlist(cell)
    top = {"VDD": "vdd", "VSS": "vss", description.clock: "clk"}
    top.update({pin: pin.lower() for pin in description.pins if pin != description.clock})
    instance = "x1 " + " ".join(top[port] for port in cell.ports) + f" {cell.cell}"

    # Probe each terminal node once
    nodes = {}
    for device in cell.devices.values():
        for node in (device.gate_pin, device.drain, device.source):
            path = top[node] if node in cell.ports else f"x1.{node}".lower()
            nodes.setdefault(node, (_node_label(path), path))
    probes = sorted(set(nodes.values()))

    delay = clock.period_s / 2
    stop = delay + clock.cycles * clock.period_s
    start = stop - clock.period_s
    count = int(round((stop - start) / clock.sample_step_s))
    measures = ["count"] + [f"{name}_{index}" for name, _ in probes for index in range(count)]
    inputs = [(pin.lower(), level * condition.vdd) for pin, level in sorted(description.held[held_state].items())]
    deck = render(
        "stress.sp.j2", f"stress_{cell.cell}_held{held_state}", measures, files={CELL_FILE: cell.text()},
        title=f"{cell.cell} held at {held_state}, clock {1e-9 / clock.period_s:g} GHz, stress sampling",
        models=models, netlist=CELL_FILE, temp=condition.temp, vdd=condition.vdd,
        clock_delay=f"{delay:.6g}", clock_slew=f"{clock.slew_s:.6g}", clock_width=f"{clock.period_s / 2 - clock.slew_s:.6g}",
        clock_period=f"{clock.period_s:.6g}", inputs=inputs, instance=instance, probes=probes,
        sample_step=f"{clock.sample_step_s:.6g}", stop=f"{stop:.6g}", start=f"{start:.6g}",
        ramp=f"{delay / 5:.6g}", max_step=f"{min(clock.sample_step_s, clock.slew_s / 4):.6g}",
    )
    return deck, {node: label for node, (label, _) in nodes.items()}, count


def classify_result(result: dict[str, float], cell: CellNetlist, labels: dict[str, str], count: int,
                    vdd: float, where: str) -> list[DeviceStress]:
    """Class of every device from the sampled terminal voltages of one stress deck."""
    if int(result["count"]) < count:
        raise StressError(f"{where}: {int(result['count'])} samples, expected {count}")

    def waveform(node):
        return np.array([result[f"{labels[node]}_{index}"] for index in range(count)])

    nets = cell.connectivity()
    stresses = []
    for device in cell.devices.values():
        gate = waveform(device.gate_pin)
        samples = overdrive_samples(device.polarity, gate, waveform(device.drain), waveform(device.source))
        stress_class, mean, fraction = classify_overdrive(samples, vdd)
        stresses.append(DeviceStress(device.name, device.model, device.polarity, device.nfin,
                                     nets.net(device.gate_pin), stress_class, mean, fraction,
                                     float(gate.max() - gate.min())))
    return stresses


def classify_cells(jobs, condition: Condition, clock: Clock, models: str, runner) -> list[list[DeviceStress]]:
    """jobs: (description, cell, held state) triples; their stress decks run as one batch."""
    decks, plans = [], []
    for description, cell, held_state in jobs:
        deck, labels, count = stress_deck(description, cell, held_state, condition, clock, models)
        decks.append(deck)
        plans.append((cell, labels, count, deck.name))
    results = runner.run(decks, label="stress decks")
    return [classify_result(result, cell, labels, count, condition.vdd, name)
            for result, (cell, labels, count, name) in zip(results, plans)]


def assign_shifts(stresses: list[DeviceStress], calibration: Calibration, years: float, vdd: float) -> None:
    """DC devices get A(V) t^n (Vov/V)^m, AC devices half of it, unstressed devices none."""
    time_s = years * SECONDS_PER_YEAR
    for stress in stresses:
        if stress.stress_class == "unstressed":
            stress.shift_mv = 0.0
            continue
        full = calibration[law_kind(stress.polarity)].dc_shift_mv(time_s, vdd, stress.mean_overdrive_v)
        stress.shift_mv = full if stress.stress_class == "DC" else full / 2


def write_netlist(path: Path, cell: CellNetlist, shifts_mv: dict[str, float], header: list[str]) -> None:
    text = "\n".join(f"* {line}" for line in header) + "\n" + cell.text({name: mv * 1e-3 for name, mv in shifts_mv.items()})
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
