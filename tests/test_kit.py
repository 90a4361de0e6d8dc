# Kit access tests

import re

import pytest

from pinmargin.kit import Kit, KitError, cell_vt, open_kit


def test_unknown_kit_named(tmp_path):
    (tmp_path / "nokit").mkdir()

    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        open_kit("nokit", environ={"PDK_ROOT": str(tmp_path)})


def test_unknown_kit_refused_before_environment():
    with pytest.raises(KitError, match="'nokit'"):
        open_kit("nokit", environ={})


@pytest.mark.parametrize("environ", [{}, {"PDK_ROOT": ""}, {"FLOW_HOME": "/opt/flow"}])
def test_missing_pdk_root_named(environ):
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        open_kit("asap7", environ=environ)


def test_pdk_root_without_kit(tmp_path):
    (tmp_path / "asap7.tar").write_text("")

    with pytest.raises(KitError) as error:
        open_kit("asap7", environ={"PDK_ROOT": str(tmp_path)})
    assert str(tmp_path / "asap7") in str(error.value)
    assert "PDK_ROOT" in str(error.value)


def test_kit_as_plain_file_refused(tmp_path):
    (tmp_path / "asap7").write_text("")

    with pytest.raises(KitError, match="kit folder missing"):
        open_kit("asap7", environ={"PDK_ROOT": str(tmp_path)})


def test_empty_kit_folder(tmp_path):
    (tmp_path / "asap7").mkdir()
    kit = open_kit("asap7", environ={"PDK_ROOT": str(tmp_path)})

    assert kit.root == tmp_path / "asap7"
    assert kit.flow_home is None
    with pytest.raises(KitError, match="kit file missing: .*asap7sc7p5t_28_R.sp"):
        kit.netlist("R")
    with pytest.raises(KitError, match="kit file missing: .*7nm_TT.pm"):
        kit.models("tt")
    with pytest.raises(KitError, match="kit file missing: .*bsimcmg.osdi"):
        kit.osdi()


def test_flow_home_read(tmp_path):
    (tmp_path / "asap7").mkdir()
    kit = open_kit("asap7", environ={"PDK_ROOT": str(tmp_path), "FLOW_HOME": str(tmp_path / "flow")})

    assert kit.flow_home == tmp_path / "flow"
    with pytest.raises(KitError, match="kit file missing: .*asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"):
        kit.shipped_liberty("R", "tt")


def test_liberty_needs_flow_home(tmp_path):
    kit = Kit("asap7", tmp_path, None)

    with pytest.raises(KitError, match="FLOW_HOME is not set"):
        kit.shipped_liberty("R", "tt")


@pytest.mark.parametrize("vt", ["SL", "r", "RVT", "", None])
def test_liberty_of_unknown_vt_named(tmp_path, vt):
    kit = Kit("asap7", tmp_path, tmp_path / "flow")
    print(f"shipped library for Vt {vt!r} must be refused")

    with pytest.raises(KitError, match=rf"no shipped sequential library is known for Vt {re.escape(repr(vt))}; "
                                       r"the known Vts are R, L"):
        kit.shipped_liberty(vt, "tt")


def test_unknown_vt_named_before_flow_home(tmp_path):
    kit = Kit("asap7", tmp_path, None)

    with pytest.raises(KitError, match="Vt 'SL'"):
        kit.shipped_liberty("SL", "tt")


@pytest.mark.parametrize("vt, name", [("R", "RVT"), ("L", "LVT")])
def test_installed_shipped_liberty(kit, vt, name):
    path = kit.shipped_liberty(vt, "tt")
    print(f"Vt {vt}: {path}")
    assert path.name == f"asap7sc7p5t_SEQ_{name}_TT_nldm_220123.lib"


def test_installed_kit_files(kit):
    assert kit.netlist("R").name == "asap7sc7p5t_28_R.sp"
    assert kit.models("tt").name == "7nm_TT.pm"
    assert kit.osdi().is_file()


@pytest.mark.parametrize("cell, vt", [
    ("NAND2xp33_ASAP7_75t_R", "R"), ("NOR2xp33_ASAP7_75t_L", "L"), ("INVx1_ASAP7_75t_SL", "SL"),
])
def test_cell_vt(cell, vt):
    assert cell_vt(cell) == vt


@pytest.mark.parametrize("cell", ["NAND2xp33_ASAP7_75t_r", "NAND2xp33_ASAP7_75t", "NAND2xp33", ""])
def test_cell_vt_unknown(cell):
    with pytest.raises(KitError, match="cannot tell the Vt flavour"):
        cell_vt(cell)
