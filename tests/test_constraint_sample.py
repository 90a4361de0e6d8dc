# Setup and hold in the sample: Liberty groups, unseen bench inputs, replay and sweep checks

import re
from pathlib import Path
import pytest

from pinmargin import cli
from pinmargin.characterize.sample import (CornerResult, Replay, cell_model, constraint_groups, failed_replays,
                                           judge_unseen, sweep_values)
from pinmargin.characterize.testbench import CharacterizationError
from pinmargin.cells import load as load_description
from pinmargin.characterize.grid import Grid
from pinmargin.characterize.delay import ClockToQ
from pinmargin.liberty.model import ConstraintTable, InputPin, Table

CELL = "DFFHQNx1_ASAP7_75t_R"

INDEX = (5.0, 40.0, 320.0)


def constraint_table(offset: float) -> ConstraintTable:
    return ConstraintTable(INDEX, INDEX, tuple(tuple(offset + row * 3 + column for column in range(3))
                                                for row in range(3)))


class Arc:
    def __init__(self, offset: float):
        self.pushout = constraint_table(offset)
        self.points = ()


def delay_table() -> Table:
    return Table(INDEX, (1.0, 4.0), ((10.0, 20.0), (11.0, 21.0), (12.0, 22.0)))


def test_flop_groups_follow_the_active_edge():
    assert constraint_groups(load_description(CELL)) == [("setup", "setup_rising"), ("hold", "hold_rising")]
    assert constraint_groups(load_description("DFFLQNx1_ASAP7_75t_R")) == [("setup", "setup_falling"),
                                                                           ("hold", "hold_falling")]


def test_latch_groups_not_built_yet():
    with pytest.raises(CharacterizationError, match="only flip-flops"):
        constraint_groups(load_description("DHLx1_ASAP7_75t_R"))


def test_pushout_tables_go_to_the_data_pin(kit):
    description = load_description(CELL)
    pins = {"CLK": InputPin("CLK", 0.4, 0.4, clock=True), "D": InputPin("D", 0.5, 0.5)}
    constraints = {("D", None, "setup", "rise"): Arc(10.0), ("D", None, "setup", "fall"): Arc(20.0),
                   ("D", None, "hold", "rise"): Arc(-5.0), ("D", None, "hold", "fall"): Arc(-8.0)}
    delay = ClockToQ(delay_table(), delay_table(), delay_table(), delay_table())
    model = cell_model(kit, description, Grid(INDEX, (1.0, 4.0)), delay, pins, [("CLK", 1.0)], constraints)
    data = next(pin for pin in model.inputs if pin.name == "D")
    clock = next(pin for pin in model.inputs if pin.name == "CLK")
    assert clock.constraints == ()
    setup, hold = data.constraints
    assert (setup.timing_type, setup.related_pin) == ("setup_rising", "CLK")
    assert setup.rise_constraint.values[0][0] == 10.0 and setup.fall_constraint.values[0][0] == 20.0
    assert hold.timing_type == "hold_rising" and hold.fall_constraint.values[2][2] == -8.0 + 8


def test_sweep_needs_its_point_on_the_grid(tmp_path):
    result = CornerResult({"name": "tt_0p70v_25c"}, CELL, tmp_path / "absent.sp", None, None, tmp_path / "x.lib",
                          {("D", None, "setup", "rise"): Arc(1.0)})
    with pytest.raises(CharacterizationError, match="does not exist"):
        sweep_values(None, result, "models", 0.7, 25.0, None)


def test_unseen_without_the_table_fails(cases, tmp_path):
    library = tmp_path / "pinmargin_asap7_tt_0p70v_25c.lib"
    library.write_text((cases / "liberty_no_fall_constraint.lib").read_text())
    with pytest.raises(CharacterizationError):
        judge_unseen(None, library, load_description(CELL), tmp_path / "absent.sp", "models", 0.7, 25.0, None, 8, 1)


def test_unseen_bench_without_liberty_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    header = tmp_path / "header.sp"
    header.write_text('.include "/nowhere/7nm_TT.pm"\n')
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cell.sp"))
    assert cli.main(["--build", str(tmp_path / "build"), "bench", "constraints_unseen"]) == 1
    assert "the Liberty of corner nokit_corner does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("holds, broken, fails", [(True, True, False), (False, True, True), (True, False, True),
                                                   (False, False, True)])
def test_replay_failure(holds, broken, fails):
    replays = {("tt_0p70v_25c", CELL): [Replay((5.0, 5.0), 12.0, True, True), Replay((40.0, 5.0), 14.0, holds, broken)]}
    failed = failed_replays(replays)
    assert [item.point for _, item in failed] == ([(40.0, 5.0)] if fails else [])


@pytest.mark.parametrize("cell, message", [
    (None, r"\[sample.library\] holds 2 cells; name one with --cell"),
    ("SDFHx1_ASAP7_75t_R", r"SDFHx1_ASAP7_75t_R is not a cell of \[sample.library\]: DFFHQNx1_ASAP7_75t_R, "
                           r"DFFLQNx1_ASAP7_75t_R"),
])
def test_unseen_bench_on_a_sample_of_several_cells_needs_one_of_them(monkeypatch, tmp_path, capsys, cell, message):
    config = tmp_path / "config.toml"
    text = (Path(cli.__file__).parents[1] / "config" / "asap7.toml").read_text()
    start = text.index("[sample.library]")
    end = text.index("\n\n", start)
    config.write_text(text[:start] + "[sample.library]\ncells = [\"DFFHQNx1_ASAP7_75t_R\", \"DFFLQNx1_ASAP7_75t_R\"]\n"
                      f"lib_dir = \"{tmp_path}\"" + text[end:])
    (tmp_path / "pinmargin_asap7_tt_0p70v_25c.lib").write_text("library (x) { }\n")
    header = tmp_path / "header.sp"
    header.write_text('.include "/nowhere/7nm_TT.pm"\n')
    for name, value in (("SIGNOFF_VDD", "0.7"), ("SIGNOFF_TEMP", "25"), ("SIGNOFF_CORNER", "tt_0p70v_25c"),
                        ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(tmp_path / "cell.sp"))):
        monkeypatch.setenv(name, value)
    option = [] if cell is None else ["--cell", cell]

    assert cli.main(["--config", str(config), "--build", str(tmp_path / "build"), "bench", "constraints_unseen",
                     "--sample", "library", *option]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_pass_fail_points_of_each_sample():
    from pinmargin import config as config_module
    from pinmargin.characterize.sample import constraint_settings

    config = config_module.load()
    assert constraint_settings(config, "ci").pass_fail_points == "subset"
    assert constraint_settings(config, "library").pass_fail_points == "subset"
    assert constraint_settings(config).pass_fail_points == "every"

    config["sample"]["ci"]["pass_fail_points"] = "some"
    with pytest.raises(config_module.ConfigError, match=r"\[sample.ci\].*pass_fail_points"):
        constraint_settings(config, "ci")
