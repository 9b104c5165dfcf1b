import numpy as np

from measure import MeasureError


def _checked(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError(f"{np.size(x)} sweep points against {np.size(y)} values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("nan or inf in the sweep")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the swept value must rise from point to point")
    return x, y


def value_at(x, y, point):
    x, y = _checked(x, y)
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"{point:.6g} lies outside the sweep ({x[0]:.6g} to {x[-1]:.6g})")
    return float(np.interp(point, x, y))


def first_reaching(x, y, level):
    # where y first reaches level as x rises, from below
    x, y = _checked(x, y)
    if y[0] >= level:
        raise MeasureError(f"already at {y[0]:.6g}, at or above {level:.6g}, where the sweep starts")
    above = np.flatnonzero(y >= level)
    if len(above) == 0:
        raise MeasureError(f"never reaches {level:.6g} (highest {np.max(y):.6g})")
    i = int(above[0])
    return float(x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1]))
