# Liberty table reader

import gzip

import pytest

from pinmargin.liberty import reader
from pinmargin.liberty.model import ConstraintTable, Table
from pinmargin.liberty.reader import ReaderError, read_constraint_tables, read_delay_tables

CELL = "DFFHQNx1_ASAP7_75t_R"
TEMPLATE_INDEX_1 = (5.0, 20.0, 80.0)
TEMPLATE_INDEX_2 = (10.0, 40.0)


@pytest.fixture
def good(cases):
    return cases / "liberty_constraints.lib"


def edited(good, tmp_path, old: str, new: str):
    """Copy of the good case with the one occurrence of old replaced by new."""
    text = good.read_text()
    assert text.count(old) == 1, f"{old!r} found {text.count(old)} times"
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


def test_setup_tables_take_the_template_or_their_own_index(good):
    tables = read_constraint_tables(good, CELL, "D", "CLK", "setup_rising")
    print(f"setup_rising: {tables}")
    assert tables == {
        "rise_constraint": ConstraintTable(TEMPLATE_INDEX_1, TEMPLATE_INDEX_2,
                                           ((12.5, 9.25), (14.0, 10.75), (21.5, 16.0))),
        "fall_constraint": ConstraintTable((4.0, 16.0, 64.0), (8.0, 32.0),
                                           ((6.5, 3.0), (7.25, 0.0), (11.0, -2.5))),
    }


@pytest.mark.parametrize("when, rise, fall", [
    (None, ((-1.25, 2.5), (-3.75, 0.5), (-9.0, -4.125)), ((4.5, 8.0), (2.25, 6.75), (-0.5, 3.25))),
    ("SE", ((-2.5, 1.75), (-4.0, -0.25), (-10.5, -5.0)), ((5.0, 9.5), (3.5, 7.0), (0.25, 4.0))),
])
def test_hold_tables_are_picked_by_condition(good, when, rise, fall):
    tables = read_constraint_tables(good, CELL, "D", "CLK", "hold_rising", when=when)
    print(f"hold_rising when {when}: {tables}")
    assert tables["rise_constraint"] == ConstraintTable(TEMPLATE_INDEX_1, TEMPLATE_INDEX_2, rise)
    assert tables["fall_constraint"] == ConstraintTable(TEMPLATE_INDEX_1, TEMPLATE_INDEX_2, fall)


def test_delay_tables(good):
    tables = read_delay_tables(good, CELL, "QN", "CLK", "rising_edge")
    print(f"rising_edge: {tables}")
    template = ((10.0, 40.0), (0.72, 2.88, 11.52))
    assert tables == {
        "cell_rise": Table(*template, ((41.5, 47.25, 68.0), (44.0, 50.5, 71.75))),
        "cell_fall": Table((5.0, 20.0), (1.44, 5.76, 23.04), ((39.25, 44.5, 63.0), (42.0, 47.75, 66.5))),
        "rise_transition": Table(*template, ((12.0, 19.5, 48.25), (13.5, 21.0, 49.75))),
        "fall_transition": Table(*template, ((10.25, 16.5, 41.0), (11.75, 18.0, 42.5))),
    }


