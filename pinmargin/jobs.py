# Parallel ngspice runs with a result cache

import json
import os
import resource
import shutil
import signal
import sqlite3
import sys
import time
import weakref
from concurrent.futures import FIRST_COMPLETED, BrokenExecutor, Executor, ProcessPoolExecutor, wait
from pathlib import Path

from .spice import Deck, Simulator, SpiceError, deck_key, run_deck


class ResultCache:
    """Results by deck key in SQLite; only the client process writes it."""

    def __init__(self, path: Path):
        self.path = Path(path)
        self.connection: sqlite3.Connection | None = None

    # Open the file only once it exists or a result is stored, so a failed command leaves no empty cache
    def _connect(self, create: bool) -> sqlite3.Connection | None:
        if self.connection is None and (create or self.path.is_file()):
            self.path.parent.mkdir(parents=True, exist_ok=True)
            self.connection = sqlite3.connect(self.path, timeout=120)
            self.connection.execute("pragma journal_mode=wal")
            self.connection.execute(
                "create table if not exists result (key text primary key, deck text, values_json text, created real)"
            )
            self.connection.commit()
        return self.connection

    def get(self, key: str) -> dict[str, float] | None:
        connection = self._connect(create=False)
        if connection is None:
            return None
        row = connection.execute("select values_json from result where key = ?", (key,)).fetchone()
        return None if row is None else json.loads(row[0])

    def put(self, key: str, deck_name: str, values: dict[str, float]) -> None:
        connection = self._connect(create=True)
        connection.execute(
            "insert or replace into result values (?, ?, ?, ?)", (key, deck_name, json.dumps(values), time.time())
        )
        connection.commit()

    def count(self) -> int:
        connection = self._connect(create=False)
        return 0 if connection is None else connection.execute("select count(*) from result").fetchone()[0]

    def close(self) -> None:
        if self.connection is not None:
            self.connection.close()
            self.connection = None


class Progress:
    """A one-line progress bar on stderr."""

    def __init__(self, label: str, total: int, stream=None):
        self.label = label
        self.total = total
        self.done = 0
        self.stream = stream or sys.stderr
        self.started = time.monotonic()
        self.interactive = self.stream.isatty()
        self.last_line = 0.0

    def step(self, count: int = 1) -> None:
        self.done += count
        now = time.monotonic()
        final = self.done >= self.total
        if not self.interactive and not final and now - self.last_line < 10:
            return
        self.last_line = now
        width = 30
        filled = int(width * self.done / max(self.total, 1))
        bar = "#" * filled + "." * (width - filled)
        text = f"{self.label} [{bar}] {self.done}/{self.total} runs, {now - self.started:.0f} s"
        end = "\n" if final or not self.interactive else ""
        self.stream.write(("\r" if self.interactive else "") + text + end)
        self.stream.flush()


def _task(deck: Deck, folder: str, simulator: Simulator) -> dict[str, float]:
    values = run_deck(deck, Path(folder), simulator)
    shutil.rmtree(folder, ignore_errors=True)
    return values


def _measured_task(deck: Deck, folder: str, simulator: Simulator) -> tuple[dict[str, float], float]:
    # Measure the ngspice CPU time in the worker, because the client counts a worker's children only once
    # the pool is shut down
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = _task(deck, folder, simulator)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return values, cpu_seconds(before, after)


