# Measured ring series tests

import argparse
import re
import tomllib

import numpy as np
import pytest

from pinmargin.cli import main
from pinmargin.ring.extract import SeriesError
from pinmargin.ring.importer import fit_measured_series, read_series

# series_good.csv holds a shift of 2.5 mV * t^0.2 at S = 0.08 %/mV. Both rings also carry one common
# offset per row, as a supply and temperature wobble would give, which only the subtraction removes.
GOOD = "series_good.csv"
PLANTED_N = 0.2
PLANTED_AMPLITUDE_MV = 2.5
LINK_PCT_PER_MV = 0.08


def copy_with_rows(cases, tmp_path, rows: dict[int, str], name: str = "series_edited.csv"):
    """Copy series_good.csv with the lines numbered in rows replaced."""
    lines = (cases / GOOD).read_text().splitlines()
    for number, text in rows.items():
        lines[number - 1] = text
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def printed_figures(text: str) -> dict[str, float]:
    return {match[0]: float(match[1]) for match in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# Good file

def test_good_series_read(cases):
    measured = read_series(cases / GOOD)

    assert (measured.vdd, measured.temp) == (1.0, 125.0)
    assert measured.series.times_s.size == 17
    assert measured.series.times_s[0] == 0.0
    assert measured.series.times_s[-1] == 1e5
    assert measured.series.f_sensitive_hz[0] == 4062600000.0
    assert measured.series.f_insensitive_hz[0] == 4138400000.0


def test_planted_n_recovered(cases, capsys):
    args = argparse.Namespace(series=cases / GOOD, kind="pbti", link_pct_per_mv=LINK_PCT_PER_MV, output=None)
    messages = []

    assert fit_measured_series(args, None, log=messages.append) == 0

    figures = printed_figures(capsys.readouterr().out)
    assert figures["n"] == pytest.approx(PLANTED_N, abs=1e-3)
    assert figures["amplitude_mv"] == pytest.approx(PLANTED_AMPLITUDE_MV, rel=1e-5)
    assert figures["link_pct_per_mv"] == pytest.approx(LINK_PCT_PER_MV, rel=1e-9)
    assert messages[0].startswith("pbti: 17 points at 1 V and 125 C")


def test_columns_in_any_order(cases, tmp_path):
    lines = (cases / GOOD).read_text().splitlines()
    reordered = [lines[0]] + [",".join([row.split(",")[2], row.split(",")[0], row.split(",")[1]]) for row in lines[1:]]
    path = tmp_path / "series_reordered.csv"
    path.write_text("\n".join(reordered) + "\n")

    measured = read_series(path)
    reference = read_series(cases / GOOD)

    assert np.array_equal(measured.series.times_s, reference.series.times_s)
    assert np.array_equal(measured.series.f_sensitive_hz, reference.series.f_sensitive_hz)
    assert np.array_equal(measured.series.f_insensitive_hz, reference.series.f_insensitive_hz)


def test_blank_rows_skipped(cases, tmp_path):
    lines = (cases / GOOD).read_text().splitlines()
    path = tmp_path / "series_blank.csv"
    path.write_text("\n".join(lines[:10] + ["", " , , "] + lines[10:]) + "\n\n")

    assert read_series(path).series.times_s.size == 17


# Refused files

@pytest.mark.parametrize("name, line, message", [
    ("series_missing_column.csv", 2, "column f_insensitive_hz missing"),
    ("series_non_numeric.csv", 9, "f_sensitive_hz 'n/a' is not a number"),
    ("series_time_not_increasing.csv", 13, "time 1359.36 s does not increase"),
    ("series_no_t0.csv", 3, "the first row must be the fresh point at t = 0"),
    ("series_no_header_line.csv", 1, "first line must read"),
])
def test_bad_file_line_named(cases, name, line, message):
    path = cases / name

    with pytest.raises(SeriesError) as error:
        read_series(path)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert message in str(error.value)


def test_time_equal_to_previous_refused(cases, tmp_path):
    lines = (cases / GOOD).read_text().splitlines()
    previous_time = lines[13].split(",")[0]
    fields = lines[14].split(",")
    path = copy_with_rows(cases, tmp_path, {15: ",".join([previous_time] + fields[1:])})

    with pytest.raises(SeriesError) as error:
        read_series(path)
    assert str(error.value).startswith(f"{path}:15: time 4641.59 s does not increase")


def test_time_one_step_above_previous_accepted(cases, tmp_path):
    lines = (cases / GOOD).read_text().splitlines()
    previous_time = float(lines[13].split(",")[0])
    fields = lines[14].split(",")
    later = np.nextafter(previous_time, np.inf)
    path = copy_with_rows(cases, tmp_path, {15: ",".join([repr(float(later))] + fields[1:])})

    assert read_series(path).series.times_s[12] == later


@pytest.mark.parametrize("line, text, message", [
    (1, "# vdd = 0, temp = 125", "supply 0.0 must be positive"),
    (1, "# vdd = 1.0", "first line must read"),
    (6, "34.14548874,4042514358.893", "2 fields for 3 columns"),
    (11, "735.6422545,4020524651.655,-4126527770.047", "f_insensitive_hz -4126527770.047 must be positive"),
    (17, "29286.44565,inf,4131878116.196", "f_sensitive_hz 'inf' is not a finite number"),
])
def test_bad_row_line_named(cases, tmp_path, line, text, message):
    path = copy_with_rows(cases, tmp_path, {line: text})

    with pytest.raises(SeriesError) as error:
        read_series(path)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert message in str(error.value)


def test_no_t0_after_blank_line_named(cases, tmp_path):
    lines = (cases / "series_no_t0.csv").read_text().splitlines()
    path = tmp_path / "series_no_t0_blank.csv"
    path.write_text("\n".join(lines[:2] + [""] + lines[2:]) + "\n")

    with pytest.raises(SeriesError) as error:
        read_series(path)
    assert str(error.value).startswith(f"{path}:4: ")


def test_missing_file_named(tmp_path):
    with pytest.raises(SeriesError, match="series file missing: .*absent.csv"):
        read_series(tmp_path / "absent.csv")


def test_header_only_refused(cases, tmp_path):
    path = tmp_path / "series_header_only.csv"
    path.write_text("\n".join((cases / GOOD).read_text().splitlines()[:2]) + "\n")

    with pytest.raises(SeriesError, match="no data rows"):
        read_series(path)


# Command line

def ring_fit(series, output, link: str = "0.08") -> list[str]:
    return ["ring", "fit", "--series", str(series), "--kind", "pbti", "--link-pct-per-mv", link,
            "--output", str(output)]


def test_ring_fit_command(cases, tmp_path, capsys):
    output = tmp_path / "fits" / "pbti_fit.toml"

    status = main(ring_fit(cases / GOOD, output))

    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert printed_figures(captured.out)["n"] == pytest.approx(PLANTED_N, abs=1e-3)
    fit = tomllib.loads(output.read_text())["fit"]
    assert fit["kind"] == "pbti"
    assert (fit["vdd"], fit["temp"]) == (1.0, 125.0)
    assert fit["link_pct_per_mv"] == pytest.approx(LINK_PCT_PER_MV, rel=1e-9)
    assert fit["n"] == pytest.approx(PLANTED_N, abs=1e-3)
    assert fit["n"] == pytest.approx(printed_figures(captured.out)["n"], rel=1e-5)
    assert fit["amplitude_mv"] == pytest.approx(PLANTED_AMPLITUDE_MV, rel=1e-5)
    assert fit["offset_mv"] == pytest.approx(0.0, abs=1e-5)
    assert [item.name for item in output.parent.iterdir()] == [output.name]


@pytest.mark.parametrize("name, link", [
    ("series_non_numeric.csv", "0.08"),
    ("series_no_header_line.csv", "0.08"),
    ("series_time_not_increasing.csv", "0.08"),
    (GOOD, "-0.08"),
])
def test_ring_fit_failure_keeps_output(cases, tmp_path, capsys, name, link):
    output = tmp_path / "pbti_fit.toml"
    output.write_text("# earlier fit\n[fit]\nn = 0.1667\n")
    before = output.read_bytes()

    status = main(ring_fit(cases / name, output, link))

    captured = capsys.readouterr()
    assert status == 1
    assert "pinmargin: error: " in captured.err
    assert "n" not in printed_figures(captured.out)
    assert output.read_bytes() == before
    assert [item.name for item in tmp_path.iterdir()] == [output.name]


def test_ring_fit_failure_writes_nothing(cases, tmp_path, capsys):
    output = tmp_path / "fits" / "pbti_fit.toml"

    assert main(ring_fit(cases / "series_no_t0.csv", output)) == 1
    assert not (tmp_path / "fits").exists()
