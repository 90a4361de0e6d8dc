# Surrogate sampling plan

import math
from dataclasses import dataclass

import numpy as np

from ..characterize.unseen import check_axis, sobol_blocks, whole_number
from ..liberty.table import is_number

SLEW_DECIMALS = 2
SHIFT_DECIMALS = 3
CORNERS = 16
ORIGINS = ("corner", "sobol", "unseen")


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    """Slew ranges (low, high) in ps and the tops of the NMOS and PMOS shift axes in mV, which start at 0."""

    data_ps: tuple[float, float]
    clock_ps: tuple[float, float]
    nmos_mv: float
    pmos_mv: float

    def __post_init__(self):
        for name in ("data_ps", "clock_ps"):
            span = getattr(self, name)
            if (not isinstance(span, (tuple, list)) or len(span) != 2
                    or not all(is_number(value) and value > 0 for value in span)):
                raise PlanError(f"{name} = {span!r} must be two positive numbers (low, high)")
            if not span[0] < span[1]:
                raise PlanError(f"{name} = {span!r} must have its low end below its high end")
            object.__setattr__(self, name, (float(span[0]), float(span[1])))
        for name in ("nmos_mv", "pmos_mv"):
            top = getattr(self, name)
            if not is_number(top) or not top > 0:
                raise PlanError(f"{name} = {top!r} must be a positive number")
            object.__setattr__(self, name, float(top))

    def holds(self, coordinates) -> bool:
        data_ps, clock_ps, nmos_mv, pmos_mv = coordinates
        return (self.data_ps[0] <= data_ps <= self.data_ps[1] and self.clock_ps[0] <= clock_ps <= self.clock_ps[1]
                and 0.0 <= nmos_mv <= self.nmos_mv and 0.0 <= pmos_mv <= self.pmos_mv)


@dataclass(frozen=True)
class PlanPoint:
    data_ps: float
    clock_ps: float
    nmos_mv: float
    pmos_mv: float
    origin: str

    @property
    def slews(self) -> tuple[float, float]:
        return (self.data_ps, self.clock_ps)

    @property
    def shifts(self) -> tuple[float, float]:
        return (self.nmos_mv, self.pmos_mv)

    @property
    def coordinates(self) -> tuple[float, float, float, float]:
        return (self.data_ps, self.clock_ps, self.nmos_mv, self.pmos_mv)


def _slew(unit: float, span: tuple[float, float]) -> float:
    # Return the box ends as they are, because exp(log(x)) can miss x by an ulp
    low, high = span
    if unit == 0.0:
        return low
    if unit == 1.0:
        return high
    return round(math.exp(math.log(low) + unit * (math.log(high) - math.log(low))), SLEW_DECIMALS)


def _shift(unit: float, top: float) -> float:
    return top if unit == 1.0 else round(unit * top, SHIFT_DECIMALS)


def unit_point(box: Box, unit, origin: str) -> PlanPoint:
    """Map a row of 4 numbers in [0, 1] into the box, slews in log scale and shifts linearly.

    Slews are rounded to 0.01 ps and shifts to 0.001 mV, except that 0 and 1 give the box edges
    exactly. Note that a rounded value can land just outside a box whose ends are not on that step.
    """
    if origin not in ORIGINS:
        raise PlanError(f"origin {origin!r} must be one of {', '.join(ORIGINS)}")
    if (not isinstance(unit, (tuple, list, np.ndarray)) or len(unit) != 4
            or not all(is_number(value) and 0 <= value <= 1 for value in unit)):
        raise PlanError(f"unit point {unit!r} must be 4 numbers in [0, 1]")
    values = [float(value) for value in unit]
    return PlanPoint(_slew(values[0], box.data_ps), _slew(values[1], box.clock_ps),
                     _shift(values[2], box.nmos_mv), _shift(values[3], box.pmos_mv), origin)


