# Surrogate ageing check in ngspice

import dataclasses
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pinmargin import config as config_module
from pinmargin.ageing import assign_shifts, classify_cells, write_netlist
from pinmargin.ageing_run import aged_condition, ageing_clock
from pinmargin.calibration import load as load_calibration
from pinmargin.cells import load as load_description
from pinmargin.characterize.sample import constraint_settings
from pinmargin.characterize.testbench import open_testbench
from pinmargin.kit import cell_vt
from pinmargin.liberty.reader import read_delay_tables
from pinmargin.liberty.table import interpolate
from pinmargin.netlist import CellNetlist
from pinmargin.surrogate.plan import PlanPoint
from pinmargin.surrogate.run import (LocalNetlists, held_state_shares, netlist_name, scaled_netlist,
                                     slowdown_checks)

CELL = "DFFHQNx1_ASAP7_75t_R"
ROOT = Path(__file__).parents[1]
PATCH = ROOT / "tests" / "faults" / "flipped_shift_sign.patch"

# The design review's held-0 example: CLK 10 ps into 1 fF, ten years at the 0.70 V stress supply
CLOCK_PS = 10.0
DATA_PS = 40.0
LOAD_FF = 1.0


@pytest.fixture(scope="module")
def config():
    return config_module.load()


def held_netlist(config, kit, runner, folder: Path, held_state: int) -> Path:
    """DFFHQNx1's aged netlist at one held state, written as the age step writes it."""
    description = load_description(CELL)
    cell = CellNetlist.from_file(kit.netlist(cell_vt(CELL)), CELL)
    condition = aged_condition(config)
    stresses = classify_cells([(description, cell, held_state)], condition, ageing_clock(config),
                              str(kit.models("tt")), runner)[0]
    assign_shifts(stresses, load_calibration(ROOT / config["calibration"]["path"]), config["ageing"]["years"],
                  condition.vdd)
    path = folder / f"{CELL}_held{held_state}.sp"
    write_netlist(path, cell, {stress.name: stress.shift_mv for stress in stresses},
                  [f"held at {held_state} for a test"])
    print(f"held-{held_state} netlist written to {path}")
    return path


@pytest.fixture(scope="module")
def held0_netlist(config, kit, runner, tmp_path_factory) -> Path:
    return held_netlist(config, kit, runner, tmp_path_factory.mktemp("netlists"), 0)


def held_check(config, kit, runner, netlist: Path, held_state: int = 0, load_ff: float = LOAD_FF,
               shifts: tuple[float, float] | None = None):
    """The ageing check at one sample of the setup-rise table, by default at the held netlist's own shifts."""
    description = load_description(CELL)
    held = CellNetlist.from_file(netlist, CELL)
    models = str(kit.models("tt"))
    _, held_shifts, _ = held_state_shares(runner, config, description, held, held_state, models, str(netlist))
    shifts = held_shifts if shifts is None else shifts
    point = PlanPoint(DATA_PS, CLOCK_PS, round(shifts[0], 3), round(shifts[1], 3), "sobol")
    files = {netlist_name(CELL, *point.shifts): scaled_netlist(held, held_shifts, *shifts),
             netlist_name(CELL, 0.0, 0.0): scaled_netlist(held, held_shifts, 0.0, 0.0)}
    base = open_testbench(netlist, models, 0.7, 125, CELL)
    settings = dataclasses.replace(constraint_settings(config), load_ff=load_ff)
    return slowdown_checks(LocalNetlists(runner, files), base, [point], settings)[0]


def held0_check(config, kit, runner, netlist: Path):
    return held_check(config, kit, runner, netlist)


def test_aged_clock_to_qn_matches_the_written_library(config, kit, runner, tmp_path):
    # Set the held-1 check's aged edges against the committed CI Liberty at a grid point, a second simulation
    # through the delay tables, where QN rise and fall differ by more than the tolerance
    netlist = held_netlist(config, kit, runner, tmp_path, 1)
    check = held_check(config, kit, runner, netlist, held_state=1, load_ff=23.04)
    library = ROOT / "lib" / "ci" / "pinmargin_asap7_tt_0p70v_125c_10y_held1.lib"
    tables = read_delay_tables(library, CELL, "QN", "CLK", "rising_edge")
    written = [interpolate(tables[name], CLOCK_PS, 23.04, name) for name in ("cell_rise", "cell_fall")]
    print(f"QN rise {check.aged_ps[0]:.3f} ps against {written[0]:.3f} in {library.name}, QN fall "
          f"{check.aged_ps[1]:.3f} against {written[1]:.3f}")
    assert abs(written[0] - written[1]) > 1.0
    for aged, table in zip(check.aged_ps, written):
        assert aged == pytest.approx(table, abs=0.05)


def test_held0_sample_passes_though_one_edge_gets_faster(config, kit, runner, held0_netlist):
    check = held0_check(config, kit, runner, held0_netlist)
    print(f"QN rise {check.fresh_ps[0]:.2f} -> {check.aged_ps[0]:.2f} ps, QN fall {check.fresh_ps[1]:.2f} -> "
          f"{check.aged_ps[1]:.2f} ps, sum grows by {check.growth_ps:.3f} ps")
    assert check.aged_ps[1] < check.fresh_ps[1]
    assert check.aged_ps[0] - check.fresh_ps[0] > 1.0
    assert check.passes


def test_flipped_sign_fails_the_held0_check(config, kit, held0_netlist, tmp_path):
    # Apply the deliberate test bug to a copy of the package and run the same check there
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    shutil.copytree(ROOT / "pinmargin", tmp_path / "pinmargin")
    for folder in ("config", "calibration"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "tests").mkdir()
    shutil.copy(Path(__file__), tmp_path / "tests" / Path(__file__).name)
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    script = (
        "import json, sys\n"
        "sys.path.insert(0, sys.argv[1])\n"
        "import pinmargin, test_surrogate_spice as here\n"
        "from pinmargin import config as config_module\n"
        "from pinmargin.jobs import Runner\n"
        "from pinmargin.kit import open_kit\n"
        "from pinmargin.spice import Simulator\n"
        "from pathlib import Path\n"
        "assert pinmargin.__file__.startswith(sys.argv[1]), pinmargin.__file__\n"
        "kit = open_kit('asap7')\n"
        "with Runner(Simulator(str(kit.osdi())), build=Path(sys.argv[3]), quiet=True) as runner:\n"
        "    check = here.held0_check(config_module.load(), kit, runner, Path(sys.argv[2]))\n"
        "print(json.dumps({'aged': check.aged_ps, 'fresh': check.fresh_ps, 'passes': check.passes}))\n"
    )
    result = subprocess.run([sys.executable, "-c", script, str(tmp_path), str(held0_netlist), str(tmp_path / "build")],
                            cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=f"{tmp_path}:{tmp_path / 'tests'}"))
    assert result.returncode == 0, result.stderr[-2000:]
    found = json.loads(result.stdout.strip().splitlines()[-1])
    print(f"with the flipped sign: aged {found['aged']} ps against {found['fresh']} ps with no shift")
    assert sum(found["aged"]) < sum(found["fresh"])
    assert not found["passes"]
