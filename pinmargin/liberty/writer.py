# Liberty writer

import re
from contextlib import contextmanager
from pathlib import Path

from ..kit import KNOWN_KITS
from .header import THRESHOLDS, Header
from .model import CellModel, ConstraintArc, ConstraintTable, InputPin, LeakageState, OutputPin, Table, TimingArc
from .table import TableError, check_table, is_number

# The Liberty text is written here directly. liberty-parser is used only to read libraries back, in
# the reader and in the tests, which compare every written value with the cell models.


class WriterError(ValueError):
    pass


PROCESSES = ("tt", "ss", "ff")
SUPPLY_PINS = ("VDD", "VSS")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TIMING_TYPES = (
    "combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
    "preset", "clear", "three_state_enable", "three_state_disable",
)
CONSTRAINT_TIMING_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_NAMES = ("rise_constraint", "fall_constraint")
FF_KEYS = ("variables", "clocked_on", "next_state")
CORNER_KEYS = ("name", "process", "vdd", "temp")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CORNER_NAME = re.compile(r"[A-Za-z0-9_]+")


def number(value: float) -> str:
    """Nine significant digits, which keep every characterised value within 1e-8 relative."""
    text = f"{float(value):.9g}"
    return "0" if text == "-0" else text


def condition_name(vdd: float, temp: float) -> str:
    """Operating-condition name in the kit's style, PVT_0P7V_25C, with N for a temperature below zero."""
    volts = number(vdd).replace(".", "P")
    degrees = number(temp).replace("-", "N").replace(".", "P")
    return f"PVT_{volts}V_{degrees}C"


class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text: str) -> None:
        self.lines.append("  " * self.depth + text)

    def attribute(self, name: str, value) -> None:
        self.line(f"{name} : {value};")

    def quoted(self, name: str, value: str) -> None:
        self.line(f'{name} : "{value}";')

    @contextmanager
    def group(self, kind: str, argument: str = ""):
        self.line(f"{kind} ({argument}) {{")
        self.depth += 1
        yield
        self.depth -= 1
        self.line("}")


# Check the inputs

def _fail(where: str, message: str):
    raise WriterError(f"{where}: {message}")


def _positive(value, where: str, name: str) -> None:
    if not is_number(value) or not value > 0:
        _fail(where, f"{name} = {value!r} must be a positive number")


def _expression(value, where: str, name: str) -> None:
    if not isinstance(value, str) or not value.strip() or any(mark in value for mark in '"\\\n'):
        _fail(where, f"{name} = {value!r} must be a non-empty expression without quotes, "
                     "backslashes or line breaks")


def _references(value: str, known, where: str, name: str) -> None:
    unknown = sorted(set(IDENTIFIER.findall(value)) - set(known))
    if unknown:
        _fail(where, f"{name} {value!r} names {', '.join(unknown)}, which is not a pin or ff variable of the cell")


def _identifier(value, where: str, what: str) -> None:
    if not isinstance(value, str) or not IDENTIFIER.fullmatch(value):
        _fail(where, f"{what} {value!r} is not a Liberty name")


def _check_corner(corner) -> None:
    if not isinstance(corner, dict):
        _fail("corner", f"expected a dict with {', '.join(CORNER_KEYS)}, got {type(corner).__name__}")
    missing = [key for key in CORNER_KEYS if key not in corner]
    if missing:
        _fail("corner", f"{', '.join(missing)} missing")
    if not isinstance(corner["name"], str) or not CORNER_NAME.fullmatch(corner["name"]):
        _fail("corner", f"name {corner['name']!r} must hold only letters, digits and underscores")
    where = f"corner {corner['name']}"
    if corner["process"] not in PROCESSES:
        _fail(where, f"process {corner['process']!r} is not one of {', '.join(PROCESSES)}")
    _positive(corner["vdd"], where, "vdd")
    if not is_number(corner["temp"]):
        _fail(where, f"temp = {corner['temp']!r} is not a number")


