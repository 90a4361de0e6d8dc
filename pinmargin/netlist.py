# Cell netlists and the threshold-shift transformer

import functools
import re
from dataclasses import dataclass
from pathlib import Path

SOURCE_PREFIX = "VBTI_"
GATE_NODE_PREFIX = "g_bti_"

# The kit's extraction writes 10 uOhm links between two ports of a parasitic subcircuit. ngspice
# cannot converge the current through such a link in SDFHx1 (1341 time points of 35 Newton
# iterations for 20 ps of a static state), so a link below this value is treated as a short and
# its two nets are merged.
SHORT_LINK_OHM = 1e-3


class NetlistError(ValueError):
    pass


@dataclass
class Line:
    number: int
    text: str

    @property
    def tokens(self) -> list[str]:
        return self.text.split()


@dataclass
class Subckt:
    name: str
    ports: list[str]
    body: list[Line]
    start: int
    source: str


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: list[str]
    gate_pin: str
    has_source: bool
    shift_v: float = 0.0

    @property
    def polarity(self) -> str:
        model = self.model.lower()
        if model.startswith("nmos"):
            return "nmos"
        if model.startswith("pmos"):
            return "pmos"
        raise NetlistError(f"device {self.name}: model {self.model} is neither nmos nor pmos")

    @property
    def nfin(self) -> int:
        for param in self.params:
            key, _, value = param.partition("=")
            if key.lower() == "nfin":
                return int(float(value))
        raise NetlistError(f"device {self.name} has no nfin")


def logical_lines(text: str, source: str) -> list[Line]:
    """Join continuation lines and drop comments, keeping the first line number of each statement."""
    lines: list[Line] = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with nothing before it")
            lines[-1].text += " " + stripped[1:].strip()
            continue
        lines.append(Line(number, stripped))
    return lines


def parse_subckts(text: str, source: str = "<netlist>") -> dict[str, Subckt]:
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    for line in logical_lines(text, source):
        tokens = line.tokens
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}:{line.number}: .subckt inside {current.name} (line {current.start}), which has no .ends")
            if len(tokens) < 2:
                raise NetlistError(f"{source}:{line.number}: .subckt without a name")
            current = Subckt(tokens[1], tokens[2:], [], line.number, source)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{source}:{line.number}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise NetlistError(f"{source}:{line.number}: .ends {tokens[1]} closes {current.name}")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise NetlistError(f"{source}:{current.start}: subcircuit {current.name} is truncated (no .ends)")
    return subckts


@functools.lru_cache(maxsize=8)
def _parse_file(path: str, mtime: float) -> dict[str, Subckt]:
    return parse_subckts(Path(path).read_text(), path)


