# OpenSTA against ngspice: errors, worst edge and the 10% limit

import math
from pathlib import Path

import pytest

from pinmargin import cli

from pinmargin.paths import PathError, PathFigures
from pinmargin.paths.judge import error_pct, missed, path_errors, worst


def figures(arrival, setup, hold, fall_scale=1.0) -> dict:
    return {"rise": PathFigures("rise", arrival, setup, hold),
            "fall": PathFigures("fall", arrival * fall_scale, setup * fall_scale, hold * fall_scale)}


def test_error_in_percent_of_ngspice():
    assert error_pct(55.0, 50.0) == pytest.approx(10.0)
    assert error_pct(45.0, 50.0) == pytest.approx(-10.0)
    assert error_pct(-4.4, -4.0) == pytest.approx(-10.0)


@pytest.mark.parametrize("sta_ps, spice_ps", [(1.0, 0.0), (math.nan, 50.0), (50.0, math.inf), ("50", 50.0),
                                              (True, 50.0), (None, 50.0)])
def test_garbled_values_fail(sta_ps, spice_ps):
    with pytest.raises(PathError):
        error_pct(sta_ps, spice_ps)


# A path error just under and just over the limit

@pytest.mark.parametrize("setup_sta, expected", [(54.995, []), (55.0, []), (55.005, ["setup_interval_error_pct"]),
                                                 (44.995, ["setup_interval_error_pct"])])
def test_limit(setup_sta, expected):
    printed = path_errors(figures(40.0, setup_sta, 30.0), figures(40.0, 50.0, 30.0))
    assert missed(printed) == expected


def test_hold_error_over_the_limit_on_the_fall_edge_only():
    sta = {"rise": PathFigures("rise", 40.0, 50.0, 30.0), "fall": PathFigures("fall", 40.0, 50.0, 33.3)}
    printed = path_errors(sta, figures(40.0, 50.0, 30.0))
    assert printed["hold_delay_rise_error_pct"] == 0
    assert printed["hold_delay_fall_error_pct"] == pytest.approx(11.0)
    assert missed(printed) == ["hold_delay_error_pct"]


# The worst edge in both orders

@pytest.mark.parametrize("errors, expected", [({"rise": 3.0, "fall": -7.0}, ("fall", -7.0)),
                                              ({"fall": -7.0, "rise": 3.0}, ("fall", -7.0)),
                                              ({"rise": 7.0, "fall": -3.0}, ("rise", 7.0)),
                                              ({"fall": -3.0, "rise": 7.0}, ("rise", 7.0))])
def test_worst_in_both_orders(errors, expected):
    assert worst(errors) == expected


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_worst_figure_takes_the_larger_edge(scale):
    sta = {"rise": PathFigures("rise", 40.0 * scale, 50.0, 30.0), "fall": PathFigures("fall", 40.0, 50.0, 30.0)}
    printed = path_errors(sta, figures(40.0, 50.0, 30.0))
    assert printed["arrival_error_pct"] == pytest.approx(10.0)
    sta = {"rise": PathFigures("rise", 40.0, 50.0, 30.0), "fall": PathFigures("fall", 40.0 * scale, 50.0, 30.0)}
    assert path_errors(sta, figures(40.0, 50.0, 30.0))["arrival_error_pct"] == pytest.approx(10.0)


# Missing or garbled inputs

def test_missing_edge_fails():
    with pytest.raises(PathError, match="must hold the edges"):
        path_errors({"rise": PathFigures("rise", 40.0, 50.0, 30.0)}, figures(40.0, 50.0, 30.0))


def test_swapped_edge_label_fails():
    sta = {"rise": PathFigures("fall", 40.0, 50.0, 30.0), "fall": PathFigures("fall", 40.0, 50.0, 30.0)}
    with pytest.raises(PathError, match="rise edge"):
        path_errors(sta, figures(40.0, 50.0, 30.0))


def test_missing_worst_value_fails():
    with pytest.raises(PathError, match="no value for hold_delay_error_pct"):
        missed({"arrival_error_pct": 1.0, "setup_interval_error_pct": 1.0})


# The command bench refuses missing inputs before it simulates

ROOT = Path(__file__).resolve().parent.parent


def signoff_environment(monkeypatch, tmp_path, corner: str, models: str, netlist: Path) -> None:
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    header = tmp_path / "header.sp"
    header.write_text(f'.include "{models}"\n')
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def test_paths_bench_without_liberty_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, "nokit_corner", "/nowhere/7nm_TT.pm", tmp_path / "cell.sp")
    assert cli.main(["--build", str(tmp_path / "build"), "bench", "paths"]) == 1
    assert "the Liberty of corner nokit_corner does not exist" in capsys.readouterr().err


def test_paths_bench_with_a_liberty_that_does_not_link_fails(monkeypatch, tmp_path, capsys):
    config = tmp_path / "config.toml"
    text = (ROOT / "config" / "asap7.toml").read_text()
    config.write_text(text.replace('lib_dir = "build/lib/ci"', f'lib_dir = "{tmp_path}"'))
    liberty = (ROOT / "lib" / "ci" / "pinmargin_asap7_tt_0p70v_25c.lib").read_text()
    (tmp_path / "pinmargin_asap7_tt_0p70v_25c.lib").write_text(
        liberty.replace("cell (DFFHQNx1_ASAP7_75t_R)", "cell (DFFHQNx9_nokit)"))
    signoff_environment(monkeypatch, tmp_path, "tt_0p70v_25c", "/nowhere/7nm_TT.pm", tmp_path / "cell.sp")
    assert cli.main(["--config", str(config), "--build", str(tmp_path / "build"), "bench", "paths"]) == 1
    error = capsys.readouterr().err
    assert "DFFHQNx1_ASAP7_75t_R not found" in error


def test_paths_bench_without_corner_netlist_fails(monkeypatch, tmp_path, capsys, kit):
    config = tmp_path / "config.toml"
    text = (ROOT / "config" / "asap7.toml").read_text()
    config.write_text(text.replace('lib_dir = "build/lib/ci"', f'lib_dir = "{ROOT / "lib" / "ci"}"'))
    signoff_environment(monkeypatch, tmp_path, "tt_0p70v_25c", str(kit.models("tt")), tmp_path / "absent.sp")
    assert cli.main(["--config", str(config), "--build", str(tmp_path / "build"), "bench", "paths"]) == 1
    assert "absent.sp does not exist" in capsys.readouterr().err


def test_paths_bench_with_an_unknown_sample_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, "tt_0p70v_25c", "/nowhere/7nm_TT.pm", tmp_path / "cell.sp")
    assert cli.main(["--build", str(tmp_path / "build"), "bench", "paths", "--sample", "nokit"]) == 1
    assert "no [sample.nokit] in the configuration; samples: library, ci" in capsys.readouterr().err