def _check_generator(lines) -> None:
    if not isinstance(lines, (list, tuple)) or not lines:
        _fail("generator_lines", "at least one line must name the generator")
    for line in lines:
        if not isinstance(line, str) or "*/" in line or "\n" in line:
            _fail("generator_lines", f"{line!r} must be one line of text without */")


def _check_table(table: Table, where: str) -> None:
    try:
        check_table(table)
    except TableError as error:
        raise WriterError(f"{where}: {error}") from None


def _check_constraint_table(table: ConstraintTable, where: str) -> None:
    if not isinstance(table, ConstraintTable):
        _fail(where, f"expected a ConstraintTable, got {type(table).__name__}")

    # Check shape, order and finite values
    _check_table(table, where)

    # Keep negative and zero values, which hold and setup times often are, and refuse a transition of 0 ps or less
    for name in ("index_1", "index_2"):
        first = getattr(table, name)[0]
        if not first > 0:
            _fail(where, f"{name} starts at {first!r} ps, but a pin transition must be positive")


def _check_constraint(arc: ConstraintArc, inputs: dict, clocks: list, where: str) -> None:
    if not isinstance(arc, ConstraintArc):
        _fail(where, f"expected a ConstraintArc, got {type(arc).__name__}")
    if arc.related_pin not in clocks:
        _fail(where, f"related_pin {arc.related_pin!r} is not the clock pin of the cell ({', '.join(clocks)})")
    if arc.timing_type not in CONSTRAINT_TIMING_TYPES:
        _fail(where, f"timing_type {arc.timing_type!r} is not a constraint type "
                     f"({', '.join(CONSTRAINT_TIMING_TYPES)})")
    if arc.when is not None:
        _expression(arc.when, where, "when")
        _references(arc.when, inputs, where, "when")
    if arc.sdf_cond is not None:
        if arc.when is None:
            _fail(where, f"sdf_cond {arc.sdf_cond!r} needs a when")
        _expression(arc.sdf_cond, where, "sdf_cond")
    for table_name in CONSTRAINT_NAMES:
        _check_constraint_table(getattr(arc, table_name), f"{where} {table_name}")


def _check_arc(arc: TimingArc, inputs: dict, where: str) -> None:
    if not isinstance(arc, TimingArc):
        _fail(where, f"expected a TimingArc, got {type(arc).__name__}")
    if arc.related_pin not in inputs:
        _fail(where, f"related_pin {arc.related_pin!r} is not an input pin of the cell "
                     f"({', '.join(inputs)})")
    if arc.timing_type not in DELAY_TIMING_TYPES:
        _fail(where, f"timing_type {arc.timing_type!r} is not a delay arc type ({', '.join(DELAY_TIMING_TYPES)})")
    if arc.timing_sense not in TIMING_SENSES:
        _fail(where, f"timing_sense {arc.timing_sense!r} is not one of {', '.join(TIMING_SENSES)}")
    if arc.when is not None:
        _expression(arc.when, where, "when")
        _references(arc.when, inputs, where, "when")
    for table_name in TABLE_NAMES:
        _check_table(getattr(arc, table_name), f"{where} {table_name}")


def _check_ff(ff, where: str) -> None:
    if not isinstance(ff, dict):
        _fail(where, f"ff must be a dict with {', '.join(FF_KEYS)}")
    unknown = [key for key in ff if key not in FF_KEYS]
    if unknown:
        _fail(where, f"ff key {', '.join(map(str, unknown))} is not one of {', '.join(FF_KEYS)}")
    missing = [key for key in FF_KEYS if key not in ff]
    if missing:
        _fail(where, f"ff has no {', '.join(missing)}")
    variables = ff["variables"]
    if not isinstance(variables, (list, tuple)) or len(variables) != 2:
        _fail(where, f"ff variables {variables!r} must be two names")
    for variable in variables:
        _identifier(variable, where, "ff variable")
    _expression(ff["clocked_on"], where, "ff clocked_on")
    _expression(ff["next_state"], where, "ff next_state")


