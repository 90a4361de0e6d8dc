# Time step study of the clock-to-QN deck

import argparse
import sys
import tempfile
import time
from pathlib import Path

from .. import config as config_module
from ..ageing import write_netlist
from ..kit import cell_vt, open_kit
from ..netlist import CellNetlist
from ..spice import Simulator, run_deck
from .delay import QN_EDGES, clock_to_q_deck, read_edge
from .testbench import open_testbench

CORNER = "tt_0p70v_25c"
STEPS_PS = (2.0, 1.0, 0.2)
TRANSITION_PS = 20.0
LOAD_FF = 2.88


def corner_condition(name: str) -> tuple[float, float]:
    for corner in config_module.load().get("corner", []):
        if corner["name"] == name:
            return float(corner["vdd"]), float(corner["temp"])
    raise config_module.ConfigError(f"no corner {name} in the configuration")


def study(netlist: Path, models: str, simulator: Simulator, vdd: float, temp: float, folder: Path,
          repeats: int, cell: str) -> list[dict]:
    """Run both QN edges at every step one at a time and keep the least wall time of the repeats."""
    bench = open_testbench(netlist, models, vdd, temp, cell)
    rows = []
    for step in STEPS_PS:
        row = {"step_ps": step, "seconds": 0.0}
        for edge in QN_EDGES:
            deck = clock_to_q_deck(bench, TRANSITION_PS, LOAD_FF, edge, step)
            times = []
            for repeat in range(repeats):
                started = time.perf_counter()
                values = run_deck(deck, folder / f"step_{step:g}_{edge}", simulator)
                times.append(time.perf_counter() - started)
            row[f"cell_{edge}"], row[f"{edge}_transition"] = read_edge(values, edge, vdd, deck.name)
            row["seconds"] += min(times) / len(QN_EDGES)
        print(f"step {step:g} ps done, {row['seconds']:.2f} s per run", file=sys.stderr, flush=True)
        rows.append(row)
    return rows


def table_text(rows: list[dict]) -> str:
    reference = rows[-1]
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    lines = ["| max step (ps) | QN rise delay (ps) | QN fall delay (ps) | QN rise transition (ps) | "
             "QN fall transition (ps) | worst change from finest (ps) | seconds per run |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        change = max(abs(row[name] - reference[name]) for name in names)
        cells = [f"{row['step_ps']:g}"] + [f"{row[name]:.3f}" for name in names]
        lines.append("| " + " | ".join(cells + [f"{change:.3f}", f"{row['seconds']:.2f}"]) + " |")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pinmargin.characterize.step_study",
                                     description="Clock-to-QN of one point at three maximum time steps")
    parser.add_argument("--cell", default=None,
                        help="cell to study (default: the first cell of [sample.ci] in the configuration)")
    parser.add_argument("--netlist", type=Path, help="cell netlist; by default a fresh one is written")
    parser.add_argument("--repeats", type=int, default=3, help="runs per deck; the least time is kept")
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error("--repeats must be at least 1")

    kit = open_kit()
    vdd, temp = corner_condition(CORNER)
    cell = args.cell or config_module.load()["sample"]["ci"]["cells"][0]
    simulator = Simulator(str(kit.osdi()))
    print(f"{cell} at {CORNER}, CLK {TRANSITION_PS:g} ps, load {LOAD_FF:g} fF, ngspice {simulator.version}",
          file=sys.stderr, flush=True)

    with tempfile.TemporaryDirectory(prefix="step_study_") as temporary:
        folder = Path(temporary)
        netlist = args.netlist
        if netlist is None:
            netlist = folder / f"{cell}.sp"
            write_netlist(netlist, CellNetlist.from_file(kit.netlist(cell_vt(cell)), cell), {},
                          [f"fresh {cell} for the time step study"])
        rows = study(netlist, str(kit.models("tt")), simulator, vdd, temp, folder, args.repeats, cell)
    print(table_text(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
