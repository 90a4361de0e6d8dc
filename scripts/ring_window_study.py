#!/usr/bin/env python3
# Ring bench window and series study

import argparse
import datetime
import os
import platform
import re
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
from pinmargin.report import source_state  # noqa: E402
from pinmargin.ring.oscillator import Condition  # noqa: E402
from pinmargin.ring.resolution import (LINK, Candidate, cheapest_within, judge_change, judged_names,  # noqa: E402
                                       relative_amplitude_spread, ring_limits, spreads)
from pinmargin.ring.study import n_label, run_ring_study, series_indexes, transient_stop_s  # noqa: E402
from pinmargin.spice import Deck, Simulator  # noqa: E402

MEASURE_LINE = re.compile(r"^\.measure tran (tper|freq) .*$", re.MULTILINE)
KINDS = ("pbti", "nbti")
DRAWS = 4
LIMITS = ROOT / "signoff" / "pinmargin.limits.toml"


@dataclass(frozen=True)
class Window:
    """A measurement window: settling periods and measured periods."""

    settle: int
    periods: int

    @property
    def label(self) -> str:
        return f"settle {self.settle}, measure {self.periods}"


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
    log = (lambda message: None) if quiet else (lambda message: print(f"ring study: {message}", flush=True))
    study = run_ring_study(kind, config, cell, models, condition, runner, log=log, series_stride=series_stride)
    if study.failures:
        raise RuntimeError(f"{kind}: {'; '.join(study.failures)}")
    return study.figures()


def bench_figures(config: dict, models: str, condition: Condition, runner, label: str,
                  series_stride: int = 1) -> dict:
    """Figures of both ring benches."""
    figures = {}
    for kind in KINDS:
        print(f"ring study: {kind}, {label}", flush=True)
        figures[kind] = ring_figures(kind, config, models, condition, runner, quiet=True,
                                     series_stride=series_stride)
    return figures


def asked(runner) -> int:
    return runner.simulated + runner.cached


def wobble_draws(config: dict, models: str, condition: Condition, runner) -> tuple[list[dict], int]:
    """The configured benches with the configured wobble seed and the next DRAWS - 1 seeds, and the decks
    that the first draw asked for."""
    draws, first_decks = [], 0
    for number in range(DRAWS):
        before = asked(runner)
        draws.append(bench_figures(dict(config, seed=config["seed"] + number), models, condition, runner,
                                   f"wobble seed {config['seed'] + number}"))
        first_decks = first_decks or asked(runner) - before
    return draws, first_decks


def bench_cost(config: dict, window: Window, stride: int, step_ps: float, probe_periods: float) -> float:
    """Transient periods of one bench, over the time step: the probe, the link and enable sweeps and the
    planted series (the unshifted t = 0 pair once)."""
    ring = dict(config["ring"], settle_periods=window.settle, measure_periods=window.periods)
    stop = transient_stop_s(ring, 1.0)
    times = len(series_indexes(config, stride)) - 1
    decks = 2 * len(ring["link_shifts_mv"]) + 2 + 2 * len(ring["planted_n"]) * times
    return (probe_periods + decks * stop) / step_ps


def worst_change(changes) -> tuple[float, str]:
    """The largest ratio of a move to its spread, and the figure that has it."""
    def ratio(change):
        if change.allowed > 0:
            return change.move / change.allowed
        return 0.0 if change.move == 0 else float("inf")

    worst = max(changes, key=ratio)
    return ratio(worst), f"{worst.kind} {worst.name}"


