# Shipped library header

import re
from dataclasses import dataclass, fields
from pathlib import Path

from .table import is_number


class HeaderError(ValueError):
    pass


THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
TEXT_UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
OPERATING_CONDITION_FORM = ("process", "temperature", "voltage")

# The cell models hold ps, fF and pW, and the corner supply is given in volts
REQUIRED_UNITS = {"time_unit": "1ps", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
REQUIRED_LOAD_UNIT = (1.0, "ff")

SIMPLE = re.compile(r"^(\w+)\s*:\s*(.*?)\s*;$")
COMPLEX = re.compile(r"^(\w+)\s*\((.*)\)\s*;$")
GROUP = re.compile(r"^(\w+)\s*\((.*)\)\s*\{$")


@dataclass(frozen=True)
class Header:
    """Library-level units, thresholds and operating-condition form of a shipped Liberty file."""

    source: Path
    library: str
    delay_model: str
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float
    nom_process: float
    operating_conditions: tuple[str, ...]


def _statements(handle, path: Path):
    """Yield (line number, text) of each line with its /* */ comments removed, skipping blank lines."""
    in_comment = False
    opened_at = 0
    for number, line in enumerate(handle, start=1):
        code = []
        position = 0
        while position < len(line):
            if in_comment:
                end = line.find("*/", position)
                if end < 0:
                    position = len(line)
                    continue
                in_comment = False
                position = end + 2
                continue
            start = line.find("/*", position)
            if start < 0:
                code.append(line[position:])
                break
            code.append(line[position:start])
            in_comment = True
            opened_at = number
            position = start + 2
        text = "".join(code).strip()
        if text:
            yield number, text
    if in_comment:
        raise HeaderError(f"{path}:{opened_at}: comment is never closed")


def _unquote(value: str) -> str:
    if len(value) >= 2 and value[0] == value[-1] == '"':
        return value[1:-1]
    return value


class _Reader:
    """Collects the header statements of one file and turns them into checked fields."""

    def __init__(self, path: Path):
        self.path = path
        self.library = None
        self.simple = {}
        self.complex = {}
        self.conditions = None
        self.end_line = 0

    def fail(self, line: int, message: str):
        raise HeaderError(f"{self.path}:{line}: {message}")

    def read(self, handle) -> None:
        statements = _statements(handle, self.path)
        last = 0
        for number, text in statements:
            last = number
            if self.library is None:
                match = GROUP.match(text)
                if not match or match.group(1) != "library":
                    self.fail(number, f"expected the library group, found {text!r}")
                self.library = match.group(2).strip()
                continue

            if text == "}":
                self.end_line = number
                return
            match = GROUP.match(text)
            if match and match.group(1) == "operating_conditions":
                if self.conditions is not None:
                    self.fail(number, "a second operating_conditions group in the header")
                self.conditions = (number, self._group_attributes(statements, number))
                continue
            if match:
                # The header ends at the first group other than operating_conditions
                self.end_line = number
                return
            self._attribute(number, text)

        if self.library is None:
            self.fail(last, "no library group in the file")
        self.fail(last, "file ends inside the library header")

    def _attribute(self, number: int, text: str) -> None:
        simple = SIMPLE.match(text)
        if simple:
            name, value = simple.groups()
            if name in self.simple:
                self.fail(number, f"{name} is given again, first on line {self.simple[name][1]}")
            self.simple[name] = (_unquote(value), number)
            return
        complex_ = COMPLEX.match(text)
        if complex_:
            name, arguments = complex_.groups()
            self.complex.setdefault(name, []).append((arguments, number))
            return
        self.fail(number, f"cannot read {text!r}")

    def _group_attributes(self, statements, opened: int) -> list[tuple[str, int]]:
        names = []
        for number, text in statements:
            if text == "}":
                return names
            match = SIMPLE.match(text)
            if not match:
                self.fail(number, f"cannot read {text!r} inside operating_conditions")
            names.append((match.group(1), number))
        self.fail(opened, "operating_conditions is never closed")

    def text(self, name: str) -> tuple[str, int]:
        if name not in self.simple:
            self.fail(self.end_line, f"{name} missing from the library header, which ends at this line")
        return self.simple[name]

    def number(self, name: str) -> float:
        value, line = self.text(name)
        try:
            result = float(value)
        except ValueError:
            result = None
        if result is None or not is_number(result):
            self.fail(line, f"{name} = {value!r} is not a number")
        return result

    def threshold(self, name: str) -> float:
        value = self.number(name)
        if not 0 <= value <= 100:
            self.fail(self.simple[name][1], f"{name} = {value:g} lies outside 0 to 100 percent")
        return value

    def unit(self, name: str) -> str:
        value, line = self.text(name)
        required = REQUIRED_UNITS.get(name)
        if required is not None and value != required:
            self.fail(line, f"{name} is {value!r}; the cell models need {required!r}")
        if not re.fullmatch(r"\d+(\.\d*)?[A-Za-z]+", value):
            self.fail(line, f"{name} = {value!r} is not a unit")
        return value

    def load_unit(self) -> tuple[float, str]:
        if "capacitive_load_unit" not in self.complex:
            self.fail(self.end_line, "capacitive_load_unit missing from the library header, which ends at this line")
        entries = self.complex["capacitive_load_unit"]
        if len(entries) > 1:
            self.fail(entries[1][1], f"capacitive_load_unit is given again, first on line {entries[0][1]}")
        arguments, line = entries[0]
        parts = [part.strip() for part in arguments.split(",")]
        try:
            scale = float(parts[0]) if len(parts) == 2 else None
        except ValueError:
            scale = None
        if scale is None or parts[1].lower() not in ("ff", "pf"):
            self.fail(line, f"capacitive_load_unit ({arguments}) is not a scale and ff or pf")
        if (scale, parts[1].lower()) != REQUIRED_LOAD_UNIT:
            self.fail(line, f"capacitive_load_unit is ({arguments}); the cell models need (1,ff)")
        return scale, parts[1].lower()

    def operating_form(self) -> tuple[str, ...]:
        if self.conditions is None:
            self.fail(self.end_line, "operating_conditions missing from the library header, which ends at this line")
        opened, attributes = self.conditions
        names = []
        for name, line in attributes:
            if name not in OPERATING_CONDITION_FORM:
                self.fail(line, f"operating_conditions attribute {name} is not one of "
                                f"{', '.join(OPERATING_CONDITION_FORM)}")
            if name in names:
                self.fail(line, f"operating_conditions gives {name} twice")
            names.append(name)
        missing = [name for name in OPERATING_CONDITION_FORM if name not in names]
        if missing:
            self.fail(opened, f"operating_conditions has no {', '.join(missing)}")
        return tuple(names)


def read_header(path: Path) -> Header:
    """Read the library-level attributes ahead of the first table template or cell of a shipped library."""
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"shipped Liberty file missing: {path}")
    reader = _Reader(path)
    with path.open(encoding="utf-8", errors="replace") as handle:
        reader.read(handle)

    # Read units and model
    units = {name: reader.unit(name) for name in TEXT_UNITS}
    load_unit = reader.load_unit()
    delay_model, line = reader.text("delay_model")
    if delay_model != "table_lookup":
        reader.fail(line, f"delay_model is {delay_model!r}; only table_lookup is written")

    # Read thresholds and limits
    thresholds = {name: reader.threshold(name) for name in THRESHOLDS}
    for edge in ("rise", "fall"):
        lower = f"slew_lower_threshold_pct_{edge}"
        upper = f"slew_upper_threshold_pct_{edge}"
        if not thresholds[lower] < thresholds[upper]:
            reader.fail(reader.simple[upper][1], f"{upper} = {thresholds[upper]:g} is not above {lower}")
    derate = reader.number("slew_derate_from_library")
    if not 0 < derate <= 1:
        reader.fail(reader.simple["slew_derate_from_library"][1],
                    f"slew_derate_from_library = {derate:g} lies outside (0, 1]")
    max_transition = reader.number("default_max_transition")
    if not max_transition > 0:
        reader.fail(reader.simple["default_max_transition"][1],
                    f"default_max_transition = {max_transition:g} must be positive")

    return Header(
        source=path, library=reader.library, delay_model=delay_model, capacitive_load_unit=load_unit,
        **units, **thresholds, slew_derate_from_library=derate, default_max_transition=max_transition,
        nom_process=reader.number("nom_process"), operating_conditions=reader.operating_form(),
    )


def read_kit_header(kit, vt: str, process: str) -> Header:
    """Header of the kit's shipped sequential library for a Vt letter and process."""
    return read_header(kit.shipped_liberty(vt, process))


def read_library_header(kit, vts, process: str) -> Header:
    """Header for a library that holds cells of every Vt in vts, which all the shipped libraries must share.

    The header of the first Vt in sorted order is returned, so the written library does not depend on set order.
    """
    if isinstance(vts, str) or not vts:
        raise HeaderError(f"vts must be a non-empty collection of Vt letters, not {vts!r}")
    headers = [read_kit_header(kit, vt, process) for vt in sorted(set(vts))]

    # Compare every item the writer copies
    first = headers[0]
    copied = [field.name for field in fields(Header) if field.name not in ("source", "library")]
    for other in headers[1:]:
        for name in copied:
            if getattr(first, name) != getattr(other, name):
                raise HeaderError(f"{name} differs between the shipped libraries of one corner: "
                                  f"{getattr(first, name)!r} in {first.source}, "
                                  f"{getattr(other, name)!r} in {other.source}")
    return first
