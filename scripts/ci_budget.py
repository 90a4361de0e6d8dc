#!/usr/bin/env python3
# CI budget report

import argparse
import json
import math
import platform
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

STEP_LINE = re.compile(r"^step (\S+): (\d+) s, ([\d.]+) CPU-s, exit (\d+)$")
CI_STEP_LINE = re.compile(r"^== (.+): (\d+) s$")
CI_TOTAL_LINE = re.compile(r"^== CI total: (\d+) s$")
NGSPICE_LINE = re.compile(r"ngspice: (\d+) decks simulated, (\d+) read from the cache, ([\d.]+) CPU-s(?: in (\d+) s)?")
DURATION_LINE = re.compile(r"^([\d.]+)s (setup|call|teardown)\s+(\S+)$")
PYTEST_SUMMARY = re.compile(r"^=*\s*(.*\d+ passed.*) in ([\d.]+)s")
RUNS_A_POINT = re.compile(r"^runs_per_point = ([\d.eE+-]+)$")
STEPS = ("ci-sample", "surrogate", "signoff", "pytest")
# Steps that an earlier run may predate
NEW_STEPS = ("surrogate",)
SAMPLE_RUNS = re.compile(r"simulated (\d+) decks and read (\d+) from the cache, in (\d+) s wall time and (\d+) "
                         r"CPU-seconds of ngspice on (\d+) workers")
SAMPLE_POINTS = re.compile(r"took ([\d.]+) runs a point over (\d+) points, with the pass-fail boundary searched")
UNSEEN_ROW = re.compile(r"^\| \S+ \| \S+ \S+ \| [\d.]+ \| .* \| ([\d.]+) \|$")
WARM_ROW = re.compile(r"^\| \S+ \| \S+ \| warm from \S+ \| ([\d.]+) \|$")
BUDGET_S = 50 * 60
CORES = 2

# CPU-seconds a constraint deck of ngspice on the slowest host of this kind seen (0.62 to 0.66)
SLOWEST_CPU_A_DECK = 0.64


class BudgetError(RuntimeError):
    pass


@dataclass
class Ngspice:
    decks: int = 0
    cached: int = 0
    cpu_s: float = 0.0
    wall_s: float | None = None

    def add(self, match: re.Match) -> None:
        self.decks += int(match.group(1))
        self.cached += int(match.group(2))
        self.cpu_s += float(match.group(3))
        if match.group(4) is not None:
            self.wall_s = (self.wall_s or 0.0) + float(match.group(4))


@dataclass
class Step:
    name: str
    wall_s: int
    cpu_s: float | None
    status: int
    ngspice: Ngspice = field(default_factory=Ngspice)


@dataclass
class CiLog:
    commit: str
    cores: str
    venv_s: int
    total_s: int
    steps: dict[str, Step]
    durations: list[tuple[float, str, str]]
    pytest_summary: str
    cpu_a_deck: float | None = None


def read_log(path: Path, earlier: bool = False) -> CiLog:
    """Step times, ngspice totals and the slowest tests from the output of .ci/run. An earlier run may lack the
    new steps."""
    if not path.is_file():
        raise BudgetError(f"{path}: no CI log")
    lines = path.read_text(errors="replace").splitlines()
    commit = cores = None
    venv_s = total_s = None
    steps: dict[str, Step] = {}
    pending = Ngspice()
    durations = []
    in_durations = False
    summary = None
    for line in lines:
        text = line.strip()
        if text.startswith("commit: "):
            commit = text.split(None, 1)[1]
        elif text.startswith("cores: "):
            cores = text.split(None, 1)[1]
        if match := CI_TOTAL_LINE.match(text):
            total_s = int(match.group(1))
        elif (match := CI_STEP_LINE.match(text)) and match.group(1) == "python venv":
            venv_s = int(match.group(2))
        if match := NGSPICE_LINE.search(text):
            pending.add(match)
        if match := STEP_LINE.match(text):
            name = match.group(1)
            steps[name] = Step(name, int(match.group(2)), float(match.group(3)), int(match.group(4)), pending)
            pending = Ngspice()
        if "slowest" in text and "durations" in text and text.startswith("="):
            in_durations = True
            continue
        if in_durations:
            if match := DURATION_LINE.match(text):
                durations.append((float(match.group(1)), match.group(2), match.group(3)))
                continue

            # End the section at pytest's summary, which -q prints without a rule around it
            if text.startswith("=") or PYTEST_SUMMARY.match(text):
                in_durations = False
            elif text and not text.startswith("("):
                raise BudgetError(f"{path}: unreadable line in the slowest durations: {text!r}")
        if match := PYTEST_SUMMARY.match(text):
            summary = f"{match.group(1).strip(' =')} in {float(match.group(2)):.0f} s"

    missing = [name for name, value in (("commit", commit), ("cores", cores), ("python venv step", venv_s),
                                        ("CI total", total_s), ("pytest summary", summary)) if value is None]
    missing += [f"step {name}" for name in STEPS if name not in steps and not (earlier and name in NEW_STEPS)]
    if not durations:
        missing.append("slowest durations")
    if missing:
        raise BudgetError(f"{path}: the CI log has no {', '.join(missing)}")
    return CiLog(commit, cores, venv_s, total_s, steps, durations, summary)


