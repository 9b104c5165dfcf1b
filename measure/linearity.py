import numpy as np

from measure import MeasureError


def fit_line(x, y, low=None, high=None):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError(f"input has {np.size(x)} points and output {np.size(y)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("nan or inf in the transfer")
    low = np.min(x) if low is None else low
    high = np.max(x) if high is None else high
    chosen = (x >= low) & (x <= high)
    if np.count_nonzero(chosen) < 3 or np.ptp(x[chosen]) == 0:
        raise MeasureError(f"fewer than three distinct points from {low:.6g} to {high:.6g}")
    matrix = np.column_stack((x[chosen], np.ones(np.count_nonzero(chosen))))
    (gain, offset), *_ = np.linalg.lstsq(matrix, y[chosen], rcond=None)
    return gain, offset


def offset_and_gain_error(x, y, ideal_gain=1.0, low=None, high=None):
    if not ideal_gain:
        raise MeasureError("ideal gain of zero")
    gain, offset = fit_line(x, y, low, high)
    return offset, (gain / ideal_gain - 1) * 100


def worst_residual(x, y, gain, offset, low=None, high=None):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    low = np.min(x) if low is None else low
    high = np.max(x) if high is None else high
    chosen = (x >= low) & (x <= high)
    return np.max(np.abs(y[chosen] - (gain * x[chosen] + offset)))
