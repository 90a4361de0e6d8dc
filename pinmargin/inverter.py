# Inverter check of the series gate source

from dataclasses import dataclass

import numpy as np

from .jobs import Runner
from .netlist import CellNetlist
from .ring.oscillator import Condition
from .spice import CELL_FILE, render

BETA_WINDOW_MV = 5.0


class InverterError(RuntimeError):
    pass


def samples(result: dict[str, float], name: str) -> np.ndarray:
    count = int(result["count"])
    try:
        return np.array([result[f"{name}_{index}"] for index in range(count)])
    except KeyError as missing:
        raise InverterError(f"sweep sample {missing} missing") from None


def gain_curve(vin: np.ndarray, vout: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Central-difference gain -dVout/dVin at the inner samples of an evenly stepped sweep."""
    if vin.size < 3 or vin.shape != vout.shape:
        raise InverterError("a transfer curve needs at least three matching samples")
    steps = np.diff(vin)
    if np.any(steps <= 0) or not np.allclose(steps, steps[0], rtol=1e-3):
        raise InverterError("the input sweep is not evenly stepped")
    gain = -(vout[2:] - vout[:-2]) / (vin[2:] - vin[:-2])
    return vin[1:-1], gain


def peak_by_parabola(x: np.ndarray, y: np.ndarray) -> float:
    """Vertex of the parabola through the three largest samples, which must be neighbours inside the sweep."""
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise InverterError("the gain curve has a missing sample")
    order = np.argsort(y)[::-1]
    top = int(order[0])
    if top == 0 or top == y.size - 1:
        raise InverterError(f"the largest gain lies on the {'first' if top == 0 else 'last'} sample of the sweep")
    if sorted(order[:3].tolist()) != [top - 1, top, top + 1]:
        raise InverterError(f"the three largest gain samples {sorted(order[:3].tolist())} are not neighbours")
    left, middle, right = y[top - 1], y[top], y[top + 1]
    curvature = left - 2 * middle + right
    if curvature >= 0:
        raise InverterError("the gain has no maximum at its largest sample")
    step = x[top + 1] - x[top]
    return float(x[top] + step * (left - right) / (2 * curvature))


def sqrt_current_slope(vgs: np.ndarray, current: np.ndarray) -> float:
    if not np.all(current > 0):
        raise InverterError("a device current in the beta sweep is not positive")
    return float(abs(np.polyfit(vgs, np.sqrt(current), 1)[0]))


def predicted_shift(dvtp_mv: float, beta_ratio: float) -> float:
    """Movement of the switching point for a PMOS shift: dVTP / (1 + sqrt(beta_n / beta_p))."""
    if not beta_ratio > 0:
        raise InverterError(f"beta_n / beta_p = {beta_ratio} must be positive")
    return dvtp_mv / (1 + np.sqrt(beta_ratio))


@dataclass
class InverterResult:
    switch_fresh_v: float
    switch_aged_v: float
    beta_ratio: float
    dvtp_mv: float

    @property
    def shift_mv(self) -> float:
        """Downward movement of the maximum-gain point; a weaker PMOS moves it down."""
        return (self.switch_fresh_v - self.switch_aged_v) * 1e3

    @property
    def predicted_mv(self) -> float:
        return predicted_shift(self.dvtp_mv, self.beta_ratio)

    @property
    def error_pct(self) -> float:
        return abs(self.shift_mv - self.predicted_mv) / self.predicted_mv * 100

    def figures(self) -> dict[str, float]:
        return {
            "shift_error_pct": self.error_pct,
            "shift_mv": self.shift_mv,
            "predicted_mv": self.predicted_mv,
            "switch_fresh_v": self.switch_fresh_v,
            "beta_ratio": self.beta_ratio,
        }


def _instance(cell: CellNetlist) -> str:
    connection = {"VSS": "vss", "VDD": "vdd", "A": "a", "Y": "y"}
    missing = [port for port in cell.ports if port not in connection]
    if missing:
        raise InverterError(f"{cell.cell}: ports {missing} are not those of an inverter")
    return "xinv " + " ".join(connection[port] for port in cell.ports) + f" {cell.cell}"


def _deck(cell, models, condition, shifts, start, stop, step, hold_output, label):
    vectors = [("vin", "v(a)"), ("vout", "v(y)")] if not hold_output else [
        ("vin", "v(a)"), ("isupply", "-i(vdd)"), ("iground", "i(vss)")]
    measures = ["count"]
    sweep_points = int(round((stop - start) / step)) + 1
    for name, _ in vectors:
        measures.extend(f"{name}_{index}" for index in range(sweep_points))
    return render(
        "inverter_dc.sp.j2", f"inverter_{label}", measures, files={CELL_FILE: cell.text(shifts)},
        title=f"{cell.cell} DC {label}", models=models, netlist=CELL_FILE, temp=condition.temp,
        vdd=condition.vdd, start=f"{start:.6f}", stop=f"{stop:.6f}", step=f"{step:.6g}",
        hold_output=hold_output, instance=_instance(cell), vectors=vectors,
    )


def switching_point(result: dict[str, float]) -> float:
    vin, gain = gain_curve(samples(result, "vin"), samples(result, "vout"))
    return peak_by_parabola(vin, gain)


def run_inverter_check(config: dict, cell: CellNetlist, models: str, condition: Condition, runner: Runner,
                       log=print) -> InverterResult:
    settings = config["inverter"]
    step = settings["sweep_step_mv"] * 1e-3
    dvtp_mv = float(settings["pmos_shift_mv"])
    pmos = [name for name, device in cell.devices.items() if device.polarity == "pmos"]
    if not pmos:
        raise InverterError(f"{cell.cell} has no PMOS device")
    aged = {name: dvtp_mv * 1e-3 for name in pmos}

    # Locate the maximum-gain point, fresh and aged
    fresh, shifted = runner.run([
        _deck(cell, models, condition, {}, 0.0, condition.vdd, step, False, "transfer fresh"),
        _deck(cell, models, condition, aged, 0.0, condition.vdd, step, False, f"transfer PMOS {dvtp_mv:g} mV"),
    ], label="inverter transfer")
    switch_fresh = switching_point(fresh)
    switch_aged = switching_point(shifted)

    # Take each beta from sqrt(Id) against Vgs at the fresh switching point, Vds = VDD/2
    window = BETA_WINDOW_MV * 1e-3
    start = round((switch_fresh - window) / step) * step
    (currents,) = runner.run([
        _deck(cell, models, condition, {}, start, start + 2 * window, step, True, "beta sweep"),
    ], label="inverter beta")
    vin = samples(currents, "vin")
    slope_n = sqrt_current_slope(vin, samples(currents, "iground"))
    slope_p = sqrt_current_slope(condition.vdd - vin, samples(currents, "isupply"))
    result = InverterResult(switch_fresh, switch_aged, (slope_n / slope_p) ** 2, dvtp_mv)
    log(f"inverter: switching point {switch_fresh * 1e3:.2f} mV, moved {result.shift_mv:.2f} mV for a PMOS shift "
        f"of {dvtp_mv:g} mV, predicted {result.predicted_mv:.2f} mV (beta_n/beta_p {result.beta_ratio:.3f}), "
        f"error {result.error_pct:.2f}%")
    return result