REPORT_COMMIT = re.compile(r"on a clean clone at commit (\S+), and from")
REPORT_CORES = re.compile(r"\(the run saw ([^)]+)\)")
REPORT_PYTEST = re.compile(r"^pytest: (.+)\.$", re.MULTILINE)
REPORT_HEADER = re.compile(r"^\| step \| wall s \|")
REPORT_DECK = re.compile(r"at ([\d.]+) CPU-seconds a deck")


def read_report(path: Path) -> CiLog:
    """The steps of an earlier CI budget report, for a run whose log is no longer at hand."""
    if not path.is_file():
        raise BudgetError(f"{path}: no earlier CI budget report")
    text = path.read_text()
    commit, cores, summary = REPORT_COMMIT.search(text), REPORT_CORES.search(text), REPORT_PYTEST.search(text)
    lines = text.splitlines()
    start = next((number for number, line in enumerate(lines) if REPORT_HEADER.match(line)), None)
    if not commit or not cores or not summary or start is None:
        raise BudgetError(f"{path}: the earlier report has no commit, cores, pytest line or steps table")

    # Read the steps table by its column names
    names = [cell.strip() for cell in lines[start].strip("|").split("|")]
    steps, venv_s, total_s = {}, None, None
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = dict(zip(names, (cell.strip() for cell in line.strip("|").split("|"))))
        try:
            wall_s = int(cells["wall s"])
            if cells["step"] == "python venv":
                venv_s = wall_s
            elif cells["step"] == "CI total":
                total_s = wall_s
            else:
                steps[cells["step"]] = Step(cells["step"], wall_s, float(cells["CPU-s"]), 0)
        except (KeyError, ValueError) as error:
            raise BudgetError(f"{path}: unreadable step row {line!r} ({error})") from None
    missing = [name for name in STEPS if name not in steps and name not in NEW_STEPS]
    missing += [name for name, value in (("python venv", venv_s), ("CI total", total_s)) if value is None]
    if missing:
        raise BudgetError(f"{path}: the earlier report's steps table lacks {', '.join(missing)}")
    deck = REPORT_DECK.search(text)
    return CiLog(commit.group(1), cores.group(1), venv_s, total_s, steps, [], summary.group(1),
                 float(deck.group(1)) if deck else None)


@dataclass
class Bench:
    name: str
    corner: str
    ngspice: Ngspice
    runs_a_point: float | None = None


@dataclass
class Fault:
    name: str
    bench: str
    ngspice: Ngspice | None
    command: bool = False


def read_total(log: Path) -> Ngspice | None:
    """The sum of a command log's ngspice lines, or None when it printed none."""
    matches = [match for line in log.read_text(errors="replace").splitlines()
               if (match := NGSPICE_LINE.search(line))]
    if not matches:
        return None
    total = Ngspice()
    for match in matches:
        total.add(match)
    return total


def read_benches(folder: Path) -> list[Bench]:
    """The ngspice total of every command bench run under a signoff output folder."""
    benches = []
    for log in sorted(folder.glob("spec/*/*/command.log")):
        total = read_total(log)
        if total is None:
            raise BudgetError(f"{log}: the bench printed no ngspice total")
        runs = [float(match.group(1)) for line in log.read_text(errors="replace").splitlines()
                if (match := RUNS_A_POINT.match(line.strip()))]
        benches.append(Bench(log.parent.parent.name, log.parent.name, total, runs[-1] if runs else None))
    return benches


