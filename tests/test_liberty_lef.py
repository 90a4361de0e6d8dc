# Cell area from the kit LEF

from dataclasses import replace

import pytest

from pinmargin.liberty.lef import LefError, kit_lef, macro_area_um2


@pytest.mark.parametrize("vt, macro, area", [
    ("R", "DFFHQNx1_ASAP7_75t_R", 0.2916),
    ("L", "DFFHQNx3_ASAP7_75t_L", 0.32076),
])
def test_kit_macro_area(kit, vt, macro, area):
    path = kit_lef(kit, vt)
    value = macro_area_um2(path, macro)
    print(f"{macro} in {path.name}: {value} um^2")
    assert value == area


def test_hand_written_macro_area(cases):
    value = macro_area_um2(cases / "lef_no_size.lef", "SIZED_CELL")
    print(f"SIZED_CELL: 0.216 BY 0.27 gives {value}")
    assert value == 0.05832


def test_missing_macro_fails(kit):
    path = kit_lef(kit, "R")
    with pytest.raises(LefError, match=f"macro DFFHQNx9_ASAP7_75t_R not found in {path}"):
        macro_area_um2(path, "DFFHQNx9_ASAP7_75t_R")


def test_macro_name_prefix_is_not_a_match(kit):
    with pytest.raises(LefError, match="not found"):
        macro_area_um2(kit_lef(kit, "R"), "DFFHQNx1_ASAP7_75t")


def test_macro_without_size_fails(cases):
    path = cases / "lef_no_size.lef"
    with pytest.raises(LefError, match=f"{path}:10: macro UNSIZED_CELL has no SIZE line"):
        macro_area_um2(path, "UNSIZED_CELL")


def test_garbled_size_fails_on_its_line(cases):
    path = cases / "lef_garbled_size.lef"
    with pytest.raises(LefError, match=f"{path}:7: SIZE 0.216 BY 0.2x7"):
        macro_area_um2(path, "GARBLED_CELL")


def test_macro_without_end_fails(cases):
    path = cases / "lef_unterminated.lef"
    with pytest.raises(LefError, match="macro OPEN_CELL from line 5 has no END OPEN_CELL"):
        macro_area_um2(path, "OPEN_CELL")


@pytest.mark.parametrize("line, message", [
    ("  SIZE 0 BY 0.27 ;", "must be positive"),
    ("  SIZE 0.216 BY 0.27", "cannot read"),
    ("  SIZE 0.216 0.27 ;", "cannot read"),
])
def test_bad_size_line_fails(tmp_path, line, message):
    path = tmp_path / "edited.lef"
    path.write_text(f"MACRO EDITED_CELL\n{line}\nEND EDITED_CELL\n")
    print(f"SIZE line {line.strip()!r}")
    with pytest.raises(LefError, match=f"{path}:2: .*{message}"):
        macro_area_um2(path, "EDITED_CELL")


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.lef"
    with pytest.raises(LefError, match=f"LEF file missing: {path} \\(looking for macro DFFHQNx1_ASAP7_75t_R\\)"):
        macro_area_um2(path, "DFFHQNx1_ASAP7_75t_R")


def test_kit_lef_for_unknown_vt_fails(kit):
    with pytest.raises(LefError, match="no cell LEF for Vt 'SL'"):
        kit_lef(kit, "SL")


def test_kit_lef_without_flow_home_fails(kit):
    with pytest.raises(LefError, match="FLOW_HOME is not set"):
        kit_lef(replace(kit, flow_home=None), "R")


def test_kit_lef_missing_from_flow_home_fails(kit, tmp_path):
    with pytest.raises(LefError, match="cell LEF missing: .*asap7sc7p5t_28_R_1x_220121a.lef"):
        kit_lef(replace(kit, flow_home=tmp_path), "R")
