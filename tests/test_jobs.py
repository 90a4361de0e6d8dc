# Runner process pool: reuse, close, interrupt and exit

import math
import os
import resource
import signal
import subprocess
import sys
from concurrent.futures import BrokenExecutor, ThreadPoolExecutor
from pathlib import Path

import pytest

from pinmargin import jobs
from pinmargin.jobs import Runner
from pinmargin.spice import Deck, Simulator

ROOT = Path(__file__).resolve().parent.parent
PYTHON = sys.executable


def divider_deck(ohms: int) -> Deck:
    text = (f"resistive divider with {ohms} ohm on top\n"
            f"vsupply top 0 dc 1\nrtop top out {ohms}\nrbottom out 0 1000\n"
            ".tran 1n 10n\n.measure tran vout find v(out) at=5n\n.end\n")
    return Deck(f"divider {ohms}", text, ("vout",))


def worker_pids(runner: Runner) -> set[int]:
    # The executor keeps no public list of its workers
    return set(runner.pool._processes)


def alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


@pytest.fixture
def simulator(kit):
    return Simulator(str(kit.osdi()))


@pytest.fixture
def runner(simulator, tmp_path):
    runner = Runner(simulator, build=tmp_path / "build", jobs=2, quiet=True)
    yield runner
    runner.close()


@pytest.mark.spice
def test_two_runs_share_one_pool(runner):
    print("running two batches of divider decks")
    first = runner.run([divider_deck(ohms) for ohms in (1000, 3000)], label="first")
    pool, pids = runner.pool, worker_pids(runner)
    second = runner.run([divider_deck(ohms) for ohms in (0, 9000)], label="second")

    assert [result["vout"] for result in first + second] == pytest.approx([0.5, 0.25, 1.0, 0.1], abs=1e-6)
    assert runner.simulated == 4
    assert runner.pool is pool
    assert worker_pids(runner) == pids and len(pids) == 2


@pytest.mark.spice
def test_cpu_time_counts_the_simulated_decks(simulator, tmp_path):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with Runner(simulator, build=tmp_path, jobs=2, quiet=True) as runner:
        runner.run([divider_deck(ohms) for ohms in (1000, 2000, 3000)])
        simulated_cpu = runner.cpu_seconds
        runner.run([divider_deck(1000)])
        assert runner.cpu_seconds == simulated_cpu

    # The client counts the workers, their ngspice included, once the pool is shut down
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    client_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"ngspice {simulated_cpu:.3f} CPU-seconds, workers {client_cpu:.3f} CPU-seconds")
    assert 0 < simulated_cpu <= client_cpu


@pytest.mark.spice
def test_cached_run_starts_no_pool(runner, simulator, tmp_path):
    runner.run([divider_deck(1000)])
    runner.close()

    print("reading the same deck back through a new runner")
    with Runner(simulator, build=tmp_path / "build", jobs=2, quiet=True) as reopened:
        assert reopened.run([divider_deck(1000)]) == [{"vout": pytest.approx(0.5)}]
        assert (reopened.simulated, reopened.pool) == (0, None)


@pytest.mark.spice
def test_workers_ignore_interrupt(runner):
    runner.run([divider_deck(1000)])
    assert runner.pool.submit(signal.getsignal, signal.SIGINT).result() == signal.SIG_IGN


@pytest.mark.spice
def test_close_ends_the_workers_and_refuses_a_later_run(runner):
    runner.run([divider_deck(1000)])
    pids = worker_pids(runner)

    print("closing the runner twice")
    runner.close()
    runner.close()
    assert runner.pool is None
    assert not any(alive(pid) for pid in pids)
    with pytest.raises(RuntimeError, match="runner is closed"):
        runner.run([divider_deck(1000)])


@pytest.mark.spice
def test_context_manager_closes(simulator, tmp_path):
    with Runner(simulator, build=tmp_path, jobs=2, quiet=True) as runner:
        runner.run([divider_deck(1000)])
        pids = worker_pids(runner)
    assert runner.closed and runner.pool is None
    assert not any(alive(pid) for pid in pids)


