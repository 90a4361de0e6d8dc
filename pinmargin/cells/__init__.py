# Cell descriptions

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..netlist import CellNetlist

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
    constrained: tuple = ()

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

    # Check the constrained pins
    constrained = []
    for entry in data.get("constrained", []):
        pin = entry.get("pin") if isinstance(entry, dict) else None
        if pin is None:
            raise CellError(f"{source}: a [[constrained]] table needs a pin")
        if pins.get(pin) != "input" or pin == clock:
            raise CellError(f"{source}: constrained pin {pin} is not a data or side input of the cell")
        unknown = sorted(set(entry) - {"pin"})
        if unknown:
            raise CellError(f"{source}: constrained pin {pin} has unknown keys {', '.join(unknown)}")
        if pin in constrained:
            raise CellError(f"{source}: constrained pin {pin} is listed twice")
        constrained.append(pin)
    return CellDescription(name, vt, group, clock, active, dict(pins), dict(liberty), states, source,
                           tuple(constrained))


def load(name: str) -> CellDescription:
    path = FOLDER / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(sorted(item.stem for item in FOLDER.glob("*.toml")))
        raise CellError(f"no cell description for {name}; described cells: {known}")
    description = parse(path.read_text(), str(path))
    if description.name != name:
        raise CellError(f"{path}: describes {description.name}, not {name}")
    return description
