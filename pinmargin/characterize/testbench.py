# Flip-flop testbench set-up

from dataclasses import dataclass
from pathlib import Path

from ..netlist import CellNetlist, NetlistError

CELL = "DFFHQNx1_ASAP7_75t_R"
PORT_NODES = {"VSS": "vss", "VDD": "vdd", "CLK": "clk", "D": "d", "QN": "qn"}
INSTANCE = "x1"

LEVEL_LIMIT = 0.05

# Liberty slew thresholds are 10% and 90%, so a straight ramp lasts the transition over 0.8
SLEW_SPAN = 0.8


class CharacterizationError(RuntimeError):
    pass


def ramp_ps(transition_ps: float) -> float:
    return transition_ps / SLEW_SPAN


def time_text(value_ps: float) -> str:
    return f"{value_ps:.9g}p"


def pwl(points: list[tuple[float, float]]) -> str:
    """Write (time in ps, volts) pairs as a PWL argument list."""
    return " ".join(f"{time_text(time)} {level:.9g}" for time, level in points)


def check_level(value: float, expected: float, vdd: float, what: str, where: str) -> None:
    """Fail when a node is more than 5% of VDD away from the level the deck was built for."""
    if abs(value - expected) > LEVEL_LIMIT * vdd:
        raise CharacterizationError(f"{where}: {what} was {value:.4g} V, expected {expected:g} V")


@dataclass(frozen=True)
class Testbench:
    """One cell netlist at one supply and temperature, included as it is by every deck."""

    netlist: Path
    models: str
    vdd: float
    temp: float
    cell: str
    ports: tuple[str, ...]
    slave_node: str
    master_node: str

    @property
    def instance(self) -> str:
        return f"{INSTANCE} " + " ".join(PORT_NODES[port] for port in self.ports) + f" {self.cell}"

    @property
    def half(self) -> float:
        return self.vdd / 2

    def level(self, bit: int) -> float:
        return self.vdd if bit else 0.0

    def hold_stored(self, stored: int, clock: int = 0) -> str:
        """An .ic line that starts the flop at a stored value; with CLK high the master holds it too."""
        nodes = [self.slave_node] + ([self.master_node] if clock else [])
        return ".ic " + " ".join(f"v({INSTANCE}.{node})={self.level(stored):.9g}" for node in nodes)

    def title(self, what: str) -> str:
        return f"{self.cell} {what}, {self.vdd:g} V, {self.temp:g} C"


def open_testbench(netlist_path, models, vdd: float, temp: float, cell: str = CELL) -> Testbench:
    """Check the netlist before any deck is written and find its latch nodes."""
    path = Path(netlist_path)
    if not path.is_file():
        raise CharacterizationError(f"cell netlist {path} does not exist; write it with `pinmargin age` first")
    if not Path(models).is_file():
        raise CharacterizationError(f"model file {models} does not exist")
    try:
        netlist = CellNetlist.from_file(path, cell)
    except NetlistError as error:
        raise CharacterizationError(f"{path}: {error}") from error
    if sorted(netlist.ports) != sorted(PORT_NODES):
        raise CharacterizationError(f"{path}: {cell} has ports {' '.join(netlist.ports)}, "
                                    f"expected {' '.join(PORT_NODES)}")
    slave, master = latch_nodes(netlist)
    return Testbench(path.resolve(), str(models), float(vdd), float(temp), cell, tuple(netlist.ports), slave, master)


def _inverter_outputs(netlist: CellNetlist, nets) -> set[str]:
    pulled = {"nmos": set(), "pmos": set()}
    for device in netlist.devices.values():
        ends = (nets.net(device.drain), nets.net(device.source))
        rail = "VSS" if device.polarity == "nmos" else "VDD"
        if rail in ends:
            pulled[device.polarity].update(end for end in ends if end != rail)
    return pulled["nmos"] & pulled["pmos"]


def latch_nodes(netlist: CellNetlist) -> tuple[str, str]:
    """Return a node of the slave net and of the master output, both at the stored value.

    The slave net is the gate of the QN inverter. The master output is the inverter output that
    reaches the slave net through the clocked pass gate. Both are device terminals, so they are
    nodes of the netlist as written.
    """
    nets = netlist.connectivity()

    # Find the QN inverter and its input
    drivers = [device for device in netlist.devices.values()
               if "QN" in (nets.net(device.drain), nets.net(device.source))]
    gates = {nets.net(device.gate_pin) for device in drivers}
    if len(drivers) != 2 or len(gates) != 1:
        raise CharacterizationError(f"{netlist.cell}: QN is not driven by one inverter "
                                    f"({', '.join(sorted(device.name for device in drivers)) or 'no devices'})")
    slave = gates.pop()

    # Find the inverter output that reaches the slave net through one channel
    outputs = _inverter_outputs(netlist, nets)
    masters: dict[str, str] = {}
    for device in netlist.devices.values():
        for here, there in ((device.drain, device.source), (device.source, device.drain)):
            if nets.net(here) == slave and nets.net(there) in outputs - {slave}:
                masters.setdefault(nets.net(there), there)
    if len(masters) != 1:
        raise CharacterizationError(f"{netlist.cell}: expected one master output on the slave net {slave}, "
                                    f"found {len(masters)}")
    return drivers[0].gate_pin, masters.popitem()[1]