def read_faults(folder: Path) -> list[Fault]:
    """The benches that each fault ran again, and the commands that command faults ran."""
    faults = []
    for fault in sorted(path for path in folder.glob("faults/*") if path.is_dir()):
        if (fault / "run").is_dir():
            faults += [Fault(fault.name, bench.name, bench.ngspice) for bench in read_benches(fault / "run")]

        # Keep a command fault that ended before its first deck, with blank cells
        elif (fault / "command.log").is_file():
            faults.append(Fault(fault.name, "command", read_total(fault / "command.log"), command=True))
    return faults


def read_signoff(folder: Path) -> tuple[dict, list[Bench], list[Fault]]:
    report = folder / "report.json"
    if not report.is_file():
        raise BudgetError(f"{report}: no signoff report")
    try:
        data = json.loads(report.read_text())
        checks = {name: (check["status"], float(check["seconds"]), len(check["items"]))
                  for name, check in data["checks"].items()}
    except (ValueError, KeyError, TypeError) as error:
        raise BudgetError(f"{report}: unreadable signoff report ({error})") from None
    benches = read_benches(folder)
    if not benches:
        raise BudgetError(f"{folder}: no bench logs under spec/")
    return checks, benches, read_faults(folder)


@dataclass
class SampleCost:
    decks: int
    cpu_s: float
    runs_a_point: float
    points: int
    unseen_runs_a_point: float
    warm_runs_a_point: float = float("nan")

    @property
    def cpu_a_deck(self) -> float:
        return self.cpu_s / self.decks

    @property
    def scale(self) -> float:
        """The factor that takes a time on this host to the slowest host."""
        return SLOWEST_CPU_A_DECK / self.cpu_a_deck


def read_sample(path: Path) -> SampleCost:
    """Decks, CPU-seconds and runs a point of the CI sample from its report."""
    if not path.is_file():
        raise BudgetError(f"{path}: no CI sample report")
    text = path.read_text()
    runs = SAMPLE_RUNS.search(text)
    points = SAMPLE_POINTS.search(text)
    unseen = [float(match.group(1)) for line in text.splitlines() if (match := UNSEEN_ROW.match(line))]
    warm = [float(match.group(1)) for line in text.splitlines() if (match := WARM_ROW.match(line))]
    if not runs or not points:
        raise BudgetError(f"{path}: the CI sample report gives no runs or no runs a point")
    if int(runs.group(1)) == 0:
        raise BudgetError(f"{path}: the CI sample simulated no decks")
    return SampleCost(int(runs.group(1)), float(runs.group(4)), float(points.group(1)), int(points.group(2)),
                      sum(unseen) / len(unseen) if unseen else float("nan"),
                      sum(warm) / len(warm) if warm else float("nan"))


def bench_runs_a_point(benches: list[Bench], name: str) -> float:
    """The mean runs a point that the benches of one name printed, or NaN when none did."""
    rates = [bench.runs_a_point for bench in benches if bench.name == name and bench.runs_a_point is not None]
    return sum(rates) / len(rates) if rates else float("nan")


def unseen_runs_a_point(sample: SampleCost, benches: list[Bench]) -> tuple[float, str]:
    """Runs a point of the unseen searches, from the sample report or else the unseen benches, and its source."""
    if not math.isnan(sample.unseen_runs_a_point):
        return sample.unseen_runs_a_point, "the CI sample report's unseen points"
    rate = bench_runs_a_point(benches, "constraints_unseen")
    return (float("nan"), "") if math.isnan(rate) else (rate, "the unseen benches")


@dataclass(frozen=True)
class Cold:
    """Runs a point of a constraint search that starts from the bracket, and the run that measured it."""

    runs_a_point: float
    source: str


