# OpenSTA flop-to-flop checks

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import EDGES, PathError, PathFigures

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "flop_path.tcl"
VERILOG = SCRIPT.with_suffix(".v")
LOG_NAME = "sta.log"
TIMEOUT_S = 120

LAUNCH_CLOCK = "clock clk_launch (rise edge)"
CAPTURE_CLOCK = "clock clk_capture (rise edge)"
ARRIVAL = "data arrival time"
CAPTURE_PIN = "capture/D"
EDGE_MARKS = {"rise": "^", "fall": "v"}
DELAYS = ("max", "min")

SECTION_LINE = re.compile(r"^flop_path: (\w+) (\w+)$")
PIN_LINE = re.compile(r"\s([\^v]) (\S+) \(\S+\)$")
SLACK_LINE = re.compile(r"^(.*?)\s+slack \((?:MET|VIOLATED)\)$")
PROBLEM_LINE = re.compile(r"^\s*(Error|Warning)\b")

# Setup and hold arrivals are printed to 4 digits from one timing arc
ARRIVAL_AGREEMENT_PS = 1e-3


def run_sta(liberty: Path, clock_slew_ps: float, folder: Path, sta: str = "sta") -> str:
    """Run the flop-to-flop script on one Liberty in folder and return the log, which is also written there."""
    liberty = Path(liberty).resolve()
    folder = Path(folder)
    if not liberty.is_file():
        raise PathError(f"{liberty}: Liberty file does not exist")
    if not (isinstance(clock_slew_ps, (int, float)) and math.isfinite(clock_slew_ps) and clock_slew_ps > 0):
        raise PathError(f"clock slew {clock_slew_ps!r} ps is not a positive number")
    binary = shutil.which(sta)
    if binary is None:
        raise PathError(f"{sta} is not on PATH")

    # Run OpenSTA in the run folder
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / LOG_NAME
    environment = dict(os.environ, PINMARGIN_LIBERTY=str(liberty), PINMARGIN_VERILOG=str(VERILOG),
                       PINMARGIN_CLOCK_SLEW_PS=repr(float(clock_slew_ps)))
    command = [binary, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env=environment, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PathError(f"{log}: {sta} did not finish within {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)

    # Refuse a failed run or one that warns
    # OpenSTA only warns when a cell does not link and then reports "No paths found", so a
    # warning of any kind is taken as a failure.
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-10:])
        raise PathError(f"{log}: {sta} exited with {result.returncode}\n{tail}")
    problems = [line.strip() for line in output.splitlines() if PROBLEM_LINE.match(line)]
    if problems:
        raise PathError(f"{log}: {sta} reported problems\n" + "\n".join(problems))
    return output


def _numbers(prefix: str, where: str, description: str) -> list[float]:
    try:
        return [float(item) for item in prefix.split()]
    except ValueError:
        raise PathError(f"{where}: cannot read the numbers of {description!r} in {prefix.strip()!r}") from None


def _time(lines: list[str], description: str, where: str) -> float:
    """Time column of the first line ending in description."""
    for line in lines:
        if line.rstrip().endswith(description):
            numbers = _numbers(line.rstrip()[:-len(description)], where, description)
            if not numbers:
                raise PathError(f"{where}: {description!r} has no time")
            return numbers[-1]
    raise PathError(f"{where}: no {description!r} line")


def _sections(text: str) -> dict[tuple[str, str], list[str]]:
    sections = {}
    lines = None
    for line in text.splitlines():
        match = SECTION_LINE.match(line.strip())
        if match:
            key = match.groups()
            if key[0] not in EDGES or key[1] not in DELAYS:
                raise PathError(f"unknown report section {line.strip()!r}")
            if key in sections:
                raise PathError(f"report section {' '.join(key)} is there twice")
            lines = sections[key] = []
        elif lines is not None:
            lines.append(line)

    for edge in EDGES:
        for delay in DELAYS:
            if (edge, delay) not in sections:
                raise PathError(f"report has no {edge} {delay} section")
    return sections


def _check(lines: list[str], edge: str, delay: str) -> tuple[float, float]:
    """Arrival after the launch edge and the capture offset at zero slack for one report_checks section."""
    where = f"{edge} {delay} section"
    if f"Path Type: {delay}" not in (line.strip() for line in lines):
        raise PathError(f"{where}: no 'Path Type: {delay}' line")

    # Check the data path ends at the capture D on this edge
    arrival_index = next((index for index, line in enumerate(lines) if line.rstrip().endswith(ARRIVAL)), None)
    if arrival_index is None:
        raise PathError(f"{where}: no {ARRIVAL!r} line")
    pins = [match.groups() for match in map(PIN_LINE.search, lines[:arrival_index]) if match]
    if not pins or pins[-1] != (EDGE_MARKS[edge], CAPTURE_PIN):
        end = " ".join(pins[-1]) if pins else "nothing"
        raise PathError(f"{where}: path ends at {end}, not {EDGE_MARKS[edge]} {CAPTURE_PIN}")

    # Read the clock edges, the arrival and the slack
    launch_ps = _time(lines, LAUNCH_CLOCK, where)
    capture_ps = _time(lines, CAPTURE_CLOCK, where)
    arrival_ps = _time(lines, ARRIVAL, where) - launch_ps
    slacks = [match.group(1) for match in map(SLACK_LINE.match, lines) if match]
    if len(slacks) != 1:
        raise PathError(f"{where}: {len(slacks)} slack lines, not one")
    slack = _numbers(slacks[0], where, "slack")
    if len(slack) != 1:
        raise PathError(f"{where}: slack line holds {len(slack)} numbers, not one")

    # Move the capture edge until the slack is zero
    interval_ps = capture_ps - launch_ps
    offset_ps = interval_ps - slack[0] if delay == "max" else interval_ps + slack[0]
    return arrival_ps, offset_ps


def parse_checks(text: str) -> dict[str, PathFigures]:
    """Figures by data edge from the setup and hold report_checks sections of the flop-to-flop script."""
    if not text.strip():
        raise PathError("report is empty")
    sections = _sections(text)

    figures = {}
    for edge in EDGES:
        setup_arrival_ps, setup_interval_ps = _check(sections[edge, "max"], edge, "max")
        hold_arrival_ps, hold_delay_ps = _check(sections[edge, "min"], edge, "min")
        if abs(setup_arrival_ps - hold_arrival_ps) > ARRIVAL_AGREEMENT_PS:
            raise PathError(f"{edge}: setup arrival {setup_arrival_ps} ps and hold arrival {hold_arrival_ps} ps differ")
        figures[edge] = PathFigures(edge, setup_arrival_ps, setup_interval_ps, hold_delay_ps)
    return figures


def read_checks(path: Path) -> dict[str, PathFigures]:
    """Figures from a saved OpenSTA log."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"{path}: cannot be read ({error})") from None
    try:
        return parse_checks(text)
    except PathError as error:
        raise PathError(f"{path}: {error}") from None


def sta_figures(liberty: Path, clock_slew_ps: float, folder: Path, sta: str = "sta") -> dict[str, PathFigures]:
    """Run OpenSTA on one corner's Liberty and return the figures by data edge."""
    log = Path(folder) / LOG_NAME
    text = run_sta(liberty, clock_slew_ps, folder, sta)
    try:
        return parse_checks(text)
    except PathError as error:
        raise PathError(f"{log}: {error}") from None
