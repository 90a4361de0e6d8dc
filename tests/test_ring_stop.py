# Ring stop time and planted series decks

import copy

import pytest

from pinmargin import config as config_module
from pinmargin.config import ConfigError
from pinmargin.kit import cell_vt
from pinmargin.netlist import CellNetlist
from pinmargin.ring.oscillator import Condition, Ring
from pinmargin.ring.study import planted_series_decks, series_indexes, series_times, transient_stop_s
from pinmargin.spice import deck_key, Simulator


@pytest.fixture(scope="module")
def settings():
    return config_module.load()


def test_stop_by_hand(settings):
    ring = dict(settings["ring"], settle_periods=2, measure_periods=4, stop_margin_periods=1, stop_factor=1.1)
    assert transient_stop_s(ring, 5e9) == pytest.approx(7 * 1.1 / 5e9, rel=1e-12)

    # The shipped rule ends 7.7 fresh periods in, against the 6.27 of the slowest seventh rise seen
    shipped = settings["ring"]
    assert transient_stop_s(shipped, 1.0) == pytest.approx(7.7)


@pytest.mark.parametrize("key, value", [("stop_margin_periods", 0.99), ("stop_factor", 0.999)])
def test_stop_below_its_limit_fails(settings, key, value):
    ring = dict(settings["ring"], **{key: value})
    with pytest.raises(ConfigError, match="must be at least 1"):
        transient_stop_s(ring, 5e9)
    assert transient_stop_s(dict(settings["ring"], **{key: 1}), 5e9) > 0


def test_stop_without_its_keys_fails(settings):
    ring = dict(settings["ring"])
    del ring["stop_factor"]
    with pytest.raises(ConfigError, match="stop_factor"):
        transient_stop_s(ring, 5e9)


def ring_of(kit, settings, kind: str) -> tuple[Ring, dict]:
    """The ring of one kind and an overdrive of 1 V on every device of both wirings."""
    name = settings["ring"][kind]["cell"]
    cell = CellNetlist.from_file(kit.netlist(cell_vt(name)), name)
    overdrives = {wiring: {device: 1.0 for device in cell.devices} for wiring in ("sensitive", "insensitive")}
    return Ring(kind, cell, settings["ring"]["stages"], str(kit.models())), overdrives


def test_t0_decks_are_shared_by_every_n(kit, settings):
    ring, overdrives = ring_of(kit, settings, "pbti")
    planted = settings["ring"]["planted_n"]
    decks, plans = planted_series_decks(ring, copy.deepcopy(settings), Condition(1.0, 125), overdrives, 2e-9, planted)

    # Expect both wirings at every time for every n, and one deck for each wiring at t = 0
    times = len(series_times(settings))
    assert len(decks) == 2 * times * len(planted) and [plan[0] for plan in plans] == planted
    simulator = Simulator(str(kit.osdi()))
    keys = [deck_key(deck, simulator) for deck in decks]
    assert len(set(keys)) == len(keys) - 2 * (len(planted) - 1)
    first = [keys[number * 2 * times: number * 2 * times + 2] for number in range(len(planted))]
    assert all(pair == first[0] for pair in first)
    later = {keys[number * 2 * times + 2] for number in range(len(planted))}
    assert len(later) == len(planted)


def test_series_stride_keeps_first_and_last_times(settings):
    config = {"ring": dict(settings["ring"], series_points=16)}
    assert series_indexes(config) == list(range(17))
    assert series_indexes(config, 3) == [0, 1, 4, 7, 10, 13, 16]
    assert series_indexes(config, 5) == [0, 1, 6, 11, 16]
    assert series_indexes(config, 15) == [0, 1, 16]


@pytest.mark.parametrize("stride, message", [(2, "must divide 15"), (4, "must divide 15"), (0, "at least 1"),
                                             (1.5, "whole number"), ("3", "whole number"), (True, "whole number")])
def test_series_stride_that_drops_a_time_fails(settings, stride, message):
    config = {"ring": dict(settings["ring"], series_points=16)}
    with pytest.raises(ConfigError, match=message):
        series_indexes(config, stride)


def test_strided_series_decks_are_a_subset_of_the_full_series(kit, settings):
    ring, overdrives = ring_of(kit, settings, "nbti")
    planted = settings["ring"]["planted_n"]
    condition = Condition(1.0, 125)
    full, _ = planted_series_decks(ring, copy.deepcopy(settings), condition, overdrives, 2e-9, planted)
    strided, plans = planted_series_decks(ring, copy.deepcopy(settings), condition, overdrives, 2e-9, planted, 3)

    # Expect seven times a series, each deck equal to the full series' deck at that time
    simulator = Simulator(str(kit.osdi()))
    full_keys = [deck_key(deck, simulator) for deck in full]
    strided_keys = [deck_key(deck, simulator) for deck in strided]
    assert len(strided) == 2 * 7 * len(planted)
    times = len(series_times(settings))
    expected = [full_keys[number * 2 * times + 2 * index + side] for number in range(len(planted))
                for index in series_indexes(settings, 3) for side in (0, 1)]
    assert strided_keys == expected
    assert all(len(plan[2]) == 7 for plan in plans)
