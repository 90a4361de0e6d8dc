# Gaussian-process surrogate of one constraint table

import math
import warnings
from dataclasses import dataclass

import numpy as np
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel
from threadpoolctl import threadpool_limits

from ..characterize.unseen import check_axis, whole_number
from ..liberty.model import ConstraintTable
from ..liberty.table import is_number
from .plan import Box

NU = 2.5

# A response close to linear in every input drives the signal variance to the upper bound and fails the fit
CONSTANT_BOUNDS = (1e-3, 1e5)
LENGTH_SCALE_BOUNDS = (1e-2, 1e4)

# A hyperparameter whose natural log lies this close to the log of a bound has hit the bound
BOUND_MARGIN = 0.01

AXES = ("data slew", "clock slew", "NMOS shift", "PMOS shift")
RELATIVE_TOLERANCE = 1e-9


class SurrogateError(ValueError):
    pass


def features(box: Box, coordinates) -> np.ndarray:
    """Scale rows of (data_ps, clock_ps, nmos_mv, pmos_mv) to [0, 1] over the box, slews in log scale."""
    try:
        rows = np.asarray(coordinates, dtype=float)
    except (TypeError, ValueError) as error:
        raise SurrogateError(f"coordinates {coordinates!r} are not rows of 4 numbers") from error
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] == 0:
        raise SurrogateError(f"coordinates of shape {rows.shape} are not rows of 4 numbers")

    # Check every point against the box
    lows = np.array([box.data_ps[0], box.clock_ps[0], 0.0, 0.0])
    highs = np.array([box.data_ps[1], box.clock_ps[1], box.nmos_mv, box.pmos_mv])
    slack = RELATIVE_TOLERANCE * highs
    for row in rows:
        point = tuple(row.tolist())
        if not np.all(np.isfinite(row)):
            raise SurrogateError(f"point {point} is not 4 finite numbers")
        if np.any(row < lows - slack) or np.any(row > highs + slack):
            raise SurrogateError(f"point {point} lies outside the box {box}")

    # Scale the slews in log scale and the shifts linearly
    scaled = np.empty_like(rows)
    scaled[:, :2] = (np.log(rows[:, :2]) - np.log(lows[:2])) / (np.log(highs[:2]) - np.log(lows[:2]))
    scaled[:, 2:] = rows[:, 2:] / highs[2:]
    return scaled


def _label(name: str, element: int) -> str:
    if name.endswith("length_scale"):
        return f"the length scale of the {AXES[element]}"
    if name.endswith("noise_level"):
        return "the noise level"
    return "the signal variance"


def check_bounds(kernel) -> None:
    """Fail on a hyperparameter of a fitted kernel within BOUND_MARGIN of a bound, both in natural log."""
    index = 0
    for hyperparameter in kernel.hyperparameters:
        if hyperparameter.fixed:
            continue
        for element in range(hyperparameter.n_elements):
            value = kernel.theta[index]
            for side, bound in zip(("lower", "upper"), kernel.bounds[index]):
                if abs(value - bound) <= BOUND_MARGIN:
                    raise SurrogateError(f"{_label(hyperparameter.name, element)} = {math.exp(value):.4g} has hit "
                                         f"its {side} bound {math.exp(bound):.4g} in {kernel}")
            index += 1


@dataclass(frozen=True)
class Surrogate:
    """A fitted surrogate of one table in ps.

    The length scales are in the scaled inputs and the noise level is in units of the variance of the values.
    """

    box: Box
    regressor: GaussianProcessRegressor
    count: int

    def predict(self, coordinates) -> np.ndarray:
        return self.regressor.predict(features(self.box, coordinates))

    def table(self, index_1, index_2, nmos_mv: float, pmos_mv: float) -> ConstraintTable:
        check_axis(index_1, "index_1", SurrogateError)
        check_axis(index_2, "index_2", SurrogateError)
        for name, value in (("nmos_mv", nmos_mv), ("pmos_mv", pmos_mv)):
            if not is_number(value):
                raise SurrogateError(f"{name} = {value!r} is not a finite number")
        grid = [(data_ps, clock_ps, nmos_mv, pmos_mv) for data_ps in index_1 for clock_ps in index_2]
        values = self.predict(grid).reshape(len(index_1), len(index_2))
        return ConstraintTable(tuple(float(value) for value in index_1), tuple(float(value) for value in index_2),
                               tuple(tuple(float(value) for value in row) for row in values.tolist()))

    @property
    def length_scales(self) -> dict[str, float]:
        scales = np.atleast_1d(self.regressor.kernel_.k1.k2.length_scale)
        return {axis: float(scale) for axis, scale in zip(AXES, scales)}

    @property
    def noise_level(self) -> float:
        return float(self.regressor.kernel_.k2.noise_level)

    @property
    def kernel_text(self) -> str:
        return str(self.regressor.kernel_)


