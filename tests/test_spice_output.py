# ngspice output and deck key tests

import jinja2
import pytest

from pinmargin.spice import Deck, Simulator, SpiceError, deck_key, parse_output, render

DECK_PATH = "build/runs/3f9c2a7d01b4e85c6a12/deck.sp"
FREQ_LINE = "freq                =  4.06260e+09"


@pytest.fixture
def good_log(cases) -> str:
    return (cases / "ring_good.log").read_text()


@pytest.fixture(scope="module")
def simulator(kit) -> Simulator:
    return Simulator(str(kit.osdi()))


# Measures

def test_good_log_values(good_log):
    assert parse_output(good_log, ("tper", "freq"), DECK_PATH) == {"tper": 9.845917e-10, "freq": 4.0626e9}


def test_measure_name_case(good_log):
    assert parse_output(good_log, ("FREQ",), DECK_PATH) == {"FREQ": 4.0626e9}


def test_echoed_values():
    output = "count = 3\nvin_0 = 0.000000e+00\nvin_1 = 5.000000e-04\nvin_2 = -1.5e-3\n"

    assert parse_output(output, ("count", "vin_0", "vin_1", "vin_2"), DECK_PATH) == {
        "count": 3.0, "vin_0": 0.0, "vin_1": 5e-4, "vin_2": -1.5e-3,
    }


@pytest.mark.parametrize("edit", ["drop freq", "empty log", "other name"])
def test_missing_measure(good_log, edit):
    output = {
        "drop freq": good_log.replace(FREQ_LINE + "\n", ""),
        "empty log": "",
        "other name": good_log.replace(FREQ_LINE, FREQ_LINE.replace("freq", "fre ")),
    }[edit]

    with pytest.raises(SpiceError, match="no value for freq") as error:
        parse_output(output, ("freq", "tper"), DECK_PATH)
    assert str(error.value).startswith(f"{DECK_PATH}: ")


def test_failed_measure(good_log):
    output = good_log.replace(FREQ_LINE, "freq                =   failed")

    with pytest.raises(SpiceError, match="measure freq failed") as error:
        parse_output(output, ("tper", "freq"), DECK_PATH)
    assert str(error.value).startswith(f"{DECK_PATH}: ")


def test_failed_measure_not_asked_for(good_log):
    output = good_log + "tfall               =   failed\n"

    with pytest.raises(SpiceError, match="measure tfall failed"):
        parse_output(output, ("freq",), DECK_PATH)


@pytest.mark.parametrize("line", [
    "Error: measure  tper  trig(TARG) : out of interval",
    "Error on line 12 : vdd vdd 0",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node x1.n_m0_d",
    "run simulation(s) aborted",
    "Error: unknown subckt: x1 vss vdd n11 en n1 nand2xp33_asap7_75t_r",
    "Warning: singular matrix:  check nodes n1 and n1",
])
def test_ngspice_error_line(good_log, line):
    output = good_log + line + "\n"

    with pytest.raises(SpiceError, match="ngspice reported") as error:
        parse_output(output, ("tper", "freq"), DECK_PATH)
    assert str(error.value).startswith(f"{DECK_PATH}: ")
    assert line.strip() in str(error.value)


# Decks

def test_deck_needs_title():
    Deck("ring", "NAND2 ring\n.end\n", ("freq",))

    for text in ("", "\n.end\n", ".include cell.sp\n.end\n"):
        with pytest.raises(SpiceError, match="deck ring must start with a title line"):
            Deck("ring", text, ("freq",))


