# Resolution rule of the ring bench figures

from pathlib import Path

import pytest

from pinmargin.ring.resolution import (LINK, Candidate, ResolutionError, cheapest_within, judge_change,
                                       judged_names, relative_amplitude_spread, ring_limits, spreads)

PLANTED = ["n0p167", "n0p250"]
LIMITS = {("pbti", "n_error_n0p167"): (None, 0.02), ("pbti", "single_ring_n_error_min"): (0.02, None),
          ("pbti", LINK): (0.02, None)}


def bench(n_errors=(0.004, 0.007), single=0.07, recovery=3.1, amplitudes=(2.0, 1.0), link=0.0816) -> dict:
    figures = {"single_ring_n_error_min": single, "shift_recovery_error_pct_max": recovery, LINK: link}
    for label, error, amplitude in zip(PLANTED, n_errors, amplitudes):
        figures[f"n_error_{label}"] = error
        figures[f"a_fit_{label}"] = amplitude
    return {"pbti": figures}


# Four draws: n error n0p167 spreads by 0.002, the amplitudes by 10% and 20% of their means
DRAWS = [bench(), bench(n_errors=(0.006, 0.007), amplitudes=(2.1, 0.9)),
         bench(n_errors=(0.005, 0.008), single=0.06, recovery=2.5, amplitudes=(1.9, 1.1)),
         bench(recovery=3.4, amplitudes=(2.0, 1.0))]


def change(changes, name):
    return next(item for item in changes if item.name == name)


