# Measured ring series

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .extract import Series, SeriesError, fit_power_law, threshold_shift_mv

COLUMNS = ("time_s", "f_sensitive_hz", "f_insensitive_hz")
HEADER = re.compile(r"^#\s*vdd\s*=\s*(?P<vdd>[-+.\deE]+)\s*,\s*temp\s*=\s*(?P<temp>[-+.\deE]+)\s*$")


@dataclass
class MeasuredSeries:
    vdd: float
    temp: float
    series: Series


def _number(text: str, what: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SeriesError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SeriesError(f"{where}: {what} {text!r} is not a finite number")
    return value


def read_series(path: Path) -> MeasuredSeries:
    """Read a CSV with a '# vdd = V, temp = T' line, a column header and one row per stress time."""
    path = Path(path)
    if not path.is_file():
        raise SeriesError(f"series file missing: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SeriesError(f"{path}:1: empty file")
    match = HEADER.match(lines[0].strip())
    if not match:
        raise SeriesError(f"{path}:1: first line must read '# vdd = <V>, temp = <C>'")
    vdd = _number(match.group("vdd"), "supply", f"{path}:1")
    temp = _number(match.group("temp"), "temperature", f"{path}:1")
    if not vdd > 0:
        raise SeriesError(f"{path}:1: supply {vdd} must be positive")

    rows = list(csv.reader(lines[1:]))
    if not rows:
        raise SeriesError(f"{path}:2: column header missing")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SeriesError(f"{path}:2: column {', '.join(missing)} missing")
    index = {name: header.index(name) for name in COLUMNS}

    columns = {name: [] for name in COLUMNS}
    first_row = None
    for number, row in enumerate(rows[1:], 3):
        if not row or all(not field.strip() for field in row):
            continue
        if len(row) != len(header):
            raise SeriesError(f"{path}:{number}: {len(row)} fields for {len(header)} columns")
        for name in COLUMNS:
            value = _number(row[index[name]].strip(), name, f"{path}:{number}")
            if name != "time_s" and not value > 0:
                raise SeriesError(f"{path}:{number}: {name} {value} must be positive")
            columns[name].append(value)
        first_row = first_row or number
        times = columns["time_s"]
        if len(times) > 1 and times[-1] <= times[-2]:
            raise SeriesError(f"{path}:{number}: time {times[-1]:g} s does not increase")
    if not columns["time_s"]:
        raise SeriesError(f"{path}: no data rows")
    if columns["time_s"][0] != 0:
        raise SeriesError(f"{path}:{first_row}: the first row must be the fresh point at t = 0")
    return MeasuredSeries(vdd, temp, Series(columns["time_s"], columns["f_sensitive_hz"], columns["f_insensitive_hz"]))


def write_fit(path: Path, source: Path, kind: str, measured: MeasuredSeries, link_per_mv: float, fit) -> None:
    text = "\n".join([
        f"# Fitted by `pinmargin ring fit` from {source}",
        "[fit]",
        f'kind = "{kind}"',
        f"vdd = {measured.vdd!r}",
        f"temp = {measured.temp!r}",
        f"link_pct_per_mv = {link_per_mv * 100!r}",
        f"n = {fit.n!r}",
        f"n_error = {fit.n_error!r}",
        f"amplitude_mv = {fit.amplitude!r}",
        f"amplitude_error_mv = {fit.amplitude_error!r}",
        f"offset_mv = {fit.offset!r}",
        "",
    ])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".new")
    temporary.write_text(text)
    temporary.replace(path)


def fit_measured_series(args, setup, log=print) -> int:
    from ..report import print_figures
    from .oscillator import Condition
    from .study import run_ring_study

    measured = read_series(args.series)
    if args.link_pct_per_mv is not None:
        if not args.link_pct_per_mv > 0:
            raise SeriesError(f"--link-pct-per-mv {args.link_pct_per_mv} must be positive")
        link_per_mv = args.link_pct_per_mv / 100
    else:
        from ..kit import check_condition

        check_condition(measured.vdd, measured.temp, f"{args.series}: vdd", f"{args.series}: temp")
        cell = setup.cell(setup.config["ring"][args.kind]["cell"])
        study = run_ring_study(args.kind, setup.config, cell, setup.models, Condition(measured.vdd, measured.temp),
                               setup.runner, log=log, series=False)
        link_per_mv = study.link_per_mv
        if not link_per_mv > 0:
            raise SeriesError(f"simulated link S = {link_per_mv * 100:.4g} %/mV is not positive")
    log(f"{args.kind}: {len(measured.series.times_s)} points at {measured.vdd:g} V and {measured.temp:g} C, "
        f"S = {link_per_mv * 100:.4f} %/mV")

    fit = fit_power_law(measured.series.times_s, threshold_shift_mv(measured.series, link_per_mv))
    print_figures({"n": fit.n, "n_error": fit.n_error, "amplitude_mv": fit.amplitude, "offset_mv": fit.offset,
                   "link_pct_per_mv": link_per_mv * 100})
    if args.output:
        write_fit(args.output, args.series, args.kind, measured, link_per_mv, fit)
        log(f"fit written to {args.output}")
    return 0