def cpu_seconds(before, after) -> float:
    """User and system CPU time between two getrusage readings."""
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def _ignore_interrupt() -> None:
    # Workers and their ngspice ignore Ctrl-C; the client stops them and cleans up
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def default_jobs() -> int:
    """One worker for each CPU this process may run on."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def _remove_if_empty(folder: Path) -> None:
    try:
        folder.rmdir()
    except OSError:
        pass


class Tally:
    """Decks and ngspice CPU-seconds of every runner of this process."""

    def __init__(self):
        self.simulated = 0
        self.cached = 0
        self.cpu_seconds = 0.0
        self.outside = 0

    def counts(self) -> list:
        return [self.simulated, self.cached, self.cpu_seconds, self.outside]

    def add(self, counts: list) -> None:
        """Add the counts of another process, as counts() gave them."""
        simulated, cached, cpu_seconds, outside = counts
        self.simulated += simulated
        self.cached += cached
        self.cpu_seconds += cpu_seconds
        self.outside += outside

    def line(self) -> str:
        text = (f"ngspice: {self.simulated} decks simulated, {self.cached} read from the cache, "
                f"{self.cpu_seconds:.1f} CPU-s")
        if self.outside:
            text += f", {self.outside} of the decks on an outside executor, whose CPU time is not counted"
        return text


TALLY = Tally()


class Runner:
    """Runs decks through an executor; a repeated deck is read from the cache."""

    def __init__(self, simulator: Simulator, build: Path = Path("build"), jobs: int | None = None,
                 executor: Executor | None = None, quiet: bool = False):
        self.simulator = simulator
        self.build = Path(build)
        self.jobs = jobs or default_jobs()
        self.executor = executor
        self.quiet = quiet
        self.cache = ResultCache(self.build / "cache.sqlite")
        self.simulated = 0
        self.cached = 0
        # Leave the CPU time unknown on a given executor, because its worker threads share one count
        self.cpu_seconds: float | None = 0.0 if executor is None else None
        self.pool: ProcessPoolExecutor | None = None
        self.closed = False
        self._pool_finalizer: weakref.finalize | None = None

    def __enter__(self) -> "Runner":
        return self

    def __exit__(self, *exception) -> None:
        self.close()

    def ngspice_cpu_s(self) -> float:
        """CPU seconds of the ngspice runs so far, or NaN with an outside executor, whose threads share one count."""
        return float("nan") if self.cpu_seconds is None else self.cpu_seconds

    def close(self) -> None:
        """Shut the process pool down and close the cache; a later run() raises."""
        self._shutdown_pool()
        self.cache.close()
        self.closed = True

    def _own_pool(self) -> ProcessPoolExecutor:
        # Start the pool once and keep it for every later batch; a finalizer shuts it down at interpreter
        # exit for a caller that never closes the runner
        if self.pool is None:
            self.pool = ProcessPoolExecutor(max_workers=self.jobs, initializer=_ignore_interrupt)
            self._pool_finalizer = weakref.finalize(self, _shutdown, self.pool)
        return self.pool

    def _shutdown_pool(self) -> None:
        if self._pool_finalizer is not None:
            self._pool_finalizer()
        self.pool = None
        self._pool_finalizer = None

    def run(self, decks: list[Deck], label: str = "ngspice") -> list[dict[str, float]]:
        if self.closed:
            raise RuntimeError("the runner is closed; open a new Runner to run more decks")
        if not decks:
            return []
        keys = [deck_key(deck, self.simulator) for deck in decks]
        results: list[dict[str, float] | None] = [self.cache.get(key) for key in keys]
        missing: dict[str, list[int]] = {}
        for index, (key, result) in enumerate(zip(keys, results)):
            if result is None:
                missing.setdefault(key, []).append(index)
            else:
                self.cached += 1
                TALLY.cached += 1
        progress = Progress(label, len(decks), stream=open(os.devnull, "w") if self.quiet else None)
        progress.step(len(decks) - sum(len(indices) for indices in missing.values()))
        if missing:
            self._simulate(decks, keys, missing, results, progress)
        return [dict(result) for result in results]

    def _simulate(self, decks, keys, missing, results, progress) -> None:
        own = self.executor is None
        executor = self._own_pool() if own else self.executor
        folders = []
        futures = {}
        try:
            for key, indices in missing.items():
                folder = str((self.build / "runs" / key[:20]).resolve())
                folders.append(folder)
                future = executor.submit(_measured_task if own else _task, decks[indices[0]], folder,
                                         self.simulator)
                futures[future] = key
            pending = set(futures)
            while pending:
                done, pending = wait(pending, return_when=FIRST_COMPLETED)
                for future in done:
                    key = futures[future]
                    error = future.exception()
                    if error is not None:
                        for other in pending:
                            other.cancel()
                        if isinstance(error, SpiceError):
                            raise SpiceError(str(error)) from error
                        raise error
                    values = future.result()
                    if own:
                        values, seconds = values
                        self.cpu_seconds += seconds
                        TALLY.cpu_seconds += seconds
                    else:
                        TALLY.outside += 1
                    indices = missing[key]
                    self.cache.put(key, decks[indices[0]].name, values)
                    self.simulated += 1
                    TALLY.simulated += 1
                    for index in indices:
                        results[index] = values
                    progress.step(len(indices))
        except KeyboardInterrupt:
            # Let the running decks end, then drop every run folder of this batch
            if own:
                self._shutdown_pool()
            for folder in folders:
                shutil.rmtree(folder, ignore_errors=True)
            _remove_if_empty(self.build / "runs")
            raise
        except BaseException as error:
            if own:
                self._end_batch(futures, error)
            raise

    def _end_batch(self, futures, error: BaseException) -> None:
        # Cancel the queued decks and wait for the running ones, because a caller that runs the batch again
        # would otherwise share their run folders; a pool that lost a worker is dropped for a new one
        for future in futures:
            future.cancel()
        wait(futures)
        if isinstance(error, BrokenExecutor):
            self._shutdown_pool()


def _shutdown(pool: ProcessPoolExecutor) -> None:
    pool.shutdown(wait=True, cancel_futures=True)
