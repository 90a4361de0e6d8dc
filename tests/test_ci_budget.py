# CI budget report and step timer

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ci_budget"
SCRIPT = ROOT / "scripts" / "ci_budget.py"


COLD = ["--cold-runs-a-point", "12.3", "--cold-source", "a cold test run"]


def budget(tmp_path, log=CASE / "ci.log", signoff=CASE / "signoff", sample=CASE / "ci_sample.md", cold=COLD):
    output = tmp_path / "ci_budget.md"
    result = subprocess.run([sys.executable, str(SCRIPT), "--log", str(log), "--signoff", str(signoff),
                             "--sample-report", str(sample), "--conditions", "Nothing else ran on the machine.",
                             "--output", str(output), *cold], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, output


@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("ci_budget", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules["ci_budget"] = module
    spec.loader.exec_module(module)
    return module


def test_report_from_a_ci_log(tmp_path):
    print("ci budget test: report from the fixture CI log")
    result, output = budget(tmp_path)
    assert result.returncode == 0
    text = output.read_text()
    assert "commit 0123456789ab" in text and "Nothing else ran on the machine." in text
    # Scale by 0.64 over 1890 / 3025 = 0.6248 CPU-seconds a deck, 1.0243: 795 s is 814 s, 3166 s is 3243 s
    assert "multiplies the wall time by 1.02" in text
    assert "| ci-sample | 795 | 814 | 1460 | 2663 | 1412 |" in text
    assert "| surrogate | 336 | 344 | 640 | 1154 | 598 |" in text
    assert "| signoff | 1155 | 1183 | 2211 | 113 | 1130 |" in text
    assert "| pytest | 814 | 834 | 1580 | 812 | 401 |" in text
    assert "| CI total | 3166 | 3243 | | | |" in text

    # Give the surrogate step's decks and its bench's runs a point, and plan only the new cells
    assert ("The surrogate step simulated 1154 decks in 598 CPU-seconds of ngspice, and the surrogate bench of "
            "signoff took 6.1 runs a point.") in text
    assert "| surrogate | tt_0p70v_125c_10y_held1 | 5 | 0 | 0 |" in text
    assert "The surrogate is measured in its own step, and DHLx1 joins CI next, then ICGx1" in text
    assert "surrogate of DFFHQNx1" not in text
    assert "a cold start (" in text and "12.3 runs a point from a cold test run against 10.3 at the whole sample" in text
    assert "| ring_pbti | tt_0p70v_25c_temp_125_vdd_1.0 | 619 | 113 | 1130 |" in text
    assert "| swapped_subtraction_pbti | ring_pbti | 2 | 0 | 0 |" in text
    assert "1235 passed, 1 xfailed in 810 s" in text

    # Sort the tests by time, whatever order pytest printed them in
    rows = [line for line in text.splitlines() if line.startswith("| tests/")]
    assert [float(row.split("|")[3]) for row in rows] == [41.2, 12.5, 3.0]


@pytest.mark.parametrize("dropped, message", [
    ("step signoff:", "step signoff"),
    ("step surrogate:", "step surrogate"),
    ("commit:", "commit"),
    ("slowest 20 durations", "slowest durations"),
    ("== CI total", "CI total"),
])
def test_log_without_a_section_fails(tmp_path, dropped, message):
    print(f"ci budget test: a log without {message} fails")
    log = tmp_path / "ci.log"
    log.write_text("".join(line for line in (CASE / "ci.log").read_text().splitlines(keepends=True)
                           if dropped not in line))
    result, output = budget(tmp_path, log=log)
    assert result.returncode == 1 and message in result.stderr
    assert not output.exists()


def test_garbled_duration_line_fails(tmp_path):
    print("ci budget test: a garbled duration line fails")
    log = tmp_path / "ci.log"
    log.write_text((CASE / "ci.log").read_text().replace("12.50s setup    tests", "12.50 seconds of tests"))
    result, _ = budget(tmp_path, log=log)
    assert result.returncode == 1 and "unreadable line" in result.stderr


def test_missing_inputs_fail(tmp_path):
    print("ci budget test: a missing log or signoff report fails")
    result, _ = budget(tmp_path, log=tmp_path / "none.log")
    assert result.returncode == 1 and "no CI log" in result.stderr

    signoff = tmp_path / "signoff"
    shutil.copytree(CASE / "signoff", signoff)
    (signoff / "report.json").unlink()
    result, _ = budget(tmp_path, signoff=signoff)
    assert result.returncode == 1 and "no signoff report" in result.stderr


def test_bench_without_ngspice_total_fails(tmp_path):
    print("ci budget test: a bench without an ngspice total fails")
    signoff = tmp_path / "signoff"
    shutil.copytree(CASE / "signoff", signoff)
    for log in signoff.glob("spec/*/*/command.log"):
        log.write_text("n_error_n0p200 = 0.0054\n")
    result, _ = budget(tmp_path, signoff=signoff)
    assert result.returncode == 1 and "no ngspice total" in result.stderr


def test_garbled_signoff_report_fails(tmp_path):
    print("ci budget test: a garbled signoff report fails")
    signoff = tmp_path / "signoff"
    shutil.copytree(CASE / "signoff", signoff)
    (signoff / "report.json").write_text('{"checks": {"arcs": {"status": "pass"}}}')
    result, _ = budget(tmp_path, signoff=signoff)
    assert result.returncode == 1 and "unreadable signoff report" in result.stderr


def test_timed_step_passes_the_status_and_counts_child_cpu():
    print("ci budget test: timed_step passes the status and counts child CPU")
    script = ROOT / "scripts" / "timed_step"
    busy = subprocess.run([str(script), "busy", sys.executable, "-c", "sum(range(3 * 10**7))"],
                          capture_output=True, text=True)
    assert busy.returncode == 0
    words = busy.stdout.split()
    assert words[:2] == ["step", "busy:"] and float(words[4]) > 0.1 and words[-1] == "0"

    failed = subprocess.run([str(script), "failed", "false"], capture_output=True, text=True)
    assert failed.returncode == 1 and failed.stdout.strip().endswith("exit 1")

    usage = subprocess.run([str(script), "alone"], capture_output=True, text=True)
    assert usage.returncode == 2 and "usage" in usage.stderr


def test_sample_report_missing_or_garbled_fails(tmp_path):
    print("ci budget test: a missing or garbled CI sample report fails")
    result, _ = budget(tmp_path, sample=tmp_path / "none.md")
    assert result.returncode == 1 and "no CI sample report" in result.stderr

    garbled = tmp_path / "ci_sample.md"
    garbled.write_text((CASE / "ci_sample.md").read_text().replace("runs a point over", "runs over"))
    result, _ = budget(tmp_path, sample=garbled)
    assert result.returncode == 1 and "no runs a point" in result.stderr


def test_planned_parts_by_hand(generator):
    print("ci budget test: the planned parts are DHLx1 and ICGx1 only")
    sample = generator.SampleCost(decks=1000, cpu_s=500.0, runs_a_point=13.0, points=176, unseen_runs_a_point=12.0)
    log = generator.read_log(CASE / "ci.log")
    planned = generator.additions(sample, log, {"arcs": ("pass", 600.0, 35)}, [], generator.Cold(9.3, "a run"))
    assert [name.split()[0] for name, _, _ in planned] == ["DHLx1", "ICGx1"]
    assert planned[0][1] == pytest.approx(795 / 2 + 0 + 300)
    assert not hasattr(generator, "SURROGATE_BISECTIONS")


def test_cold_start_by_hand(generator):
    """15 against 13 runs a point over half of 176 points at 0.5 CPU-s a deck on 2 cores: 2 * 88 * 0.25 = 44 s."""
    print("ci budget test: cold start by hand")
    sample = generator.SampleCost(decks=1000, cpu_s=500.0, runs_a_point=13.0, points=176, unseen_runs_a_point=12.0)
    log = generator.read_log(CASE / "ci.log")
    planned = generator.additions(sample, log, {"arcs": ("pass", 600.0, 35)}, [], generator.Cold(15.0, "a run"))
    assert planned[0][1] == pytest.approx(795 / 2 + 300 + 44)
    assert planned[1][1] == planned[0][1]


def test_cold_start_against_the_warm_corners(generator, tmp_path):
    """The report's warm corner took 6.5 runs a point: (10.2 - 6.5) * 88 points * 0.5 CPU-s / 2 cores = 81.4 s."""
    print("ci budget test: cold start against the warm corners")
    report = tmp_path / "ci_sample.md"
    report.write_text((CASE / "ci_sample.md").read_text() + "\n| corner | cell | start | runs a point |\n"
                      "|---|---|---|---|\n| tt_0p70v_25c | DFFHQNx1_ASAP7_75t_R | warm from lib/ci/x.lib | 6.5 |\n"
                      "| tt_0p70v_125c_10y_held1 | DFFHQNx1_ASAP7_75t_R | following tt_0p70v_25c | 8.2 |\n")
    sample = generator.read_sample(report)
    assert sample.warm_runs_a_point == 6.5
    sample.cpu_s = 0.5 * sample.decks
    log = generator.read_log(CASE / "ci.log")
    planned = generator.additions(sample, log, {"arcs": ("pass", 600.0, 35)}, [], generator.Cold(10.2, "a run"))
    assert planned[0][1] == pytest.approx(795 / 2 + 300 + 3.7 * 88 * 0.25)
    assert "against 6.5 at the sample's warm corners" in planned[0][2]


def test_scale_to_the_slowest_host(generator):
    print("ci budget test: scale to the slowest host")
    sample = generator.SampleCost(decks=1000, cpu_s=320.0, runs_a_point=10.0, points=176, unseen_runs_a_point=5.0)
    assert sample.scale == pytest.approx(2.0)


def test_budget_verdicts(generator):
    print("ci budget test: budget verdicts")
    log = generator.read_log(CASE / "ci.log")
    parts = [("first", 500.0, ""), ("DHLx1", 400.0, ""), ("ICGx1", 400.0, "")]

    # Join in order while CI stays within 3000 s, and move the rest
    log.total_s = 2000
    text = generator.budget_section(log, parts, 1.0)
    assert "With first, DHLx1 it would take 2900 s. The library job takes ICGx1 (400 s)." in text
    assert "Every planned part fits." in generator.budget_section(log, parts[:2], 1.0)

    # Expect a part after one that does not fit to move as well
    text = generator.budget_section(log, [("large", 1100.0, ""), ("small", 10.0, "")], 1.0)
    assert "The library job takes large (1100 s), small (10 s)." in text

    # Just within and just past the plan
    assert "Every planned part fits." in generator.budget_section(log, [("a", 1000.0, "")], 1.0)
    assert "The library job takes a (1000 s)." in generator.budget_section(log, [("a", 1000.5, "")], 1.0)

    # Scale every time to the slowest host
    assert "The library job takes a (2 s)." in generator.budget_section(log, [("a", 1.0, "")], 1.5)
    log.total_s = 3001
    assert "3001 s scaled to the slowest host" in generator.budget_section(log, parts, 1.0)
    assert "1.00 times the plan, so no part fits" in generator.budget_section(log, parts, 1.0)


def test_cold_options_needed(tmp_path):
    print("ci budget test: the cold start options are needed")
    result, _ = budget(tmp_path, cold=[])
    assert result.returncode == 2 and "--cold-runs-a-point" in result.stderr
    result, _ = budget(tmp_path, cold=["--cold-runs-a-point", "-1", "--cold-source", "a run"])
    assert result.returncode == 1 and "must be positive" in result.stderr


def test_command_total_reads_back(tmp_path, generator):
    print("ci budget test: a command's ngspice total reads back")
    result = subprocess.run([sys.executable, "-m", "pinmargin", "--build", str(tmp_path / "build"), "inverter"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    match = generator.NGSPICE_LINE.search(result.stderr.splitlines()[-1])
    assert match and match.group(1) == "3" and match.group(2) == "0" and float(match.group(3)) > 0


def test_tally_line():
    print("ci budget test: tally line")
    from pinmargin.jobs import Tally

    tally = Tally()
    tally.simulated, tally.cached, tally.cpu_seconds = 5, 2, 3.25
    assert tally.line() == "ngspice: 5 decks simulated, 2 read from the cache, 3.2 CPU-s"
    tally.outside = 1
    assert tally.line().endswith(", 1 of the decks on an outside executor, whose CPU time is not counted")


def test_tally_of_two_test_processes():
    print("ci budget test: tally of two test processes")
    from pinmargin.jobs import Tally

    first, second = Tally(), Tally()
    first.simulated, first.cached, first.cpu_seconds = 5, 2, 3.25
    second.simulated, second.cached, second.cpu_seconds, second.outside = 7, 0, 1.5, 2
    first.add(second.counts())
    assert first.counts() == [12, 2, 4.75, 2]
    with pytest.raises(ValueError):
        first.add([1, 2, 3.0])


def test_durations_closed_by_a_rule(tmp_path):
    print("ci budget test: durations closed by a rule")
    log = tmp_path / "ci.log"
    log.write_text((CASE / "ci.log").read_text().replace(
        "1235 passed, 1 xfailed in 810.28s (0:13:30)\n",
        "(17 durations < 0.005s hidden.  Use -vv to show these durations.)\n"
        "================= 1235 passed, 1 xfailed in 810.28s (0:13:30) ==================\n"))
    result, output = budget(tmp_path, log=log)
    assert result.returncode == 0
    assert "1235 passed, 1 xfailed in 810 s" in output.read_text()


def bench_log(folder, name, corner, rate, decks):
    log = folder / "spec" / name / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"setup_worst_ratio = 0.5\nruns_per_point = {rate}\n"
                   f"pinmargin: ngspice: {decks} decks simulated, 0 read from the cache, 100.0 CPU-s in 60 s\n")


def test_unseen_rate_from_the_benches(generator, tmp_path):
    print("ci budget test: the unseen rate from the unseen benches")
    for corner, rate in (("tt_0p70v_25c", 5.0), ("tt_0p70v_125c_10y_held1", 6.0)):
        bench_log(tmp_path, "constraints_unseen", corner, rate, 170)
    benches = generator.read_benches(tmp_path)
    assert [bench.runs_a_point for bench in benches] == [6.0, 5.0]
    sample = generator.SampleCost(decks=1000, cpu_s=500.0, runs_a_point=10.0, points=176,
                                  unseen_runs_a_point=float("nan"))
    assert generator.unseen_runs_a_point(sample, benches) == (5.5, "the unseen benches")
    assert generator.unseen_runs_a_point(sample, [])[1] == ""

    # Expect the sample report's own unseen points to come first
    sample.unseen_runs_a_point = 7.0
    assert generator.unseen_runs_a_point(sample, benches)[0] == 7.0


@pytest.mark.parametrize("surrogate_first", [True, False])
def test_surrogate_rate_kept_apart_from_the_unseen_rate(generator, tmp_path, surrogate_first):
    print(f"ci budget test: surrogate rate apart from the unseen rate, surrogate log first: {surrogate_first}")
    for corner, rate in (("tt_0p70v_25c", 5.0), ("tt_0p70v_125c_10y_held1", 6.0)):
        bench_log(tmp_path / "unseen", "constraints_unseen", corner, rate, 170)
    bench_log(tmp_path / "surrogate", "surrogate", "tt_0p70v_125c_10y_held1", 9.0, 0)
    unseen = generator.read_benches(tmp_path / "unseen")
    surrogate = generator.read_benches(tmp_path / "surrogate")
    benches = surrogate + unseen if surrogate_first else unseen + surrogate
    sample = generator.SampleCost(decks=1000, cpu_s=500.0, runs_a_point=10.0, points=176,
                                  unseen_runs_a_point=float("nan"))
    assert generator.unseen_runs_a_point(sample, benches) == (5.5, "the unseen benches")
    assert generator.bench_runs_a_point(benches, "surrogate") == 9.0

    # Check the report's paragraphs as well
    step = generator.Step("surrogate", 336, 640.5, 0, generator.Ngspice(1154, 0, 598.3, 331.0))
    assert "surrogate bench of signoff took 9.0 runs a point" in generator.surrogate_paragraph(step, benches)
    assert "took" not in generator.surrogate_paragraph(step, unseen)


def test_report_against_an_earlier_run(tmp_path):
    print("ci budget test: report against an earlier log")
    earlier = tmp_path / "earlier.log"
    earlier.write_text((CASE / "ci.log").read_text().replace("step ci-sample: 795 s", "step ci-sample: 900 s")
                       .replace("commit: 0123456789ab", "commit: 00000000beef"))
    output = tmp_path / "ci_budget.md"
    command = [sys.executable, str(SCRIPT), "--log", str(CASE / "ci.log"), "--signoff", str(CASE / "signoff"),
               "--sample-report", str(CASE / "ci_sample.md"), "--conditions", "Nothing else ran on the machine.",
               "--before", str(earlier), "--output", str(output), *COLD]

    # Expect the earlier run's conditions to be asked for, then both runs' steps side by side
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1 and "--before needs --before-conditions" in result.stderr
    result = subprocess.run(command + ["--before-conditions", "A second run shared the machine."],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "commit 00000000beef" in text and "A second run shared the machine." in text
    assert "| ci-sample | 900 | 795 |  |  | 1460 | 1460 |" in text
    assert "| surrogate | 336 | 336 |  |  | 640 | 640 |" in text

    # Expect an earlier log without its steps to fail
    earlier.write_text((CASE / "ci.log").read_text().replace("step pytest:", "pytest took"))
    result = subprocess.run(command + ["--before-conditions", "Alone."], capture_output=True, text=True)
    assert result.returncode == 1 and "step pytest" in result.stderr


def test_earlier_log_without_the_surrogate(tmp_path):
    print("ci budget test: an earlier log that predates the surrogate step")
    earlier = tmp_path / "earlier.log"
    earlier.write_text("".join(line for line in (CASE / "ci.log").read_text().splitlines(keepends=True)
                               if "step surrogate:" not in line and "1154 decks" not in line))
    result, output = report_against(tmp_path, "--before", str(earlier), "--before-conditions", "Alone.")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "| surrogate |  | 336 |  |  |  | 640 |" in text
    assert "| signoff | 1155 | 1155 |  |  | 2211 | 2211 |" in text


def report_against(tmp_path, *options):
    output = tmp_path / "ci_budget.md"
    command = [sys.executable, str(SCRIPT), "--log", str(CASE / "ci.log"), "--signoff", str(CASE / "signoff"),
               "--sample-report", str(CASE / "ci_sample.md"), "--conditions", "Nothing else ran on the machine.",
               "--output", str(output), *COLD, *options]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, output


def test_report_against_an_earlier_report(tmp_path):
    """The earlier report ran 0.66 CPU-seconds a deck, so 747 s scale by 0.64 / 0.66 to 724 s; this run's
    795 s scale by 1.0243 to 814 s. The earlier report predates the surrogate step."""
    print("ci budget test: report against an earlier report without the surrogate step")
    result, output = report_against(tmp_path, "--before-report", str(CASE / "earlier_budget.md"),
                                    "--before-conditions", "Nothing else ran on the machine.")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "clean clone at commit c74543073f90" in text and "scales its times by 0.97" in text
    assert "| ci-sample | 747 | 795 | 724 | 814 | 1396 | 1460 |" in text
    assert "| surrogate |  | 336 |  | 344 |  | 640 |" in text
    assert "| CI total | 2438 | 3166 | 2364 | 3243 |  |  |" in text
    assert "pytest: 1290 passed, 1 xfailed in 639 s." in text


def test_earlier_report_missing_or_garbled_fails(tmp_path):
    print("ci budget test: a missing or garbled earlier report fails")
    result, _ = report_against(tmp_path, "--before-report", str(tmp_path / "none.md"), "--before-conditions", "Alone.")
    assert result.returncode == 1 and "no earlier CI budget report" in result.stderr

    garbled = tmp_path / "earlier.md"
    garbled.write_text((CASE / "earlier_budget.md").read_text().replace("| ci-sample | 747 |", "| ci-sample | soon |"))
    result, _ = report_against(tmp_path, "--before-report", str(garbled), "--before-conditions", "Alone.")
    assert result.returncode == 1 and "unreadable step row" in result.stderr

    garbled.write_text((CASE / "earlier_budget.md").read_text().replace("| pytest | 643 |", "| tests | 643 |"))
    result, _ = report_against(tmp_path, "--before-report", str(garbled), "--before-conditions", "Alone.")
    assert result.returncode == 1 and "lacks pytest" in result.stderr


def test_earlier_log_and_report_together_fail(tmp_path):
    print("ci budget test: an earlier log and report together fail")
    result, _ = report_against(tmp_path, "--before", str(CASE / "ci.log"), "--before-report",
                               str(CASE / "earlier_budget.md"), "--before-conditions", "Alone.")
    assert result.returncode == 1 and "not both" in result.stderr


def test_command_faults_listed(tmp_path):
    print("ci budget test: command faults with and without an ngspice line")
    signoff = tmp_path / "signoff"
    shutil.copytree(CASE / "signoff", signoff)
    faults = signoff / "faults"
    (faults / "clean-7fc6dc1f.log").write_text("clean copy made\n")
    (faults / "clock_path_dc_surrogate").mkdir()
    (faults / "clock_path_dc_surrogate" / "command.log").write_text(
        "cross-check failed: DFFHQNx1_ASAP7_75t_R M21: DC, but its gate is a clock-only net\n"
        "pinmargin: ngspice: 12 decks simulated, 0 read from the cache, 65.7 CPU-s in 14 s\n")
    (faults / "flipped_shift_sign_surrogate").mkdir()
    (faults / "flipped_shift_sign_surrogate" / "command.log").write_text("error: ageing check failed\n")
    result, output = budget(tmp_path, signoff=signoff)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "| clock_path_dc_surrogate | command | 14 | 12 | 66 |" in text
    assert "| flipped_shift_sign_surrogate | command | | | |" in text
    assert "| swapped_subtraction_pbti | ring_pbti | 2 | 0 | 0 |" in text

    # Count the command fault's decks in the signoff step
    assert "| signoff | 1155 | 1183 | 2211 | 125 | 1196 |" in text
