# Structural cross-check of the stress classes

from .ageing import CONSTANT_SWING_FRACTION, DeviceStress
from .netlist import CellNetlist


def inverters(cell: CellNetlist) -> list[tuple[str, str]]:
    """(input net, output net) of every static inverter: an NMOS to VSS and a PMOS to VDD on one gate and output."""
    nets = cell.connectivity()
    pull_down, pull_up = {}, {}
    for device in cell.devices.values():
        ends = {nets.net(device.drain), nets.net(device.source)}
        gate = nets.net(device.gate_pin)
        if device.polarity == "nmos" and "VSS" in ends and len(ends) == 2:
            pull_down.setdefault(gate, set()).add((ends - {"VSS"}).pop())
        if device.polarity == "pmos" and "VDD" in ends and len(ends) == 2:
            pull_up.setdefault(gate, set()).add((ends - {"VDD"}).pop())
    pairs = []
    for gate, outputs in pull_down.items():
        for output in outputs & pull_up.get(gate, set()):
            pairs.append((gate, output))
    return pairs


def clock_only_nets(cell: CellNetlist, clock_pin: str) -> set[str]:
    """CLK and the outputs of inverters whose input is such a net, traced to a fixed point."""
    nets = {clock_pin}
    pairs = inverters(cell)
    grown = True
    while grown:
        grown = False
        for gate, output in pairs:
            if gate in nets and output not in nets and output not in ("VDD", "VSS"):
                nets.add(output)
                grown = True
    return nets


def cross_check(cell: CellNetlist, stresses: list[DeviceStress], vdd: float, clock_pin: str) -> list[str]:
    """No device gated by a clock-only net is DC, and a DC device has a gate net that makes no transition."""
    clock_nets = clock_only_nets(cell, clock_pin)
    connectivity = cell.connectivity()
    found = {stress.name for stress in stresses}
    missing = sorted(set(cell.devices) - found)
    if missing:
        return [f"{cell.cell}: no stress class for {', '.join(missing)}"]
    unknown = sorted(found - set(cell.devices))
    if unknown:
        return [f"{cell.cell}: stress class for {', '.join(unknown)}, which the cell does not have"]
    violations = []
    for stress in stresses:
        if stress.stress_class != "DC":
            continue
        gate = connectivity.net(cell.devices[stress.name].gate_pin)
        if gate in clock_nets:
            violations.append(f"{cell.cell} {stress.name}: DC, but its gate {gate} is a clock-only net")
        if stress.gate_swing_v >= CONSTANT_SWING_FRACTION * vdd:
            violations.append(f"{cell.cell} {stress.name}: DC, but its gate {gate} swings by "
                              f"{stress.gate_swing_v:.3f} V in the held state")
    return violations
