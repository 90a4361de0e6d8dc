#!/usr/bin/env python3
# Ring measurement window study

import argparse
import datetime
import os
import platform
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pinmargin import config as config_module  # noqa: E402
from pinmargin.jobs import Runner  # noqa: E402
from pinmargin.kit import cell_vt, open_kit  # noqa: E402
from pinmargin.netlist import CellNetlist  # noqa: E402
from pinmargin.ring.oscillator import Condition  # noqa: E402
from pinmargin.ring.study import n_label, run_ring_study, transient_stop_s  # noqa: E402
from pinmargin.spice import Deck, Simulator  # noqa: E402

MEASURE_LINE = re.compile(r"^\.measure tran (tper|freq) .*$", re.MULTILINE)
TRAN_LINE = re.compile(r"^\.tran (\S+) (\S+)$", re.MULTILINE)
LINK_RESOLUTION_PCT_PER_MV = 1e-4
RECOVERY_RESOLUTION_PCT = 1e-2
N_ERROR_GROWTH = 0.002


@dataclass(frozen=True)
class Window:
    """A measurement window: settling periods, measured periods and the stop time in periods."""

    settle: int
    periods: int
    stop_periods: float

    @property
    def label(self) -> str:
        return f"settle {self.settle}, measure {self.periods}, stop {self.stop_periods:g} periods"


class WindowRunner:
    """Runs every ring transient with the period of each window measured, and gives one window's frequency."""

    def __init__(self, runner: Runner, windows: list[Window], window: Window, shipped: Window):
        self.runner = runner
        self.windows = windows
        self.window = window
        self.shipped = shipped

    def run(self, decks: list[Deck], label: str = "ngspice") -> list[dict[str, float]]:
        changed = [self._window_deck(deck) if "freq" in deck.measures else deck for deck in decks]
        results = self.runner.run(changed, label=label)

        # Time the probe with the shipped window, so that every window's decks share one stop time
        return [
            result if "freq" not in deck.measures
            else self._frequency(result, self.shipped if deck.name.endswith("fresh probe") else self.window)
            for deck, result in zip(decks, results)
        ]

    def _window_deck(self, deck: Deck) -> Deck:
        # Measure each window as a trig and targ pair, which ngspice prints to seven digits like tper
        match = re.search(r"^\.measure tran tper trig v\((\w+)\) val=(\S+) ", deck.text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"deck {deck.name}: no tper measure to replace")
        probe, level = match.groups()
        measures = tuple(self._name(window) for window in self.windows)
        lines = "\n".join(
            f".measure tran {self._name(window)} trig v({probe}) val={level} rise={window.settle + 1} "
            f"targ v({probe}) val={level} rise={window.settle + 1 + window.periods}"
            for window in self.windows)
        text = MEASURE_LINE.sub("", deck.text).replace(".end\n", lines + "\n.end\n")
        return Deck(deck.name, text, measures, deck.files)

    @staticmethod
    def _name(window: Window) -> str:
        return f"tper_{window.settle}_{window.periods}"

    def _frequency(self, result: dict[str, float], window: Window) -> dict[str, float]:
        period = result[self._name(window)]
        return {"tper": period, "freq": window.periods / period}


def ring_figures(kind: str, config: dict, models: str, condition: Condition, runner, quiet: bool,
                 series_stride: int = 1) -> dict:
    kit = open_kit(config.get("kit", "asap7"))
    name = config["ring"][kind]["cell"]
    cell = CellNetlist.from_file(kit.netlist(cell_vt(name)), name)
    log = (lambda message: None) if quiet else (lambda message: print(f"ring window: {message}", flush=True))
    study = run_ring_study(kind, config, cell, models, condition, runner, log=log, series_stride=series_stride)
    if study.failures:
        raise RuntimeError(f"{kind}: {'; '.join(study.failures)}")
    return study.figures()