def test_render_ring_op():
    deck = render(
        "ring_op.sp.j2", "pbti_sensitive_op", ["vg_m0"], files={"cell.sp": "* cell\n", "a.sp": "* a\n"},
        title="NAND2 ring, stopped", models="/models/7nm_TT.pm", netlist="cell.sp", temp=125, vdd=1.0,
        enable_net="en", enable_level=0.0, instances=["x1 vss vdd n3 en n1 NAND2"], probes=[("vg_m0", "x1.n_m0_g")],
    )

    assert deck.text.splitlines()[0] == "NAND2 ring, stopped"
    assert '.include "cell.sp"' in deck.text
    assert 'echo "vg_m0 = $&vg_m0"' in deck.text
    assert deck.measures == ("vg_m0",)
    assert deck.files == (("a.sp", "* a\n"), ("cell.sp", "* cell\n"))


def test_render_missing_value():
    with pytest.raises(jinja2.UndefinedError):
        render("ring_op.sp.j2", "pbti_sensitive_op", [], title="NAND2 ring, stopped")


# Deck key

@pytest.fixture
def model_files(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / "top.pm").write_text('.include "inner.pm"\n.param toxe=1.0\n')
    (folder / "inner.pm").write_text(".param phig=4.3\n")
    (folder / "extra.pm").write_text(".param cgso=1.0\n")
    return folder


def ring_deck(models, cell_text: str = "r1 a b 1\n") -> Deck:
    text = f'NAND2 ring key\n.include "{models / "top.pm"}"\n.include "cell.sp"\n.end\n'
    cell = f'.include "{models / "extra.pm"}"\n{cell_text}'
    return Deck("ring_key", text, ("freq",), (("cell.sp", cell),))


def test_key_repeatable(model_files, simulator):
    first = deck_key(ring_deck(model_files), simulator)

    assert deck_key(ring_deck(model_files), simulator) == first
    assert deck_key(ring_deck(model_files), Simulator(simulator.osdi)) == first
    assert len(first) == 64


@pytest.mark.parametrize("name", ["top.pm", "inner.pm", "extra.pm"])
def test_key_follows_included_files(model_files, simulator, name):
    before = deck_key(ring_deck(model_files), simulator)

    # Lengthen the file so that its size changes too
    path = model_files / name
    path.write_text(path.read_text().replace("=", "=1"))

    assert deck_key(ring_deck(model_files), simulator) != before


def test_key_follows_local_file(model_files, simulator):
    before = deck_key(ring_deck(model_files), simulator)

    assert deck_key(ring_deck(model_files, "r1 a b 2\n"), simulator) != before


def test_key_follows_deck_text(model_files, simulator):
    deck = ring_deck(model_files)
    changed = Deck(deck.name, deck.text.replace("ring key", "ring key, 2 ps"), deck.measures, deck.files)

    assert deck_key(changed, simulator) != deck_key(deck, simulator)


def test_key_follows_unincluded_local_file(model_files, simulator):
    deck = ring_deck(model_files)
    first = Deck(deck.name, deck.text, deck.measures, deck.files + (("notes.txt", "a"),))
    second = Deck(deck.name, deck.text, deck.measures, deck.files + (("notes.txt", "b"),))

    assert deck_key(first, simulator) != deck_key(second, simulator)


def test_key_follows_spiceinit(model_files, simulator):
    class OtherInit(Simulator):
        @property
        def spiceinit(self) -> str:
            return super().spiceinit + "set ngbehavior=hs\n"

    deck = ring_deck(model_files)

    assert deck_key(deck, OtherInit(simulator.osdi)) != deck_key(deck, simulator)


def test_key_missing_include(model_files, simulator):
    (model_files / "inner.pm").unlink()

    with pytest.raises(SpiceError, match=r"deck ring_key includes inner\.pm, which does not exist"):
        deck_key(ring_deck(model_files), simulator)


def test_key_local_file_included_twice(model_files, simulator, monkeypatch):
    monkeypatch.chdir(model_files)
    deck = ring_deck(model_files)
    text = deck.text.replace(".end\n", '.include "options.sp"\n.end\n')
    files = deck.files + (("options.sp", '.include "cell.sp"\n'),)

    deck_key(Deck(deck.name, text, deck.measures, files), simulator)