def test_shipped_library_reads(kit):
    path = kit.shipped_liberty("R", "tt")
    tables = read_constraint_tables(path, CELL, "D", "CLK", "hold_rising")
    for name, table in tables.items():
        values = [value for row in table.values for value in row]
        print(f"{path.name} hold_rising {name}: {len(table.index_1)}x{len(table.index_2)}, "
              f"{min(values)} to {max(values)} ps")
        assert table.index_1 == table.index_2 == (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
        assert len(values) == 49
    assert min(value for row in tables["rise_constraint"].values for value in row) < 0

    # Read the clock-to-QN tables of the same cell
    delays = read_delay_tables(path, CELL, "QN", "CLK", "rising_edge")
    assert sorted(delays) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert delays["cell_rise"].index_2 == (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)


@pytest.mark.parametrize("arguments, message", [
    ((CELL, "D", "CLK", "setup_falling"), "no setup_falling timing group from CLK on cell DFFHQNx1_ASAP7_75t_R pin D"),
    ((CELL, "D", "SE", "setup_rising"), "no setup_rising timing group from SE"),
    ((CELL, "SE", "CLK", "setup_rising"), "no setup_rising timing group from CLK on cell DFFHQNx1_ASAP7_75t_R pin SE"),
    ((CELL, "SI", "CLK", "setup_rising"), "no pin SI in cell DFFHQNx1_ASAP7_75t_R"),
    (("DFFHQNx2_ASAP7_75t_R", "D", "CLK", "setup_rising"), "no cell DFFHQNx2_ASAP7_75t_R"),
    ((CELL, "QN", "CLK", "rising_edge"), "no rise_constraint table in cell DFFHQNx1_ASAP7_75t_R pin QN"),
])
def test_absent_group_fails(good, arguments, message):
    print(f"expecting: {message}")
    with pytest.raises(ReaderError, match=f"liberty_constraints.lib: {message}"):
        read_constraint_tables(good, *arguments)


def test_absent_condition_fails(good):
    with pytest.raises(ReaderError, match="no hold_rising timing group from CLK when !SE on cell"):
        read_constraint_tables(good, CELL, "D", "CLK", "hold_rising", when="!SE")


def test_delay_tables_of_an_input_fail(good):
    with pytest.raises(ReaderError, match="no cell_rise table in cell DFFHQNx1_ASAP7_75t_R pin D setup_rising"):
        read_delay_tables(good, CELL, "D", "CLK", "setup_rising")


@pytest.mark.parametrize("name, message", [
    ("liberty_no_fall_constraint.lib",
     "liberty_no_fall_constraint.lib: no fall_constraint table in cell DFFHQNx1_ASAP7_75t_R pin D setup_rising"),
    ("liberty_garbled.lib", "liberty_garbled.lib: not readable as Liberty"),
    ("liberty_absent.lib", "liberty_absent.lib: Liberty file does not exist"),
])
def test_broken_case_fails(cases, name, message):
    print(f"expecting: {message}")
    with pytest.raises(ReaderError, match=message):
        read_constraint_tables(cases / name, CELL, "D", "CLK", "setup_rising")


@pytest.mark.parametrize("old, new, message", [
    ('"14, 10.75", \\\n', '"14", \\\n',
     "setup_rising from CLK rise_constraint: values row 1 has 1 entries for 2 index_2 points"),
    ('"14, 10.75", \\\n', '"14, 10.75, 11", \\\n', "values row 1 has 3 entries for 2 index_2 points"),
    ('"14, 10.75", \\\n', '"14, 10.75", \\\n            "15, 12", \\\n', "values has 4 rows for 3 index_1 points"),
    ('"14, 10.75", \\\n', '"14, abc", \\\n', "rise_constraint values holds 'abc', which is not a number"),
    ('"14, 10.75", \\\n', '"14, nan", \\\n', "values row 1 holds nan, which is not a finite number"),
    ('"14, 10.75", \\\n', '"14, 1e999", \\\n', "values row 1 holds inf"),
    ('"12.5, 9.25", \\\n            "14, 10.75", \\\n            "21.5, 16" \\\n', "",
     "rise_constraint: values has 0 rows for 3 index_1 points"),
    ('  lu_table_template (constraint_template_3x2) {', '  lu_table_template (constraint_template_9x9) {',
     "rise_constraint has no index_1 and its template 'constraint_template_3x2' is not defined"),
    ('    index_2 ("10, 40");\n', "",
     "rise_constraint has no index_2, and neither has template constraint_template_3x2"),
    ('    index_1 ("5, 20, 80");\n', '    index_1 ("5, 80, 20");\n',
     "rise_constraint: index_1 is not strictly increasing at 80.0, 20.0"),
    ('    index_1 ("5, 20, 80");\n', '    index_1 ("5, 20", "80");\n',
     "template constraint_template_3x2 index_1 has 2 rows, not one"),
    ('          index_2 ("8, 32");\n', '          index_2 ("8, 32");\n          index_2 ("8, 32");\n',
     "fall_constraint gives index_2 2 times"),
    ('        timing_type : setup_rising;\n', '        timing_type : hold_rising;\n',
     "hold_rising timing group from CLK on cell DFFHQNx1_ASAP7_75t_R pin D is there 2 times"),
    ("  cell (DFFHQNx1_ASAP7_75t_R) {", "  cell (DFFHQNx1_ASAP7_75t_R) {\n  }\n  cell (DFFHQNx1_ASAP7_75t_R) {",
     "cell DFFHQNx1_ASAP7_75t_R is there 2 times"),
    ("library (reader_case) {", "cell (reader_case) {", "top group is 'cell', not library"),
])
def test_bad_table_fails(good, tmp_path, old, new, message):
    path = edited(good, tmp_path, old, new)
    timing_type = "hold_rising" if "hold_rising timing group" in message else "setup_rising"
    print(f"expecting: {message}")
    with pytest.raises(ReaderError, match=f"edited.lib: .*{message}"):
        read_constraint_tables(path, CELL, "D", "CLK", timing_type)


def test_table_without_values_fails(good, tmp_path):
    rows = '            "12.5, 9.25", \\\n            "14, 10.75", \\\n            "21.5, 16" \\\n'
    path = edited(good, tmp_path, '          values ( \\\n' + rows + '          );\n', "")
    with pytest.raises(ReaderError, match="edited.lib: cell DFFHQNx1_ASAP7_75t_R pin D setup_rising from CLK "
                                          "rise_constraint has 0 values attributes, not one"):
        read_constraint_tables(path, CELL, "D", "CLK", "setup_rising")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("")
    with pytest.raises(ReaderError, match="empty.lib: not readable as Liberty"):
        read_delay_tables(path, CELL, "QN", "CLK", "rising_edge")


def test_compressed_library_reads(good, tmp_path):
    path = tmp_path / "constraints.lib.gz"
    with gzip.open(path, "wt") as handle:
        handle.write(good.read_text())
    print(f"compressed {good.name} into {path}")
    assert read_constraint_tables(path, CELL, "D", "CLK", "setup_rising") == \
        read_constraint_tables(good, CELL, "D", "CLK", "setup_rising")


def test_text_read_again_is_parsed_once(good, tmp_path, monkeypatch):
    parsed = []

    def counting(text):
        parsed.append(len(text))
        return original(text)

    original = reader.parse_liberty
    monkeypatch.setattr(reader, "parse_liberty", counting)
    reader._parsed.cache_clear()
    first = read_constraint_tables(good, CELL, "D", "CLK", "setup_rising")
    assert read_constraint_tables(good, CELL, "D", "CLK", "setup_rising") == first
    assert len(parsed) == 1

    # Expect a rewrite of the same size and a copy elsewhere to be read as they now are
    path = tmp_path / "same_size.lib"
    path.write_text(good.read_text().replace('"12.5, 9.25"', '"13.5, 9.25"'))
    changed = read_constraint_tables(path, CELL, "D", "CLK", "setup_rising")
    assert changed["rise_constraint"].values[0][0] == 13.5 and len(parsed) == 2
    path.write_text(good.read_text())
    assert read_constraint_tables(path, CELL, "D", "CLK", "setup_rising") == first and len(parsed) == 2
    reader._parsed.cache_clear()
