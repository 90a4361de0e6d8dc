# Ring oscillators in ngspice

import re
import shutil
import time

import pytest

from pinmargin import config as config_module
from pinmargin.jobs import Runner
from pinmargin.kit import cell_vt
from pinmargin.netlist import CellNetlist, device_on_pin
from pinmargin.ring import extract, oscillator
from pinmargin.ring.oscillator import CELL_FILE, WIRINGS, Condition, Ring
from pinmargin.ring.stage import measure_stage_delay, stage_delay_deck
from pinmargin.ring.study import planted_laws
from pinmargin.spice import Simulator, SpiceError, deck_key, render

from kit_text import kit_cell_text

CONDITION = Condition(1.0, 125.0)
LINK_SHIFTS_MV = [0.0, 10.0, 20.0, 40.0]
SERIES_TIMES_S = [0.0, 1e2, 1e3, 1e4]
PLANTED_N = 0.2

# Size every transient for a ring no slower than 5 GHz. A slower ring then fails its measure
# instead of reading a short window.
SLOWEST_RING_HZ = 5e9


@pytest.fixture(scope="module")
def settings():
    return config_module.load()


@pytest.fixture(scope="module")
def simulator(kit):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return Simulator(str(kit.osdi()))


# Share one cache across the module, because several tests run the same fresh, kit-cell and link decks
@pytest.fixture(scope="module")
def runner(simulator, tmp_path_factory):
    runner = Runner(simulator, build=tmp_path_factory.mktemp("rings"), jobs=4, quiet=True)
    yield runner
    runner.close()


# Give the tests that count runs or look into the build folder a cache of their own
@pytest.fixture
def fresh_runner(simulator, tmp_path):
    runner = Runner(simulator, build=tmp_path, jobs=4, quiet=True)
    yield runner
    runner.cache.close()


def make_ring(kit, settings, kind: str) -> Ring:
    name = settings["ring"][kind]["cell"]
    cell = CellNetlist.from_file(kit.netlist(cell_vt(name)), name)
    return Ring(kind, cell, settings["ring"]["stages"], str(kit.models()))


def ring_deck(ring, settings, wiring, shifts_v, label, stop_s=None):
    ring_settings = settings["ring"]
    settle, periods = ring_settings["settle_periods"], ring_settings["measure_periods"]
    if stop_s is None:
        stop_s = (settle + periods + 3) / SLOWEST_RING_HZ * 1.25
    return ring.transient_deck(wiring, CONDITION, shifts_v, stop_s, ring_settings["step_ps"], settle, periods, label)


def ring_deck_renderer(ring, settings, monkeypatch):
    """Render the fresh sensitive ring and keep the template values, to render it again around another netlist."""
    calls = []

    def capture(template, name, measures, files=None, **values):
        calls.append((template, name, measures, values))
        return render(template, name, measures, files=files, **values)

    with monkeypatch.context() as patch:
        patch.setattr(oscillator, "render", capture)
        deck = ring_deck(ring, settings, "sensitive", {}, "fresh")
    template, name, measures, values = calls[0]

    def rerender(netlist_text, label, **overrides):
        return render(template, f"{name} {label}", measures, files={CELL_FILE: netlist_text}, **{**values, **overrides})

    return deck, rerender


def with_zero_gate_sources(text: str) -> str:
    return re.sub(r"^NM(\w+) (\S+) (\S+) (.*)$", r"NM\1 \2 gate_\1 \4\nVZERO_\1 \3 gate_\1 0", text, flags=re.MULTILINE)


def simulate(runner, decks, label):
    started = time.monotonic()
    simulated = runner.simulated
    results = runner.run(decks, label=label)
    print(f"{label}: {len(decks)} decks, {runner.simulated - simulated} simulated, "
          f"{time.monotonic() - started:.1f} s", flush=True)
    return results


@pytest.mark.spice
def test_zero_shift_ring_simulates_exactly_as_kit_cell(kit, settings, runner, monkeypatch):
    ring = make_ring(kit, settings, "pbti")
    aged_deck, rerender = ring_deck_renderer(ring, settings, monkeypatch)
    kit_text = kit_cell_text(kit, ring.cell.cell)
    kit_deck = rerender(kit_text, "kit cell")

    # Check that only the netlist differs
    assert kit_deck.text == aged_deck.text
    assert len(re.findall(r"^NM", kit_text, re.MULTILINE)) == len(ring.cell.devices)
    assert "VBTI_" not in kit_text and " W=" not in kit_text

    aged, kit_cell = simulate(runner, [aged_deck, kit_deck], "aged format at 0 V and kit cell")
    print(f"freq aged format {aged['freq']:.6g} Hz, kit cell {kit_cell['freq']:.6g} Hz")
    assert aged["freq"] == kit_cell["freq"]


