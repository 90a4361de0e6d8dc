# Ageing states and scaled netlists

import math
from dataclasses import dataclass

from ..ageing import DeviceStress
from ..calibration import Calibration
from ..netlist import CellNetlist
from ..stress import law_kind

KINDS = ("nmos", "pmos")
CLASS_FACTOR = {"DC": 1.0, "AC": 0.5, "unstressed": 0.0}

# The aged netlist writes each gate source to 9 significant digits, far below this
NETLIST_TOLERANCE_MV = 1e-3

# Round a state's shifts to 12 significant digits. States of equal amplitude reach it by different
# powers and land an ulp apart, which the surrogate's kernel sums (terms near 1e5 ps) turn into table
# values 1.6e-11 ps apart.
SHIFT_DIGITS = 12


class StateError(ValueError):
    pass


@dataclass(frozen=True)
class AgeingState:
    """A mission time and a stress supply; the cell is still timed at its corner's supply."""

    years: float
    stress_vdd: float

    def __post_init__(self):
        for name, value in (("years", self.years), ("stress_vdd", self.stress_vdd)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise StateError(f"an ageing state needs a positive {name}, not {value!r}")

    @property
    def label(self) -> str:
        return f"{self.years:g}y_{self.stress_vdd:.2f}v".replace(".", "p")


@dataclass(frozen=True)
class Shares:
    """Each device's shift as a share of the largest DC shift of its kind, from the held state's classes
    and overdrives.

    The largest DC shift of a kind is the law at the greatest overdrive among the DC devices of that kind,
    or among its AC devices where it has no DC device. Every overdrive keeps its ratio to the supply, so
    the shares hold at every ageing state and the two largest shifts set every device.
    """

    cell: str
    held_state: int
    classification_vdd: float
    reference_overdrive_v: tuple[tuple[str, float], ...]
    shares: tuple[tuple[str, float], ...]
    polarity: tuple[tuple[str, str], ...]

    def reference(self, kind: str) -> float:
        return dict(self.reference_overdrive_v)[kind]

    def share(self, device: str) -> float:
        return dict(self.shares)[device]


def device_shares(stresses: list[DeviceStress], calibration: Calibration, vdd: float, cell: str,
                  held_state: int) -> Shares:
    """The share of every device from the stress classes of one held state at the stress supply vdd."""
    if not stresses:
        raise StateError(f"{cell} held at {held_state}: no device stress to take shares from")
    references = []
    for kind in KINDS:
        devices = [stress for stress in stresses if stress.polarity == kind]
        for stress_class in ("DC", "AC"):
            overdrives = [stress.mean_overdrive_v for stress in devices if stress.stress_class == stress_class]
            if overdrives:
                references.append((kind, max(overdrives)))
                break
        else:
            raise StateError(f"{cell} held at {held_state}: no stressed {kind.upper()} device, so the "
                             f"{kind.upper()} shift sets nothing")
    reference = dict(references)

    # Scale each device by its class and its overdrive against the reference of its kind
    shares = []
    for stress in stresses:
        if stress.stress_class not in CLASS_FACTOR:
            raise StateError(f"{cell} held at {held_state}: {stress.name} has the unknown class {stress.stress_class!r}")
        factor = CLASS_FACTOR[stress.stress_class]
        if factor == 0:
            shares.append((stress.name, 0.0))
            continue
        m = calibration[law_kind(stress.polarity)].m
        shares.append((stress.name, factor * (stress.mean_overdrive_v / reference[stress.polarity]) ** m))
    return Shares(cell, held_state, float(vdd), tuple(references), tuple(shares),
                  tuple((stress.name, stress.polarity) for stress in stresses))


def state_shifts(calibration: Calibration, shares: Shares, state: AgeingState) -> tuple[float, float]:
    """The largest NMOS (PBTI) and PMOS (NBTI) DC shift in mV of an ageing state."""
    shifts = []
    for kind in KINDS:
        overdrive = shares.reference(kind) * state.stress_vdd / shares.classification_vdd
        shift_mv = calibration.dc_shift_mv(law_kind(kind), state.years, state.stress_vdd, overdrive)
        shifts.append(float(f"{shift_mv:.{SHIFT_DIGITS}g}"))
    return shifts[0], shifts[1]


def device_shifts_mv(shares: Shares, nmos_mv: float, pmos_mv: float) -> dict[str, float]:
    """Every device's shift in mV for a pair of largest shifts."""
    for name, value in (("NMOS", nmos_mv), ("PMOS", pmos_mv)):
        if not math.isfinite(value) or value < 0:
            raise StateError(f"the {name} shift must be 0 or more, not {value!r} mV")
    largest = {"nmos": nmos_mv, "pmos": pmos_mv}
    polarity = dict(shares.polarity)
    return {name: share * largest[polarity[name]] for name, share in shares.shares}


def check_held_netlist(held: CellNetlist, shares: Shares, nmos_mv: float, pmos_mv: float, where: str) -> None:
    """The held state's aged netlist must carry the shifts that its classes give at its own state."""
    expected = device_shifts_mv(shares, nmos_mv, pmos_mv)
    written = {name: shift_v * 1e3 for name, shift_v in held.shifts().items()}
    if set(expected) != set(written):
        raise StateError(f"{where}: the netlist's devices ({', '.join(sorted(written))}) are not those classified "
                         f"({', '.join(sorted(expected))})")
    wrong = [f"{name} {written[name]:.4f} mV against {expected[name]:.4f}" for name in sorted(expected)
             if abs(written[name] - expected[name]) > NETLIST_TOLERANCE_MV]
    if wrong:
        raise StateError(f"{where}: the gate sources are not the shifts of the held state's classes: "
                         f"{'; '.join(wrong[:4])}{' ...' if len(wrong) > 4 else ''}")


def scaled_netlist(held: CellNetlist, held_shifts: tuple[float, float], nmos_mv: float, pmos_mv: float) -> str:
    """The held state's aged netlist with its NMOS and PMOS sources scaled to a pair of largest shifts."""
    factors = {}
    for kind, held_mv, target_mv in zip(KINDS, held_shifts, (nmos_mv, pmos_mv)):
        if not held_mv > 0:
            raise StateError(f"the held netlist's largest {kind.upper()} shift is {held_mv!r} mV and cannot be scaled")
        if not math.isfinite(target_mv) or target_mv < 0:
            raise StateError(f"the {kind.upper()} shift must be 0 or more, not {target_mv!r} mV")
        factors[kind] = target_mv / held_mv
    shifts = {name: device.shift_v * factors[device.polarity] for name, device in held.devices.items()}
    return held.text(shifts)
