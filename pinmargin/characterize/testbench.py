# Flip-flop testbench set-up

from dataclasses import dataclass, replace
from pathlib import Path

from .. import cells as cell_module
from ..cells import CellDescription, CellError, SideState
from ..netlist import CellNetlist, NetlistError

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


def node(pin: str) -> str:
    """Decks name every node after the pin it drives or loads."""
    return pin.lower()


@dataclass(frozen=True)
class Testbench:
    """One cell netlist at one supply and temperature, included as it is by every deck.

    Clock phase 0 is the level before the active edge, when the master is open and the slave holds;
    phase 1 is the level after it.
    """

    netlist: Path
    models: str
    vdd: float
    temp: float
    description: CellDescription
    ports: tuple[str, ...]
    slave_node: str
    master_node: str
    data_pin: str = ""
    side: tuple[tuple[str, int], ...] = ()

    @property
    def cell(self) -> str:
        return self.description.name

    @property
    def instance(self) -> str:
        return f"{INSTANCE} " + " ".join(node(port) for port in self.ports) + f" {self.cell}"

    @property
    def clock(self) -> str:
        return node(self.description.clock)

    @property
    def data(self) -> str:
        return node(self.data_pin)

    @property
    def side_sources(self) -> list[str]:
        """A DC source for every side input, at its level in the bench's side state."""
        return [f"vside_{node(pin)} {node(pin)} 0 {self.level(level):.9g}" for pin, level in self.side]

    def for_state(self, pin: str, side) -> "Testbench":
        """The same bench with another moving pin and side state, which must let the pin set the stored value."""
        side = tuple(side.items()) if isinstance(side, dict) else tuple(side)
        try:
            self.description.captures(pin, side)
        except CellError as error:
            raise CharacterizationError(str(error)) from None
        return replace(self, data_pin=pin, side=side)

    def stored_from_pin(self, level: int) -> int:
        """The value the active edge stores with the moving pin at a level and the side inputs at theirs."""
        return self.description.next_state({**dict(self.side), self.data_pin: level})

    def pin_for_stored(self, stored: int) -> int:
        """The level of the moving pin that makes the active edge store a value."""
        return 0 if self.stored_from_pin(0) == stored else 1

    @property
    def output_pin(self) -> str:
        return self.description.outputs[0]

    @property
    def output(self) -> str:
        return node(self.output_pin)

    @property
    def clock_edge(self) -> str:
        """The measure keyword of the active clock edge."""
        return "rise" if self.description.rising else "fall"

    @property
    def half(self) -> float:
        return self.vdd / 2

    def level(self, bit: int) -> float:
        return self.vdd if bit else 0.0

    def clock_level(self, phase: int) -> float:
        return self.level(phase if self.description.rising else 1 - phase)

    def clock_phase(self, bit: int) -> int:
        """The phase of a logic level on the clock pin."""
        return bit if self.description.rising else 1 - bit

    def output_bit(self, stored: int) -> int:
        """The output level of a stored value, from the output's function."""
        variables = list(self.description.liberty.get("ff", {}).get("variables", ("IQ", "IQN")))
        function = self.description.liberty["functions"][self.output_pin]
        if function == variables[0]:
            return stored
        if function == variables[1]:
            return 1 - stored
        raise CharacterizationError(f"{self.description.source}: output {self.output_pin} = {function!r} "
                                    f"is neither state variable {' nor '.join(variables)}")

    def stored_for_output(self, bit: int) -> int:
        """The stored value that sets the output to a level."""
        return bit if self.output_bit(bit) == bit else 1 - bit

    def hold_stored(self, stored: int, phase: int = 0) -> str:
        """An .ic line that starts the flop at a stored value; after the active edge the master holds it too."""
        nodes = [self.slave_node] + ([self.master_node] if phase else [])
        return ".ic " + " ".join(f"v({INSTANCE}.{node})={self.level(stored):.9g}" for node in nodes)

    @property
    def state_label(self) -> str:
        """The moving pin and side levels, empty for a cell without side inputs."""
        return SideState(self.data_pin, self.side).label if self.side else ""

    def title(self, what: str) -> str:
        state = f" ({self.state_label})" if self.side else ""
        return f"{self.cell} {what}{state}, {self.vdd:g} V, {self.temp:g} C"


def open_testbench(netlist_path, models, vdd: float, temp: float, cell: str) -> Testbench:
    """Check the netlist against the cell's description before any deck is written and find its latch nodes."""
    path = Path(netlist_path)
    if not path.is_file():
        raise CharacterizationError(f"cell netlist {path} does not exist; write it with `pinmargin age` first")
    if not Path(models).is_file():
        raise CharacterizationError(f"model file {models} does not exist")
    try:
        description = cell_module.load(cell)
        netlist = CellNetlist.from_file(path, cell)
        description.check_netlist(netlist)
    except (NetlistError, CellError) as error:
        raise CharacterizationError(f"{path}: {error}") from error
    if description.group != "ff":
        raise CharacterizationError(f"{description.source}: only flip-flops are characterised so far, "
                                    f"not a {description.group}")
    if not description.constrained or len(description.outputs) != 1:
        raise CharacterizationError(f"{description.source}: a flip-flop testbench needs a constrained pin and one "
                                    f"output, not {list(description.constrained)} and {description.outputs}")
    slave, master = latch_nodes(netlist, description.outputs[0])
    bench = Testbench(path.resolve(), str(models), float(vdd), float(temp), description, tuple(netlist.ports), slave,
                      master)
    state = description.clock_to_output[0]
    return bench.for_state(state.pin, state.side)


def _inverter_outputs(netlist: CellNetlist, nets) -> set[str]:
    pulled = {"nmos": set(), "pmos": set()}
    for device in netlist.devices.values():
        ends = (nets.net(device.drain), nets.net(device.source))
        rail = "VSS" if device.polarity == "nmos" else "VDD"
        if rail in ends:
            pulled[device.polarity].update(end for end in ends if end != rail)
    return pulled["nmos"] & pulled["pmos"]


def latch_nodes(netlist: CellNetlist, output: str) -> tuple[str, str]:
    """Return a node of the slave net and of the master output, both at the stored value.

    The slave net is the gate of the output inverter, whose fingers (three of each polarity in an x3
    cell) share one gate net. The master output is the inverter output that reaches the slave net
    through the clocked pass gate. Both are device terminals, so they are nodes of the netlist as written.
    """
    nets = netlist.connectivity()

    # Find the output inverter and its input
    drivers = [device for device in netlist.devices.values()
               if output in (nets.net(device.drain), nets.net(device.source))]
    gates = {nets.net(device.gate_pin) for device in drivers}
    polarities = {device.polarity for device in drivers}
    if len(gates) != 1 or polarities != {"nmos", "pmos"}:
        raise CharacterizationError(f"{netlist.cell}: {output} is not driven by one inverter "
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
