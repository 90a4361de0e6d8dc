# Ring study: first-order link, planted series and fit

from dataclasses import dataclass, field

import numpy as np

from ..config import ConfigError, require
from ..jobs import Runner
from ..netlist import CellNetlist
from ..stress import BtiLaw, law_kind
from .extract import (FitError, PowerLaw, Series, degradation_rate, fit_power_law, least_error, link_fit,
                      largest_error, link_nonlinearity, single_ring_shift_mv, threshold_shift_mv)
from .oscillator import Condition, Ring

KIND_INDEX = {"pbti": 1, "nbti": 2}


def n_label(n: float) -> str:
    return f"n0p{round(n * 1000):03d}"


def transient_stop_s(settings: dict, frequency_hz: float) -> float:
    """Stop time of a timed ring: the settling and measured periods and a margin, at the fresh frequency, widened.

    The last measured crossing comes (settle + periods) periods after the first rise, which falls
    inside the first period, so the margin and the factor cover an aged or wobbled ring.
    """
    margin = require(settings, "stop_margin_periods", "ring")
    factor = require(settings, "stop_factor", "ring")
    if margin < 1 or factor < 1:
        raise ConfigError(f"[ring] stop_margin_periods = {margin} and stop_factor = {factor} must be at least 1")
    return (settings["settle_periods"] + settings["measure_periods"] + margin) / frequency_hz * factor


def series_times(config: dict) -> np.ndarray:
    ring = config["ring"]
    points = np.logspace(np.log10(ring["series_first_s"]), np.log10(ring["series_last_s"]), ring["series_points"])
    return np.concatenate([[0.0], points])


def series_indexes(config: dict, stride: int = 1) -> list[int]:
    """Indexes into series_times of t = 0 and every stride-th time, the first and the last included."""
    points = config["ring"]["series_points"]
    if not isinstance(stride, int) or isinstance(stride, bool) or stride < 1:
        raise ConfigError(f"a series stride of {stride!r} is not a whole number of at least 1")
    if (points - 1) % stride:
        raise ConfigError(f"a stride of {stride} over {points} series times would drop the last time; "
                          f"it must divide {points - 1}")
    return [0, *range(1, points + 1, stride)]


BENCH_KEYS = ("settle_periods", "measure_periods", "series_stride")


def bench_configuration(config: dict) -> tuple[dict, int]:
    """The configuration that the ring benches run and their series stride: [ring] with [ring.bench] over it.

    The supply study and calibration keep [ring] as it stands.
    """
    bench = config["ring"].get("bench", {})
    if not isinstance(bench, dict):
        raise ConfigError("[ring.bench] must be a table")
    unknown = sorted(set(bench) - set(BENCH_KEYS))
    if unknown:
        raise ConfigError(f"[ring.bench] has unknown keys {', '.join(unknown)}; keys: {', '.join(BENCH_KEYS)}")
    for key, value in bench.items():
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ConfigError(f"[ring.bench] {key} = {value!r} must be a whole number of at least 1")
    ring = {key: value for key, value in config["ring"].items() if key != "bench"}
    ring.update({key: value for key, value in bench.items() if key != "series_stride"})
    stride = bench.get("series_stride", 1)
    configured = dict(config, ring=ring)
    series_indexes(configured, stride)
    return configured, stride


def planted_laws(config: dict, n: float) -> dict[str, BtiLaw]:
    bti = config["bti"]
    return {
        kind: BtiLaw.from_target(kind, bti[f"{kind}_shift_mv"] * 1e-3, n, bti["voltage_exponent"],
                                 bti["reference_vdd"], bti["reference_years"])
        for kind in ("nbti", "pbti")
    }


def wobble(config: dict, kind: str, count: int) -> list[tuple[float, float]]:
    """Supply fraction and temperature offset for each time point, from a seeded generator.

    One draw serves every planted n of a ring pair, as one measurement campaign would, so the
    series of different n differ in n alone.
    """
    ring = config["ring"]
    generator = np.random.default_rng([config["seed"], KIND_INDEX[kind]])
    supply = generator.uniform(-ring["wobble_vdd_fraction"], ring["wobble_vdd_fraction"], count)
    temperature = generator.uniform(-ring["wobble_temp_k"], ring["wobble_temp_k"], count)
    return list(zip(supply.tolist(), temperature.tolist()))


@dataclass
class SeriesResult:
    n_planted: float
    series: Series
    shift_mv: np.ndarray
    planted_mv: np.ndarray
    fit: PowerLaw | None
    single: PowerLaw | None
    wobble: list[tuple[float, float]]
    planted_amplitude: float = float("nan")
    failures: list[str] = field(default_factory=list)

    @property
    def n_error(self) -> float | None:
        return None if self.fit is None else abs(self.fit.n - self.n_planted)

    @property
    def single_n_error(self) -> float | None:
        return None if self.single is None else abs(self.single.n - self.n_planted)

    @property
    def shift_recovery_error(self) -> float | None:
        """Relative error of the fitted shift against the planted one at the last stress time."""
        if self.fit is None:
            return None
        last = self.series.times_s[-1]
        return float(self.fit(last) / self.planted_mv[-1] - 1)


