#!/usr/bin/env python3
# Ring study benchmark

import argparse
import datetime
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main() -> int:
    parser = argparse.ArgumentParser(description="Time the ring study from an empty cache")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice workers (default: one for each CPU this process may use)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "reports" / "benchmark.md",
                        help="Markdown table to append the result to")
    args = parser.parse_args()

    # Run the whole study in a fresh build folder, so that every deck is simulated
    with tempfile.TemporaryDirectory(prefix="pinmargin-benchmark-") as folder:
        report = Path(folder) / "ring_study.md"
        command = [sys.executable, "-m", "pinmargin", "--build", folder, "--jobs", str(args.jobs), "ring", "study",
                   "--report", str(report), "--calibration", str(Path(folder) / "calibration.toml")]
        print(f"benchmark: {' '.join(command)}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.monotonic()
        result = subprocess.run(command, cwd=ROOT)
        wall_s = time.monotonic() - started
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if result.returncode != 0:
            print(f"benchmark: the study failed with exit status {result.returncode}", file=sys.stderr)
            return result.returncode
        match = re.search(r"simulated (\d+) decks", report.read_text())
        if not match:
            print("benchmark: the report does not say how many decks were simulated", file=sys.stderr)
            return 1
        runs = int(match.group(1))

    # Append one row, so that a later change can be compared with this one
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "no commit"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    row = (f"| {date} | {commit} | {os.cpu_count()} | {args.jobs} | {runs} | {cpu_s:.0f} | {wall_s:.0f} | "
           f"{cpu_s / runs:.2f} |")
    if not args.output.exists():
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(
            "# Ring study benchmark\n\n"
            "Each row is one run of `scripts/benchmark_ring_study.py`, which runs `pinmargin ring study` from an "
            "empty cache.\n\n"
            "| date | commit | cores | workers | ngspice runs | CPU-seconds | wall seconds | CPU-seconds a run |\n"
            "|---|---|---|---|---|---|---|---|\n")
    with args.output.open("a") as handle:
        handle.write(row + "\n")
    print(f"benchmark: {runs} ngspice runs, {cpu_s:.0f} CPU-s, {wall_s:.0f} s wall on {args.jobs} workers")
    print(f"benchmark: row appended to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
