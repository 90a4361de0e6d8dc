# Short supply study in ngspice

import copy

import numpy as np
import pytest

from pinmargin import config as config_module
from pinmargin.jobs import Runner, default_jobs
from pinmargin.netlist import CellNetlist
from pinmargin.ring.extract import degradation_rate
from pinmargin.ring.supply import run_supply_study
from pinmargin.spice import Simulator

PLANTED_M = 5
SUPPLIES = [0.8, 1.0]

# Sweep the link at 0 and 40 mV only. The fit through the origin is carried by the largest shift,
# and S read 0.1% above the four-point sweep at both supplies.
LINK_SHIFTS_MV = [0, 40]

# Time each ring over one settling and two measured periods, not two and four, so that every transient
# stops at 4.4 fresh periods instead of 7.7. The fitted m and the two-point amplitude moved by less
# than 0.01 and 0.1% against the longer window.
SETTLE_PERIODS = 1
MEASURE_PERIODS = 2

# Stop the probe at 1.2 ns. It measures up to the fourth rising edge of the ring, which comes 0.67 ns
# into the run at 0.8 V.
PROBE_STOP_NS = 1.2


@pytest.fixture(scope="module")
def short_study(kit, tmp_path_factory):
    settings = copy.deepcopy(config_module.load())
    settings["ring"]["series_points"] = 4
    settings["ring"]["study_vdds"] = SUPPLIES
    settings["ring"]["planted_n"] = [settings["calibration"]["pbti_n"]]
    settings["ring"]["link_shifts_mv"] = LINK_SHIFTS_MV
    settings["ring"]["probe_stop_ns"] = PROBE_STOP_NS
    settings["ring"]["settle_periods"] = SETTLE_PERIODS
    settings["ring"]["measure_periods"] = MEASURE_PERIODS
    settings["bti"]["voltage_exponent"] = PLANTED_M
    name = settings["ring"]["pbti"]["cell"]
    cells = {"pbti": CellNetlist.from_file(kit.netlist("R"), name)}
    runner = Runner(Simulator(str(kit.osdi())), build=tmp_path_factory.mktemp("supply"), jobs=default_jobs())
    print(f"short PBTI supply study at {SUPPLIES} V with m = {PLANTED_M}", flush=True)
    (study,) = run_supply_study(settings, cells, str(kit.models()), runner, log=print, kinds=("pbti",))
    runner.cache.close()
    return study


@pytest.mark.spice
def test_voltage_exponent_other_than_three(short_study):
    assert not short_study.failures
    print(f"fitted m = {short_study.m:.3f}, planted {PLANTED_M}")
    assert abs(short_study.m - PLANTED_M) < 0.5


@pytest.mark.spice
def test_amplitude_against_two_point_hand_calculation(short_study):
    point = short_study.point(1.0)
    series = point.series.series
    fit = point.free
    link_per_mv = point.study.link_per_mv

    # Take A from the printed D_rate at two time points and the fitted n
    difference = degradation_rate(series.f_sensitive_hz) - degradation_rate(series.f_insensitive_hz)
    first, last = 2, len(series.times_s) - 1
    times = series.times_s
    amplitude_hand = (difference[last] - difference[first]) / link_per_mv / (times[last] ** fit.n - times[first] ** fit.n)
    print(f"A from two points {amplitude_hand:.4f} mV/s^n, fitted {fit.amplitude:.4f} mV/s^n")
    assert amplitude_hand == pytest.approx(fit.amplitude, rel=0.1)
    assert np.isfinite(amplitude_hand)