def additions(sample: SampleCost, log: CiLog, checks: dict, benches: list[Bench],
              cold: Cold) -> list[tuple[str, float, str]]:
    """The 2-core seconds on this host that the planned parts of the CI sample would add, in the order they
    join CI, each new cell with signoff's replay of its arcs and its cold start."""
    step = log.steps["ci-sample"]
    unseen = [bench for bench in benches if bench.name == "constraints_unseen"]
    unseen_s = sum(bench.ngspice.wall_s or 0 for bench in unseen) / max(1, len(unseen))
    arcs_s = checks.get("arcs", ("", 0.0, 0))[1] / 2
    # Set the cold start against the warm corners where the report gives them, else the whole sample
    warm_runs = sample.runs_a_point if math.isnan(sample.warm_runs_a_point) else sample.warm_runs_a_point
    warm_source = "the whole sample" if math.isnan(sample.warm_runs_a_point) else "the sample's warm corners"
    cold_s = max(0.0, cold.runs_a_point - warm_runs) * sample.points / 2 * sample.cpu_a_deck / CORES
    cell_s = step.wall_s / 2 + unseen_s + arcs_s + cold_s
    basis = (f"half the CI sample step, one constraints_unseen bench ({unseen_s:.0f} s), half the arcs check "
             f"({arcs_s:.0f} s) and a cold start ({cold_s:.0f} s: {cold.runs_a_point:.1f} runs a point from "
             f"{cold.source} against {warm_runs:.1f} at {warm_source}), DFFHQNx1 at one corner")
    return [
        ("DHLx1 at tt_0p70v_125c_10y_held1, four tables", cell_s, basis),
        ("ICGx1 at tt_0p70v_125c_10y_held1, four ENA tables", cell_s, basis),
    ]


def cpu_model() -> str:
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or platform.machine()


def ngspice_cells(ngspice: Ngspice) -> str:
    return f"{ngspice.decks} | {ngspice.cpu_s:.0f}"


def fault_row(fault: Fault) -> str:
    if fault.ngspice is None:
        return f"| {fault.name} | {fault.bench} | | | |"
    wall_s = fault.ngspice.wall_s
    wall = "" if fault.command and wall_s is None else f"{wall_s or 0:.0f}"
    return f"| {fault.name} | {fault.bench} | {wall} | {ngspice_cells(fault.ngspice)} |"


def surrogate_paragraph(step: Step, benches: list[Bench]) -> str:
    runs = bench_runs_a_point(benches, "surrogate")
    rate = "" if math.isnan(runs) else f", and the surrogate bench of signoff took {runs:.1f} runs a point"
    return (f"The surrogate step simulated {step.ngspice.decks} decks in {step.ngspice.cpu_s:.0f} CPU-seconds of "
            f"ngspice{rate}.\n\n")


def budget_section(log: CiLog, planned: list[tuple[str, float, str]], scale: float) -> str:
    """The planned parts scaled to the slowest host, each joining CI in turn while CI stays within the plan."""
    rows = [f"| {name} | {seconds:.0f} | {seconds * scale:.0f} | {basis} |" for name, seconds, basis in planned]
    text = ("| part | 2-core s here | scaled s | estimated from |\n|---|---|---|---|\n" + "\n".join(rows) + "\n\n"
            f"The CI of this commit takes {log.total_s * scale:.0f} s scaled to the slowest host, against the plan of "
            f"{BUDGET_S} s. ")
    if log.total_s * scale > BUDGET_S:
        return text + (f"That is {log.total_s * scale / BUDGET_S:.2f} times the plan, so no part fits, and every "
                       "planned part goes to the library job.\n")
    joined, moved, total = [], [], log.total_s * scale
    for name, seconds, _ in planned:
        if not moved and total + seconds * scale <= BUDGET_S:
            joined.append(name)
            total += seconds * scale
        else:
            moved.append(f"{name} ({seconds * scale:.0f} s)")
    text += f"With {', '.join(joined)} it would take {total:.0f} s. " if joined else ""
    return text + (f"The library job takes {', '.join(moved)}.\n" if moved else "Every planned part fits.\n")


