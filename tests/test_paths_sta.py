# OpenSTA flop-to-flop checks

import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from pinmargin.liberty.model import Table
from pinmargin.liberty.reader import read_constraint_tables, read_delay_tables
from pinmargin.liberty.table import interpolate
from pinmargin.paths import EDGES, PathError, PathFigures
from pinmargin.paths.sta import parse_checks, read_checks, run_sta, sta_figures

CELL = "DFFHQNx1_ASAP7_75t_R"
LIBERTY = Path(__file__).parents[1] / "lib" / "ci" / "pinmargin_asap7_tt_0p70v_25c.lib"
CLOCK_SLEW_PS = 30.0

# Hold the lookup to 0.01 ps, because taking the fall capacitance of D for a rising
# net moves the arrival by only 0.12 ps
AGREEMENT_PS = 0.01

# Figures of the good case, run at a clock slew of 20 ps
GOOD_FIGURES = {
    "rise": PathFigures("rise", 52.2517, 61.6766, 55.6075),
    "fall": PathFigures("fall", 51.3408, 51.1859, 38.0301),
}


@pytest.fixture(scope="module", autouse=True)
def sta_on_path():
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")


def pin_capacitance_ff(path: Path, pin: str, edge: str) -> float:
    library = parse_liberty(path.read_text())
    cell = next(group for group in library.get_groups("cell") if group.args[0] == CELL)
    pin_group = next(group for group in cell.get_groups("pin") if group.args[0] == pin)
    return float(pin_group[f"{edge}_capacitance"])


# Extend the first load interval for the D pin load
# One D pin loads QN with about 0.55 fF, below the first load point of 0.72 fF. OpenSTA
# extrapolates there, but interpolate refuses to.
def lookup(table: Table, transition_ps: float, load_ff: float, where: str) -> float:
    first, second = table.index_2[:2]
    if load_ff < first:
        share = (load_ff - first) / (second - first)
        values = tuple((row[0] + share * (row[1] - row[0]),) + tuple(row) for row in table.values)
        table = Table(table.index_1, (load_ff,) + table.index_2, values)
    return interpolate(table, transition_ps, load_ff, where)


def test_good_report(cases):
    figures = read_checks(cases / "paths_sta_good.out")
    for edge in EDGES:
        print(f"{edge}: {figures[edge]}")
        expected = GOOD_FIGURES[edge]
        assert figures[edge].edge == edge
        assert figures[edge].arrival_ps == pytest.approx(expected.arrival_ps, abs=1e-6)
        assert figures[edge].setup_interval_ps == pytest.approx(expected.setup_interval_ps, abs=1e-6)
        assert figures[edge].hold_delay_ps == pytest.approx(expected.hold_delay_ps, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("paths_sta_no_slack.out", "fall min section: 0 slack lines, not one"),
    ("paths_sta_garbled.out", "rise min section: cannot read the numbers of 'data arrival time'"),
    ("paths_sta_missing_section.out", "no fall max section"),
    ("paths_sta_duplicate_section.out", "section rise max is there twice"),
    ("paths_sta_swapped_edge.out", r"rise max section: path ends at v capture/D, not \^ capture/D"),
    ("paths_sta_absent.out", "paths_sta_absent.out: cannot be read"),
])
def test_broken_report_fails(cases, name, message):
    print(f"expecting: {message}")
    with pytest.raises(PathError, match=message):
        read_checks(cases / name)


@pytest.mark.parametrize("text", ["", " \n\n"])
def test_empty_report_fails(text):
    with pytest.raises(PathError, match="report is empty"):
        parse_checks(text)


def test_unlinked_liberty_fails(tmp_path):
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(LIBERTY.read_text().replace(CELL, "DFFHQNx2_ASAP7_75t_R"))
    with pytest.raises(PathError, match=f"reported problems\n.*module {CELL} not found"):
        run_sta(renamed, CLOCK_SLEW_PS, tmp_path / "run")


def test_garbled_liberty_fails(cases, tmp_path):
    with pytest.raises(PathError, match="sta exited with 1\n.*liberty_garbled.lib line 64, syntax error"):
        run_sta(cases / "liberty_garbled.lib", CLOCK_SLEW_PS, tmp_path / "run")


def test_absent_liberty_fails(tmp_path):
    with pytest.raises(PathError, match="absent.lib: Liberty file does not exist"):
        run_sta(tmp_path / "absent.lib", CLOCK_SLEW_PS, tmp_path / "run")


def test_absent_sta_fails(tmp_path):
    with pytest.raises(PathError, match="no_such_sta is not on PATH"):
        run_sta(LIBERTY, CLOCK_SLEW_PS, tmp_path / "run", sta="no_such_sta")


def test_figures_match_the_liberty_tables(tmp_path):
    print(f"running sta on {LIBERTY.name} at a clock slew of {CLOCK_SLEW_PS:g} ps")
    figures = sta_figures(LIBERTY, CLOCK_SLEW_PS, tmp_path)

    # Check both CLK pins see the port slew
    log = (tmp_path / "sta.log").read_text()
    clock_lines = [line for line in log.splitlines() if line.endswith(f"/CLK ({CELL})")]
    assert len(clock_lines) == 8
    for line in clock_lines:
        assert float(line.split()[0]) == CLOCK_SLEW_PS, line

    # Look up the launch delay and the capture constraints in the written tables
    delays = read_delay_tables(LIBERTY, CELL, "QN", "CLK", "rising_edge")
    setup = read_constraint_tables(LIBERTY, CELL, "D", "CLK", "setup_rising")
    hold = read_constraint_tables(LIBERTY, CELL, "D", "CLK", "hold_rising")
    for edge in EDGES:
        load_ff = pin_capacitance_ff(LIBERTY, "D", edge)
        arrival_ps = lookup(delays[f"cell_{edge}"], CLOCK_SLEW_PS, load_ff, f"cell_{edge}")
        data_slew_ps = lookup(delays[f"{edge}_transition"], CLOCK_SLEW_PS, load_ff, f"{edge}_transition")
        setup_ps = interpolate(setup[f"{edge}_constraint"], data_slew_ps, CLOCK_SLEW_PS, "setup")
        hold_ps = interpolate(hold[f"{edge}_constraint"], data_slew_ps, CLOCK_SLEW_PS, "hold")
        print(f"{edge}: load {load_ff} fF, arrival {arrival_ps:.4f} ps, D slew {data_slew_ps:.4f} ps, "
              f"setup {setup_ps:.4f} ps, hold {hold_ps:.4f} ps, OpenSTA {figures[edge]}")

        assert figures[edge].arrival_ps == pytest.approx(arrival_ps, abs=AGREEMENT_PS)
        assert figures[edge].setup_interval_ps == pytest.approx(arrival_ps + setup_ps, abs=AGREEMENT_PS)
        assert figures[edge].hold_delay_ps == pytest.approx(arrival_ps - hold_ps, abs=AGREEMENT_PS)

    # Check the edges differ enough to catch a swap
    for name in ("arrival_ps", "setup_interval_ps", "hold_delay_ps"):
        rise_ps, fall_ps = getattr(figures["rise"], name), getattr(figures["fall"], name)
        assert abs(rise_ps - fall_ps) > 2 * AGREEMENT_PS, name
