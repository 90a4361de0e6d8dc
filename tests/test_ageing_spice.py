# Stress classification in ngspice

import shutil
import time

import pytest

from pinmargin import cells
from pinmargin.ageing import Clock, classify_cells
from pinmargin.jobs import Runner, default_jobs
from pinmargin.netlist import CellNetlist
from pinmargin.ring.oscillator import Condition
from pinmargin.spice import Simulator
from pinmargin.structure import cross_check

pytestmark = pytest.mark.spice

CONDITION = Condition(0.7, 125.0)

# Sample every 10 ps, half as often as `pinmargin age`, because printing the samples costs a stress deck
# more than its transient. The time step stays at 5 ps (a quarter of the slew), so these are every
# other sample of the 5 ps run and give the same classes.
ONE_GHZ = Clock(1e-9, 20e-12, 3, 10e-12)

FLOP = "DFFHQNx1_ASAP7_75t_R"
CLOCK_INVERTERS = ("M0", "M12", "M1", "M13")
UNSTRESSED = {0: ("M5", "M21"), 1: ("M9", "M17")}
OVERDRIVE_TOLERANCE = 0.02


@pytest.fixture(scope="module")
def simulator(kit):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return Simulator(str(kit.osdi()))


def classify(kit, simulator, build, names, clock: Clock, label: str) -> dict:
    """Run the stress decks of every cell and held state as one batch, keyed by (cell, held state)."""
    jobs = []
    for name in names:
        description = cells.load(name)
        cell = CellNetlist.from_file(kit.netlist(description.vt), name)
        jobs += [(description, cell, held_state) for held_state in sorted(description.held)]

    # Run the batch
    print(f"{label}: {len(jobs)} stress decks", flush=True)
    runner = Runner(simulator, build=build, jobs=default_jobs())
    started = time.monotonic()
    try:
        results = classify_cells(jobs, CONDITION, clock, str(kit.models()), runner)
    finally:
        runner.cache.close()
    print(f"{label}: {runner.simulated} simulated in {time.monotonic() - started:.1f} s", flush=True)

    return {(description.name, held_state): (cell, description, stresses)
            for (description, cell, held_state), stresses in zip(jobs, results)}


def classes(stresses) -> dict[str, str]:
    return {stress.name: stress.stress_class for stress in stresses}


@pytest.fixture(scope="module")
def one_gigahertz(kit, simulator, tmp_path_factory):
    return classify(kit, simulator, tmp_path_factory.mktemp("stress_1ghz"), cells.CHARACTERISED, ONE_GHZ,
                    "six cells at 1 GHz")


# Known answers of DFFHQNx1

@pytest.mark.parametrize("held_state", [0, 1])
def test_flop_unstressed_devices(one_gigahertz, held_state):
    found = classes(one_gigahertz[(FLOP, held_state)][2])

    assert {name: found[name] for name in UNSTRESSED[held_state]} == \
        {name: "unstressed" for name in UNSTRESSED[held_state]}


@pytest.mark.parametrize("held_state", [0, 1])
def test_flop_clock_inverters_ac(one_gigahertz, held_state):
    stresses = {stress.name: stress for stress in one_gigahertz[(FLOP, held_state)][2]}

    for name in CLOCK_INVERTERS:
        stress = stresses[name]
        print(f"held {held_state} {name}: {stress.stress_class}, stressed {stress.stressed_fraction:.1%}, "
              f"mean overdrive {stress.mean_overdrive_v:.4f} V")

    assert {name: stresses[name].stress_class for name in CLOCK_INVERTERS} == {name: "AC" for name in CLOCK_INVERTERS}


# Cross-check of the six cells

def test_cross_check_six_cells(one_gigahertz):
    violations = []
    for (name, held_state), (cell, description, stresses) in one_gigahertz.items():
        found = cross_check(cell, stresses, CONDITION.vdd, description.clock)
        counts = {key: sum(1 for value in classes(stresses).values() if value == key)
                  for key in ("DC", "AC", "unstressed")}
        print(f"{name} held {held_state}: {counts['DC']} DC, {counts['AC']} AC, {counts['unstressed']} unstressed, "
              f"{len(found)} violations")
        violations += found

    assert len(one_gigahertz) == 12
    assert violations == []


# DFFHQNx1 at 100 MHz

@pytest.mark.parametrize("sample_step_s", [
    pytest.param(50e-12, id="50ps"),
    pytest.param(25e-12, id="25ps"),
])
def test_flop_classes_at_100_mhz(kit, simulator, tmp_path, one_gigahertz, sample_step_s):
    clock = Clock(10e-9, 20e-12, 3, sample_step_s)
    slow = classify(kit, simulator, tmp_path, [FLOP], clock, f"{FLOP} at 100 MHz")

    # Compare every class and every DC overdrive
    largest, where = 0.0, None
    for held_state in (0, 1):
        fast_stresses = one_gigahertz[(FLOP, held_state)][2]
        slow_stresses = slow[(FLOP, held_state)][2]
        assert classes(slow_stresses) == classes(fast_stresses), f"held {held_state}"
        for fast, slow_stress in zip(fast_stresses, slow_stresses):
            if fast.stress_class != "DC":
                continue
            difference = abs(slow_stress.mean_overdrive_v / fast.mean_overdrive_v - 1)
            if difference >= largest:
                largest, where = difference, f"{fast.name} held {held_state}"
    print(f"largest DC overdrive difference, 100 MHz against 1 GHz: {largest:.3%} ({where})")

    assert where is not None
    assert largest <= OVERDRIVE_TOLERANCE
