# Cell descriptions

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..netlist import CellNetlist
from .logic import LogicError, evaluate, names

FOLDER = Path(__file__).parent
GROUPS = ("ff", "latch", "clock_gate")
ACTIVE = {"ff": ("rising", "falling"), "latch": ("high", "low"), "clock_gate": ("rising",)}
SUPPLY_PINS = ("VDD", "VSS")
CHARACTERISED = (
    "DFFHQNx1_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R",
    "ICGx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_L",
)


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Constrained:
    """One constrained pin under one when, which sdf_cond names for SDF. sides holds every level of the other
    data and side inputs that the when allows, and the table is the slowest of them."""

    pin: str
    sides: tuple[tuple[tuple[str, int], ...], ...] = ((),)
    when: str | None = None
    sdf_cond: str | None = None


@dataclass(frozen=True)
class SideState:
    """A clock-to-output side state: the pin that sets the new stored value and the levels of the others."""

    pin: str
    side: tuple[tuple[str, int], ...] = ()

    @property
    def label(self) -> str:
        return ", ".join([f"{self.pin} moving"] + [f"{pin} = {level}" for pin, level in self.side])


@dataclass(frozen=True)
class CellDescription:
    name: str
    vt: str
    group: str
    clock: str
    active: str
    pins: dict
    liberty: dict
    held: dict
    source: str
    constraints: tuple[Constrained, ...] = ()
    clock_to_output: tuple[SideState, ...] = ()

    @property
    def constrained(self) -> tuple[str, ...]:
        """The constrained pins in the order of their first entry."""
        return tuple(dict.fromkeys(entry.pin for entry in self.constraints))

    def entries(self, pin: str) -> list[Constrained]:
        return [entry for entry in self.constraints if entry.pin == pin]

    def next_state(self, levels: dict) -> int:
        """The value a flip-flop stores at the active edge with these input levels."""
        try:
            return evaluate(self.liberty["ff"]["next_state"], levels)
        except (KeyError, LogicError) as error:
            raise CellError(f"{self.source}: no next state at {levels} ({error})") from None

    def captures(self, pin: str, side) -> tuple[int, int]:
        """The stored values that the pin's low and high levels give in a side state.

        A pin whose two levels give the same value cannot change the stored value in that state, so no
        criterion can see the clock edge there.
        """
        side = dict(side)
        values = tuple(self.next_state({**side, pin: level}) for level in (0, 1))
        if values[0] == values[1]:
            state = ", ".join(f"{other} = {level}" for other, level in side.items()) or "no side inputs"
            raise CellError(f"{self.name}: {pin} cannot change the stored value with {state}, so no criterion "
                            f"can see the {self.clock} edge; pick a side state in which the stored value follows "
                            f"{pin}")
        return values

    @property
    def inputs(self) -> list[str]:
        return [pin for pin, direction in self.pins.items() if direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [pin for pin, direction in self.pins.items() if direction == "output"]

    @property
    def rising(self) -> bool:
        """Whether the clock's active edge or level is the high one."""
        return self.active in ("rising", "high")

    def check_netlist(self, cell: CellNetlist) -> None:
        """The description's pins must be the netlist's ports less the supplies."""
        ports = [port for port in cell.ports if port not in SUPPLY_PINS]
        for pin in self.constrained:
            if pin not in ports:
                raise CellError(f"{self.source}: constrained pin {pin} is not a port of {cell.cell} "
                                f"({', '.join(ports)})")
        if sorted(ports) != sorted(self.pins):
            raise CellError(f"{self.source}: pins {sorted(self.pins)} differ from the netlist ports {sorted(ports)}")


def _require(table: dict, key: str, where: str):
    if key not in table:
        raise CellError(f"{where}: {key} missing")
    return table[key]


def parse(text: str, source: str) -> CellDescription:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{source}: {error}") from None

    name = _require(data, "name", source)
    vt = _require(data, "vt", source)
    if vt not in ("R", "L", "SL") or not name.endswith(f"_{vt}"):
        raise CellError(f"{source}: Vt {vt!r} does not match the cell name {name}")
    group = _require(data, "group", source)
    if group not in GROUPS:
        raise CellError(f"{source}: group {group!r} is not one of {', '.join(GROUPS)}")
    active = _require(data, "active", source)
    if active not in ACTIVE[group]:
        raise CellError(f"{source}: a {group} is not active on {active!r}")

    pins = _require(data, "pins", source)
    for pin, direction in pins.items():
        if direction not in ("input", "output"):
            raise CellError(f"{source}: pin {pin} has direction {direction!r}")
    clock = _require(data, "clock", source)
    if pins.get(clock) != "input":
        raise CellError(f"{source}: clock pin {clock} is not an input pin")

    held = _require(data, "held", source)
    if not held:
        raise CellError(f"{source}: no held state")
    states = {}
    for state, levels in held.items():
        if state not in ("0", "1"):
            raise CellError(f"{source}: held state {state!r} must be 0 or 1")
        if not isinstance(levels, dict):
            raise CellError(f"{source}: held state {state} must be a table of pin levels")
        for pin, level in levels.items():
            if pin not in pins:
                raise CellError(f"{source}: held state {state} sets unknown pin {pin}")
            if pins[pin] != "input" or pin == clock:
                raise CellError(f"{source}: held state {state} sets pin {pin}, which is not a data or side input")
            if level not in (0, 1) or isinstance(level, bool):
                raise CellError(f"{source}: held state {state} sets {pin} to {level!r}, not 0 or 1")
        missing = [pin for pin in pins if pins[pin] == "input" and pin != clock and pin not in levels]
        if missing:
            raise CellError(f"{source}: held state {state} leaves input {', '.join(missing)} unset")
        states[int(state)] = dict(levels)

    # Check the outputs and their functions
    liberty = data.get("liberty", {})
    outputs = [pin for pin, direction in pins.items() if direction == "output"]
    if not outputs:
        raise CellError(f"{source}: no output pin")
    functions = liberty.get("functions", {})
    for pin in functions:
        if pins.get(pin) != "output":
            raise CellError(f"{source}: function of {pin}, which is not an output pin of the cell")
    for pin in outputs:
        if pin not in functions:
            raise CellError(f"{source}: output {pin} has no function")

    # Check the constrained pins and their side states
    description = CellDescription(name, vt, group, clock, active, dict(pins), dict(liberty), states, source)
    side_inputs = [pin for pin, direction in pins.items() if direction == "input" and pin != clock]
    constraints = []
    for entry in data.get("constrained", []):
        pin = entry.get("pin") if isinstance(entry, dict) else None
        if pin is None:
            raise CellError(f"{source}: a [[constrained]] table needs a pin")
        if pins.get(pin) != "input" or pin == clock:
            raise CellError(f"{source}: constrained pin {pin} is not a data or side input of the cell")
        unknown = sorted(set(entry) - {"pin", "when", "sdf_cond"})
        if unknown:
            raise CellError(f"{source}: constrained pin {pin} has unknown keys {', '.join(unknown)}")
        when, sdf_cond = entry.get("when"), entry.get("sdf_cond")
        where = f"{source}: constrained pin {pin}" + ("" if when is None else f" when {when}")
        others = [other for other in side_inputs if other != pin]
        if others and (when is None or sdf_cond is None):
            raise CellError(f"{where}: a pin beside other data or side inputs needs a when and an sdf_cond")
        if sdf_cond is not None and (when is None or not isinstance(sdf_cond, str) or not sdf_cond.strip()):
            raise CellError(f"{where}: sdf_cond {sdf_cond!r} needs a when and must be a non-empty string")
        sides = _allowed_sides(when, others, where)
        if any(other.pin == pin and other.when == when for other in constraints):
            raise CellError(f"{where} is listed twice")
        if group == "ff":
            for side in sides:
                _captures(description, pin, side, where)
        constraints.append(Constrained(pin, sides, when, sdf_cond))

    # Check the clock-to-output side states
    states_out = []
    for entry in data.get("clock_to_output", []):
        pin = entry.get("pin") if isinstance(entry, dict) else None
        if pins.get(pin) != "input" or pin == clock:
            raise CellError(f"{source}: a [[clock_to_output]] table needs a data or side input pin, not {pin!r}")
        unknown = sorted(set(entry) - {"pin", "side"})
        if unknown:
            raise CellError(f"{source}: clock_to_output pin {pin} has unknown keys {', '.join(unknown)}")
        where = f"{source}: clock_to_output pin {pin}"
        side = _side(entry.get("side", {}), pin, side_inputs, where)
        if group == "ff":
            _captures(description, pin, side, where)
        state = SideState(pin, side)
        if state in states_out:
            raise CellError(f"{where}: side state {state.label} is listed twice")
        states_out.append(state)
    if not states_out and constraints:
        states_out = [SideState(constraints[0].pin, constraints[0].sides[0])]
    return CellDescription(name, vt, group, clock, active, dict(pins), dict(liberty), states, source,
                           tuple(constraints), tuple(states_out))


def _side(table, pin: str, side_inputs: list[str], where: str) -> tuple[tuple[str, int], ...]:
    """Side levels in the description's pin order; every other data and side input must be set."""
    if not isinstance(table, dict):
        raise CellError(f"{where}: side must be a table of pin levels")
    for other, level in table.items():
        if other not in side_inputs or other == pin:
            raise CellError(f"{where}: side sets {other}, which is not another data or side input")
        if level not in (0, 1) or isinstance(level, bool):
            raise CellError(f"{where}: side sets {other} to {level!r}, not 0 or 1")
    missing = [other for other in side_inputs if other != pin and other not in table]
    if missing:
        raise CellError(f"{where}: side leaves {', '.join(missing)} unset")
    return tuple((other, table[other]) for other in side_inputs if other != pin)


def _allowed_sides(when, others: list[str], where: str) -> tuple[tuple[tuple[str, int], ...], ...]:
    """Every assignment of the other data and side inputs, in the description's order, that the when allows."""
    if when is None:
        return ((),) if not others else ()
    if not isinstance(when, str) or not when.strip():
        raise CellError(f"{where}: when must be a non-empty expression")
    try:
        unknown = sorted(names(when) - set(others))
        if unknown:
            raise CellError(f"{where}: when names {', '.join(unknown)}, which is not another data or side input")
        sides = []
        for number in range(1 << len(others)):
            side = tuple((other, (number >> (len(others) - 1 - position)) & 1) for position, other in enumerate(others))
            if evaluate(when, dict(side)):
                sides.append(side)
    except LogicError as error:
        raise CellError(f"{where}: {error}") from None
    if not sides:
        raise CellError(f"{where}: no level of {', '.join(others)} meets the when")
    return tuple(sides)


def _captures(description, pin: str, side: tuple, where: str) -> None:
    try:
        description.captures(pin, side)
    except CellError as error:
        raise CellError(f"{where}: {error}") from None


def load(name: str) -> CellDescription:
    path = FOLDER / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(sorted(item.stem for item in FOLDER.glob("*.toml")))
        raise CellError(f"no cell description for {name}; described cells: {known}")
    description = parse(path.read_text(), str(path))
    if description.name != name:
        raise CellError(f"{path}: describes {description.name}, not {name}")
    return description