def study_arguments(description: str, name: str) -> argparse.Namespace:
    """Options of a ring bench study; both studies share one build folder, so each reads the other's runs."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "ring_studies")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "reports" / f"ring_{name}.md")
    parser.add_argument("--vdd", type=float, default=1.0)
    parser.add_argument("--temp", type=float, default=125.0)
    return parser.parse_args()


def start_identity() -> tuple[str, str]:
    """The commit and date at the start of a study, which may run while later commits land."""
    return source_state(), datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def identity_line(name: str, args, identity: tuple[str, str], simulated: int, cached: int, wall_s: float,
                  cpu_s: float) -> str:
    commit, date = identity
    return (f"This file is generated by `scripts/{name}`; edit the generator, not the file. It was started at "
            f"commit {commit} on {date} ({platform.machine()}, {os.cpu_count()} cores, {args.jobs} ngspice "
            f"workers), at {args.vdd:g} V and {args.temp:g} C, the condition of the ring benches. It simulated "
            f"{simulated} decks and read {cached} from the cache, in {wall_s:.0f} s wall time and {cpu_s:.0f} "
            "CPU-seconds of ngspice.")


def spread_section(config: dict, draws: list[dict], planted: list[str]) -> str:
    """The figures of every wobble draw and their spread."""
    names = judged_names(planted) + [LINK]
    spread = spreads(draws, KINDS, names)
    seeds = [config["seed"] + number for number in range(DRAWS)]
    lines = []
    for kind in KINDS:
        for name in names:
            values = " | ".join(f"{draw[kind][name]:.6g}" for draw in draws)
            lines.append(f"| {kind.upper()} {name} | {values} | {spread[kind, name]:.4g} |")
    relative = " and ".join(f"{relative_amplitude_spread(draws, kind, planted):.4f} ({kind.upper()})"
                            for kind in KINDS)
    return (
        "## Wobble spread\n\n"
        f"The configured benches are run with the configured wobble seed and the next {DRAWS - 1}, and the spread "
        "of a figure is its greatest minus its least value over the draws. A cheaper bench may move a figure by "
        "at most its spread, and must keep it inside its limit of the sign-off specification. The link sweep "
        "runs without wobble, so no draw moves the link. It scales the fitted amplitude and not n, so its "
        "relative move is bounded by the least relative spread of the fitted amplitude (greatest minus least "
        f"over the mean), here {relative}.\n\n"
        "| figure | " + " | ".join(f"seed {seed}" for seed in seeds) + " | spread |\n"
        "|---|" + "---|" * DRAWS + "---|\n" + "\n".join(lines) + "\n"
    )


def change_table(changes) -> str:
    lines = [f"| {change.kind.upper()} {change.name} | {change.base:.6g} | {change.value:.6g} | {change.move:.4g} | "
             f"{change.allowed:.4g} | {'yes' if change.inside_limit else 'no'} | "
             f"{'yes' if change.within else 'no'} |" for change in changes]
    return ("| figure | configured | candidate | move | spread | inside its limit | within |\n"
            "|---|---|---|---|---|---|---|\n" + "\n".join(lines) + "\n")


def main() -> int:
    args = study_arguments("figures of cheaper ring benches against their spread over wobble draws", "window")

    config = config_module.load(None)
    kit = open_kit(config.get("kit", "asap7"))
    models = str(kit.models("tt"))
    condition = Condition(args.vdd, args.temp)
    settings = config["ring"]
    planted = [n_label(n) for n in settings["planted_n"]]
    limits = ring_limits(LIMITS)
    shipped = Window(settings["settle_periods"], settings["measure_periods"])
    windows = [shipped, Window(1, 4), Window(2, 3), Window(2, 2), Window(1, 3), Window(1, 2)]
    started, identity = time.monotonic(), start_identity()
    with Runner(Simulator(str(kit.osdi())), build=args.build, jobs=args.jobs) as runner:

        # Run the configured benches over the wobble draws
        draws, configured_decks = wobble_draws(config, models, condition, runner)

        # Measure every window in one set of runs at each step, with the configured stop, which reaches the
        # last rise of every window; a stride reads a subset of the same runs
        plans = [(window, 1, settings["step_ps"]) for window in windows]
        plans += [(shipped, 1, 2 * settings["step_ps"]), (shipped, 3, settings["step_ps"]),
                  (shipped, 5, settings["step_ps"]), (Window(1, 2), 3, settings["step_ps"])]
        measured = {}
        for window, stride, step_ps in plans:
            stepped = dict(config, ring=dict(settings, step_ps=step_ps))
            measured[window, stride, step_ps] = bench_figures(
                stepped, models, condition, WindowRunner(runner, windows, window, shipped),
                f"{window.label}, stride {stride}, step {step_ps:g} ps", series_stride=stride)

        # Judge every plan against the configured window measured the same way
        base = measured[shipped, 1, settings["step_ps"]]
        probe_periods = settings["probe_stop_ns"] * min(draws[0][kind]["fresh_freq_ghz"] for kind in KINDS)
        full_cost = bench_cost(config, shipped, 1, settings["step_ps"], probe_periods)
        candidates, plan_of = [], {}
        for (window, stride, step_ps), figures in measured.items():
            if (window, stride, step_ps) == (shipped, 1, settings["step_ps"]):
                continue
            label = f"{window.label}, stride {stride}, step {step_ps:g} ps"
            plan_of[label] = (window, stride, step_ps)
            candidates.append(Candidate(label, bench_cost(config, window, stride, step_ps, probe_periods) / full_cost,
                                        tuple(judge_change(figures, base, draws, planted, limits))))
        chosen = cheapest_within(candidates)

        # Run the chosen bench as its own decks and judge it against the configured bench
        confirmed = None
        if chosen is not None:
            window, stride, step_ps = plan_of[chosen.label]
            cheaper = dict(config, ring=dict(settings, settle_periods=window.settle, measure_periods=window.periods,
                                             step_ps=step_ps))
            before = asked(runner)
            figures = bench_figures(cheaper, models, condition, runner, f"chosen bench, {chosen.label}",
                                    series_stride=stride)
            confirmed = (judge_change(figures, draws[0], draws, planted, limits), asked(runner) - before)
        simulated, cached, cpu_s = runner.simulated, runner.cached, runner.ngspice_cpu_s()
    wall_s = time.monotonic() - started

    # Write the report
    rows = []
    for candidate in candidates:
        ratio, figure = worst_change(candidate.changes)
        inside = all(change.inside_limit for change in candidate.changes)
        rows.append(f"| {candidate.label} | {candidate.cost:.3f} | {ratio:.2f} | {figure} | "
                    f"{'yes' if inside else 'no'} | {'within' if candidate.within else 'outside'} |")
    text = (
        "# Ring bench window and series\n\n"
        + identity_line("ring_window_study.py", args, identity, simulated, cached, wall_s, cpu_s) + "\n\n"
        + spread_section(config, draws, planted) + "\n"
        "## Cheaper benches\n\n"
        "Each transient of the benches (probe, link sweep and planted series) is run once a time step with the "
        "configured stop, with the period of every window measured as a `trig`/`targ` pair, so the windows of "
        "one step differ in the measurement alone, and a stride fits a subset of the same runs. Every row is "
        "judged against the configured window measured the same way. The cost is the bench's transient "
        "periods over the time step, against the configured bench. The worst move is the largest ratio of a "
        "figure's move to its spread, and a bench is within bounds when it is at most 1 and every figure stays "
        "inside its limit.\n\n"
        "| bench | cost | worst move over spread | at | inside limits | bounds |\n"
        "|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n\n"
        "## Chosen bench\n\n"
    )
    if chosen is None:
        text += "No cheaper bench stays within bounds, so the benches keep the configured window and series.\n"
    else:
        changes, chosen_decks = confirmed
        verdict = "stays" if all(change.within for change in changes) else "does not stay"
        text += (
            f"The cheapest bench within bounds is {chosen.label} (cost {chosen.cost:.3f}). Run as its own decks with "
            f"the configured wobble seed, it {verdict} within bounds against the configured bench. Its two benches "
            f"ask for {chosen_decks} decks, against {configured_decks} for the configured benches.\n\n"
            + change_table(changes)
        )
    args.output.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
