# Shipped library header

import re
from dataclasses import fields

import pytest

from pinmargin.kit import Kit, KitError
from pinmargin.liberty.header import Header, HeaderError, read_header, read_kit_header, read_library_header

# Edited headers are cut from the kit file at test time to keep kit text out of the repository


def kit_header_lines(kit) -> list[str]:
    """Lines of the shipped SEQ RVT TT library up to its first table template, with the library closed."""
    lines = []
    with kit.shipped_liberty("R", "tt").open() as handle:
        for line in handle:
            if "lu_table_template" in line:
                break
            lines.append(line)
    return lines + ["}\n"]


def write_edited(tmp_path, lines, old: str, new: str | None):
    """Replace the one line that starts with old by new (or drop it) and return the file and that line number."""
    hits = [number for number, line in enumerate(lines, start=1) if line.strip().startswith(old)]
    assert len(hits) == 1, f"{old!r} found on lines {hits}"
    edited = list(lines)
    if new is None:
        del edited[hits[0] - 1]
    else:
        edited[hits[0] - 1] = new + "\n"
    path = tmp_path / "edited_header.lib"
    path.write_text("".join(edited))
    return path, hits[0]


def test_shipped_header(kit):
    header = read_kit_header(kit, "R", "tt")
    print(f"read {header.source}: {header}")
    assert header.source == kit.shipped_liberty("R", "tt")
    assert header.library == "asap7sc7p5t_SEQ_RVT_TT_nldm_220123"
    assert header.time_unit == "1ps"
    assert header.capacitive_load_unit == (1.0, "ff")
    assert header.leakage_power_unit == "1pW"
    assert (header.voltage_unit, header.current_unit, header.pulling_resistance_unit) == ("1V", "1mA", "1kohm")
    assert header.delay_model == "table_lookup"
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50
        assert getattr(header, f"output_threshold_pct_{edge}") == 50
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 10
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 90
    assert header.slew_derate_from_library == 1
    assert header.default_max_transition == 320
    assert header.nom_process == 1
    assert header.operating_conditions == ("process", "temperature", "voltage")


def test_cut_header_reads_like_the_full_file(kit, tmp_path):
    path = tmp_path / "cut_header.lib"
    path.write_text("".join(kit_header_lines(kit)))
    cut = read_header(path)
    full = read_kit_header(kit, "R", "tt")
    print(f"cut copy has {len(kit_header_lines(kit))} lines")
    assert {**vars(cut), "source": None} == {**vars(full), "source": None}


def test_missing_time_unit_names_it_and_the_line(kit, tmp_path):
    lines = kit_header_lines(kit)
    path, _ = write_edited(tmp_path, lines, "time_unit", None)
    end = len(lines) - 1
    print(f"time_unit dropped, the header ends on line {end}")
    with pytest.raises(HeaderError, match=rf"{path}:{end}: time_unit missing"):
        read_header(path)


@pytest.mark.parametrize("old, new, message", [
    ("input_threshold_pct_rise", "  input_threshold_pct_rise : fifty;", "input_threshold_pct_rise = 'fifty' is not a number"),
    ("slew_lower_threshold_pct_fall", "  slew_lower_threshold_pct_fall : 10 10;", "is not a number"),
    ("output_threshold_pct_fall", "  output_threshold_pct_fall 50;", "cannot read"),
    ("input_threshold_pct_fall", "  input_threshold_pct_fall : 100.001;", "lies outside 0 to 100"),
    ("input_threshold_pct_fall", "  input_threshold_pct_fall : -0.001;", "lies outside 0 to 100"),
    ("slew_upper_threshold_pct_rise", "  slew_upper_threshold_pct_rise : 10;", "is not above slew_lower_threshold_pct_rise"),
    ("slew_derate_from_library", "  slew_derate_from_library : 1.001;", r"lies outside \(0, 1\]"),
    ("default_max_transition", "  default_max_transition : 0;", "must be positive"),
    ("time_unit", '  time_unit : "1ns";', "the cell models need '1ps'"),
    ("leakage_power_unit", '  leakage_power_unit : "1nW";', "the cell models need '1pW'"),
    ("voltage_unit", '  voltage_unit : "1mV";', "the cell models need '1V'"),
    ("capacitive_load_unit", "  capacitive_load_unit (1,pf);", r"the cell models need \(1,ff\)"),
    ("capacitive_load_unit", "  capacitive_load_unit (one,ff);", "is not a scale"),
    ("current_unit", '  current_unit : "milliamp";', "is not a unit"),
    ("delay_model", "  delay_model : polynomial;", "only table_lookup"),
    ("voltage_unit", '  time_unit : "1ps";', "time_unit is given again"),
    ("nom_process", "  nom_process : typical;", "nom_process = 'typical' is not a number"),
    ("temperature : 25", "    corner : 25;", "attribute corner is not one of"),
    ("voltage : 0.7;", "    temperature : 25;", "gives temperature twice"),
    ("default_max_transition", "  default_max_transition : 320; /* comment left open", "comment is never closed"),
])
def test_edited_value_fails_on_its_line(kit, tmp_path, old, new, message):
    path, line = write_edited(tmp_path, kit_header_lines(kit), old, new)
    print(f"line {line} becomes {new.strip()!r}")
    with pytest.raises(HeaderError, match=message) as caught:
        read_header(path)
    assert f"{path}:{line}:" in str(caught.value)


