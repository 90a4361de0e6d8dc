# Command line: build folder, reports, workers, interrupt, ranges, messages and provenance

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from pinmargin import cli
from pinmargin.jobs import ResultCache, default_jobs
from pinmargin.kit import KitError, check_condition
from pinmargin.report import JOB_STATE, run_identity, source_state
from pinmargin.report.classification import summary_table
from pinmargin.ageing import DeviceStress

ROOT = Path(__file__).resolve().parent.parent
PYTHON = sys.executable
CELL = "DFFHQNx1_ASAP7_75t_R"


def pinmargin(*args, timeout=600):
    print("running pinmargin " + " ".join(str(arg) for arg in args))
    return subprocess.run([PYTHON, "-m", "pinmargin", *map(str, args)], cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout)


def default_interrupt() -> None:
    # A shell that starts CI in the background ignores SIGINT for its children, and Python then never
    # raises KeyboardInterrupt, so the child gets the default action back as a terminal would give it
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def snapshot(folder: Path) -> set[str]:
    return {str(path.relative_to(folder)) for path in folder.rglob("*")} if folder.is_dir() else set()


# Build folder and reports

@pytest.mark.spice
def test_age_writes_only_under_its_build_folder(tmp_path):
    build_before = snapshot(ROOT / "build")
    report = ROOT / "doc" / "reports" / "stress_classification.md"
    report_before = report.read_bytes()
    result = pinmargin("age", "--build", tmp_path, "--jobs", 2, "--cells", CELL)
    print(result.stderr[-2000:])
    assert result.returncode == 0
    assert report.read_bytes() == report_before
    assert {path for path in snapshot(ROOT / "build") - build_before if not path.startswith("signoff")} == set()
    for corner in ("tt_0p70v_25c", "tt_0p70v_125c_10y_held1"):
        assert (tmp_path / "netlists" / corner / f"{CELL}.sp").is_file()
    written = (tmp_path / "reports" / "stress_classification.md").read_text()
    assert f"| {CELL} | 1 |" in written


# Workers

def test_jobs_before_and_after_the_subcommand():
    assert cli.parser().parse_args(["--jobs", "2", "age"]).jobs == 2
    assert cli.parser().parse_args(["age", "--jobs", "3"]).jobs == 3
    assert cli.parser().parse_args(["--jobs", "2", "ring", "run", "--jobs", "5"]).jobs == 5
    assert cli.parser().parse_args(["age"]).jobs is None
    assert cli.parser().parse_args(["inverter", "--build", "other"]).build == "other"


def test_default_jobs_follow_cpu_affinity():
    code = "import os; os.sched_setaffinity(0, {min(os.sched_getaffinity(0))}); " \
           "from pinmargin.jobs import default_jobs; print(default_jobs())"
    result = subprocess.run([PYTHON, "-c", code], capture_output=True, text=True, cwd=ROOT)
    assert result.stdout.strip() == "1"
    assert default_jobs() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("signoff_run, pytest_run", [("false", "true"), ("true", "false"), ("false", "false")])
