# Path figures of OpenSTA against ngspice

import math

from . import EDGES, PathError, PathFigures

LIMIT_PCT = 10.0
FIGURES = ("arrival", "setup_interval", "hold_delay")


def error_pct(sta_ps: float, spice_ps: float, what: str = "figure") -> float:
    """OpenSTA minus ngspice in percent of the ngspice value."""
    for name, value in (("OpenSTA", sta_ps), ("ngspice", spice_ps)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise PathError(f"{what}: the {name} value {value!r} is not a finite number")
    if spice_ps == 0:
        raise PathError(f"{what}: the ngspice value is 0 ps, so no relative error can be taken")
    return 100.0 * (sta_ps - spice_ps) / abs(spice_ps)


def _by_edge(figures: dict, source: str) -> dict[str, PathFigures]:
    if not isinstance(figures, dict) or sorted(figures) != sorted(EDGES):
        raise PathError(f"the {source} figures must hold the edges {', '.join(EDGES)}, not {figures!r}")
    for edge, found in figures.items():
        if not isinstance(found, PathFigures) or found.edge != edge:
            raise PathError(f"the {source} figures of the {edge} edge are {found!r}")
    return figures


def worst(errors: dict[str, float]) -> tuple[str, float]:
    """The edge and error of largest magnitude; the first edge wins a tie."""
    if not errors:
        raise PathError("no errors to compare")
    edge = max(errors, key=lambda name: abs(errors[name]))
    return edge, errors[edge]


def path_errors(sta: dict, spice: dict) -> dict[str, float]:
    """Errors of each figure and edge, and the worst magnitude of each figure, for printing as bench figures.

    Every printed error is a magnitude, because a bound is on the size of the error in either sense.
    """
    sta, spice = _by_edge(sta, "OpenSTA"), _by_edge(spice, "ngspice")
    printed = {}
    for name in FIGURES:
        errors = {edge: error_pct(getattr(sta[edge], f"{name}_ps"), getattr(spice[edge], f"{name}_ps"),
                                  f"{name} {edge}") for edge in EDGES}
        for edge in EDGES:
            printed[f"{name}_{edge}_sta_ps"] = getattr(sta[edge], f"{name}_ps")
            printed[f"{name}_{edge}_spice_ps"] = getattr(spice[edge], f"{name}_ps")
            printed[f"{name}_{edge}_error_pct"] = abs(errors[edge])
        printed[f"{name}_error_pct"] = abs(worst(errors)[1])
    return printed


def missed(printed: dict[str, float], limit_pct: float = LIMIT_PCT) -> list[str]:
    """Names of the worst errors above the limit; a value exactly on the limit meets it."""
    names = [f"{name}_error_pct" for name in FIGURES]
    absent = [name for name in names if name not in printed]
    if absent:
        raise PathError(f"no value for {', '.join(absent)}")
    return [name for name in names if printed[name] > limit_pct]