@pytest.mark.parametrize("old", ["operating_conditions (", "nom_process", "slew_derate_from_library",
                                 "capacitive_load_unit", "slew_upper_threshold_pct_fall"])
def test_missing_required_attribute_fails(kit, tmp_path, old):
    lines = kit_header_lines(kit)
    if old == "operating_conditions (":
        start = next(number for number, line in enumerate(lines) if line.strip().startswith(old))
        lines = lines[:start] + lines[start + 5:]
        path = tmp_path / "edited_header.lib"
        path.write_text("".join(lines))
    else:
        path, _ = write_edited(tmp_path, lines, old, None)
    name = old.split(" ")[0]
    print(f"{name} dropped")
    with pytest.raises(HeaderError, match=f"{name} missing from the library header"):
        read_header(path)


def test_lowest_and_highest_threshold_are_accepted(kit, tmp_path):
    lines = kit_header_lines(kit)
    path, _ = write_edited(tmp_path, lines, "slew_lower_threshold_pct_rise", "  slew_lower_threshold_pct_rise : 0;")
    lines = path.read_text().splitlines(keepends=True)
    path, _ = write_edited(tmp_path, lines, "slew_upper_threshold_pct_rise", "  slew_upper_threshold_pct_rise : 100;")
    header = read_header(path)
    print(f"slew thresholds {header.slew_lower_threshold_pct_rise} and {header.slew_upper_threshold_pct_rise}")
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) == (0, 100)


def test_file_ending_inside_the_header_fails(kit, tmp_path):
    path = tmp_path / "truncated_header.lib"
    lines = kit_header_lines(kit)[:-1]
    path.write_text("".join(lines))
    print(f"header cut after line {len(lines)}, inside the library group")
    with pytest.raises(HeaderError, match="file ends inside the library header"):
        read_header(path)


def test_file_without_library_group_fails(cases):
    print("reading a file with units but no library group")
    with pytest.raises(HeaderError, match="expected the library group"):
        read_header(cases / "liberty_header_no_library.lib")


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.lib"
    print(f"reading {path}, which does not exist")
    with pytest.raises(HeaderError, match=f"shipped Liberty file missing: {path}"):
        read_header(path)


# Headers of a library with cells of several Vts

COPIED = [field.name for field in fields(Header) if field.name not in ("source", "library")]


def kit_with(kit, tmp_path, files: dict) -> Kit:
    """A kit whose shipped TT libraries are the given files, linked under the names the kit looks for."""
    folder = tmp_path / "flow" / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    for vt, source in files.items():
        (folder / kit.shipped_liberty(vt, "tt").name).symlink_to(source.resolve())
    return Kit(kit.name, kit.pdk_root, tmp_path / "flow")


def case_with(cases, tmp_path, old: str, new: str):
    """The slew_upper_80 case with one line replaced."""
    text = (cases / "liberty_header_slew_upper_80.lib").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited_case.lib"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_shipped_rvt_and_lvt_headers_agree(kit, process):
    rvt = read_kit_header(kit, "R", process)
    lvt = read_kit_header(kit, "L", process)
    print(f"{process}: {rvt.source.name} and {lvt.source.name} compared on {len(COPIED)} items")
    assert {name: getattr(rvt, name) for name in COPIED} == {name: getattr(lvt, name) for name in COPIED}
    assert read_library_header(kit, ["R", "L"], process) == lvt
    assert read_library_header(kit, {"R", "L"}, process) == lvt


@pytest.mark.parametrize("vt", ["R", "L"])
def test_one_vt_gives_its_own_header(kit, vt):
    header = read_library_header(kit, [vt], "tt")
    print(f"{vt}: {header.source.name}")
    assert header == read_kit_header(kit, vt, "tt")
    assert read_library_header(kit, (vt, vt), "tt") == header


def test_case_differs_from_the_kit_in_one_item(kit, cases):
    case = read_header(cases / "liberty_header_slew_upper_80.lib")
    shipped = read_kit_header(kit, "R", "tt")
    differing = [name for name in COPIED if getattr(case, name) != getattr(shipped, name)]
    print(f"case differs in {differing}")
    assert differing == ["slew_upper_threshold_pct_rise"]


