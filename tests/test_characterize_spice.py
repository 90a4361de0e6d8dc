# Clock-to-QN, pin capacitance and leakage decks of DFFHQNx1

import re

import pytest

from pinmargin.ageing import write_netlist
from pinmargin.characterize import capacitance, delay, leakage
from pinmargin.characterize.testbench import LEVEL_LIMIT, CharacterizationError, check_level, open_testbench
from pinmargin.jobs import Runner
from pinmargin.netlist import CellNetlist
from pinmargin.spice import Deck, Simulator, SpiceError, parse_output

CELL = "DFFHQNx1_ASAP7_75t_R"

VDD = 0.7
TEMP = 25.0
POINT = (20.0, 2.88)
SLOWEST = (320.0, 46.08)

# The .ic start must read the clock-to-QN of a real write cycle
START_TOLERANCE_PS = 0.1

# The series capacitor check must land well inside a factor of 2
SERIES_TOLERANCE = 0.1

# Planted shifts for an aged-format netlist, in mV: PBTI on every NMOS and NBTI on every PMOS
PLANTED_SHIFT_MV = {"nmos": 35.0, "pmos": 50.0}


@pytest.fixture(scope="module")
def models(kit) -> str:
    return str(kit.models("tt"))


@pytest.fixture(scope="module")
def fresh_netlist(kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("tt_0p70v_25c") / f"{CELL}.sp"
    cell = CellNetlist.from_file(kit.netlist("R"), CELL)
    write_netlist(path, cell, {}, ["fresh netlist of the characterisation tests"])
    return path


@pytest.fixture(scope="module")
def aged_netlist(kit, tmp_path_factory):
    cell = CellNetlist.from_file(kit.netlist("R"), CELL)
    shifts = {name: PLANTED_SHIFT_MV[device.polarity] for name, device in cell.devices.items()}
    path = tmp_path_factory.mktemp("aged") / f"{CELL}.sp"
    write_netlist(path, cell, shifts, ["aged netlist of the characterisation tests, planted shifts"])
    return path


@pytest.fixture
def log_text(cases) -> str:
    return (cases / "characterize_clock_to_q.out").read_text()


# Clock-to-QN output

def test_log_values(log_text):
    values = parse_output(log_text, delay.MEASURES, "deck.sp")

    assert delay.read_edge(values, "rise", VDD, "deck.sp") == pytest.approx((66.64574, 38.10591))


@pytest.mark.parametrize("edit, message", [
    ("failed", "measure transition failed"),
    ("dropped", "no value for transition"),
    ("error", "ngspice reported: Error: measure  transition"),
])
def test_log_without_transition(log_text, edit, message):
    line = re.search(r"^transition .*$", log_text, re.MULTILINE).group(0)
    replacement = {
        "failed": "transition          =  failed",
        "dropped": "",
        "error": "Error: measure  transition  trig(TRIG) : out of interval",
    }[edit]

    with pytest.raises(SpiceError, match=re.escape(message)):
        parse_output(log_text.replace(line, replacement), delay.MEASURES, "deck.sp")


def test_log_with_qn_at_the_wrong_level(log_text):
    values = parse_output(log_text, delay.MEASURES, "deck.sp")

    with pytest.raises(CharacterizationError, match="QN at the CLK edge was 0.7 V"):
        delay.read_edge({**values, "qn_start": VDD}, "rise", VDD, "deck.sp")


@pytest.mark.parametrize("level, passes", [(0.99 * LEVEL_LIMIT * VDD, True), (1.01 * LEVEL_LIMIT * VDD, False)])
@pytest.mark.parametrize("expected", [0.0, VDD])
def test_level_limit(level, passes, expected):
    value = abs(expected - level)
    if passes:
        check_level(value, expected, VDD, "QN", "deck.sp")
    else:
        with pytest.raises(CharacterizationError, match="QN was"):
            check_level(value, expected, VDD, "QN", "deck.sp")


# Netlist input

def test_missing_aged_netlist_fails_before_simulation(models, kit, tmp_path):
    runner = Runner(Simulator(str(kit.osdi())), build=tmp_path / "build", jobs=3, quiet=True)
    missing = tmp_path / "netlists" / "tt_0p70v_125c_10y_held1" / f"{CELL}.sp"
    calls = [
        lambda: delay.measure_clock_to_q(runner, missing, models, VDD, 125.0, [POINT[0]], [POINT[1]], CELL),
        lambda: capacitance.measure_capacitance(runner, missing, models, VDD, 125.0, CELL),
        lambda: leakage.measure_leakage(runner, missing, models, VDD, 125.0, CELL),
    ]

    for call in calls:
        with pytest.raises(CharacterizationError, match=f"{re.escape(str(missing))} does not exist"):
            call()
    assert runner.simulated == 0
    assert not (tmp_path / "build").exists()


def test_netlist_is_included_as_it_is(fresh_netlist, models):
    [rise, fall] = delay.clock_to_q_decks(fresh_netlist, models, VDD, TEMP, [POINT], CELL)

    for deck in (rise, fall):
        assert f'.include "{fresh_netlist.resolve()}"' in deck.text
        assert deck.files == ()


def test_netlist_of_another_cell_is_refused(kit, models, tmp_path):
    path = tmp_path / "DFFLQNx1_ASAP7_75t_R.sp"
    write_netlist(path, CellNetlist.from_file(kit.netlist("R"), "DFFLQNx1_ASAP7_75t_R"), {}, ["other cell"])

    with pytest.raises(CharacterizationError, match=f"{CELL} is not in the netlist"):
        open_testbench(path, models, VDD, TEMP, CELL)


# Clock-to-QN in ngspice

@pytest.mark.spice
@pytest.mark.parametrize("point", [POINT, SLOWEST])
def test_ic_start_matches_write_cycle(fresh_netlist, models, runner, point):
    bench = open_testbench(fresh_netlist, models, VDD, TEMP, CELL)
    decks = [delay.clock_to_q_deck(bench, *point, edge, start=start)
             for edge in delay.QN_EDGES for start in ("ic", "write")]
    results = runner.run(decks, label="start")

    for index, edge in enumerate(delay.QN_EDGES):
        ic_start = delay.read_edge(results[2 * index], edge, VDD, decks[2 * index].name)
        write_start = delay.read_edge(results[2 * index + 1], edge, VDD, decks[2 * index + 1].name)
        print(f"QN {edge} at {point[0]:g} ps, {point[1]:g} fF: .ic start {ic_start[0]:.3f} ps delay, "
              f"{ic_start[1]:.3f} ps transition; write cycle {write_start[0]:.3f} ps, {write_start[1]:.3f} ps")
        assert ic_start == pytest.approx(write_start, abs=START_TOLERANCE_PS)


@pytest.mark.spice
def test_clock_to_q_at_one_point(fresh_netlist, models, runner):
    tables = delay.measure_clock_to_q(runner, fresh_netlist, models, VDD, TEMP, [POINT[0]], [POINT[1]], CELL)

    for name in delay.TABLES:
        table = getattr(tables, name)
        print(f"{name} at {POINT[0]:g} ps, {POINT[1]:g} fF: {table.values[0][0]:.3f} ps")
        assert (table.index_1, table.index_2) == ((POINT[0],), (POINT[1],))
    assert 10 < tables.cell_rise.values[0][0] < 200
    assert 10 < tables.cell_fall.values[0][0] < 200


@pytest.mark.spice
def test_window_covers_slowest_point(fresh_netlist, models, runner):
    values = delay.simulate_clock_to_q(runner, fresh_netlist, models, VDD, TEMP, [SLOWEST], CELL)

    print(", ".join(f"{name} {column[0]:.1f} ps" for name, column in values.items()))
    assert all(column[0] > 0 for column in values.values())


@pytest.mark.spice
def test_aged_netlist_is_slower(fresh_netlist, aged_netlist, models, runner):
    fresh = delay.simulate_clock_to_q(runner, fresh_netlist, models, VDD, TEMP, [POINT], CELL)
    aged = delay.simulate_clock_to_q(runner, aged_netlist, models, VDD, TEMP, [POINT], CELL)

    for name in ("cell_rise", "cell_fall"):
        print(f"{name}: fresh {fresh[name][0]:.3f} ps, aged {aged[name][0]:.3f} ps")
        assert aged[name][0] > fresh[name][0]


@pytest.mark.spice
def test_deck_without_capture_fails(fresh_netlist, models, runner):
    bench = open_testbench(fresh_netlist, models, VDD, TEMP, CELL)
    deck = delay.clock_to_q_deck(bench, *POINT, "rise")
    held = re.sub(r"^vd d 0 pwl\(.*\)$", f"vd d 0 {VDD}", deck.text, flags=re.MULTILINE)
    assert held != deck.text

    with pytest.raises(SpiceError, match="measure  delay"):
        runner.run([Deck(deck.name + ", D held", held, deck.measures)], label="no capture")


# Pin capacitance in ngspice

@pytest.mark.spice
def test_capacitance_against_series_capacitor(fresh_netlist, models, runner):
    pins = capacitance.measure_capacitance(runner, fresh_netlist, models, VDD, TEMP, CELL)

    assert sorted(pins) == ["CLK", "D"]
    for name in pins:
        pin = pins[name]
        series = capacitance.measure_series_capacitance(runner, fresh_netlist, models, VDD, TEMP, name, CELL)
        print(f"{name}: rise {pin.rise_capacitance_ff:.4f} fF, fall {pin.fall_capacitance_ff:.4f} fF, "
              f"through {capacitance.SERIES_FF:g} fF {series:.4f} fF")
        assert pin.clock == (name == "CLK")
        assert series == pytest.approx(pin.rise_capacitance_ff, rel=SERIES_TOLERANCE)
        assert pin.fall_capacitance_ff == pytest.approx(pin.rise_capacitance_ff, rel=SERIES_TOLERANCE)


# Leakage in ngspice

@pytest.mark.spice
def test_leakage_of_every_state(fresh_netlist, models, runner):
    powers = leakage.measure_leakage(runner, fresh_netlist, models, VDD, TEMP, CELL)

    for condition, power in powers:
        print(f"{condition:16s} {power:8.2f} pW")
    assert [condition for condition, _ in powers] == [
        "!CLK & !D & QN", "!CLK & !D & !QN", "!CLK & D & QN", "!CLK & D & !QN",
        "CLK & !D & QN", "CLK & !D & !QN", "CLK & D & QN", "CLK & D & !QN",
    ]
    assert all(power > 0 for _, power in powers)
