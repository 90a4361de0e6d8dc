# Sample characterisation: ageing ratios, kit comparison and the second simulations


import pytest

from pinmargin import cli
from pinmargin.ageing import write_netlist
from pinmargin.characterize import leakage
from pinmargin.characterize.delay import ClockToQ, clock_to_q_deck, read_edge
from pinmargin.characterize.sample import (SECOND_POINT, compare_with_kit, kit_tables, netlist_path, ratio_ranges,
                                           second_simulation)
from pinmargin.characterize.testbench import CharacterizationError, open_testbench
from pinmargin.liberty.model import Table
from pinmargin.netlist import CellNetlist
from pinmargin.spice import render

CELL = "DFFHQNx1_ASAP7_75t_R"

# The second simulation must agree far inside the gap between the two edges' ratios
RATIO_TOLERANCE = 0.005

# A longer settling window must read the same leakage
LEAKAGE_TOLERANCE = 0.02


def table(values) -> Table:
    return Table((5.0, 40.0), (1.0, 4.0), tuple(tuple(row) for row in values))


def clock_to_q(rise, fall=None) -> ClockToQ:
    fall = fall or rise
    return ClockToQ(table(rise), table(fall), table(rise), table(fall))


# Ageing ratio extremes

@pytest.mark.parametrize("order", [1, -1])
def test_ratio_extremes_in_either_order(order):
    fresh = clock_to_q([[10.0, 20.0], [30.0, 40.0]])
    aged_rows = [[11.0, 20.4], [36.0, 40.0]]
    if order < 0:
        fresh = clock_to_q([[40.0, 30.0], [20.0, 10.0]])
        aged_rows = [[40.0, 36.0], [20.4, 11.0]]
    ranges = {item.table: item for item in ratio_ranges(clock_to_q(aged_rows), fresh)}
    rise = ranges["cell_rise"]
    print(f"order {order}: least {rise.least} at {rise.least_at}, greatest {rise.greatest} at {rise.greatest_at}")
    assert rise.least == pytest.approx(1.0)
    assert rise.greatest == pytest.approx(1.2)
    assert rise.greatest_at == ((40.0, 1.0) if order > 0 else (5.0, 4.0))


def test_ratio_outside_aged_table_fails():
    fresh = ClockToQ(*[Table((5.0, 80.0), (1.0, 4.0), ((1.0, 1.0), (1.0, 1.0)))] * 4)
    with pytest.raises(ValueError, match="aged cell_rise"):
        ratio_ranges(clock_to_q([[1.0, 1.0], [1.0, 1.0]]), fresh)


# Kit comparison

@pytest.mark.parametrize("order", [1, -1])
def test_kit_worst_in_either_order(order):
    kit_rows = [[10.0, 20.0], [100.0, 40.0]]
    ours_rows = [[11.0, 20.0], [103.0, 40.0]]
    if order < 0:
        kit_rows, ours_rows = [row[::-1] for row in kit_rows[::-1]], [row[::-1] for row in ours_rows[::-1]]
    ours = clock_to_q(ours_rows)
    kit = {name: table(kit_rows) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    comparison = compare_with_kit(ours, kit)[0]
    print(f"order {order}: worst {comparison.worst_pct}% and {comparison.worst_ps} ps")
    assert comparison.worst_pct == pytest.approx(10.0)
    assert comparison.worst_ps == pytest.approx(3.0)
    assert comparison.median_pct == pytest.approx(1.5)


def test_kit_tables_of_the_shipped_cell(shipped_flop_tables):
    tables, _ = shipped_flop_tables(CELL, "rising")
    assert len(tables["cell_rise"].index_1) == 7 and len(tables["cell_fall"].values) == 7
    assert all(value > 0 for row in tables["fall_transition"].values for value in row)


def test_kit_tables_missing_cell_fails(kit):
    with pytest.raises(CharacterizationError, match="asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: no cell nokit_DFF_R"):
        kit_tables(kit.shipped_liberty("R", "tt"), "nokit_DFF_R", "QN", "CLK", "rising_edge")


# Inputs

def test_missing_corner_netlist_names_the_step(tmp_path):
    with pytest.raises(CharacterizationError, match="run `pinmargin age --cells DFFHQNx1_ASAP7_75t_R` first"):
        netlist_path(tmp_path, "tt_0p70v_25c", CELL)


def test_unknown_sample_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "characterize", "--sample", "nokit"]) == 1
    assert "no [sample.nokit]" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_unknown_corner_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "characterize", "--cells", CELL, "--corners", "nokit_corner"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


def test_characterize_without_netlists_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "characterize", "--sample", "ci"]) == 1
    assert "does not exist; run `pinmargin age" in capsys.readouterr().err


# Second simulations in ngspice

