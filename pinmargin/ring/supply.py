# Supply study and calibration

from dataclasses import dataclass, field

import numpy as np

from .. import calibration
from ..stress import SECONDS_PER_YEAR
from .extract import FitError, PowerLaw, fit_power_law
from .oscillator import Condition
from .study import RingStudy, SeriesResult, planted_laws, run_ring_study


@dataclass
class SupplyPoint:
    vdd: float
    study: RingStudy
    series: SeriesResult
    held: PowerLaw | None
    planted_amplitude_mv: float

    @property
    def free(self) -> PowerLaw | None:
        return self.series.fit


@dataclass
class KindSupplyStudy:
    kind: str
    n_planted: float
    n_held: float
    points: list[SupplyPoint] = field(default_factory=list)
    m: float | None = None
    amplitude_ref_mv: float | None = None
    failures: list[str] = field(default_factory=list)

    def point(self, vdd: float) -> SupplyPoint:
        for point in self.points:
            if abs(point.vdd - vdd) < 1e-9:
                return point
        raise KeyError(f"no supply {vdd} in the {self.kind} study")


def _series_of(study: RingStudy, n: float) -> SeriesResult:
    for result in study.series:
        if abs(result.n_planted - n) < 1e-9:
            return result
    raise ValueError(f"{study.kind}: no series with planted n {n}")


def run_supply_study(config: dict, cells: dict, models: str, runner, log=print,
                     kinds=("nbti", "pbti")) -> list[KindSupplyStudy]:
    """Fit A, n and B at the stress supply, then A and B with n held at every lower supply."""
    ring = config["ring"]
    supplies = sorted(float(vdd) for vdd in ring["study_vdds"])
    stress_vdd = float(ring["stress_vdd"])
    if stress_vdd not in supplies:
        raise ValueError(f"the stress supply {stress_vdd} V must be one of the study supplies {supplies}")
    temp = float(ring["stress_temp"])
    reference_vdd = float(config["bti"]["reference_vdd"])
    results = []

    for kind in kinds:
        n_planted = float(config["calibration"][f"{kind}_n"])
        if not any(abs(n_planted - n) < 1e-9 for n in ring["planted_n"]):
            raise ValueError(f"calibration n {n_planted} of {kind} is not a planted n of the ring series")

        # Fit n at the stress supply, with every planted n
        top = run_ring_study(kind, config, cells[kind], models, Condition(stress_vdd, temp), runner, log=log)
        top_series = _series_of(top, n_planted)
        if top_series.fit is None:
            study = KindSupplyStudy(kind, n_planted, float("nan"))
            study.failures += top.failures or [f"{kind}: no fit at {stress_vdd} V"]
            results.append(study)
            continue
        study = KindSupplyStudy(kind, n_planted, top_series.fit.n)
        studies = {stress_vdd: top}

        # Run the calibration series at the lower supplies
        for vdd in supplies:
            if vdd != stress_vdd:
                studies[vdd] = run_ring_study(kind, config, cells[kind], models, Condition(vdd, temp), runner,
                                              log=log, planted_n=[n_planted])

        # Hold n at its stress-supply value and fit A and B at each supply
        for vdd in supplies:
            ring_study = studies[vdd]
            study.failures += ring_study.failures
            series = _series_of(ring_study, n_planted) if ring_study.series else None
            held = None
            if series is not None:
                try:
                    held = fit_power_law(series.series.times_s, series.shift_mv, fixed_n=study.n_held)
                except FitError as error:
                    study.failures.append(f"{kind} at {vdd} V with n held: {error}")
            planted = planted_laws(config, n_planted)[kind].amplitude(vdd) * 1e3
            if series is not None:
                study.points.append(SupplyPoint(vdd, ring_study, series, held, planted))
            log(f"{kind} at {vdd:g} V: A = {held.amplitude if held else float('nan'):.4f} mV/s^n with n held "
                f"at {study.n_held:.4f}, planted {planted:.4f}")

        # Fit the voltage exponent through A(V)
        held_amplitudes = [point.held.amplitude for point in study.points if point.held is not None]
        if len(held_amplitudes) == len(supplies):
            study.m, study.amplitude_ref_mv = calibration.power_law_through(supplies, held_amplitudes, reference_vdd)
            log(f"{kind}: voltage exponent m = {study.m:.3f}, A({reference_vdd:g} V) = {study.amplitude_ref_mv:.4f} "
                f"mV/s^n")
        else:
            study.failures.append(f"{kind}: A is missing at a supply, so m is not fitted")
        results.append(study)
    return results


def write_calibration(path, studies: list[KindSupplyStudy], config: dict, identity: dict) -> None:
    failures = [failure for study in studies for failure in study.failures]
    if failures:
        raise calibration.CalibrationError("calibration not written: " + "; ".join(failures))
    supplies = [point.vdd for point in studies[0].points]
    header = [
        f"Generated by `{identity['command']}` (pinmargin/ring/supply.py); edit the generator, not this file.",
        f"Made at commit {identity['commit']} on {identity['date']}.",
        "Planted ring series fitted with the sensitive-minus-insensitive subtraction. Amplitudes are in mV/s^n,",
        "and A(V) = amplitude_ref_mv * (V / reference_vdd)^m at any supply.",
    ]
    head = {
        "kit": config.get("kit", "asap7"), "process": "tt", "stress_temp": float(config["ring"]["stress_temp"]),
        "reference_vdd": float(config["bti"]["reference_vdd"]), "supplies": supplies,
        "command": identity["command"], "commit": identity["commit"],
    }
    kinds = {
        study.kind: {
            "n": study.n_held, "m": study.m, "amplitude_ref_mv": study.amplitude_ref_mv,
            "fitted_amplitudes_mv": [point.held.amplitude for point in study.points],
            "planted_n": study.n_planted,
        }
        for study in studies
    }
    calibration.write(path, header, head, kinds)


def ten_year_shift_mv(cal: calibration.Calibration, kind: str, years: float, vdd: float) -> float:
    """Full-overdrive DC shift from the calibration, as the Release 2 netlists will use it."""
    return cal[kind].dc_shift_mv(years * SECONDS_PER_YEAR, vdd, vdd)
