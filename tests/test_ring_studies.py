# Bounds of a ring bench change

import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "ring_window_study.py"
PLANTED = ["n0p167", "n0p200"]


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("ring_window_study", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules["ring_window_study"] = module
    spec.loader.exec_module(module)
    return module


def figures(n_errors, link=0.08, recovery=3.0) -> dict:
    return {"n_error_n0p167": n_errors[0], "n_error_n0p200": n_errors[1], "link_pct_per_mv": link,
            "shift_recovery_error_pct_max": recovery}


def test_change_within_bounds(study):
    base = {"pbti": figures([0.004, 0.005]), "nbti": figures([0.006, 0.008])}
    same = {kind: dict(values) for kind, values in base.items()}
    assert study.bench_changes(same, base, PLANTED) == (0.0, 0.0, 0.0, True)


@pytest.mark.parametrize("kind", ["pbti", "nbti"])
@pytest.mark.parametrize("changed, within", [
    ({"n_errors": [0.004, 0.005 + 0.0019]}, True),
    ({"n_errors": [0.004, 0.005 + 0.0021]}, False),
    ({"link": 0.08 + 0.00009}, True),
    ({"link": 0.08 - 0.00011}, False),
    ({"recovery": 3.0 - 0.009}, True),
    ({"recovery": 3.0 + 0.011}, False),
])
def test_change_just_past_each_bound(study, kind, changed, within):
    base = {"pbti": figures([0.004, 0.005]), "nbti": figures([0.004, 0.005])}
    moved = dict(base, **{kind: figures(**{"n_errors": [0.004, 0.005], **changed})})
    assert study.bench_changes(moved, base, PLANTED)[3] is within


def test_shrinking_n_error_is_no_growth(study):
    base = {"pbti": figures([0.004, 0.005]), "nbti": figures([0.006, 0.008])}
    smaller = {"pbti": figures([0.001, 0.002]), "nbti": figures([0.006, 0.009])}
    growth, _, _, within = study.bench_changes(smaller, base, PLANTED)
    assert growth == pytest.approx(0.001) and within


def test_missing_figure_fails(study):
    base = {"pbti": figures([0.004, 0.005])}
    broken = {"pbti": {"n_error_n0p167": 0.004, "link_pct_per_mv": 0.08, "shift_recovery_error_pct_max": 3.0}}
    with pytest.raises(KeyError, match="n_error_n0p200"):
        study.bench_changes(broken, base, PLANTED)