def test_spreads_of_four_draws():
    found = spreads(DRAWS, ["pbti"], judged_names(PLANTED))
    assert found["pbti", "n_error_n0p167"] == pytest.approx(0.002, abs=1e-12)
    assert found["pbti", "shift_recovery_error_pct_max"] == pytest.approx(0.9, abs=1e-12)
    assert found["pbti", "single_ring_n_error_min"] == pytest.approx(0.01, abs=1e-12)
    assert found["pbti", "a_fit_n0p250"] == pytest.approx(0.2, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_relative_amplitude_spread_is_the_least_over_planted_n(order):
    """n0p167: 0.2 over a mean of 2.0 is 0.10; n0p250: 0.2 over 1.0 is 0.20; the least is 0.10."""
    draws = DRAWS[::order]
    assert relative_amplitude_spread(draws, "pbti", PLANTED) == pytest.approx(0.10, abs=1e-12)
    assert relative_amplitude_spread(draws, "pbti", PLANTED[::-1]) == pytest.approx(0.10, abs=1e-12)


def test_unmoved_figures_pass():
    changes = judge_change(bench(), bench(), DRAWS, PLANTED, LIMITS)
    assert all(item.within and item.move == 0 for item in changes)


def test_unmoved_figure_of_zero_spread_passes():
    draws = [bench(recovery=3.0), bench(recovery=3.0)]
    assert change(judge_change(bench(recovery=3.0), bench(recovery=3.0), draws, PLANTED, LIMITS),
                  "shift_recovery_error_pct_max").within


@pytest.mark.parametrize("moved, within", [(0.004 + 0.0019, True), (0.004 + 0.0021, False),
                                           (0.004 - 0.0021, False)])
def test_n_error_move_just_past_its_spread(moved, within):
    changes = judge_change(bench(n_errors=(moved, 0.007)), bench(), DRAWS, PLANTED, LIMITS)
    assert change(changes, "n_error_n0p167").within is within


@pytest.mark.parametrize("moved, within", [(3.1 + 0.89, True), (3.1 + 0.91, False), (3.1 - 0.91, False)])
def test_recovery_move_just_past_its_spread(moved, within):
    changes = judge_change(bench(recovery=moved), bench(), DRAWS, PLANTED, LIMITS)
    assert change(changes, "shift_recovery_error_pct_max").within is within


@pytest.mark.parametrize("moved, within", [(1.0 + 0.19, True), (1.0 + 0.21, False)])
def test_amplitude_move_just_past_its_spread(moved, within):
    changes = judge_change(bench(amplitudes=(2.0, moved)), bench(), DRAWS, PLANTED, LIMITS)
    assert change(changes, "a_fit_n0p250").within is within


@pytest.mark.parametrize("factor, within", [(1.099, True), (1.101, False), (0.899, False), (1.0, True)])
def test_link_relative_move_against_the_amplitude_spread(factor, within):
    """No draw moves the link; it may move by 10% of itself, the least relative amplitude spread."""
    changes = judge_change(bench(link=0.0816 * factor), bench(), DRAWS, PLANTED, LIMITS)
    assert change(changes, LINK).within is within


def test_figure_past_its_limit_fails_within_its_spread():
    """The single-ring error may move by 0.01 but must stay at 0.02 or more."""
    draws = [bench(single=0.021), bench(single=0.031)]
    changes = judge_change(bench(single=0.0199), bench(single=0.021), draws, PLANTED, LIMITS)
    assert change(changes, "single_ring_n_error_min").move <= change(changes, "single_ring_n_error_min").allowed
    assert not change(changes, "single_ring_n_error_min").within


@pytest.mark.parametrize("where", ["candidate", "base", "draw"])
def test_missing_figure_fails(where):
    broken = bench()
    del broken["pbti"]["a_fit_n0p250"]
    candidate, base, draws = bench(), bench(), list(DRAWS)
    if where == "candidate":
        candidate = broken
    elif where == "base":
        base = broken
    else:
        draws[2] = broken
    with pytest.raises(ResolutionError, match="no figure a_fit_n0p250 of the pbti bench"):
        judge_change(candidate, base, draws, PLANTED, LIMITS)


def test_one_draw_fails():
    with pytest.raises(ResolutionError, match="at least two wobble draws, not 1"):
        judge_change(bench(), bench(), DRAWS[:1], PLANTED, LIMITS)


def test_base_link_not_positive_fails():
    with pytest.raises(ResolutionError, match="not positive"):
        judge_change(bench(link=0.0), bench(link=0.0), DRAWS, PLANTED, LIMITS)


# Choosing a bench

def candidate(label: str, cost: float, within: bool) -> Candidate:
    changes = judge_change(bench(recovery=3.1 if within else 5.0), bench(), DRAWS, PLANTED, LIMITS)
    return Candidate(label, cost, tuple(changes))


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_cheapest_within_bounds(order):
    found = [candidate("stride 3", 0.45, True), candidate("settle 1, measure 2", 0.57, True),
             candidate("both", 0.26, False)][::order]
    assert cheapest_within(found).label == "stride 3"


def test_no_candidate_within_bounds():
    assert cheapest_within([candidate("both", 0.26, False)]) is None


# Limits of the ring figures

def test_limits_of_the_locked_file():
    limits = ring_limits(Path(__file__).resolve().parent.parent / "signoff" / "pinmargin.limits.toml")
    assert limits["pbti", "n_error_n0p200"] == (None, 0.02)
    assert limits["nbti", "single_ring_n_error_min"] == (0.02, None)
    assert limits["nbti", LINK] == (0.02, None)
    assert limits["pbti", "shift_recovery_error_pct_max"] == (None, 10)


def test_garbled_or_empty_limits_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 1\n")
    with pytest.raises(ResolutionError, match="garbled.toml"):
        ring_limits(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('[[spec]]\nfigure = "inverter.shift_error_pct"\nmax = 10\n')
    with pytest.raises(ResolutionError, match="bounds no ring bench figure"):
        ring_limits(empty)
    with pytest.raises(ResolutionError, match="missing.toml"):
        ring_limits(tmp_path / "missing.toml")


# Settings of the ring benches

def configuration(bench=None) -> dict:
    from pinmargin import config as config_module

    config = config_module.load()
    config["ring"].pop("bench", None)
    if bench is not None:
        config["ring"]["bench"] = bench
    return config


def test_bench_without_its_own_settings_runs_the_ring_settings():
    from pinmargin.ring.study import bench_configuration

    config = configuration()
    configured, stride = bench_configuration(config)
    assert configured["ring"] == config["ring"] and stride == 1


def test_bench_settings_over_the_ring_settings():
    from pinmargin.ring.study import bench_configuration

    config = configuration({"settle_periods": 1, "measure_periods": 2, "series_stride": 3})
    configured, stride = bench_configuration(config)
    assert (configured["ring"]["settle_periods"], configured["ring"]["measure_periods"], stride) == (1, 2, 3)
    assert "bench" not in configured["ring"] and "series_stride" not in configured["ring"]
    assert (config["ring"]["settle_periods"], config["ring"]["measure_periods"]) == (2, 4)


@pytest.mark.parametrize("bench, message", [
    ({"settle": 1}, "unknown keys settle"),
    ({"measure_periods": 0}, "must be a whole number of at least 1"),
    ({"settle_periods": 1.5}, "must be a whole number of at least 1"),
    ({"series_stride": 4}, "it must divide 15"),
    ("fast", "must be a table"),
])
def test_bad_bench_settings_fail(bench, message):
    from pinmargin.config import ConfigError
    from pinmargin.ring.study import bench_configuration

    with pytest.raises(ConfigError, match=message):
        bench_configuration(configuration(bench))