@pytest.fixture(scope="module")
def netlists(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    cell = CellNetlist.from_file(kit.netlist("R"), CELL)
    fresh, aged = folder / "fresh.sp", folder / "aged.sp"
    write_netlist(fresh, cell, {}, ["fresh netlist of the sample tests"])

    # Age the PMOS devices only, so that the two QN edges slow down by different amounts
    shifts = {name: 50.0 for name, device in cell.devices.items() if device.polarity == "pmos"}
    write_netlist(aged, cell, shifts, ["PMOS-aged netlist of the sample tests"])
    return fresh, aged


@pytest.mark.spice
def test_ageing_ratio_against_second_simulation(kit, netlists, runner):
    fresh, aged = netlists
    models = str(kit.models("tt"))
    second = second_simulation(runner, models, 0.7, 125.0, aged, fresh, CELL)

    # Take the table ratio from the decks that fill the tables
    decks = [clock_to_q_deck(open_testbench(path, models, 0.7, 125.0, CELL), *SECOND_POINT, edge)
             for path in (aged, fresh) for edge in ("rise", "fall")]
    results = runner.run(decks)
    delays = [read_edge(values, deck.name.split("QN ")[1].split(",")[0], 0.7, deck.name)[0]
              for values, deck in zip(results, decks)]
    table_ratio = {"cell_rise": delays[0] / delays[2], "cell_fall": delays[1] / delays[3]}
    print(f"table ratios {table_ratio}, second simulation {second}")

    for edge in ("cell_rise", "cell_fall"):
        assert second[edge] == pytest.approx(table_ratio[edge], abs=RATIO_TOLERANCE)
    assert all(ratio > 1 for ratio in second.values())
    assert abs(table_ratio["cell_rise"] - table_ratio["cell_fall"]) > 4 * RATIO_TOLERANCE


@pytest.mark.spice
def test_leakage_against_longer_window(kit, netlists, runner):
    fresh, _ = netlists
    models = str(kit.models("tt"))
    powers = dict(leakage.measure_leakage(runner, fresh, models, 0.7, 25.0, CELL))

    # Settle ten times longer in a deck of the same template
    bench = open_testbench(fresh, models, 0.7, 25.0, CELL)
    condition = leakage.when(bench, {"CLK": 0, "D": 1}, 1)
    deck = render(
        leakage.TEMPLATE, f"{CELL} leakage, {condition}, long window", leakage.MEASURES,
        title=bench.title(f"leakage, {condition}, long window"), models=bench.models, netlist=str(bench.netlist),
        temp="25", vdd="0.7", sources=[f"vd {bench.data} 0 0.7", f"vclk {bench.clock} 0 0"], instance=bench.instance,
        initial=bench.hold_stored(1, 0), output=bench.output, max_step="5p", stop="2000p", settled="1000p",
    )
    long_power = -runner.run([deck])[0]["supply_current"] * 0.7 * 1e12
    print(f"{condition}: {powers[condition]:.2f} pW against {long_power:.2f} pW over 1 to 2 ns")
    assert powers[condition] == pytest.approx(long_power, rel=LEAKAGE_TOLERANCE)


# Each cell's kit medians

class _Arc:
    def __init__(self, pushout):
        self.pushout = pushout


def _shifted_result(shipped_flop_tables, name: str, delay_factor: float, constraint_offset_ps: float, timing: str):
    """A result whose tables are the kit's own, delays scaled and constraints offset."""
    from pinmargin.characterize.sample import CornerResult
    from pinmargin.liberty.model import ConstraintTable

    reference, kit_constraints = shipped_flop_tables(name, timing)
    scaled = {table: Table(found.index_1, found.index_2,
                           tuple(tuple(value * delay_factor for value in row) for row in found.values))
              for table, found in reference.items()}
    constraints = {}
    for kind in ("setup", "hold"):
        tables = kit_constraints[kind]
        for edge in ("rise", "fall"):
            found = tables[f"{edge}_constraint"]
            constraints["D", None, kind, edge] = _Arc(ConstraintTable(found.index_1, found.index_2, tuple(
                tuple(value + constraint_offset_ps for value in row) for row in found.values)))
    return CornerResult({"name": "tt_0p70v_25c", "process": "tt"}, name, None, None,
                        ClockToQ(**scaled), None, constraints)


@pytest.mark.parametrize("name, timing", [(CELL, "rising"), ("DFFLQNx1_ASAP7_75t_R", "falling"),
                                          ("DFFHQNx3_ASAP7_75t_L", "rising")])
def test_kit_medians_against_a_hand_calculation(kit, shipped_flop_tables, name, timing):
    from pinmargin.characterize.sample import kit_medians

    medians = kit_medians(kit, _shifted_result(shipped_flop_tables, name, 1.02, 1.5, timing))

    print(f"{name}: delay {medians.delay_pct:.4f}%, constraints {medians.constraint_ps:.4f} ps, "
          f"{medians.constraint_pct:.2f}%")
    assert medians.delay_pct == pytest.approx(2.0, abs=1e-9)
    assert medians.delay_points == 4 * 49
    assert medians.constraint_ps == pytest.approx(1.5, abs=1e-9)
    assert medians.constraint_points == 4 * 49
    assert medians.constraint_pct > 0


def test_kit_medians_of_a_table_outside_the_kit_index_fail(kit, shipped_flop_tables):
    from pinmargin.characterize.sample import kit_medians
    from pinmargin.liberty.model import ConstraintTable

    result = _shifted_result(shipped_flop_tables, CELL, 1.0, 0.0, "rising")
    small = ConstraintTable((500.0, 600.0), (500.0, 600.0), ((1.0, 2.0), (3.0, 4.0)))
    constraints = {key: _Arc(small) for key in result.constraints}

    with pytest.raises(CharacterizationError, match="no kit points to compare"):
        kit_medians(kit, result.__class__(result.corner, CELL, None, None, result.clock_to_q, None, constraints))
