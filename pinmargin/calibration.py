# Calibration file

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .stress import SECONDS_PER_YEAR, BtiLaw

KINDS = ("nbti", "pbti")


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class KindCalibration:
    """A(V) = amplitude_ref * (V / reference_vdd)^m in mV/s^n, and the shift law A(V) t^n (Vov/V)^m."""

    kind: str
    n: float
    m: float
    amplitude_ref_mv: float
    reference_vdd: float
    supplies: tuple[float, ...]
    fitted_amplitudes_mv: tuple[float, ...]

    def __post_init__(self):
        if not 0 < self.n < 1:
            raise CalibrationError(f"[{self.kind}] n = {self.n} lies outside (0, 1)")
        if not self.m > 0:
            raise CalibrationError(f"[{self.kind}] voltage exponent m = {self.m} must be positive")
        if not self.amplitude_ref_mv > 0:
            raise CalibrationError(f"[{self.kind}] amplitude_ref_mv = {self.amplitude_ref_mv} must be positive")
        if len(self.fitted_amplitudes_mv) != len(self.supplies):
            raise CalibrationError(f"[{self.kind}] has {len(self.fitted_amplitudes_mv)} fitted amplitudes "
                                   f"for {len(self.supplies)} supplies")
        if not all(value > 0 for value in self.fitted_amplitudes_mv):
            raise CalibrationError(f"[{self.kind}] a fitted amplitude is not positive")

    @property
    def law(self) -> BtiLaw:
        return BtiLaw(self.kind, self.amplitude_ref_mv * 1e-3, self.n, self.m, self.reference_vdd)

    def amplitude_mv(self, vdd: float) -> float:
        if not vdd > 0:
            raise CalibrationError(f"supply {vdd} must be positive")
        return 1e3 * self.law.amplitude(vdd)

    def dc_shift_mv(self, time_s: float, vdd: float, overdrive_v: float) -> float:
        """DC shift after time_s at supply vdd for a device with stress overdrive overdrive_v."""
        if not time_s >= 0:
            raise CalibrationError(f"mission time {time_s} is negative or missing")
        if not math.isfinite(overdrive_v):
            raise CalibrationError("overdrive is missing")
        if not vdd > 0:
            raise CalibrationError(f"supply {vdd} must be positive")
        return 1e3 * self.law.shift(time_s, overdrive_v, vdd)


@dataclass(frozen=True)
class Calibration:
    kit: str
    process: str
    stress_temp: float
    reference_vdd: float
    supplies: tuple[float, ...]
    command: str
    commit: str
    kinds: dict

    def __getitem__(self, kind: str) -> KindCalibration:
        if kind not in self.kinds:
            raise CalibrationError(f"no calibration for {kind!r}")
        return self.kinds[kind]

    def dc_shift_mv(self, kind: str, years: float, vdd: float, overdrive_v: float) -> float:
        return self[kind].dc_shift_mv(years * SECONDS_PER_YEAR, vdd, overdrive_v)


def _field(table: dict, key: str, where: str, kind=float):
    if key not in table:
        raise CalibrationError(f"{where} has no field {key}")
    value = table[key]
    try:
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TypeError
            return float(value)
        if kind is list:
            if not isinstance(value, list) or not value:
                raise TypeError
            if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
                raise TypeError
            return tuple(float(item) for item in value)
        if not isinstance(value, str):
            raise TypeError
        return value
    except (TypeError, ValueError):
        raise CalibrationError(f"{where} field {key} = {value!r} is not a {kind.__name__}") from None


def _kind(path: Path, fields: dict) -> KindCalibration:
    try:
        return KindCalibration(**fields)
    except CalibrationError as error:
        raise CalibrationError(f"{path}: {error}") from None


def load(path: Path) -> Calibration:
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"calibration file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CalibrationError(f"{path}: {error}") from None
    if "calibration" not in data:
        raise CalibrationError(f"{path} has no [calibration] table")
    head = data["calibration"]
    where = f"{path} [calibration]"
    reference_vdd = _field(head, "reference_vdd", where)
    supplies = _field(head, "supplies", where, list)
    if not (math.isfinite(reference_vdd) and reference_vdd > 0):
        raise CalibrationError(f"{where} field reference_vdd = {reference_vdd} must be a positive supply")
    if not all(math.isfinite(vdd) and vdd > 0 for vdd in supplies):
        raise CalibrationError(f"{where} field supplies = {list(supplies)} must hold positive supplies")
    kinds = {}
    for kind in KINDS:
        if kind not in data:
            raise CalibrationError(f"{path} has no [{kind}] table")
        table = data[kind]
        place = f"{path} [{kind}]"
        kinds[kind] = _kind(path, dict(
            kind=kind, n=_field(table, "n", place), m=_field(table, "m", place),
            amplitude_ref_mv=_field(table, "amplitude_ref_mv", place), reference_vdd=reference_vdd,
            supplies=supplies, fitted_amplitudes_mv=_field(table, "fitted_amplitudes_mv", place, list),
        ))
    return Calibration(
        kit=_field(head, "kit", where, str), process=_field(head, "process", where, str),
        stress_temp=_field(head, "stress_temp", where), reference_vdd=reference_vdd, supplies=supplies,
        command=_field(head, "command", where, str), commit=_field(head, "commit", where, str), kinds=kinds,
    )


def power_law_through(supplies, amplitudes_mv, reference_vdd: float) -> tuple[float, float]:
    """Least-squares line through log A against log V: return (m, A at reference_vdd)."""
    supplies = np.asarray(supplies, dtype=float)
    amplitudes = np.asarray(amplitudes_mv, dtype=float)
    if supplies.size < 2 or supplies.shape != amplitudes.shape:
        raise CalibrationError("the voltage exponent needs amplitudes at two supplies or more")
    if not (np.all(supplies > 0) and np.all(amplitudes > 0)):
        raise CalibrationError("supplies and amplitudes must be positive to fit A(V)")
    slope, intercept = np.polyfit(np.log(supplies / reference_vdd), np.log(amplitudes), 1)
    return float(slope), float(np.exp(intercept))


def write(path: Path, header: list[str], head: dict, kinds: dict[str, dict]) -> None:
    """Write the calibration; the generated-file header comes first."""
    def value(item):
        if isinstance(item, str):
            return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
        if isinstance(item, (list, tuple)):
            return "[" + ", ".join(value(element) for element in item) + "]"
        return repr(float(item)) if isinstance(item, float) else str(item)

    lines = [f"# {line}" for line in header] + ["", "[calibration]"]
    lines += [f"{key} = {value(item)}" for key, item in head.items()]
    for kind, table in kinds.items():
        lines += ["", f"[{kind}]"] + [f"{key} = {value(item)}" for key, item in table.items()]
    text = "\n".join(lines) + "\n"
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CalibrationError(f"calibration text for {path} does not read back: {error}") from None
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".new")
    temporary.write_text(text)
    temporary.replace(path)