@pytest.mark.spice
def test_interrupt_cleans_up_and_a_later_run_starts_a_new_pool(runner, monkeypatch, tmp_path):
    decks = [divider_deck(ohms) for ohms in (1000, 2000, 3000, 4000, 5000)]
    runner.run([divider_deck(0)])
    pids = worker_pids(runner)
    real_wait = jobs.wait

    # Raise Ctrl-C in the client once the first deck of the batch has ended
    def interrupted_wait(futures, **options):
        real_wait(futures, **options)
        raise KeyboardInterrupt

    print("interrupting a batch of five decks")
    monkeypatch.setattr(jobs, "wait", interrupted_wait)
    with pytest.raises(KeyboardInterrupt):
        runner.run(decks, label="interrupted")
    monkeypatch.setattr(jobs, "wait", real_wait)

    assert runner.pool is None
    assert not any(alive(pid) for pid in pids)
    assert not (tmp_path / "build" / "runs").exists()
    assert runner.simulated == 1

    print("running the batch again")
    results = runner.run(decks, label="resumed")
    assert [result["vout"] for result in results] == pytest.approx([1000 / (1000 + ohms) for ohms in
                                                                     (1000, 2000, 3000, 4000, 5000)], abs=1e-6)
    assert worker_pids(runner).isdisjoint(pids)


def end_worker(deck, folder, simulator):
    os._exit(3)


@pytest.mark.spice
def test_lost_worker_drops_the_pool(runner, monkeypatch):
    # Workers are forked at the first run, so they see the replaced task
    monkeypatch.setattr(jobs, "_task", end_worker)
    with pytest.raises(BrokenExecutor):
        runner.run([divider_deck(1000)])
    assert runner.pool is None

    print("running after the lost worker")
    monkeypatch.undo()
    assert runner.run([divider_deck(1000)]) == [{"vout": pytest.approx(0.5)}]


@pytest.mark.spice
def test_failed_deck_keeps_the_pool(runner):
    runner.run([divider_deck(1000)])
    pool = runner.pool
    broken = Deck("no measure", divider_deck(2000).text, ("missing",))
    with pytest.raises(jobs.SpiceError, match="no value for missing"):
        runner.run([broken, divider_deck(3000)])
    assert runner.pool is pool
    assert runner.run([divider_deck(4000)]) == [{"vout": pytest.approx(0.2)}]


@pytest.mark.spice
def test_given_executor_is_left_running(simulator, tmp_path):
    with ThreadPoolExecutor(max_workers=2) as executor:
        with Runner(simulator, build=tmp_path, executor=executor, quiet=True) as runner:
            runner.run([divider_deck(1000), divider_deck(3000)])
            assert runner.pool is None
            assert runner.cpu_seconds is None
        assert executor.submit(sum, (1, 2)).result() == 3


@pytest.mark.spice
def test_exit_without_close_ends_the_workers(tmp_path):
    script = (
        "import sys\n"
        "from pinmargin.jobs import Runner\n"
        "from pinmargin.kit import open_kit\n"
        "from pinmargin.spice import Simulator\n"
        "sys.path.insert(0, 'tests')\n"
        "from test_jobs import divider_deck, worker_pids\n"
        f"runner = Runner(Simulator(str(open_kit().osdi())), build='{tmp_path}', jobs=2, quiet=True)\n"
        "runner.run([divider_deck(1000)])\n"
        "print(' '.join(map(str, worker_pids(runner))))\n"
    )
    print("running a runner that is never closed")
    result = subprocess.run([PYTHON, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    pids = [int(pid) for pid in result.stdout.split()]
    assert len(pids) == 2
    assert not any(alive(pid) for pid in pids)


def test_ngspice_cpu_time_of_an_outside_executor_is_not_a_number(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=1) as executor:
        runner = Runner(Simulator("/nowhere/bsimcmg.osdi"), build=tmp_path, executor=executor, quiet=True)
        assert math.isnan(runner.ngspice_cpu_s())
        runner.close()
