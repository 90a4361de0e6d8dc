#!/usr/bin/env python3
# Ring series length study

import argparse
import datetime
import os
import platform
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pinmargin import config as config_module  # noqa: E402
from pinmargin.jobs import Runner  # noqa: E402
from pinmargin.kit import cell_vt, open_kit  # noqa: E402
from pinmargin.netlist import CellNetlist  # noqa: E402
from pinmargin.ring.oscillator import Condition  # noqa: E402
from pinmargin.ring.study import n_label, run_ring_study, series_indexes  # noqa: E402
from pinmargin.spice import Simulator  # noqa: E402

LINK_RESOLUTION_PCT_PER_MV = 1e-4
RECOVERY_RESOLUTION_PCT = 1e-2
N_ERROR_GROWTH = 0.002
MIN_SERIES_TIMES = 4


class CountingRunner:
    """Counts the distinct decks that each study asks for, whether simulated or read from the cache."""

    def __init__(self, runner: Runner):
        self.runner = runner
        self.texts: set[str] = set()

    def run(self, decks, label: str = "ngspice"):
        self.texts.update(deck.text for deck in decks)
        return self.runner.run(decks, label=label)


def strides_of(config: dict) -> list[int]:
    # Keep the strides that reach the last time and leave a series the fit takes (4 times or more)
    points = config["ring"]["series_points"]
    return [stride for stride in range(1, points) if (points - 1) % stride == 0
            and len(series_indexes(config, stride)) >= MIN_SERIES_TIMES]


def main() -> int:
    parser = argparse.ArgumentParser(description="n errors of the ring benches over subsets of the series times")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "ring_series")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "reports" / "ring_series.md")
    parser.add_argument("--vdd", type=float, default=1.0)
    parser.add_argument("--temp", type=float, default=125.0)
    args = parser.parse_args()

    config = config_module.load(None)
    kit = open_kit(config.get("kit", "asap7"))
    models = str(kit.models("tt"))
    condition = Condition(args.vdd, args.temp)
    points = config["ring"]["series_points"]
    strides = strides_of(config)
    planted = [n_label(n) for n in config["ring"]["planted_n"]]
    started = time.monotonic()

    # Run both benches at every stride; the full series first, so that a stride reads its decks from the cache
    figures, asked = {}, {}
    with Runner(Simulator(str(kit.osdi())), build=args.build, jobs=args.jobs) as runner:
        for stride in strides:
            figures[stride] = {}
            counting = CountingRunner(runner)
            for kind in ("pbti", "nbti"):
                print(f"ring series: {kind}, stride {stride}", flush=True)
                name = config["ring"][kind]["cell"]
                cell = CellNetlist.from_file(kit.netlist(cell_vt(name)), name)
                study = run_ring_study(kind, config, cell, models, condition, counting, log=lambda message: None,
                                       series_stride=stride)
                if study.failures:
                    raise RuntimeError(f"{kind}, stride {stride}: {'; '.join(study.failures)}")
                figures[stride][kind] = study.figures()
            asked[stride] = len(counting.texts) / 2
        simulated, cached, cpu_s = runner.simulated, runner.cached, runner.ngspice_cpu_s()
    wall_s = time.monotonic() - started

    # Judge each stride against the full series
    base = figures[1]
    lines, within = [], []
    for stride in strides:
        rows = figures[stride]
        growth = max(rows[kind][f"n_error_{label}"] - base[kind][f"n_error_{label}"]
                     for kind in rows for label in planted)
        link = max(abs(rows[kind]["link_pct_per_mv"] - base[kind]["link_pct_per_mv"]) for kind in rows)
        recovery = max(abs(rows[kind]["shift_recovery_error_pct_max"] - base[kind]["shift_recovery_error_pct_max"])
                       for kind in rows)
        single = min(rows[kind]["single_ring_n_error_min"] for kind in rows)
        passes = growth <= N_ERROR_GROWTH and link <= LINK_RESOLUTION_PCT_PER_MV and recovery <= RECOVERY_RESOLUTION_PCT
        errors = " | ".join(f"{rows[kind][f'n_error_{label}']:.4f}" for kind in ("pbti", "nbti") for label in planted)
        if passes and stride > 1:
            within.append(stride)
        count = len(series_indexes(config, stride)) - 1
        lines.append(f"| {stride} | {count} | {asked[stride]:.0f} | {errors} | {growth:+.4f} | {link:.5f} | "
                     f"{recovery:.3f} | {single:.4f} | {'within' if passes else 'outside'} |")
        print(f"ring series: stride {stride}, n error growth {growth:+.4f}, recovery change {recovery:.3f} %, "
              f"{'within' if passes else 'outside'}", flush=True)

    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "no commit"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    labels = " | ".join(f"{kind.upper()} {label}" for kind in ("pbti", "nbti") for label in planted)
    text = (
        "# Ring series length\n\n"
        f"This file is generated by `scripts/ring_series_study.py`; edit the generator, not the file. It was made at "
        f"commit {commit} on {date} ({platform.machine()}, {os.cpu_count()} cores, {args.jobs} ngspice workers), "
        f"at {args.vdd:g} V and {args.temp:g} C, the condition of the ring benches. It simulated {simulated} decks "
        f"and read {cached} from the cache, in {wall_s:.0f} s wall time and {cpu_s:.0f} CPU-seconds of ngspice.\n\n"
        f"The ring study fits planted series of t = 0 and {points} stress times from "
        f"{config['ring']['series_first_s']:g} to {config['ring']['series_last_s']:g} s, evenly spaced on a log "
        "scale. A stride keeps t = 0 and every stride-th time, the first and the last included, each with its own "
        "supply and temperature draw, so a stride's decks are a subset of the full series' decks and only the "
        "fit sees fewer points. A stride is within bounds when no n error grows by more than "
        f"{N_ERROR_GROWTH} against the full series, the link moves by at most {LINK_RESOLUTION_PCT_PER_MV} %/mV "
        f"and the largest shift-recovery error by at most {RECOVERY_RESOLUTION_PCT} percentage points. The "
        "sensitive ring fitted alone must still miss n (its least error is bounded below in the sign-off "
        "limits). "
        + (f"Strides {', '.join(map(str, within))} stay within bounds." if within else
           "No shorter series stays within bounds, so the ring benches fit the full series.")
        + "\n\n"
        f"| stride | series times | decks a bench | {labels} | largest n error growth | link change (%/mV) | "
        "recovery change (%) | least single-ring n error | bounds |\n"
        "|---|---|---|" + "---|" * len(planted) * 2 + "---|---|---|---|---|\n"
        + "\n".join(lines) + "\n"
    )
    args.output.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
