# Stress law

import math
from dataclasses import dataclass

import numpy as np

SECONDS_PER_YEAR = 365.25 * 24 * 3600


class StressError(ValueError):
    pass


def overdrive(polarity: str, gate_v: float, drain_v: float, source_v: float) -> float:
    """Overdrive against the lower channel terminal (NMOS) or the higher one (PMOS).

    The kit netlists often put the rail on the drain pin, so the pin names cannot be trusted.
    """
    for value in (gate_v, drain_v, source_v):
        if not math.isfinite(value):
            raise StressError(f"terminal voltage {value} is not a number")
    return float(overdrive_samples(polarity, [gate_v], [drain_v], [source_v])[0])


def is_stressed(overdrive_v: float, vdd: float) -> bool:
    return overdrive_v > vdd / 2


@dataclass(frozen=True)
class BtiLaw:
    """Shift = A(V) * t^n * (Vov / V)^m, with A(V) = A_ref * (V / V_ref)^m."""

    kind: str
    amplitude_ref: float
    n: float
    m: float
    vdd_ref: float

    def __post_init__(self):
        if self.kind not in ("nbti", "pbti"):
            raise StressError(f"unknown BTI kind {self.kind!r}")
        if not 0 < self.n < 1:
            raise StressError(f"{self.kind}: n = {self.n} is outside (0, 1)")
        if not self.amplitude_ref > 0:
            raise StressError(f"{self.kind}: amplitude {self.amplitude_ref} must be positive")
        if not (self.m > 0 and self.vdd_ref > 0):
            raise StressError(f"{self.kind}: voltage exponent and reference supply must be positive")

    @classmethod
    def from_target(cls, kind: str, shift_v: float, n: float, m: float, vdd_ref: float, years: float) -> "BtiLaw":
        """Set the amplitude so that full DC stress at vdd_ref gives shift_v after the given years."""
        return cls(kind, shift_v / (years * SECONDS_PER_YEAR) ** n, n, m, vdd_ref)

    def amplitude(self, vdd: float) -> float:
        return self.amplitude_ref * (vdd / self.vdd_ref) ** self.m

    def shift(self, time_s: float, overdrive_v: float, vdd: float) -> float:
        if not time_s >= 0:
            raise StressError(f"stress time {time_s} is negative or missing")
        if not (math.isfinite(overdrive_v) and vdd > 0):
            raise StressError(f"overdrive {overdrive_v} or supply {vdd} is missing")
        if overdrive_v <= 0 or time_s == 0:
            return 0.0
        return self.amplitude(vdd) * time_s**self.n * (overdrive_v / vdd) ** self.m


def law_kind(polarity: str) -> str:
    return {"nmos": "pbti", "pmos": "nbti"}[polarity]


def overdrive_samples(polarity: str, gate_v, drain_v, source_v):
    """Overdrive of every sample of the terminal waveforms."""
    gate, drain, source = (np.asarray(values, dtype=float) for values in (gate_v, drain_v, source_v))
    if gate.shape != drain.shape or gate.shape != source.shape or gate.size == 0:
        raise StressError("terminal waveforms must be non-empty and of one length")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(drain)) and np.all(np.isfinite(source))):
        raise StressError("a terminal waveform has a missing sample")
    if polarity == "nmos":
        return gate - np.minimum(drain, source)
    if polarity == "pmos":
        return np.maximum(drain, source) - gate
    raise StressError(f"unknown polarity {polarity!r}")