def _check_cell(cell: CellModel) -> None:
    if not isinstance(cell, CellModel):
        _fail("cells", f"expected a CellModel, got {type(cell).__name__}")
    _identifier(cell.name, "cells", "cell name")
    where = f"cell {cell.name}"
    _positive(cell.area_um2, where, "area_um2")
    _check_ff(cell.ff, where)

    # Check pins
    if not cell.inputs or not cell.outputs:
        _fail(where, "needs at least one input and one output pin")
    names = []
    for pin in list(cell.inputs) + list(cell.outputs):
        if not isinstance(pin, (InputPin, OutputPin)):
            _fail(where, f"expected an InputPin or OutputPin, got {type(pin).__name__}")
        _identifier(pin.name, where, "pin name")
        if pin.name in names or pin.name in SUPPLY_PINS or pin.name in cell.ff["variables"]:
            _fail(where, f"pin name {pin.name} is used twice or clashes with a supply or ff variable")
        names.append(pin.name)
    inputs = {}
    for pin in cell.inputs:
        if not isinstance(pin, InputPin):
            _fail(where, f"pin {pin.name} is listed as an input but is a {type(pin).__name__}")
        _positive(pin.rise_capacitance_ff, f"{where} pin {pin.name}", "rise_capacitance_ff")
        _positive(pin.fall_capacitance_ff, f"{where} pin {pin.name}", "fall_capacitance_ff")
        inputs[pin.name] = pin
    clocks = [pin.name for pin in cell.inputs if pin.clock]
    if not clocks:
        _fail(where, "no input pin is marked as the clock")
    _references(cell.ff["clocked_on"], inputs, where, "ff clocked_on")
    _references(cell.ff["next_state"], list(inputs) + list(cell.ff["variables"]), where, "ff next_state")

    # Check setup and hold groups
    for pin in cell.inputs:
        pin_where = f"{where} pin {pin.name}"
        if not isinstance(pin.constraints, (list, tuple)):
            _fail(pin_where, f"constraints must be a tuple of ConstraintArc, got {type(pin.constraints).__name__}")
        if pin.constraints and pin.clock:
            _fail(pin_where, "is the clock pin and cannot carry a setup or hold constraint")
        seen = set()
        for arc in pin.constraints:
            label = f"{getattr(arc, 'timing_type', '?')} from {getattr(arc, 'related_pin', '?')}"
            _check_constraint(arc, inputs, clocks, f"{pin_where} {label}")
            key = (arc.related_pin, arc.timing_type, arc.when)
            if key in seen:
                condition = "" if arc.when is None else f" when {arc.when}"
                _fail(pin_where, f"{label}{condition} is given twice")
            seen.add(key)

    for pin in cell.outputs:
        if not isinstance(pin, OutputPin):
            _fail(where, f"pin {pin.name} is listed as an output but is a {type(pin).__name__}")
        pin_where = f"{where} pin {pin.name}"
        _expression(pin.function, pin_where, "function")
        _references(pin.function, list(inputs) + list(cell.ff["variables"]), pin_where, "function")
        _positive(pin.max_capacitance_ff, pin_where, "max_capacitance_ff")
        if not pin.arcs:
            _fail(pin_where, "has no timing arc")
        for arc in pin.arcs:
            related = getattr(arc, "related_pin", "?")
            _check_arc(arc, inputs, f"{pin_where} arc from {related}")

    # Check leakage
    if not cell.leakage:
        _fail(where, "has no leakage states")
    for state in cell.leakage:
        if not isinstance(state, LeakageState):
            _fail(where, f"expected a LeakageState, got {type(state).__name__}")
        _expression(state.when, where, "leakage when")
        _references(state.when, names, where, "leakage when")
        if not is_number(state.power_pw) or state.power_pw < 0:
            _fail(where, f"leakage power {state.power_pw!r} pW when {state.when} must be a number of 0 or more")


def _check_inputs(name, header, corner, cells, generator_lines) -> None:
    if name not in KNOWN_KITS:
        _fail("kit", f"unknown kit {name!r}; this project supports {', '.join(KNOWN_KITS)}")
    if not isinstance(header, Header):
        _fail("header", f"expected a Header, got {type(header).__name__}")
    _check_corner(corner)
    _check_generator(generator_lines)
    if not isinstance(cells, (list, tuple)) or not cells:
        _fail("cells", "no cell to write")
    seen = set()
    for cell in cells:
        _check_cell(cell)
        if cell.name in seen:
            _fail("cells", f"cell {cell.name} is given twice")
        seen.add(cell.name)


