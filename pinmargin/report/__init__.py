# Run identity and printed figures

import datetime
import os
import platform
import subprocess


def run_identity(argv: list[str]) -> dict[str, str]:
    """Name the run: command, commit, local changes, date and machine."""
    def git(*args):
        result = subprocess.run(["git", *args], capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""

    commit = git("rev-parse", "--short=12", "HEAD") or "no commit"
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    return {
        "command": "python -m pinmargin " + " ".join(argv),
        "commit": commit + (" with uncommitted changes" if dirty else ""),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "machine": f"{platform.machine()}, {os.cpu_count()} cores",
    }


def print_figures(figures: dict[str, float]) -> None:
    """Print figures as name = value lines, the form signoff and the tests read."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