@dataclass
class RingStudy:
    kind: str
    cell: str
    condition: Condition
    rail_pin: str
    output_pin: str
    overdrives: dict[str, dict[str, float]]
    stressed: list[str]
    enable_device: str
    link_shifts_mv: list[float]
    link_frequencies_hz: list[float]
    link_per_mv: float
    link_nonlinearity: float
    enable_frequencies_hz: list[float]
    enable_link_per_mv: float
    series: list[SeriesResult] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    @property
    def failures(self) -> list[str]:
        return self.problems + [failure for result in self.series for failure in result.failures]

    def figures(self) -> dict[str, float]:
        """Figures of the study; a figure whose fit failed is left out, never given a value."""
        figures = {}
        for result in self.series:
            label = n_label(result.n_planted)
            if result.fit is not None:
                figures[f"n_error_{label}"] = result.n_error
                figures[f"n_fit_{label}"] = result.fit.n
                figures[f"a_fit_{label}"] = result.fit.amplitude
            if result.single is not None:
                figures[f"single_ring_n_error_{label}"] = result.single_n_error
        if self.series and all(result.single is not None for result in self.series):
            figures["single_ring_n_error_min"] = least_error(
                {n_label(result.n_planted): result.single_n_error for result in self.series})[1]
        if self.series and all(result.fit is not None for result in self.series):
            figures["shift_recovery_error_pct_max"] = 100 * largest_error(
                {n_label(result.n_planted): result.shift_recovery_error for result in self.series})[1]
        figures["link_pct_per_mv"] = self.link_per_mv * 100
        figures["link_nonlinearity_pct"] = self.link_nonlinearity * 100
        figures["enable_link_pct_per_mv"] = self.enable_link_per_mv * 100
        figures["fresh_freq_ghz"] = self.link_frequencies_hz[0] * 1e-9
        return figures


def planted_series_decks(ring: Ring, config: dict, condition: Condition, overdrives: dict[str, dict[str, float]],
                         stop_s: float, planted_n: list[float], stride: int = 1) -> tuple[list, list]:
    """Decks of every planted series, sensitive and insensitive at each time, with the plan of each n.

    A stride keeps t = 0 and every stride-th time with its own wobble draw, so its decks are a
    subset of the full series' decks.
    """
    settings = config["ring"]
    indexes = series_indexes(config, stride)
    every_time = series_times(config)
    every_draw = wobble(config, ring.kind, len(every_time))
    times = every_time[indexes]
    draws = [every_draw[index] for index in indexes]
    decks, plans = [], []
    for n in planted_n:
        laws = planted_laws(config, n)
        plans.append((n, laws, draws))
        for time_s, (supply, temperature) in zip(times, draws):
            wobbled = Condition(condition.vdd * (1 + supply), condition.temp + temperature)
            for wiring in ("sensitive", "insensitive"):
                shifts = ring.planted_shifts(laws, overdrives[wiring], time_s, condition.vdd)

                # Name the unshifted decks of t = 0 alike for every n, so that each is simulated once
                label = f"t {time_s:.4g} s" if time_s == 0 else f"n {n:.4f} t {time_s:.4g} s"
                decks.append(ring.transient_deck(wiring, wobbled, shifts, stop_s, settings["step_ps"],
                                                 settings["settle_periods"], settings["measure_periods"], label))
    return decks, plans


def _fit_or_failure(times, shift_mv, what: str, failures: list[str]) -> PowerLaw | None:
    try:
        return fit_power_law(times, shift_mv)
    except FitError as error:
        failures.append(f"{what}: {error}")
        return None


