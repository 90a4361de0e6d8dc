# Run identity and printed figures

import datetime
import os
import platform
import subprocess
import time
from collections.abc import Callable


# Reports and committed samples that jobs write and nothing reads back
OUTPUTS = ("doc/reports/", "lib/ci/")
JOB_STATE = "PINMARGIN_JOB_STATE"


def source_state() -> str:
    """The commit, and whether tracked files other than the outputs differ from it."""
    def git(*args):
        result = subprocess.run(["git", *args], capture_output=True, text=True)
        return result.stdout if result.returncode == 0 else ""

    commit = git("rev-parse", "--short=12", "HEAD").strip() or "no commit"
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    dirty = any(not path.startswith(OUTPUTS) for path in changed)
    return commit + (" with uncommitted changes" if dirty else "")


def run_identity(argv: list[str]) -> dict[str, str]:
    """Name the run: command, commit and state, date and machine.

    A job of several commands records the state once at its start in PINMARGIN_JOB_STATE, because
    its first command may rewrite tracked files that the later ones read.
    """
    return {
        "command": "python -m pinmargin " + " ".join(argv),
        "commit": os.environ.get(JOB_STATE) or source_state(),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "machine": f"{platform.machine()}, {os.cpu_count()} cores, {len(os.sched_getaffinity(0))} usable",
    }


def counted(count: int, noun: str) -> str:
    """A count with its noun, singular for exactly one (1 side state, 2 side states)."""
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def print_figures(figures: dict[str, float]) -> None:
    """Print figures as name = value lines, the form signoff and the tests read."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


class Stopwatch:
    """Wall time from its start, read from a clock that never goes back (time.monotonic unless given)."""

    def __init__(self, clock: Callable[[], float] = time.monotonic):
        self.clock = clock
        self.started_s = clock()

    def elapsed_s(self) -> float:
        now_s = self.clock()
        if now_s < self.started_s:
            raise ValueError(f"the clock went back from {self.started_s:g} s to {now_s:g} s")
        return now_s - self.started_s
