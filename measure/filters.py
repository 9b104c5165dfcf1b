import numpy as np

from measure import MeasureError
from measure.waves import check_time


def time_constant(f, response, flat_points=3):
    # first-order equivalent: 1 / (2 pi f) where the gain falls 3 dB below its low-frequency value
    f = check_time(f)
    response = np.asarray(response)
    if response.shape != f.shape or not np.all(np.isfinite(response)):
        raise MeasureError(f"{np.size(response)} response points against {len(f)} frequencies, or nan among them")
    if not f[0] > 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    magnitude = np.abs(response)
    flat = magnitude[:flat_points]
    if len(flat) < flat_points or not flat[0] > 0:
        raise MeasureError("no low-frequency gain to refer to")
    if np.ptp(flat) > 0.01 * flat[0]:
        raise MeasureError(f"gain moves {np.ptp(flat) / flat[0]:.2%} over the first {flat_points} points: the sweep starts above the corner")
    level = flat[0] / np.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if len(below) == 0:
        raise MeasureError(f"gain never falls 3 dB below {flat[0]:.4g} up to {f[-1]:.4g} Hz")
    i = int(below[0])
    # interpolate in log frequency and log gain
    x0, x1 = np.log(f[i - 1]), np.log(f[i])
    y0, y1 = np.log(magnitude[i - 1]), np.log(magnitude[i])
    corner = np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0))
    return 1 / (2 * np.pi * corner)