def box_corners(box: Box) -> list[PlanPoint]:
    """The 16 corners, counting in binary with the data slew as the most significant digit."""
    return [unit_point(box, [(index >> (3 - axis)) & 1 for axis in range(4)], "corner") for index in range(CORNERS)]


def _draw(box: Box, count: int, seed: int, origin: str, keep) -> list[PlanPoint]:
    points = []
    drawn = 0
    for block in sobol_blocks(4, seed, count):
        drawn += len(block)
        for unit in block.tolist():
            point = unit_point(box, unit, origin)
            if not keep(point):
                continue
            points.append(point)
            if len(points) == count:
                return points
    raise PlanError(f"only {len(points)} of {count} {origin} points after {drawn} draws in the box {box}")


def _coordinates(point, name: str) -> tuple:
    coordinates = getattr(point, "coordinates", point)
    if (not isinstance(coordinates, (tuple, list)) or len(coordinates) != 4
            or not all(is_number(value) for value in coordinates)):
        raise PlanError(f"{name} holds {point!r}, which is not a point of 4 numbers")
    return tuple(float(value) for value in coordinates)


def sampling_plan(box: Box, count: int, seed: int) -> list[PlanPoint]:
    """Training points: the 16 box corners, then count - 16 points of one scrambled Sobol stream.

    The same seed and box always give the same points. A Sobol point is skipped for the next one in
    the stream when after rounding it lies outside the box or repeats a point before it.
    """
    count = whole_number(count, "count", PlanError)
    seed = whole_number(seed, "seed", PlanError)
    if count <= CORNERS:
        raise PlanError(f"count = {count} must be at least {CORNERS + 1}, the {CORNERS} corners and one Sobol point")
    if seed < 0:
        raise PlanError(f"seed = {seed} must be 0 or more")

    corners = box_corners(box)
    taken = {point.coordinates for point in corners}

    def keep(point: PlanPoint) -> bool:
        if not box.holds(point.coordinates) or point.coordinates in taken:
            return False
        taken.add(point.coordinates)
        return True

    return corners + _draw(box, count - CORNERS, seed, "sobol", keep)


def unseen_plan(box: Box, count: int, seed: int, index_1, index_2, taken=()) -> list[PlanPoint]:
    """Check points off the table grid from a second Sobol stream, the same for the same seed and box.

    A point is skipped for the next one in the stream when its data slew rounds onto an index_1 value,
    its clock slew rounds onto an index_2 value, it lies outside the box, or it repeats an earlier
    unseen point or a point of taken.
    """
    count = whole_number(count, "count", PlanError)
    seed = whole_number(seed, "seed", PlanError)
    if count < 1:
        raise PlanError(f"count = {count} must be at least 1")
    if seed < 0:
        raise PlanError(f"seed = {seed} must be 0 or more")
    check_axis(index_1, "index_1", PlanError)
    check_axis(index_2, "index_2", PlanError)
    for name, axis, (low, high) in (("index_1", index_1, box.data_ps), ("index_2", index_2, box.clock_ps)):
        if not (low <= axis[0] and axis[-1] <= high):
            raise PlanError(f"{name} runs from {axis[0]!r} to {axis[-1]!r} ps, outside the box {low} to {high} ps")
    if not isinstance(taken, (tuple, list)):
        raise PlanError(f"taken = {taken!r} must be a list of points")

    grids = ({round(value, SLEW_DECIMALS) for value in index_1}, {round(value, SLEW_DECIMALS) for value in index_2})
    seen = {_coordinates(point, "taken") for point in taken}

    def keep(point: PlanPoint) -> bool:
        on_grid = any(round(value, SLEW_DECIMALS) in grid for value, grid in zip(point.slews, grids))
        if on_grid or not box.holds(point.coordinates) or point.coordinates in seen:
            return False
        seen.add(point.coordinates)
        return True

    return _draw(box, count, seed, "unseen", keep)
