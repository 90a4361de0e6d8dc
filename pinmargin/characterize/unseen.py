# Unseen-point check of constraint tables

import math
from numbers import Integral

import numpy as np
from scipy.stats import qmc

from ..liberty.model import ConstraintTable, Table
from ..liberty.table import interpolate, is_number

RELATIVE = 0.05
ABSOLUTE_PS = 2.0
DECIMALS = 2

# Stop drawing after this many Sobol points, which only a box with almost no 0.01 ps steps off the grid reaches
MAX_DRAWS = 1 << 16


class UnseenError(ValueError):
    pass


def whole_number(value, name: str, error: type[Exception] = UnseenError, least: int | None = None) -> int:
    """A whole number (not a bool), at least least where given; error is raised otherwise."""
    if not isinstance(value, Integral) or isinstance(value, bool):
        raise error(f"{name} = {value!r} must be a whole number")
    if least is not None and value < least:
        raise error(f"{name} = {value} must be {least} or more")
    return int(value)


def check_axis(axis, name: str, error: type[Exception] = UnseenError) -> None:
    """A transition index: at least 2 positive numbers, strictly increasing; error is raised otherwise."""
    if not isinstance(axis, (tuple, list)) or len(axis) < 2:
        raise error(f"{name} needs at least 2 points, has {axis!r}")
    for value in axis:
        if not is_number(value) or not value > 0:
            raise error(f"{name} holds {value!r}, but a transition must be a positive number")
    for low, high in zip(axis, axis[1:]):
        if not low < high:
            raise error(f"{name} is not strictly increasing at {low!r}, {high!r}")


def sobol_blocks(dimensions: int, seed: int, count: int):
    """Blocks of one scrambled Sobol stream in the unit cube, the first of 2^ceil(log2(count)) rows and each
    later one doubling the rows drawn, so the first count rows are those of random(count) without the
    balance warning. The stream ends once MAX_DRAWS rows are drawn."""
    sampler = qmc.Sobol(d=dimensions, scramble=True, seed=seed)
    block = sampler.random_base2(math.ceil(math.log2(count)))
    while True:
        yield block
        if sampler.num_generated >= MAX_DRAWS:
            return
        block = sampler.random_base2(int(math.log2(sampler.num_generated)))


def unseen_points(count: int, index_1, index_2, seed: int) -> list[tuple[float, float]]:
    """Points off the table grid, spread over the slew box in log scale, the same for the same seed.

    The points come in order from one scrambled Sobol stream drawn in blocks of a power of 2, so the
    first count points are those of random(count) without the balance warning. A point is rounded to
    0.01 ps and is skipped for the next one in the stream when either coordinate lands on a grid value
    of its index, falls outside the box or repeats an earlier point.
    """
    count = whole_number(count, "count")
    seed = whole_number(seed, "seed")
    if count < 1:
        raise UnseenError(f"count = {count} must be at least 1")
    if seed < 0:
        raise UnseenError(f"seed = {seed} must be 0 or more")
    check_axis(index_1, "index_1")
    check_axis(index_2, "index_2")

    # Set up the box in log scale
    low = np.log([index_1[0], index_2[0]])
    high = np.log([index_1[-1], index_2[-1]])
    grids = ({round(value, DECIMALS) for value in index_1}, {round(value, DECIMALS) for value in index_2})
    boxes = ((index_1[0], index_1[-1]), (index_2[0], index_2[-1]))

    # Draw until count points are kept
    points = []
    taken = set()
    drawn = 0
    for block in sobol_blocks(2, seed, count):
        drawn += len(block)
        for mapped in np.exp(low + block * (high - low)).tolist():
            point = (round(mapped[0], DECIMALS), round(mapped[1], DECIMALS))
            on_grid = any(value in grid for value, grid in zip(point, grids))
            outside = any(not first <= value <= last for value, (first, last) in zip(point, boxes))
            if on_grid or outside or point in taken:
                continue
            points.append(point)
            taken.add(point)
            if len(points) == count:
                return points
    raise UnseenError(f"only {len(points)} of {count} points off the grid after {drawn} draws in the box "
                      f"{boxes[0]} by {boxes[1]} ps")


def unseen_error(table_value: float, bisection_value: float, relative: float = RELATIVE,
                 absolute: float = ABSOLUTE_PS) -> float:
    """Table error over its allowance, the larger of relative times the bisection value and absolute ps.

    A ratio of 1 is exactly on the limit. Note that the ratio at the limit can come out a few ulp either
    side of 1 when relative times the bisection value is not exact in binary.
    """
    for name, value in (("table_value", table_value), ("bisection_value", bisection_value)):
        if not is_number(value):
            raise UnseenError(f"{name} = {value!r} is not a finite number")
    for name, value in (("relative", relative), ("absolute", absolute)):
        if not is_number(value) or not value > 0:
            raise UnseenError(f"{name} = {value!r} must be a positive number")
    return abs(table_value - bisection_value) / max(relative * abs(bisection_value), absolute)


def worst_unseen(rows, relative: float = RELATIVE, absolute: float = ABSOLUTE_PS) -> tuple[float, tuple[float, float]]:
    """The largest unseen_error of (point, table_value, bisection_value) rows and its point; the first wins a tie."""
    if not isinstance(rows, (list, tuple)) or not rows:
        raise UnseenError("no unseen points to compare")
    worst = None
    for row in rows:
        if not isinstance(row, (list, tuple)) or len(row) != 3:
            raise UnseenError(f"row {row!r} must be (point, table_value, bisection_value)")
        point, looked_up, bisected = row
        ratio = unseen_error(looked_up, bisected, relative, absolute)
        if worst is None or ratio > worst[0]:
            worst = (ratio, tuple(point))
    return worst


def table_at(table: ConstraintTable | Table, point: tuple[float, float], where: str = "table") -> float:
    """Bilinear lookup of a constraint or delay table at (index_1, index_2)."""
    if not isinstance(table, (ConstraintTable, Table)):
        raise UnseenError(f"{where}: expected a ConstraintTable or Table, got {type(table).__name__}")
    x, y = point
    return interpolate(table, x, y, where)
