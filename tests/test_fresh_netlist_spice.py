# Fresh aged-format netlist against the kit cell in ngspice

import os

import pytest

from pinmargin.ageing import write_netlist
from pinmargin.jobs import Runner
from pinmargin.netlist import CellNetlist
from pinmargin.spice import Simulator, render

from kit_text import kit_cell_text

CELL = "DFFHQNx1_ASAP7_75t_R"


def clock_to_q_deck(kit, text: str, label: str, data_before: float, data_after: float, output_edge: str):
    # A 0.2 ps step limit keeps the time steps of both netlists alike, so the solver noise of the
    # extra source branches stays below the seven printed digits.
    return render(
        "clock_to_q.sp.j2", f"clock to QN {label}", ["tcq"], files={"cell.sp": text},
        title=f"{CELL} clock to QN, {label}", models=str(kit.models("tt")), netlist="cell.sp", temp=25, vdd=0.7,
        ramp="50p", data_before=data_before, data_change="350p", data_change_end="370p", data_after=data_after,
        write_edge="100p", write_edge_end="125p", write_fall="300p", write_fall_end="325p", edge="500p",
        edge_end="525p", output="qn", load="1f", instance=f"x1 vss vdd clk d qn {CELL}", step="1p",
        stop="700p", max_step="0.2p", output_edge=output_edge,
    )


@pytest.mark.spice
def test_fresh_netlist_clock_to_q_equals_kit_cell(kit, tmp_path):
    fresh = tmp_path / f"{CELL}.sp"
    write_netlist(fresh, CellNetlist.from_file(kit.netlist("R"), CELL), {}, ["fresh netlist of the test"])
    fresh_text = fresh.read_text()
    assert "VBTI_M0" in fresh_text

    decks = []
    for label, text in (("fresh netlist", fresh_text), ("kit cell", kit_cell_text(kit, CELL))):
        decks.append(clock_to_q_deck(kit, text, f"{label}, QN falls", 0.0, 0.7, "fall"))
        decks.append(clock_to_q_deck(kit, text, f"{label}, QN rises", 0.7, 0.0, "rise"))
    runner = Runner(Simulator(str(kit.osdi())), build=tmp_path / "build", jobs=min(4, os.cpu_count()), quiet=True)
    fresh_fall, fresh_rise, kit_fall, kit_rise = runner.run(decks, label="clock to QN")
    runner.cache.close()
    print(f"tcq fall {fresh_fall['tcq']:.7g} s against {kit_fall['tcq']:.7g} s, "
          f"rise {fresh_rise['tcq']:.7g} s against {kit_rise['tcq']:.7g} s")

    assert fresh_fall == kit_fall
    assert fresh_rise == kit_rise
    assert 10e-12 < fresh_fall["tcq"] < 200e-12