def bench_changes(figures: dict, base: dict, planted: list[str]) -> tuple[float, float, float, bool]:
    """Largest n error growth, link change and shift-recovery change of both benches against a base, and
    whether all three stay within bounds."""
    growth = max(figures[kind][f"n_error_{label}"] - base[kind][f"n_error_{label}"]
                 for kind in figures for label in planted)
    link = max(abs(figures[kind]["link_pct_per_mv"] - base[kind]["link_pct_per_mv"]) for kind in figures)
    recovery = max(abs(figures[kind]["shift_recovery_error_pct_max"] - base[kind]["shift_recovery_error_pct_max"])
                   for kind in figures)
    within = growth <= N_ERROR_GROWTH and link <= LINK_RESOLUTION_PCT_PER_MV and recovery <= RECOVERY_RESOLUTION_PCT
    return growth, link, recovery, within


def study_arguments(description: str, name: str) -> argparse.Namespace:
    """Options of a ring bench study, with its build folder and report named after it."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--build", type=Path, default=ROOT / "build" / f"ring_{name}")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "reports" / f"ring_{name}.md")
    parser.add_argument("--vdd", type=float, default=1.0)
    parser.add_argument("--temp", type=float, default=125.0)
    return parser.parse_args()


def main() -> int:
    args = study_arguments("n errors of the ring benches for shorter measurement windows", "window")

    config = config_module.load(None)
    kit = open_kit(config.get("kit", "asap7"))
    models = str(kit.models("tt"))
    condition = Condition(args.vdd, args.temp)
    settings = config["ring"]
    earlier = dict(settings, stop_margin_periods=3, stop_factor=1.25)
    shipped = Window(settings["settle_periods"], settings["measure_periods"],
                     transient_stop_s(earlier, 1.0))
    windows = [shipped, Window(1, 4, shipped.stop_periods), Window(2, 3, shipped.stop_periods),
               Window(2, 2, shipped.stop_periods), Window(1, 3, shipped.stop_periods),
               Window(1, 2, shipped.stop_periods)]
    steps = [settings["step_ps"], 2 * settings["step_ps"]]
    planted = [n_label(n) for n in settings["planted_n"]]
    started = time.monotonic()
    with Runner(Simulator(str(kit.osdi())), build=args.build, jobs=args.jobs) as runner:

        # Run the benches as they are, with the earlier stop rule and with the configured one
        stops = []
        for label, ring_settings in (("earlier", earlier), ("configured", settings)):
            before = runner.simulated, runner.ngspice_cpu_s()
            figures = {}
            for kind in ("pbti", "nbti"):
                print(f"ring window: {kind}, {label} stop rule", flush=True)
                figures[kind] = ring_figures(kind, dict(config, ring=ring_settings), models, condition, runner,
                                             quiet=True)
            stops.append((label, ring_settings, figures, runner.simulated - before[0],
                          runner.ngspice_cpu_s() - before[1]))

        # Simulate each step once with every window measured, under the earlier stop, which reaches the
        # last rise of every window; each window is read from the same runs
        rows = []
        for step_ps in steps:
            stepped = dict(config, ring=dict(earlier, step_ps=step_ps))
            for window in windows if step_ps == settings["step_ps"] else windows[:1]:
                figures = {}
                for kind in ("pbti", "nbti"):
                    print(f"ring window: {kind}, step {step_ps:g} ps, {window.label}", flush=True)
                    windowed = WindowRunner(runner, windows, window, shipped)
                    figures[kind] = ring_figures(kind, stepped, models, condition, windowed, quiet=True)
                rows.append((step_ps, window, figures))
        simulated, cached, cpu_s = runner.simulated, runner.cached, runner.ngspice_cpu_s()
    wall_s = time.monotonic() - started

    # Compare the two stop rules figure by figure
    names = [f"n_error_{label}" for label in planted] + ["single_ring_n_error_min", "link_pct_per_mv",
                                                         "shift_recovery_error_pct_max"]
    stop_lines = []
    for name in names:
        cells = " | ".join(f"{stop[2][kind][name]:.6g}" for kind in ("pbti", "nbti") for stop in stops)
        same = all(stops[0][2][kind][name] == stops[1][2][kind][name] for kind in ("pbti", "nbti"))
        stop_lines.append(f"| {name} | {cells} | {'yes' if same else 'no'} |")
    earlier_stop = transient_stop_s(earlier, 1.0)
    cost_lines = [f"| {label} | {transient_stop_s(ring_settings, 1.0):g} | "
                  f"{transient_stop_s(ring_settings, 1.0) / earlier_stop:.3f} |"
                  for label, ring_settings, _, _, _ in stops]

    # Judge every window and step against the shipped window, which must repeat the earlier benches
    base = rows[0][2]
    differences = {f"{kind} {name}": base[kind][name] - stops[0][2][kind][name]
                   for kind in base for name in base[kind] if base[kind][name] != stops[0][2][kind][name]}
    for name, difference in differences.items():
        print(f"ring window: {name} differs by {difference:+.3g} from the earlier bench", flush=True)
    moved_n = max((abs(value) for name, value in differences.items() if " n_error_" in name), default=0.0)
    moved_recovery = max((abs(value) for name, value in differences.items() if "shift_recovery" in name),
                         default=0.0)
    lines = []
    for step_ps, window, figures in rows:
        growth, link, recovery, passes = bench_changes(figures, base, planted)
        errors = " | ".join(f"{figures[kind][f'n_error_{label}']:.4f}" for kind in ("pbti", "nbti") for label in planted)
        lines.append(f"| {step_ps:g} ps | {window.settle} | {window.periods} | {errors} | {growth:+.4f} | "
                     f"{link:.5f} | {recovery:.3f} | {'within' if passes else 'outside'} |")

    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "no commit"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    labels = " | ".join(f"{kind.upper()} {label}" for kind in ("pbti", "nbti") for label in planted)
    text = (
        "# Ring measurement window\n\n"
        f"This file is generated by `scripts/ring_window_study.py`; edit the generator, not the file. It was made at "
        f"commit {commit} on {date} ({platform.machine()}, {os.cpu_count()} cores, {args.jobs} ngspice workers), "
        f"at {args.vdd:g} V and {args.temp:g} C, the condition of the ring benches. It simulated {simulated} decks "
        f"and read {cached} from the cache of earlier runs of the same decks, in {wall_s:.0f} s wall time and "
        f"{cpu_s:.0f} CPU-seconds of ngspice.\n\n"
        "## Stop time\n\n"
        "A timed ring stops at (settle + measure + margin) fresh periods times a factor. The earlier rule "
        "(margin 3, factor 1.25) is run beside the configured one, and both benches are compared figure by figure. "
        "The time step is bounded by the 1 ps step of `.tran`, so a shorter stop leaves every step before it "
        "as it was.\n\n"
        "| figure | PBTI earlier | PBTI configured | NBTI earlier | NBTI configured | equal |\n"
        "|---|---|---|---|---|---|\n" + "\n".join(stop_lines) + "\n\n"
        "| stop rule | stop in fresh periods | transient length against the earlier rule |\n|---|---|---|\n"
        + "\n".join(cost_lines) + "\n\n"
        "The CI budget report gives the benches' decks and ngspice CPU-seconds on 2 cores.\n\n"
        "## Measurement window and step\n\n"
        "Each transient of the ring benches (probe, link sweep and planted series) is run once a step, under the "
        "earlier stop rule, with the period of every window measured as a `trig`/`targ` pair, so the windows of "
        "one step differ in the measurement alone. The extra measures move the configured window's figures "
        f"against the benches' own by up to {moved_n:.2g} in an n error and {moved_recovery:.3f} percentage points "
        "in the largest shift-recovery error, so every row is compared with the first row, the configured "
        "window measured the same way. A window is within "
        "bounds when no n error grows by "
        f"more than {N_ERROR_GROWTH}, the link moves by at most {LINK_RESOLUTION_PCT_PER_MV} %/mV and the largest "
        f"shift-recovery error by at most {RECOVERY_RESOLUTION_PCT} percentage points, the resolution that "
        "the ring study report prints them with.\n\n"
        f"| step | settle | measure | {labels} | largest n error growth | link change (%/mV) | "
        "recovery change (%) | bounds |\n"
        "|---|---|---|" + "---|" * len(planted) * 2 + "---|---|---|---|\n"
        + "\n".join(lines) + "\n"
    )
    args.output.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
