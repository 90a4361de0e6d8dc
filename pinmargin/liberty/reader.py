# Liberty table reader

import functools
import gzip
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from .model import ConstraintTable, Table
from .table import TableError, check_table

CONSTRAINT_NAMES = ("rise_constraint", "fall_constraint")
DELAY_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ReaderError(ValueError):
    pass


def _text(value) -> str:
    """Attribute or argument value without the quotes liberty-parser keeps."""
    return str(getattr(value, "value", value)).strip().strip('"')


def _library(path: Path):
    # Open the file
    if not path.is_file():
        raise ReaderError(f"{path}: Liberty file does not exist")
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt") as handle:
                text = handle.read()
        else:
            text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReaderError(f"{path}: cannot be read ({error})") from None

    # Parse the whole library, which also holds the templates
    try:
        library = _parsed(text)
    except LibertyParserError as error:
        message = " ".join(str(error).split())
        raise ReaderError(f"{path}: not readable as Liberty ({message})") from None
    if library.group_name != "library":
        raise ReaderError(f"{path}: top group is {library.group_name!r}, not library")
    return library


# Keep the last few parsed texts, because a kit file takes seconds to parse and is read once a table
@functools.lru_cache(maxsize=8)
def _parsed(text: str):
    return parse_liberty(text)


def _one(groups: list, path: Path, what: str):
    if not groups:
        raise ReaderError(f"{path}: no {what}")
    if len(groups) > 1:
        raise ReaderError(f"{path}: {what} is there {len(groups)} times")
    return groups[0]


def _named(parent, kind: str, name: str) -> list:
    return [group for group in parent.get_groups(kind) if group.args and _text(group.args[0]) == name]


def _timing(path: Path, cell: str, pin: str, related_pin: str, timing_type: str, when: str | None):
    library = _library(path)
    cell_group = _one(_named(library, "cell", cell), path, f"cell {cell}")
    pin_group = _one(_named(cell_group, "pin", pin), path, f"pin {pin} in cell {cell}")

    # Pick the timing group by related pin, type and condition
    matches = []
    for timing in pin_group.get_groups("timing"):
        related = [_text(value) for value in timing.get_attributes("related_pin")]
        types = [_text(value) for value in timing.get_attributes("timing_type")]
        conditions = [_text(value) for value in timing.get_attributes("when")]
        if related == [related_pin] and types == [timing_type] and conditions == ([] if when is None else [when]):
            matches.append(timing)
    condition = "" if when is None else f" when {when}"
    timing = _one(matches, path, f"{timing_type} timing group from {related_pin}{condition} "
                                 f"on cell {cell} pin {pin}")
    return library, timing, f"cell {cell} pin {pin} {timing_type} from {related_pin}{condition}"


def _numbers(values: list, path: Path, where: str) -> list[list[float]]:
    """Rows of numbers from the quoted strings of an index or values attribute."""
    rows = []
    for value in values if isinstance(values, list) else [values]:
        row = []
        for item in _text(value).split(","):
            try:
                row.append(float(item))
            except ValueError:
                raise ReaderError(f"{path}: {where} holds {item.strip()!r}, which is not a number") from None
        rows.append(row)
    return rows


def _index(table, templates: dict, name: str, path: Path, where: str) -> tuple[float, ...]:
    # Prefer the table's own index, then the template's
    found = table.get_attributes(name)
    source = where
    if not found:
        template_name = _text(table.args[0]) if table.args else ""
        template = templates.get(template_name)
        if template is None:
            raise ReaderError(f"{path}: {where} has no {name} and its template {template_name!r} is not defined")
        found = template.get_attributes(name)
        source = f"template {template_name}"
        if not found:
            raise ReaderError(f"{path}: {where} has no {name}, and neither has {source}")
    if len(found) > 1:
        raise ReaderError(f"{path}: {source} gives {name} {len(found)} times")
    rows = _numbers(found[0], path, f"{source} {name}")
    if len(rows) != 1:
        raise ReaderError(f"{path}: {source} {name} has {len(rows)} rows, not one")
    return tuple(rows[0])


def _table(library, timing, name: str, path: Path, where: str, kind=Table) -> Table | ConstraintTable:
    table = _one(timing.get_groups(name), path, f"{name} table in {where}")
    where = f"{where} {name}"
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    index_1 = _index(table, templates, "index_1", path, where)
    index_2 = _index(table, templates, "index_2", path, where)

    # Read the values and check the shape
    found = table.get_attributes("values")
    if len(found) != 1:
        raise ReaderError(f"{path}: {where} has {len(found)} values attributes, not one")
    values = tuple(tuple(row) for row in _numbers(found[0], path, f"{where} values"))
    result = kind(index_1, index_2, values)
    try:
        check_table(result, where)
    except TableError as error:
        raise ReaderError(f"{path}: {error}") from None
    return result


def read_constraint_tables(path: Path, cell: str, pin: str, related_pin: str, timing_type: str,
                           when: str | None = None) -> dict[str, ConstraintTable]:
    """The rise_constraint and fall_constraint tables of one setup, hold or other constraint group of an input pin."""
    path = Path(path)
    library, timing, where = _timing(path, cell, pin, related_pin, timing_type, when)
    tables = {}
    for name in CONSTRAINT_NAMES:
        tables[name] = _table(library, timing, name, path, where, ConstraintTable)
    return tables


def read_delay_tables(path: Path, cell: str, pin: str, related_pin: str, timing_type: str,
                      when: str | None = None) -> dict[str, Table]:
    """The delay and transition tables of one timing group of an output pin."""
    path = Path(path)
    library, timing, where = _timing(path, cell, pin, related_pin, timing_type, when)
    return {name: _table(library, timing, name, path, where) for name in DELAY_NAMES}


def read_library_conditions(path: Path) -> tuple[str, float, float]:
    """The library name, nom_voltage and nom_temperature of a Liberty file."""
    path = Path(path)
    library = _library(path)
    if len(library.args) != 1:
        raise ReaderError(f"{path}: the library group has {len(library.args)} names, not one")
    values = []
    for name in ("nom_voltage", "nom_temperature"):
        value = library.get(name)
        if value is None:
            raise ReaderError(f"{path}: no {name}")
        try:
            values.append(float(_text(value)))
        except ValueError:
            raise ReaderError(f"{path}: {name} {_text(value)!r} is not a number") from None
    return _text(library.args[0]), values[0], values[1]
