#!/usr/bin/env python3
# Ring series length study

import sys
import time

# The window study puts the repository on the path and gives the wobble draws and the report pieces
from ring_window_study import (KINDS, LIMITS, asked, bench_figures, identity_line, start_identity, study_arguments,
                               wobble_draws, worst_change)

from pinmargin import config as config_module
from pinmargin.jobs import Runner
from pinmargin.kit import open_kit
from pinmargin.ring.oscillator import Condition
from pinmargin.ring.resolution import judge_change, ring_limits
from pinmargin.ring.study import n_label, series_indexes
from pinmargin.spice import Simulator

MIN_SERIES_TIMES = 4


def strides_of(config: dict) -> list[int]:
    # Keep the strides that reach the last time and leave a series the fit takes (4 times or more)
    points = config["ring"]["series_points"]
    return [stride for stride in range(1, points) if (points - 1) % stride == 0
            and len(series_indexes(config, stride)) >= MIN_SERIES_TIMES]


def main() -> int:
    args = study_arguments("figures of the ring benches over subsets of the series times", "series")

    config = config_module.load(None)
    kit = open_kit(config.get("kit", "asap7"))
    models = str(kit.models("tt"))
    condition = Condition(args.vdd, args.temp)
    points = config["ring"]["series_points"]
    strides = strides_of(config)
    planted = [n_label(n) for n in config["ring"]["planted_n"]]
    limits = ring_limits(LIMITS)
    started, identity = time.monotonic(), start_identity()

    # Run the wobble draws, then both benches at every stride, whose decks are a subset of the first draw's
    figures, decks = {}, {}
    with Runner(Simulator(str(kit.osdi())), build=args.build, jobs=args.jobs) as runner:
        draws, _ = wobble_draws(config, models, condition, runner)
        for stride in strides:
            before = asked(runner)
            figures[stride] = bench_figures(config, models, condition, runner, f"stride {stride}",
                                            series_stride=stride)
            decks[stride] = asked(runner) - before
        simulated, cached, cpu_s = runner.simulated, runner.cached, runner.ngspice_cpu_s()
    wall_s = time.monotonic() - started

    # Judge each stride against the full series
    lines, within = [], []
    for stride in strides:
        changes = judge_change(figures[stride], figures[1], draws, planted, limits)
        ratio, figure = worst_change(changes)
        passes = all(change.within for change in changes)
        single = min(figures[stride][kind]["single_ring_n_error_min"] for kind in KINDS)
        errors = " | ".join(f"{figures[stride][kind][f'n_error_{label}']:.4f}" for kind in KINDS for label in planted)
        if passes and stride > 1:
            within.append(stride)
        count = len(series_indexes(config, stride)) - 1
        lines.append(f"| {stride} | {count} | {decks[stride]} | {errors} | {single:.4f} | {ratio:.2f} | {figure} | "
                     f"{'within' if passes else 'outside'} |")
        print(f"ring series: stride {stride}, worst move over spread {ratio:.2f} ({figure}), "
              f"{'within' if passes else 'outside'}", flush=True)

    labels = " | ".join(f"{kind.upper()} {label}" for kind in KINDS for label in planted)
    text = (
        "# Ring series length\n\n"
        + identity_line("ring_series_study.py", args, identity, simulated, cached, wall_s, cpu_s) + "\n\n"
        f"The ring benches fit planted series of t = 0 and {points} stress times from "
        f"{config['ring']['series_first_s']:g} to {config['ring']['series_last_s']:g} s, evenly spaced on a log "
        "scale. A stride keeps t = 0 and every stride-th time, the first and the last included, each with its own "
        "supply and temperature draw, so a stride's decks are a subset of the full series' decks and only the "
        "fit sees fewer points. A stride is within bounds when every figure stays inside its limit and moves by "
        "at most its spread over the wobble draws of `doc/reports/ring_window.md`, the link by at most the "
        "relative spread of the fitted amplitude. "
        + (f"Stride {within[0]} stays within bounds." if len(within) == 1 else
           f"Strides {', '.join(map(str, within))} stay within bounds." if within else
           "No shorter series stays within bounds.")
        + "\n\n"
        f"| stride | series times | decks asked | {labels} | least single-ring n error | worst move over spread | "
        "at | bounds |\n"
        "|---|---|---|" + "---|" * len(planted) * 2 + "---|---|---|---|\n"
        + "\n".join(lines) + "\n"
    )
    args.output.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
