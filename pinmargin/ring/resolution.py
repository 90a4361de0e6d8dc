# Resolution of the ring bench figures

import tomllib
from dataclasses import dataclass
from pathlib import Path

LINK = "link_pct_per_mv"


class ResolutionError(ValueError):
    pass


def judged_names(planted: list[str]) -> list[str]:
    """The bench figures that a cheaper bench must keep, by planted n label (n0p167), link apart."""
    return ([f"n_error_{label}" for label in planted] + ["single_ring_n_error_min", "shift_recovery_error_pct_max"]
            + [f"a_fit_{label}" for label in planted])


def _figure(figures: dict, kind: str, name: str, what: str) -> float:
    try:
        return float(figures[kind][name])
    except KeyError:
        raise ResolutionError(f"{what} has no figure {name} of the {kind} bench") from None


def spreads(draws: list[dict], kinds, names) -> dict[tuple[str, str], float]:
    """The greatest minus the least of each figure over the wobble draws."""
    if len(draws) < 2:
        raise ResolutionError(f"a spread needs at least two wobble draws, not {len(draws)}")
    found = {}
    for kind in kinds:
        for name in names:
            values = [_figure(draw, kind, name, f"wobble draw {number}") for number, draw in enumerate(draws, 1)]
            found[kind, name] = max(values) - min(values)
    return found


def relative_amplitude_spread(draws: list[dict], kind: str, planted: list[str]) -> float:
    """The least relative spread of the fitted amplitude over the planted n: greatest minus least over the
    mean of the draws."""
    relative = []
    for label in planted:
        values = [_figure(draw, kind, f"a_fit_{label}", f"wobble draw {number}")
                  for number, draw in enumerate(draws, 1)]
        mean = sum(values) / len(values)
        if not mean > 0:
            raise ResolutionError(f"{kind} a_fit_{label}: the mean fitted amplitude {mean:g} is not positive")
        relative.append((max(values) - min(values)) / mean)
    return min(relative)


@dataclass(frozen=True)
class FigureChange:
    """One figure of a cheaper bench against the same figure of the bench it would replace."""

    kind: str
    name: str
    base: float
    value: float
    move: float
    allowed: float
    inside_limit: bool

    @property
    def within(self) -> bool:
        return self.inside_limit and self.move <= self.allowed


def ring_limits(path: Path) -> dict[tuple[str, str], tuple[float | None, float | None]]:
    """The least and greatest value of each ring bench figure in a signoff limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResolutionError(f"limits file {path}: {error}") from None
    limits = {}
    for row in data.get("spec", []):
        bench, _, name = str(row.get("figure", "")).partition(".")
        if bench.startswith("ring_") and name:
            limits[bench.removeprefix("ring_"), name] = (row.get("min"), row.get("max"))
    if not limits:
        raise ResolutionError(f"limits file {path} bounds no ring bench figure")
    return limits


def _inside(value: float, limit: tuple[float | None, float | None] | None) -> bool:
    if limit is None:
        return True
    least, greatest = limit
    return (least is None or value >= least) and (greatest is None or value <= greatest)


def judge_change(candidate: dict, base: dict, draws: list[dict], planted: list[str], limits: dict) -> list[FigureChange]:
    """Judge every figure of a cheaper bench against the bench it would replace.

    A figure must stay inside its limit and move by at most its spread over the wobble draws. The link
    is simulated without wobble, so no draw moves it; it scales the fitted amplitude and not n, so its
    relative move must stay within the least relative spread of the fitted amplitude.
    """
    kinds = list(base)
    names = judged_names(planted)
    spread = spreads(draws, kinds, names)
    changes = []
    for kind in kinds:
        for name in names:
            value = _figure(candidate, kind, name, "the candidate")
            before = _figure(base, kind, name, "the base")
            changes.append(FigureChange(kind, name, before, value, abs(value - before), spread[kind, name],
                                        _inside(value, limits.get((kind, name)))))
        value = _figure(candidate, kind, LINK, "the candidate")
        before = _figure(base, kind, LINK, "the base")
        if not before > 0:
            raise ResolutionError(f"{kind} {LINK} of the base is {before:g}, not positive")
        changes.append(FigureChange(kind, LINK, before, value, abs(value - before) / before,
                                    relative_amplitude_spread(draws, kind, planted),
                                    _inside(value, limits.get((kind, LINK)))))
    return changes


@dataclass(frozen=True)
class Candidate:
    """A cheaper ring bench: its label, its cost against the configured bench and its judged figures."""

    label: str
    cost: float
    changes: tuple[FigureChange, ...]

    @property
    def within(self) -> bool:
        return all(change.within for change in self.changes)


def cheapest_within(candidates: list[Candidate]) -> Candidate | None:
    """The cheapest candidate whose every figure is within its bounds; the first one on a tie."""
    passing = [candidate for candidate in candidates if candidate.within]
    return min(passing, key=lambda candidate: candidate.cost) if passing else None