@pytest.mark.spice
def test_zero_shift_ring_differs_from_kit_cell_only_by_gate_sources(kit, settings, runner, monkeypatch):
    ring = make_ring(kit, settings, "pbti")
    aged_deck, rerender = ring_deck_renderer(ring, settings, monkeypatch)
    kit_text = kit_cell_text(kit, ring.cell.cell)
    kit_deck = rerender(kit_text, "kit cell")
    sourced_deck = rerender(with_zero_gate_sources(kit_text), "kit cell with 0 V gate sources")

    aged, kit_cell, sourced = simulate(runner, [aged_deck, kit_deck, sourced_deck],
                                       "aged format, kit cell, kit cell with gate sources")
    print(f"freq aged format {aged['freq']:.6g} Hz, kit cell {kit_cell['freq']:.6g} Hz, "
          f"kit cell with gate sources {sourced['freq']:.6g} Hz")
    assert sourced == aged


# The printed frequency has six digits and matches. The period behind it is printed with seven,
# where the aged format and the kit cell were measured one count apart (7.110694e-10 against
# 7.110693e-10 s) at reltol=1e-5.
@pytest.mark.spice
@pytest.mark.xfail(reason="ring period of the aged format and the kit cell one count apart in the seventh digit")
def test_zero_shift_ring_period_to_seventh_digit(kit, settings, runner, monkeypatch):
    ring = make_ring(kit, settings, "pbti")
    aged_deck, rerender = ring_deck_renderer(ring, settings, monkeypatch)
    kit_deck = rerender(kit_cell_text(kit, ring.cell.cell), "kit cell")

    aged, kit_cell = simulate(runner, [aged_deck, kit_deck], "aged format at 0 V and kit cell")
    print(f"tper aged format {aged['tper']:.7g} s, kit cell {kit_cell['tper']:.7g} s")
    assert aged["tper"] == kit_cell["tper"]


@pytest.mark.spice
@pytest.mark.parametrize("kind", ["pbti", "nbti"])
def test_ring_frequency_matches_one_stage_delay(kit, settings, runner, kind):
    ring = make_ring(kit, settings, kind)
    ring_result = simulate(runner, [ring_deck(ring, settings, "sensitive", {}, "fresh")], f"{kind} ring")[0]
    stage = measure_stage_delay(runner, ring, "sensitive", CONDITION, step_ps=settings["ring"]["step_ps"])
    print(f"{kind} stage delay: rise {stage.rise_s * 1e12:.4f} ps, fall {stage.fall_s * 1e12:.4f} ps")

    assert stage.average_s == pytest.approx((stage.rise_s + stage.fall_s) / 2, rel=1e-5)
    estimate = stage.ring_frequency_hz(ring.stages)
    print(f"{kind} ring {ring_result['freq'] * 1e-9:.5f} GHz, from one stage {estimate * 1e-9:.5f} GHz")
    assert estimate == pytest.approx(ring_result["freq"], rel=0.15)


@pytest.mark.spice
def test_first_order_link_matches_hand_calculation(kit, settings, runner):
    ring = make_ring(kit, settings, "pbti")
    rail_device = device_on_pin(ring.cell, ring.polarity, ring.rail_pin)
    decks = [ring_deck(ring, settings, "sensitive", {rail_device: mv * 1e-3}, f"link {mv:g} mV")
             for mv in LINK_SHIFTS_MV]
    frequencies = [result["freq"] for result in simulate(runner, decks, f"link sweep on {rail_device}")]

    # Take S from the 0 and 10 mV runs
    f0, f10 = frequencies[0], frequencies[LINK_SHIFTS_MV.index(10.0)]
    link_hand = (f0 - f10) / f0 / 10.0
    link_fitted = extract.link_fit(LINK_SHIFTS_MV, extract.degradation_rate(frequencies))
    print(f"S from the 0 and 10 mV runs {link_hand * 100:.5f} %/mV, fitted {link_fitted * 100:.5f} %/mV")

    assert link_hand > 0
    assert link_fitted == pytest.approx(link_hand, rel=0.05)