# Name the table templates

def _axis(values) -> str:
    return ", ".join(number(value) for value in values)


def _name_templates(tables, prefix: str) -> dict:
    """One template for each distinct pair of indices, named after the table shape."""
    templates = {}
    shapes = {}
    for table in tables:
        key = (_axis(table.index_1), _axis(table.index_2))
        if key in templates:
            continue
        shape = f"{len(table.index_1)}x{len(table.index_2)}"
        shapes[shape] = shapes.get(shape, 0) + 1
        suffix = "" if shapes[shape] == 1 else f"_{shapes[shape]}"
        templates[key] = f"{prefix}_{shape}{suffix}"
    return templates


def _templates(cells) -> dict:
    return _name_templates((getattr(arc, table_name) for cell in cells for pin in cell.outputs
                            for arc in pin.arcs for table_name in TABLE_NAMES), "delay_template")


def _constraint_templates(cells) -> dict:
    return _name_templates((getattr(arc, table_name) for cell in cells for pin in cell.inputs
                            for arc in pin.constraints for table_name in CONSTRAINT_NAMES), "constraint_template")


# Write the groups in Liberty order

def _header(out: _Text, header: Header, corner: dict) -> None:
    out.attribute("delay_model", header.delay_model)
    out.quoted("time_unit", header.time_unit)
    out.quoted("voltage_unit", header.voltage_unit)
    out.quoted("current_unit", header.current_unit)
    out.quoted("pulling_resistance_unit", header.pulling_resistance_unit)
    out.quoted("leakage_power_unit", header.leakage_power_unit)
    scale, unit = header.capacitive_load_unit
    out.line(f"capacitive_load_unit ({number(scale)},{unit});")
    for name in THRESHOLDS:
        out.attribute(name, number(getattr(header, name)))
    out.attribute("slew_derate_from_library", number(header.slew_derate_from_library))
    out.attribute("default_max_transition", number(header.default_max_transition))

    out.attribute("nom_process", number(header.nom_process))
    out.attribute("nom_temperature", number(corner["temp"]))
    out.attribute("nom_voltage", number(corner["vdd"]))
    out.line(f"voltage_map (VDD, {number(corner['vdd'])});")
    out.line("voltage_map (VSS, 0);")
    _operating_conditions(out, header, corner)


def _operating_conditions(out: _Text, header: Header, corner: dict) -> None:
    name = condition_name(corner["vdd"], corner["temp"])
    values = {"process": header.nom_process, "temperature": corner["temp"], "voltage": corner["vdd"]}
    with out.group("operating_conditions", name):
        for attribute in header.operating_conditions:
            out.attribute(attribute, number(values[attribute]))
    out.attribute("default_operating_conditions", name)


def _table_templates(out: _Text, templates: dict, variables: tuple[str, str]) -> None:
    for (index_1, index_2), name in templates.items():
        with out.group("lu_table_template", name):
            out.attribute("variable_1", variables[0])
            out.attribute("variable_2", variables[1])
            out.line(f'index_1 ("{index_1}");')
            out.line(f'index_2 ("{index_2}");')


def _cell(out: _Text, cell: CellModel, templates: dict, constraint_templates: dict) -> None:
    with out.group("cell", cell.name):
        out.attribute("area", number(cell.area_um2))
        out.attribute("cell_leakage_power", number(cell.cell_leakage_power_pw))
        _pg_pin(out, "VDD", "primary_power")
        _pg_pin(out, "VSS", "primary_ground")
        for state in cell.leakage:
            _leakage(out, state)
        _ff(out, cell.ff)
        for pin in cell.inputs:
            _input_pin(out, pin, constraint_templates)
        for pin in cell.outputs:
            _output_pin(out, pin, templates)


def _pg_pin(out: _Text, name: str, kind: str) -> None:
    with out.group("pg_pin", name):
        out.attribute("voltage_name", name)
        out.attribute("pg_type", kind)