def _training_rows(points, values_ps) -> tuple[list, list[float]]:
    if not isinstance(points, (tuple, list)) or not isinstance(values_ps, (tuple, list)):
        raise SurrogateError("points and values_ps must be lists")
    if len(points) != len(values_ps):
        raise SurrogateError(f"{len(points)} points but {len(values_ps)} values")
    rows = []
    for point in points:
        coordinates = getattr(point, "coordinates", None)
        if not isinstance(coordinates, (tuple, list)):
            raise SurrogateError(f"point {point!r} has no coordinates")
        rows.append(tuple(coordinates))
    for row, value in zip(rows, values_ps):
        if not is_number(value):
            raise SurrogateError(f"value {value!r} at point {row} is not a finite number")
    return rows, [float(value) for value in values_ps]


def fit_surrogate(points, values_ps, box: Box, expected: int, random_state: int, restarts: int, noise_ps: float, *,
                  nu: float = NU, constant_bounds=CONSTANT_BOUNDS,
                  length_scale_bounds=LENGTH_SCALE_BOUNDS) -> Surrogate:
    """Fit a Matern GP with white noise to the values at the points, the same for the same random_state.

    The white noise is held at noise_ps, the spread of a bisected value within its last bracket. Left
    free, it drifts to whatever lower bound it is given, because 48 points fitted exactly cannot tell
    a smaller noise from none. A free hyperparameter at one of its bounds fails the fit, because the
    model there is set by the bound rather than by the data.
    """
    if not is_number(noise_ps) or not noise_ps > 0:
        raise SurrogateError(f"noise_ps = {noise_ps!r} must be a positive number")
    expected = whole_number(expected, "expected", SurrogateError, 1)
    random_state = whole_number(random_state, "random_state", SurrogateError, 0)
    restarts = whole_number(restarts, "restarts", SurrogateError, 0)
    if not isinstance(points, (tuple, list)):
        raise SurrogateError(f"points = {points!r} must be a list")
    if len(points) < expected:
        raise SurrogateError(f"{len(points)} points, fewer than the plan's {expected}")
    rows, values = _training_rows(points, values_ps)
    spread = float(np.var(values))
    if not spread > 0:
        raise SurrogateError(f"all {len(values)} values are {values[0]!r} ps, which leaves nothing to fit")

    # Scale the noise as normalize_y scales the values
    kernel = (ConstantKernel(1.0, constant_bounds)
              * Matern(length_scale=[1.0] * 4, length_scale_bounds=length_scale_bounds, nu=nu)
              + WhiteKernel(noise_ps**2 / spread, "fixed"))
    regressor = GaussianProcessRegressor(kernel=kernel, normalize_y=True, n_restarts_optimizer=restarts,
                                         random_state=random_state)

    # Fit on one BLAS thread and silence the convergence warning. Many threads make a fit this small
    # about ten times slower, and the bound check below takes the place of the warning.
    with warnings.catch_warnings(), threadpool_limits(limits=1):
        warnings.simplefilter("ignore", ConvergenceWarning)
        regressor.fit(features(box, rows), np.array(values))

    check_bounds(regressor.kernel_)
    return Surrogate(box, regressor, len(rows))


def fit_errors(surrogate: Surrogate, points, values_ps) -> list[float]:
    """Prediction minus value at each point, in ps."""
    rows, values = _training_rows(points, values_ps)
    if not rows:
        raise SurrogateError("no points to compare")
    return [float(predicted - value) for predicted, value in zip(surrogate.predict(rows).tolist(), values)]