@pytest.mark.parametrize("case_vt, kit_vt", [("L", "R"), ("R", "L")])
def test_differing_threshold_names_item_values_and_files(kit, cases, tmp_path, case_vt, kit_vt):
    mixed = kit_with(kit, tmp_path, {case_vt: cases / "liberty_header_slew_upper_80.lib",
                                     kit_vt: kit.shipped_liberty(kit_vt, "tt")})
    values = {case_vt: "80.0", kit_vt: "90.0"}
    files = {vt: re.escape(str(mixed.shipped_liberty(vt, "tt"))) for vt in ("L", "R")}
    print(f"{case_vt} holds the case, {kit_vt} the shipped header")
    for vts in (["R", "L"], ["L", "R"]):
        with pytest.raises(HeaderError, match=rf"^slew_upper_threshold_pct_rise differs between the shipped "
                                              rf"libraries of one corner: {values['L']} in {files['L']}, "
                                              rf"{values['R']} in {files['R']}$"):
            read_library_header(mixed, vts, "tt")


@pytest.mark.parametrize("old, new, name", [
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90.00000000000001;",
     "slew_upper_threshold_pct_rise"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 89.99999999999999;",
     "slew_upper_threshold_pct_rise"),
    ('current_unit : "1mA";', 'current_unit : "1uA";', "current_unit"),
    ('pulling_resistance_unit : "1kohm";', 'pulling_resistance_unit : "1ohm";', "pulling_resistance_unit"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;", "slew_derate_from_library"),
    ("default_max_transition : 320;", "default_max_transition : 640;", "default_max_transition"),
    ("nom_process : 1;", "nom_process : 1.1;", "nom_process"),
    ("    process : 1;\n    temperature : 25;", "    temperature : 25;\n    process : 1;", "operating_conditions"),
])
def test_any_copied_item_that_differs_fails(kit, cases, tmp_path, old, new, name):
    # Put the threshold back to the shipped 90 so that only the edited item differs
    path = case_with(cases, tmp_path, old, new)
    if "slew_upper_threshold_pct_rise" not in old:
        path.write_text(path.read_text().replace("pct_rise : 80;", "pct_rise : 90;"))
    mixed = kit_with(kit, tmp_path, {"R": kit.shipped_liberty("R", "tt"), "L": path})
    print(f"{new.strip()!r} against the shipped RVT header")
    with pytest.raises(HeaderError, match=rf"^{name} differs"):
        read_library_header(mixed, ["R", "L"], "tt")


def test_case_at_the_shipped_threshold_agrees(kit, cases, tmp_path):
    path = case_with(cases, tmp_path, "slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90;")
    mixed = kit_with(kit, tmp_path, {"R": kit.shipped_liberty("R", "tt"), "L": path})
    header = read_library_header(mixed, ["R", "L"], "tt")
    print(f"case at 90 agrees, header from {header.source}")
    assert header.source == mixed.shipped_liberty("L", "tt")
    assert header.slew_upper_threshold_pct_rise == 90


@pytest.mark.parametrize("present", ["R", "L"])
def test_missing_second_file_fails(kit, tmp_path, present):
    mixed = kit_with(kit, tmp_path, {present: kit.shipped_liberty(present, "tt")})
    absent = "L" if present == "R" else "R"
    print(f"only {present} is shipped")
    with pytest.raises(KitError, match=rf"kit file missing: .*{kit.shipped_liberty(absent, 'tt').name}"):
        read_library_header(mixed, ["R", "L"], "tt")


@pytest.mark.parametrize("garbled", ["R", "L"])
def test_garbled_second_file_fails(kit, cases, tmp_path, garbled):
    other = "L" if garbled == "R" else "R"
    mixed = kit_with(kit, tmp_path, {garbled: cases / "liberty_header_no_library.lib",
                                     other: kit.shipped_liberty(other, "tt")})
    print(f"{garbled} has no library group")
    with pytest.raises(HeaderError, match="expected the library group"):
        read_library_header(mixed, ["R", "L"], "tt")


@pytest.mark.parametrize("vts", ["RL", "R", [], set()])
def test_vts_that_are_no_collection_of_letters_fail(kit, vts):
    print(f"vts {vts!r} must be refused")
    with pytest.raises(HeaderError, match="vts must be a non-empty collection of Vt letters"):
        read_library_header(kit, vts, "tt")


def test_vt_without_shipped_library_fails(kit):
    with pytest.raises(KitError, match="Vt 'SL'"):
        read_library_header(kit, ["R", "SL"], "tt")