def _leakage(out: _Text, state: LeakageState) -> None:
    with out.group("leakage_power"):
        out.quoted("when", state.when)
        out.attribute("value", number(state.power_pw))
        out.attribute("related_pg_pin", "VDD")


def _ff(out: _Text, ff: dict) -> None:
    with out.group("ff", ", ".join(ff["variables"])):
        out.quoted("clocked_on", ff["clocked_on"])
        out.quoted("next_state", ff["next_state"])


def _input_pin(out: _Text, pin: InputPin, templates: dict) -> None:
    with out.group("pin", pin.name):
        out.attribute("direction", "input")
        if pin.clock:
            out.attribute("clock", "true")
        out.attribute("capacitance", number(pin.capacitance_ff))
        out.attribute("rise_capacitance", number(pin.rise_capacitance_ff))
        out.attribute("fall_capacitance", number(pin.fall_capacitance_ff))
        out.attribute("related_power_pin", "VDD")
        out.attribute("related_ground_pin", "VSS")
        for arc in pin.constraints:
            _constraint(out, arc, templates)


def _output_pin(out: _Text, pin: OutputPin, templates: dict) -> None:
    with out.group("pin", pin.name):
        out.attribute("direction", "output")
        out.quoted("function", pin.function)
        out.attribute("max_capacitance", number(pin.max_capacitance_ff))
        out.attribute("related_power_pin", "VDD")
        out.attribute("related_ground_pin", "VSS")
        for arc in pin.arcs:
            _timing(out, arc, templates)


def _timing(out: _Text, arc: TimingArc, templates: dict) -> None:
    with out.group("timing"):
        out.quoted("related_pin", arc.related_pin)
        out.attribute("timing_type", arc.timing_type)
        out.attribute("timing_sense", arc.timing_sense)
        if arc.when is not None:
            out.quoted("when", arc.when)
        for table_name in TABLE_NAMES:
            _table(out, table_name, getattr(arc, table_name), templates)


def _constraint(out: _Text, arc: ConstraintArc, templates: dict) -> None:
    with out.group("timing"):
        out.quoted("related_pin", arc.related_pin)
        out.attribute("timing_type", arc.timing_type)
        if arc.when is not None:
            out.quoted("when", arc.when)
        if arc.sdf_cond is not None:
            out.quoted("sdf_cond", arc.sdf_cond)
        for table_name in CONSTRAINT_NAMES:
            _table(out, table_name, getattr(arc, table_name), templates)


def _table(out: _Text, kind: str, table: Table | ConstraintTable, templates: dict) -> None:
    template = templates[(_axis(table.index_1), _axis(table.index_2))]
    with out.group(kind, template):
        out.line("values ( \\")
        rows = [f'  "{_axis(row)}"' for row in table.values]
        for row in rows[:-1]:
            out.line(f"{row}, \\")
        out.line(f"{rows[-1]} \\")
        out.line(");")


def write_library(path: Path, name: str, header: Header, corner: dict, cells, generator_lines) -> Path:
    """Write one corner of the cells as the library pinmargin_{kit name}_{corner name}; name is the kit name."""
    _check_inputs(name, header, corner, cells, generator_lines)
    templates = _templates(cells)
    constraint_templates = _constraint_templates(cells)

    # Write the generated-file comment
    out = _Text()
    out.line("/*")
    out.line("  Generated file. Changes are lost when the library is written again.")
    for line in generator_lines:
        out.line(f"  {line}".rstrip())
    out.line(f"  Units and thresholds from {header.source.name}")
    out.line("*/")
    out.line("")

    with out.group("library", f"pinmargin_{name}_{corner['name']}"):
        _header(out, header, corner)
        _table_templates(out, templates, ("input_net_transition", "total_output_net_capacitance"))
        _table_templates(out, constraint_templates, ("constrained_pin_transition", "related_pin_transition"))
        for cell in cells:
            _cell(out, cell, templates, constraint_templates)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".new")
    temporary.write_text("\n".join(out.lines) + "\n")
    temporary.replace(path)
    return path