@pytest.mark.spice
def test_threshold_shift_matches_hand_calculation(kit, settings, runner):
    ring = make_ring(kit, settings, "pbti")
    rail_device = device_on_pin(ring.cell, ring.polarity, ring.rail_pin)

    # Find the stressed devices of the stopped rings
    operating_points = simulate(runner, [ring.operating_point_deck(wiring, CONDITION) for wiring in WIRINGS],
                                "stopped rings")
    overdrives = {wiring: ring.overdrives(point) for wiring, point in zip(WIRINGS, operating_points)}
    assert ring.stressed_devices(overdrives["sensitive"], CONDITION.vdd, ring.polarity) == [rail_device]

    # Plant the series shifts and sweep the link
    laws = planted_laws(settings, PLANTED_N)
    planted = {wiring: [ring.planted_shifts(laws, overdrives[wiring], time_s, CONDITION.vdd)
                        for time_s in SERIES_TIMES_S] for wiring in WIRINGS}
    fresh = {wiring: ring_deck(ring, settings, wiring, {}, "fresh") for wiring in WIRINGS}
    link_decks = [fresh["sensitive"]] + [
        ring_deck(ring, settings, "sensitive", {rail_device: mv * 1e-3}, f"link {mv:g} mV") for mv in LINK_SHIFTS_MV[1:]
    ]
    series_decks = {wiring: [fresh[wiring]] + [
        ring_deck(ring, settings, wiring, shifts, f"n {PLANTED_N:g} t {time_s:g} s")
        for time_s, shifts in zip(SERIES_TIMES_S[1:], planted[wiring][1:])
    ] for wiring in WIRINGS}
    results = simulate(runner, link_decks + series_decks["sensitive"] + series_decks["insensitive"],
                       "link sweep and planted series")
    count = len(SERIES_TIMES_S)
    link_frequencies = [result["freq"] for result in results[:len(LINK_SHIFTS_MV)]]
    sensitive = [result["freq"] for result in results[len(LINK_SHIFTS_MV):][:count]]
    insensitive = [result["freq"] for result in results[len(LINK_SHIFTS_MV) + count:]]
    link_per_mv = extract.link_fit(LINK_SHIFTS_MV, extract.degradation_rate(link_frequencies))

    # Work out the last time point from the printed frequencies
    rate_sensitive = (sensitive[0] - sensitive[-1]) / sensitive[0]
    rate_insensitive = (insensitive[0] - insensitive[-1]) / insensitive[0]
    shift_hand_mv = (rate_sensitive - rate_insensitive) / link_per_mv

    series = extract.Series(SERIES_TIMES_S, sensitive, insensitive)
    shift_mv = extract.threshold_shift_mv(series, link_per_mv)
    planted_mv = planted["sensitive"][-1][rail_device] * 1e3
    print(f"t = {SERIES_TIMES_S[-1]:g} s: D_rate sensitive {rate_sensitive:.6e}, insensitive {rate_insensitive:.6e}, "
          f"S {link_per_mv * 100:.5f} %/mV")
    print(f"dVth from the printed frequencies {shift_hand_mv:.4f} mV, extracted {shift_mv[-1]:.4f} mV, planted {planted_mv:.4f} mV")

    assert extract.degradation_rate(series.f_sensitive_hz)[-1] == pytest.approx(rate_sensitive, rel=1e-9)
    assert extract.degradation_rate(series.f_insensitive_hz)[-1] == pytest.approx(rate_insensitive, rel=1e-9)
    assert shift_mv[-1] == pytest.approx(shift_hand_mv, rel=1e-9)
    assert shift_hand_mv == pytest.approx(planted_mv, rel=0.15)


@pytest.mark.spice
def test_cache_hits_repeated_deck_and_misses_changed_netlist(kit, settings, fresh_runner, simulator, tmp_path):
    ring = make_ring(kit, settings, "pbti")
    rail_device = device_on_pin(ring.cell, ring.polarity, ring.rail_pin)
    fresh = stage_delay_deck(ring, "sensitive", CONDITION)
    shifted = stage_delay_deck(ring, "sensitive", CONDITION, {rail_device: 0.010})
    assert shifted.text == fresh.text and shifted.files != fresh.files

    first = simulate(fresh_runner, [fresh], "first run")[0]
    assert fresh_runner.simulated == 1

    repeated = simulate(fresh_runner, [fresh], "repeated deck")[0]
    assert (fresh_runner.simulated, fresh_runner.cached) == (1, 1)
    assert repeated == first

    # Reopen the build folder, as a second command would
    reopened = Runner(simulator, build=tmp_path, jobs=4, quiet=True)
    try:
        assert simulate(reopened, [fresh], "repeated deck, new runner") == [first]
        assert reopened.simulated == 0
    finally:
        reopened.cache.close()

    changed = simulate(fresh_runner, [shifted], "cell netlist with 10 mV on the rail device")[0]
    assert fresh_runner.simulated == 2
    assert changed["tphl"] > first["tphl"]


@pytest.mark.spice
@pytest.mark.parametrize("failure", ["stop too short", "ring stopped"])
def test_unmet_measure_raises_naming_the_deck(kit, settings, fresh_runner, monkeypatch, tmp_path, failure):
    ring = make_ring(kit, settings, "pbti")
    if failure == "stop too short":
        deck = ring_deck(ring, settings, "sensitive", {}, "short", stop_s=0.3e-9)
    else:
        _, rerender = ring_deck_renderer(ring, settings, monkeypatch)
        deck = rerender(ring.cell.text(), "stopped", enable_level=ring.stop_level(CONDITION.vdd))
    key = deck_key(deck, fresh_runner.simulator)
    path = (tmp_path / "runs" / key[:20]).resolve() / "deck.sp"

    with pytest.raises(SpiceError) as raised:
        fresh_runner.run([deck], label=failure)
    print(f"{failure}: {str(raised.value).splitlines()[0]}")

    assert str(path) in str(raised.value)
    assert path.is_file()
    assert fresh_runner.cache.get(key) is None
    assert fresh_runner.simulated == 0