def before_section(log: CiLog, before: CiLog | None, before_conditions: str, scale: float) -> str:
    """Each step against an earlier run, and both scaled to the slowest host where the earlier run's CPU-seconds
    a deck are known."""
    if before is None:
        return ""
    before_scale = None if before.cpu_a_deck is None else SLOWEST_CPU_A_DECK / before.cpu_a_deck

    # Leave a step's earlier cells blank where the earlier run predates it
    def row(name: str, earlier: int | None, now: int, earlier_cpu: str = "", now_cpu: str = "") -> str:
        scaled = ["", ""] if before_scale is None else [
            "" if earlier is None else f"{earlier * before_scale:.0f}", f"{now * scale:.0f}"]
        wall = "" if earlier is None else earlier
        return f"| {name} | {wall} | {now} | {scaled[0]} | {scaled[1]} | {earlier_cpu} | {now_cpu} |"

    rows = [row("python venv", before.venv_s, log.venv_s)]
    for name in STEPS:
        earlier, now = before.steps.get(name), log.steps[name]
        if earlier is None:
            rows.append(row(name, None, now.wall_s, "", f"{now.cpu_s:.0f}"))
        else:
            rows.append(row(name, earlier.wall_s, now.wall_s, f"{earlier.cpu_s:.0f}", f"{now.cpu_s:.0f}"))
    rows.append(row("CI total", before.total_s, log.total_s))
    deck = ("" if before.cpu_a_deck is None else
            f" Its CI sample ran {before.cpu_a_deck:.2f} CPU-seconds a deck, which scales its times by {before_scale:.2f}.")
    return ("## Against the earlier run\n\n"
            f"The earlier run is a clean clone at commit {before.commit} under `taskset -c 0,1` (the run saw "
            f"{before.cores}). {before_conditions.strip().rstrip('.')}.{deck} pytest: {before.pytest_summary}.\n\n"
            "| step | wall s before | wall s now | scaled s before | scaled s now | CPU-s before | CPU-s now |\n"
            "|---|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n\n")


def write_report(log: CiLog, checks: dict, benches: list[Bench], faults: list[Fault], log_name: str,
                 machine: str, sample: SampleCost, conditions: str, cold: Cold, before: CiLog | None = None,
                 before_conditions: str = "") -> str:
    # Count the benches' and faults' runs in the signoff step, because they print into their own logs
    for ngspice in [bench.ngspice for bench in benches] + [fault.ngspice for fault in faults if fault.ngspice]:
        log.steps["signoff"].ngspice.decks += ngspice.decks
        log.steps["signoff"].ngspice.cpu_s += ngspice.cpu_s
    scale = sample.scale
    rows = [f"| python venv | {log.venv_s} | {log.venv_s * scale:.0f} | | | |"]
    for name in STEPS:
        step = log.steps[name]
        rows.append(f"| {name} | {step.wall_s} | {step.wall_s * scale:.0f} | {step.cpu_s:.0f} | "
                    f"{ngspice_cells(step.ngspice)} |")
    rows.append(f"| CI total | {log.total_s} | {log.total_s * scale:.0f} | | | |")
    check_rows = [f"| {name} | {status} | {seconds:.0f} | {items} |" for name, (status, seconds, items) in checks.items()]
    bench_rows = [f"| {bench.name} | {bench.corner} | {bench.ngspice.wall_s or 0:.0f} | {ngspice_cells(bench.ngspice)} |"
                  for bench in benches]
    fault_rows = [fault_row(fault) for fault in faults]
    slowest = sorted(log.durations, reverse=True)[:20]
    unseen_runs, unseen_source = unseen_runs_a_point(sample, benches)
    test_rows = [f"| {test} | {phase} | {seconds:.1f} |" for seconds, phase, test in slowest]
    return (
        "# CI budget\n\n"
        f"This file is generated by `scripts/ci_budget.py` from `{log_name}`, the output of "
        f"`taskset -c 0,1 bash .ci/run` on a clean clone at commit {log.commit}, and from that clone's "
        f"`build/signoff/pinmargin`; edit the generator, not the file. The machine is {machine} "
        f"(the run saw {log.cores}). {conditions.strip().rstrip('.')}.\n\n"
        "## Steps\n\n"
        f"The CI sample ran {sample.cpu_a_deck:.2f} CPU-seconds of ngspice a deck, most of them constraint decks, "
        f"against {SLOWEST_CPU_A_DECK} on the slowest host of this kind seen, so the scaled column multiplies the "
        f"wall time by {scale:.2f}. CI is planned to {BUDGET_S / 60:.0f} minutes scaled. CPU-seconds count every "
        "process a step ran. The ngspice columns count the decks that the project's own commands simulated and "
        "their ngspice CPU-seconds; signoff's own simulations (the arcs check) are in the step's CPU-seconds "
        "only.\n\n"
        "| step | wall s | scaled s | CPU-s | ngspice decks | ngspice CPU-s |\n|---|---|---|---|---|---|\n"
        + "\n".join(rows) + "\n\n"
        + surrogate_paragraph(log.steps["surrogate"], benches) +
        f"pytest: {log.pytest_summary}.\n\n"
        + before_section(log, before, before_conditions, scale) +
        "## Signoff checks\n\n"
        "Signoff runs its checks side by side, so their wall times overlap and add up to more than the step.\n\n"
        "| check | status | wall s | items |\n|---|---|---|---|\n" + "\n".join(check_rows) + "\n\n"
        "## Benches\n\n"
        "Each command bench of the spec check, at each signoff condition. Wall time is the bench command's own.\n\n"
        "| bench | condition | wall s | ngspice decks | ngspice CPU-s |\n|---|---|---|---|---|\n"
        + "\n".join(bench_rows) + "\n\n"
        "The fault check runs a bench or a command again on a patched copy, and a command fault shows `command` as "
        "its bench. A command fault whose log has no ngspice total stopped before its first deck, and its cells are "
        "left blank.\n\n"
        "| fault | bench | wall s | ngspice decks | ngspice CPU-s |\n|---|---|---|---|---|\n"
        + ("\n".join(fault_rows) if fault_rows else "| none | | | | |") + "\n\n"
        "## Budget for what comes\n\n"
        f"The CI sample took {sample.runs_a_point:.1f} runs a point over {sample.points} points"
        + ("" if math.isnan(unseen_runs) else f", and {unseen_source} {unseen_runs:.1f} runs a point")
        + f", at {sample.cpu_a_deck:.2f} CPU-seconds a deck. Each new cell is taken to cost what DFFHQNx1 costs at one "
        "corner, until its own search is measured. The surrogate is measured in its own step, and DHLx1 joins "
        "CI next, then ICGx1 if the room allows.\n\n"
        + budget_section(log, additions(sample, log, checks, benches, cold), scale) + "\n"
        "## Slowest tests\n\n"
        "| test | phase | s |\n|---|---|---|\n" + "\n".join(test_rows) + "\n"
    )


