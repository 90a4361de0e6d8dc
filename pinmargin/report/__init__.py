# Run identity and printed figures

import datetime
import os
import platform
import subprocess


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


def print_figures(figures: dict[str, float]) -> None:
    """Print figures as name = value lines, the form signoff and the tests read."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