def test_make_test_runs_pytest_after_a_failed_signoff(signoff_run, pytest_run):
    result = subprocess.run(["make", "--no-print-directory", "test", "SAMPLE_RUN=true", "SURROGATE_RUN=true", f"SIGNOFF_RUN={signoff_run}",
                             f"PYTEST_RUN=echo pytest step reached; {pytest_run}"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert "pytest step reached" in result.stdout
    assert "Open items" in result.stdout
    assert result.returncode != 0


def test_make_test_passes_when_both_pass():
    result = subprocess.run(["make", "--no-print-directory", "test", "SAMPLE_RUN=true", "SURROGATE_RUN=true", "SIGNOFF_RUN=true",
                             "PYTEST_RUN=true"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0


def test_make_test_runs_signoff_and_pytest_after_a_failed_sample():
    result = subprocess.run(["make", "--no-print-directory", "test", "SAMPLE_RUN=false", "SURROGATE_RUN=true",
                             "SIGNOFF_RUN=echo signoff step reached", "PYTEST_RUN=echo pytest step reached"],
                            cwd=ROOT, capture_output=True, text=True)
    assert "signoff step reached" in result.stdout and "pytest step reached" in result.stdout
    assert result.returncode != 0


def test_make_test_runs_signoff_and_pytest_after_a_failed_surrogate():
    result = subprocess.run(["make", "--no-print-directory", "test", "SAMPLE_RUN=true", "SURROGATE_RUN=false",
                             "SIGNOFF_RUN=echo signoff step reached", "PYTEST_RUN=echo pytest step reached"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert "signoff step reached" in result.stdout and "pytest step reached" in result.stdout
    assert result.returncode != 0


def test_make_surrogate_passes_jobs_and_report():
    result = subprocess.run(["make", "-n", "surrogate", "JOBS=4", "SURROGATE_REPORT=doc/reports/surrogate.md"],
                            cwd=ROOT, capture_output=True, text=True)
    commands = [line for line in result.stdout.splitlines() if "-m pinmargin" in line]
    print(commands)
    assert len(commands) == 1 and "--jobs 4 surrogate --report doc/reports/surrogate.md" in commands[0]


def test_make_study_passes_jobs():
    result = subprocess.run(["make", "-n", "study", "JOBS=4"], cwd=ROOT, capture_output=True, text=True)
    commands = [line for line in result.stdout.splitlines() if "-m pinmargin" in line]
    assert len(commands) == 2 and all("--jobs 4" in line for line in commands)


# Interrupt

@pytest.mark.spice
def test_interrupt_keeps_cache_and_leaves_no_run_folder(tmp_path):
    process = subprocess.Popen([PYTHON, "-m", "pinmargin", "--build", str(tmp_path), "--jobs", "2", "ring", "run",
                                "--kinds", "pbti"], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True, preexec_fn=default_interrupt)
    cache = tmp_path / "cache.sqlite"
    deadline = time.monotonic() + 300
    while time.monotonic() < deadline and process.poll() is None:
        if cache.is_file() and ResultCache(cache).count() >= 2:
            break
        time.sleep(0.5)
    assert process.poll() is None, "the run ended before it could be interrupted"

    # Send Ctrl-C to the whole process group, as a terminal does
    os.killpg(process.pid, signal.SIGINT)
    stdout, stderr = process.communicate(timeout=300)
    print(stderr[-2000:])
    assert process.returncode == 130
    assert "Traceback" not in stderr
    lines = [line for line in stderr.splitlines() if "interrupted" in line]
    assert len(lines) == 1
    kept = ResultCache(cache).count()
    assert kept >= 2
    assert f"keeps {kept} results; run the command again to resume" in lines[0]
    assert not (tmp_path / "runs").exists() or not any((tmp_path / "runs").iterdir())


# Ranges

@pytest.mark.parametrize("vdd, temp", [(0.5, -40), (1.1, 125), (0.7, 25)])
def test_condition_inside_range(vdd, temp):
    check_condition(vdd, temp, "--vdd", "--temp")


@pytest.mark.parametrize("vdd, temp, option", [
    (0.49, 25, "--vdd"), (1.11, 25, "--vdd"), (float("nan"), 25, "--vdd"),
    (0.7, -40.5, "--temp"), (0.7, 125.5, "--temp"),
])
def test_condition_outside_range(vdd, temp, option):
    with pytest.raises(KitError, match=f"^{option} = "):
        check_condition(vdd, temp, "--vdd", "--temp")


@pytest.mark.parametrize("args, option", [
    (["ring", "run", "--vdd", "5"], "--vdd"),
    (["ring", "run", "--temp", "126"], "--temp"),
    (["inverter", "--vdd", "0.3"], "--vdd"),
    (["inverter", "--temp", "-50"], "--temp"),
])
def test_out_of_range_option_fails_before_simulation(tmp_path, capsys, args, option):
    assert cli.main(["--build", str(tmp_path), *args]) == 1
    assert f"error: {option} = " in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_out_of_range_signoff_corner(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert cli.main(["--build", str(tmp_path), "bench", "inverter"]) == 1
    assert "SIGNOFF_VDD = 1.5 V lies outside" in capsys.readouterr().err


def test_cache_file_made_only_by_a_result(tmp_path):
    cache = ResultCache(tmp_path / "build" / "cache.sqlite")
    assert cache.get("absent") is None and cache.count() == 0
    assert not (tmp_path / "build").exists()
    cache.put("key", "deck", {"freq": 1.0})
    assert cache.get("key") == {"freq": 1.0} and cache.count() == 1


# Messages

def test_calibration_error_names_its_file(tmp_path):
    from pinmargin import calibration

    text = (ROOT / "tests" / "cases" / "calibration_good.toml").read_text()
    broken = tmp_path / "broken.toml"
    broken.write_text(text.replace("n = 0.21\n", "n = 1.5\n", 1))
    assert broken.read_text() != text
    with pytest.raises(calibration.CalibrationError, match=f"^{broken}: "):
        calibration.load(broken)


def test_unknown_cell_lists_the_described_cells(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "age", "--cells", "nokit_DFF_R"]) == 1
    error = capsys.readouterr().err
    assert "no cell description for nokit_DFF_R" in error
    assert "DFFHQNx1_ASAP7_75t_R" in error and "SDFHx1_ASAP7_75t_R" in error


def test_version_names_the_commit():
    result = pinmargin("--version")
    assert result.returncode == 0
    assert result.stdout.startswith("pinmargin 0.1.0, commit ")


def _actions(parser):
    for action in parser._actions:
        yield parser.prog, action
        if isinstance(action.choices, dict):
            for child in action.choices.values():
                yield from _actions(child)


def test_every_option_has_help():
    missing = [f"{prog} {action.dest}" for prog, action in _actions(cli.parser())
               if action.dest != "help" and not action.help]
    assert missing == []


@pytest.mark.parametrize("args, default", [
    (["ring", "study", "--help"], "BUILD/reports/ring_study.md"),
    (["age", "--help"], "BUILD/reports/stress_classification.md"),
])
def test_help_shows_default_report(args, default):
    result = pinmargin(*args)
    assert default in " ".join(result.stdout.split())


# Provenance

def _git(folder, *args):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *args], cwd=folder,
                   check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path, monkeypatch):
    (tmp_path / "doc" / "reports").mkdir(parents=True)
    (tmp_path / "source.py").write_text("first\n")
    (tmp_path / "doc" / "reports" / "study.md").write_text("first\n")
    _git(tmp_path, "init", "-q")
    _git(tmp_path, "add", ".")
    _git(tmp_path, "commit", "-q", "-m", "start")
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv(JOB_STATE, raising=False)
    return tmp_path


def test_rewritten_report_keeps_state_clean(repository):
    (repository / "doc" / "reports" / "study.md").write_text("second\n")
    assert not source_state().endswith("with uncommitted changes")


def test_changed_source_makes_state_dirty(repository):
    (repository / "source.py").write_text("second\n")
    assert source_state().endswith(" with uncommitted changes")


def test_job_state_recorded_at_start_wins(repository, monkeypatch):
    clean = source_state()
    monkeypatch.setenv(JOB_STATE, clean)
    (repository / "source.py").write_text("second\n")
    assert run_identity([])["commit"] == clean


# Report summary

def _stress(name, polarity, stress_class, shift_mv):
    return DeviceStress(name, f"{polarity}_rvt", polarity, 2, "net", stress_class, 0.7, 1.0, 0.0, shift_mv)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_largest_shift_in_either_order(order):
    stresses = [_stress("M0", "nmos", "DC", 30.0), _stress("M1", "nmos", "AC", 12.5),
                _stress("M2", "pmos", "DC", 41.0), _stress("M3", "pmos", "unstressed", 0.0),
                _stress("M4", "pmos", "AC", 20.0)][::order]
    rows = summary_table([("CELL_R", 1, stresses)])
    assert rows[2] == "| CELL_R | 1 | 2 | 2 | 1 | 30.00 | 41.00 |"


def test_summary_cell_without_one_polarity():
    rows = summary_table([("CELL_R", 0, [_stress("M0", "nmos", "DC", 5.0)])])
    assert rows[2] == "| CELL_R | 0 | 1 | 0 | 0 | 5.00 | none |"


def test_interrupt_line_with_a_garbled_cache(tmp_path):
    (tmp_path / "cache.sqlite").write_text("not a database\n" * 100)
    assert cli._cache_count(tmp_path).startswith("an unknown number of results")
    assert cli._cache_count(tmp_path / "absent") == "0 results"