def main() -> int:
    parser = argparse.ArgumentParser(description="Write the CI budget report from a 2-core CI run")
    parser.add_argument("--log", type=Path, required=True, help="output of taskset -c 0,1 bash .ci/run")
    parser.add_argument("--signoff", type=Path, required=True, help="build/signoff/pinmargin of the same clone")
    parser.add_argument("--sample-report", type=Path, required=True,
                        help="build/reports/ci_sample.md of the same clone")
    parser.add_argument("--conditions", required=True,
                        help="what else ran on the machine during the CI run, as a sentence for the report")
    parser.add_argument("--before", type=Path, help="output of an earlier 2-core CI run, to set the steps against")
    parser.add_argument("--before-report", type=Path,
                        help="an earlier CI budget report, to set the steps against when its run's output is gone")
    parser.add_argument("--before-conditions", default="",
                        help="what else ran on the machine during the earlier run, as a sentence for the report")
    parser.add_argument("--cold-runs-a-point", type=float, required=True,
                        help="runs a point of a CI sample search that started from the bracket")
    parser.add_argument("--cold-source", required=True,
                        help="the run that measured --cold-runs-a-point, as the report names it")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "reports" / "ci_budget.md")
    args = parser.parse_args()
    if not args.cold_runs_a_point > 0 or not args.cold_source.strip():
        print("ci budget: --cold-runs-a-point must be positive and --cold-source must name its run", file=sys.stderr)
        return 1
    if args.before is not None and args.before_report is not None:
        print("ci budget: give --before or --before-report, not both", file=sys.stderr)
        return 1
    if (args.before is not None or args.before_report is not None) and not args.before_conditions.strip():
        print("ci budget: --before needs --before-conditions", file=sys.stderr)
        return 1
    try:
        print(f"ci budget: reading {args.log}")
        log = read_log(args.log)
        earlier = args.before or args.before_report
        if earlier is not None:
            print(f"ci budget: reading the earlier run from {earlier}")
        before = (read_log(args.before, earlier=True) if args.before is not None else
                  read_report(args.before_report) if args.before_report is not None else None)
        print(f"ci budget: reading {args.signoff} and {args.sample_report}")
        checks, benches, faults = read_signoff(args.signoff)
        sample = read_sample(args.sample_report)
    except BudgetError as error:
        print(f"ci budget: {error}", file=sys.stderr)
        return 1
    cold = Cold(args.cold_runs_a_point, args.cold_source.strip())
    args.output.write_text(write_report(log, checks, benches, faults, args.log.name, cpu_model(), sample,
                                        args.conditions, cold, before, args.before_conditions))
    print(f"ci budget: written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