def run_ring_study(kind: str, config: dict, cell: CellNetlist, models: str, condition: Condition,
                   runner: Runner, log=print, planted_n: list[float] | None = None,
                   series: bool = True, series_stride: int = 1) -> RingStudy:
    settings = config["ring"]
    ring = Ring(kind, cell, settings["stages"], models)
    step_ps = settings["step_ps"]
    settle, periods = settings["settle_periods"], settings["measure_periods"]
    log(f"{kind}: {cell.cell}, previous stage on {ring.rail_pin} (rail device) in the sensitive wiring, "
        f"{condition.vdd:g} V, {condition.temp:g} C")

    # Find the stress of every device in the stopped rings and the fresh period
    op_decks = [ring.operating_point_deck(wiring, condition) for wiring in ("sensitive", "insensitive")]
    probe = ring.transient_deck("sensitive", condition, {}, settings["probe_stop_ns"] * 1e-9, step_ps, settle,
                                periods, "fresh probe")
    op_sensitive, op_insensitive, probe_result = runner.run(op_decks + [probe], label=f"{kind} stress and probe")
    overdrives = {"sensitive": ring.overdrives(op_sensitive), "insensitive": ring.overdrives(op_insensitive)}
    stressed = ring.stressed_devices(overdrives["sensitive"], condition.vdd, ring.polarity)
    if not stressed:
        raise RuntimeError(f"{kind}: no {ring.polarity} device of the stopped sensitive ring is stressed")
    enable_device = ring.enable_device("insensitive")
    stop_s = transient_stop_s(settings, probe_result["freq"])
    log(f"{kind}: stressed {ring.polarity} devices {', '.join(stressed)}; fresh ring at "
        f"{probe_result['freq'] * 1e-9:.4f} GHz; transient stop {stop_s * 1e9:.3f} ns")

    # Sweep the first-order link and the enable device of the insensitive ring
    shifts_mv = [float(value) for value in settings["link_shifts_mv"]]
    if shifts_mv[0] != 0:
        raise ValueError("the link sweep must start at 0 mV")
    link_decks = [
        ring.transient_deck("sensitive", condition, {name: mv * 1e-3 for name in stressed}, stop_s, step_ps,
                            settle, periods, f"link {mv:g} mV")
        for mv in shifts_mv
    ]
    enable_decks = [
        ring.transient_deck("insensitive", condition, {enable_device: mv * 1e-3}, stop_s, step_ps, settle,
                            periods, f"enable {mv:g} mV")
        for mv in shifts_mv
    ]

    link_results = runner.run(link_decks + enable_decks, label=f"{kind} link")
    link_frequencies = [result["freq"] for result in link_results[: len(shifts_mv)]]
    enable_frequencies = [result["freq"] for result in link_results[len(shifts_mv):]]
    link_rates = degradation_rate(link_frequencies)
    link_per_mv = link_fit(shifts_mv, link_rates)
    enable_link_per_mv = link_fit(shifts_mv, degradation_rate(enable_frequencies))
    study = RingStudy(
        kind=kind, cell=cell.cell, condition=condition, rail_pin=ring.rail_pin, output_pin=ring.output_pin,
        overdrives=overdrives, stressed=stressed, enable_device=enable_device, link_shifts_mv=shifts_mv,
        link_frequencies_hz=link_frequencies, link_per_mv=link_per_mv,
        link_nonlinearity=link_nonlinearity(shifts_mv, link_rates, link_per_mv),
        enable_frequencies_hz=enable_frequencies, enable_link_per_mv=enable_link_per_mv,
    )
    log(f"{kind}: link S = {link_per_mv * 100:.4f} %/mV, enable device {enable_device} "
        f"{enable_link_per_mv * 100:.4f} %/mV")

    # Stop at a link that is not positive, which leaves no shift to extract
    if not link_per_mv > 0:
        study.problems.append(f"{kind}: first-order link S = {link_per_mv * 100:.4g} %/mV is not positive, "
                              "so no threshold shift is extracted")
        log(f"extraction failed: {study.problems[-1]}")
        return study

    # Simulate every planted series
    times = series_times(config)[series_indexes(config, series_stride)]
    series_decks, plans = planted_series_decks(ring, config, condition, overdrives, stop_s,
                                               (planted_n or settings["planted_n"]) if series else [], series_stride)
    series_results = runner.run(series_decks, label=f"{kind} series")

    # Extract and fit each series
    for index, (n, laws, draws) in enumerate(plans):
        chunk = series_results[index * 2 * len(times): (index + 1) * 2 * len(times)]
        series = Series(times, [result["freq"] for result in chunk[0::2]], [result["freq"] for result in chunk[1::2]])
        shift_mv = threshold_shift_mv(series, link_per_mv)
        planted = np.array([
            1e3 * laws[law_kind(ring.polarity)].shift(time_s, overdrives["sensitive"][stressed[0]], condition.vdd)
            for time_s in times
        ])
        failures: list[str] = []
        label = f"{kind} planted n {n:.4f}"
        fit = _fit_or_failure(times, shift_mv, f"{label}, ring pair", failures)
        single = _fit_or_failure(times, single_ring_shift_mv(series, link_per_mv), f"{label}, sensitive ring alone",
                                 failures)
        amplitude = 1e3 * laws[law_kind(ring.polarity)].amplitude(condition.vdd)
        result = SeriesResult(n, series, shift_mv, planted, fit, single, draws, amplitude, failures)
        study.series.append(result)
        for failure in failures:
            log(f"fit failed: {failure}")
        if fit is not None and single is not None:
            log(f"{kind}: planted n {n:.4f}, fitted {fit.n:.4f} (error {result.n_error:.4f}), "
                f"sensitive ring alone {single.n:.4f} (error {result.single_n_error:.4f})")
    return study