_INCLUDE_LINE = re.compile(r"^\s*\.(?:include|inc)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE | re.MULTILINE)


def _include_target(match: re.Match, path: Path) -> Path:
    """The file that an include line of the netlist at path names, relative to that netlist's folder."""
    name = Path(match.group(1).strip("\"'"))
    return name if name.is_absolute() else path.parent / name


def read_library(path: Path, depth: int = 0) -> dict[str, Subckt]:
    """Subcircuits of a netlist and of the files it includes, as a wrapper from signoff does."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist file missing: {path}")
    if depth > 8:
        raise NetlistError(f"{path}: includes nest more than 8 deep")
    library = dict(_parse_file(str(path), path.stat().st_mtime))
    for match in _INCLUDE_LINE.finditer(path.read_text()):
        for subckt_name, subckt in read_library(_include_target(match, path), depth + 1).items():
            library.setdefault(subckt_name, subckt)
    return library


def _instance_subckt(line: Line) -> str:
    tokens = [token for token in line.tokens if "=" not in token]
    if len(tokens) < 2:
        raise NetlistError(f"line {line.number}: instance without a subcircuit: {line.text}")
    return tokens[-1]


def cell_closure(library: dict[str, Subckt], cell: str) -> list[Subckt]:
    """Return the cell and every subcircuit it instantiates, dependencies first."""
    if cell not in library:
        raise NetlistError(f"cell {cell} is not in the netlist")
    order: list[Subckt] = []
    seen: set[str] = set()

    def visit(name: str, user: str, number: int) -> None:
        if name in seen:
            return
        if name not in library:
            raise NetlistError(f"line {number}: {user} instantiates {name}, which is not in the netlist")
        seen.add(name)
        for line in library[name].body:
            if line.tokens[0][0].lower() == "x":
                visit(_instance_subckt(line), name, line.number)
        order.append(library[name])

    visit(cell, cell, library[cell].start)
    return order


class CellNetlist:
    """One cell in aged format: devices start with N, no W, and a DC source in series with every gate."""

    def __init__(self, library: dict[str, Subckt], cell: str):
        self.cell = cell
        self.subckts = cell_closure(library, cell)
        self.top = self.subckts[-1]
        self.ports = list(self.top.ports)
        self.devices: dict[str, Device] = {}
        self.others: list[Line] = []
        self._read_top()
        self._merge_short_links()

    @classmethod
    def from_file(cls, path: Path, cell: str) -> "CellNetlist":
        return cls(read_library(path), cell)

    @classmethod
    def from_text(cls, text: str, cell: str, source: str = "<netlist>") -> "CellNetlist":
        return cls(parse_subckts(text, source), cell)

    def _read_top(self) -> None:
        sources: dict[str, tuple[str, str, float]] = {}
        devices: list[tuple[Line, list[str]]] = []
        where = self.top.source

        for line in self.top.body:
            tokens = line.tokens
            kind = tokens[0][0].lower()
            if kind in ("m", "n"):
                devices.append((line, tokens))
            elif kind == "v" and tokens[0].upper().startswith(SOURCE_PREFIX):
                if len(tokens) < 4:
                    raise NetlistError(f"{where}:{line.number}: gate source needs two nodes and a value: {line.text}")
                value = tokens[-1]
                if value.lower() == "dc" or len(tokens) > 5:
                    raise NetlistError(f"{where}:{line.number}: gate source value unreadable: {line.text}")
                try:
                    shift = float(value)
                except ValueError:
                    raise NetlistError(f"{where}:{line.number}: gate source value unreadable: {line.text}") from None
                sources[tokens[0][len(SOURCE_PREFIX):]] = (tokens[1], tokens[2], shift)
            elif kind in ("x", "c", "r"):
                if len(tokens) < 3:
                    raise NetlistError(f"{where}:{line.number}: element with too few fields: {line.text}")
                self.others.append(line)
            else:
                raise NetlistError(f"{where}:{line.number}: unexpected element in {self.cell}: {line.text}")

        for line, tokens in devices:
            if len(tokens) < 6 or "=" in "".join(tokens[1:6]):
                raise NetlistError(f"{where}:{line.number}: device line needs drain, gate, source, bulk and model: {line.text}")
            name = tokens[0]
            base = name[1:] if name[0] in "Nn" and len(name) > 1 and name[1] in "Mm" else name
            drain, gate, source, bulk, model = tokens[1:6]
            params = [token for token in tokens[6:] if not token.startswith("$") and token.split("=")[0].lower() != "w"]
            for param in params:
                if "=" not in param:
                    raise NetlistError(f"{where}:{line.number}: device parameter unreadable: {param}")
            gate_pin = gate
            shift = 0.0
            has_source = base in sources
            if has_source:
                pin, inner, value = sources.pop(base)
                if inner != gate:
                    raise NetlistError(f"{where}:{line.number}: {name} gate {gate} is not the node of {SOURCE_PREFIX}{base} ({inner})")
                gate_pin = pin
                shift = value
            device = Device(base, drain, gate_pin, source, bulk, model, params, gate_pin, has_source)
            device.shift_v = self._physical(device, shift)
            if base in self.devices:
                raise NetlistError(f"{where}:{line.number}: device {base} appears twice")
            self.devices[base] = device
        if sources:
            raise NetlistError(f"{where}: gate sources without a device: {', '.join(sorted(sources))}")
        if not self.devices:
            raise NetlistError(f"{where}: cell {self.cell} has no transistors")

    def _merge_short_links(self) -> None:
        """Drop parasitic resistors below SHORT_LINK_OHM between two subcircuit ports and merge their nets."""
        by_name = {subckt.name: subckt for subckt in self.subckts}
        renames: dict[str, str] = {}
        replaced: dict[str, Subckt] = {}
        for line in self.others:
            if line.tokens[0][0].lower() != "x":
                continue
            name = _instance_subckt(line)
            sub = by_name[name]
            nets = [token for token in line.tokens[1:] if "=" not in token][:-1]
            port_net = dict(zip(sub.ports, nets))
            kept = []
            for element in sub.body:
                parts = element.tokens
                if parts[0][0].lower() == "r" and len(parts) >= 4 and parts[1] in port_net and parts[2] in port_net:
                    try:
                        value = float(parts[3])
                    except ValueError:
                        raise NetlistError(f"{sub.source}:{element.number}: resistor value unreadable: {element.text}") from None
                    if value < SHORT_LINK_OHM:
                        first, second = port_net[parts[1]], port_net[parts[2]]
                        if second in self.ports:
                            first, second = second, first
                        if second in self.ports:
                            raise NetlistError(f"{sub.source}:{element.number}: a {value:g} Ohm link shorts ports "
                                               f"{first} and {second} of {self.cell}")
                        if first != second:
                            renames[second] = first
                        continue
                kept.append(element)
            if len(kept) != len(sub.body):
                replaced[name] = Subckt(sub.name, sub.ports, kept, sub.start, sub.source)
        if not renames:
            return

        def resolve(net: str) -> str:
            while net in renames:
                net = renames[net]
            return net

        self.subckts = [replaced.get(subckt.name, subckt) for subckt in self.subckts]
        self.others = [Line(line.number, " ".join(resolve(token) for token in line.tokens)) for line in self.others]
        for device in self.devices.values():
            device.drain, device.source, device.bulk = resolve(device.drain), resolve(device.source), resolve(device.bulk)
            device.gate_pin = resolve(device.gate_pin)

    @staticmethod
    def _physical(device: Device, source_value: float) -> float:
        return source_value if device.polarity == "nmos" else -source_value

    @staticmethod
    def source_value(device: Device, shift_v: float) -> float:
        """Source value for a physical shift: NMOS +dV, PMOS -dV."""
        return shift_v if device.polarity == "nmos" else -shift_v

    def shifts(self) -> dict[str, float]:
        return {name: device.shift_v for name, device in self.devices.items()}

    def text(self, shifts_v: dict[str, float] | None = None, sources: bool = True) -> str:
        """Write the cell and its parasitic subcircuits; shifts are physical, in volts."""
        values = self.shifts()
        for name, shift in (shifts_v or {}).items():
            if name not in self.devices:
                raise NetlistError(f"no device {name} in {self.cell}")
            values[name] = float(shift)
        if not sources and any(values.values()):
            raise NetlistError("a netlist without gate sources cannot carry a shift")

        out: list[str] = []
        for subckt in self.subckts[:-1]:
            out.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
            out.extend(line.text for line in subckt.body)
            out.append(f".ends {subckt.name}")
            out.append("")

        out.append(f".subckt {self.cell} {' '.join(self.ports)}")
        for name, device in self.devices.items():
            gate = f"{GATE_NODE_PREFIX}{name}" if sources else device.gate_pin
            params = " ".join(device.params)
            out.append(f"N{name} {device.drain} {gate} {device.source} {device.bulk} {device.model} {params}")
            if sources:
                value = self.source_value(device, values[name])
                out.append(f"{SOURCE_PREFIX}{name} {device.gate_pin} {gate} {value:.9g}")
        out.extend(line.text for line in self.others)
        out.append(f".ends {self.cell}")
        return "\n".join(out) + "\n"

    def connectivity(self) -> "Connectivity":
        return Connectivity(self)


class Connectivity:
    """Nets of the cell with the parasitic resistor networks collapsed."""

    def __init__(self, cell: CellNetlist):
        self.groups = _Union()
        by_name = {subckt.name: subckt for subckt in cell.subckts}
        for line in cell.others:
            tokens = line.tokens
            if tokens[0][0].lower() != "x":
                continue
            sub = by_name[_instance_subckt(line)]
            nets = [token for token in tokens[1:] if "=" not in token][:-1]
            if len(nets) != len(sub.ports):
                raise NetlistError(f"line {line.number}: {tokens[0]} connects {len(nets)} nets to {len(sub.ports)} ports of {sub.name}")
            inner = _Union()
            for element in sub.body:
                parts = element.tokens
                if parts[0][0].lower() == "r":
                    inner.join(parts[1], parts[2])
            groups: dict[str, list[str]] = {}
            for port, net in zip(sub.ports, nets):
                groups.setdefault(inner.find(port), []).append(net)
            for members in groups.values():
                for net in members[1:]:
                    self._join(members[0], net)
        self.ports = set(cell.ports)

    def _find(self, net: str) -> str:
        return self.groups.find(net)

    def _join(self, first: str, second: str) -> None:
        self.groups.join(first, second)

    def net(self, node: str) -> str:
        """Name a node by the cell port it belongs to, or by its own root."""
        root = self._find(node)
        for port in self.ports:
            if self._find(port) == root:
                return port
        return root


class _Union:
    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, node: str) -> str:
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first: str, second: str) -> None:
        self.parent[self.find(second)] = self.find(first)


def rail_and_output_devices(cell: CellNetlist, polarity: str) -> tuple[str, str]:
    """Find the input pin driving the device next to the rail and the one next to the output.

    For a two-input NAND (NMOS stack) or NOR (PMOS stack) the stacked devices of one polarity
    form a chain from the rail to the output.
    """
    nets = cell.connectivity()
    rail = "VSS" if polarity == "nmos" else "VDD"
    stack = [device for device in cell.devices.values() if device.polarity == polarity]
    rail_pin = output_pin = None
    for device in stack:
        ends = {nets.net(device.drain), nets.net(device.source)}
        gate = nets.net(device.gate_pin)
        if rail in ends and "Y" not in ends:
            rail_pin = gate
        elif "Y" in ends and rail not in ends:
            output_pin = gate
    if rail_pin is None or output_pin is None or rail_pin == output_pin:
        raise NetlistError(f"{cell.cell}: no {polarity} stack from {rail} to Y found")
    return rail_pin, output_pin


def device_on_pin(cell: CellNetlist, polarity: str, pin: str) -> str:
    nets = cell.connectivity()
    names = [device.name for device in cell.devices.values() if device.polarity == polarity and nets.net(device.gate_pin) == pin]
    if len(names) != 1:
        raise NetlistError(f"{cell.cell}: expected one {polarity} device on pin {pin}, found {names}")
    return names[0]


_MODEL_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)", re.IGNORECASE)


def header_includes(text: str) -> list[str]:
    """Model include lines of a signoff header, without its temperature and supply lines."""
    kept = []
    for line in text.splitlines():
        if _MODEL_LINE.match(line):
            kept.append(line.strip())
    if not kept:
        raise NetlistError("the header includes no model file")
    return kept


def included_netlist(path: Path) -> Path:
    """The one file that a netlist only includes, or the netlist itself.

    signoff hands a command bench a file whose only line, beside comments, includes the netlist that a
    [[cell]] names. Simulating that file by its own path gives decks whose text, and so whose results,
    are those of the characterisation run on the same netlist. A file with any other line, or whose
    include does not exist, is kept as it is.
    """
    path = Path(path)
    if not path.is_file():
        return path
    lines = [line.strip() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    match = _INCLUDE_LINE.fullmatch(lines[0]) if len(lines) == 1 else None
    if match is None:
        return path
    target = _include_target(match, path)
    return target if target.is_file() else path
