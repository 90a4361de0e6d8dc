# Ring bench study pieces

import importlib.util
import math
import sys
from pathlib import Path

import pytest

from pinmargin import config as config_module
from pinmargin.ring.resolution import FigureChange

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "ring_window_study.py"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("ring_window_study", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules["ring_window_study"] = module
    spec.loader.exec_module(module)
    return module


def test_bench_cost_against_a_hand_calculation(study):
    """Full bench: 8 link and enable decks, the t = 0 pair and 3 n x 16 times x 2 wirings = 106 decks at
    (2 + 4 + 1) x 1.1 = 7.7 periods, and a 16-period probe: 16 + 106 x 7.7 = 832.2. Settle 1, measure 2,
    stride 3 (times 1, 4, 7, 10, 13 and 16): 8 + 2 + 3 x 6 x 2 = 46 decks at 4.4 periods: 16 + 202.4 = 218.4;
    at a 2 ps step half of it."""
    config = config_module.load()
    assert study.bench_cost(config, study.Window(2, 4), 1, 1, 16.0) == pytest.approx(832.2, abs=1e-9)
    assert study.bench_cost(config, study.Window(1, 2), 3, 1, 16.0) == pytest.approx(218.4, abs=1e-9)
    assert study.bench_cost(config, study.Window(1, 2), 3, 2, 16.0) == pytest.approx(109.2, abs=1e-9)


def change(move: float, allowed: float, name: str = "n_error_n0p167") -> FigureChange:
    return FigureChange("pbti", name, 0.0, move, move, allowed, True)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_worst_change_is_the_largest_ratio(study, order):
    changes = [change(0.001, 0.002), change(0.003, 0.004, "a_fit_n0p250"), change(0.0, 0.0, "link_pct_per_mv")]
    assert study.worst_change(changes[::order]) == (pytest.approx(0.75), "pbti a_fit_n0p250")


def test_worst_change_of_a_move_without_spread_is_unbounded(study):
    ratio, figure = study.worst_change([change(0.001, 0.002), change(0.0001, 0.0, "shift_recovery_error_pct_max")])
    assert math.isinf(ratio) and figure == "pbti shift_recovery_error_pct_max"
