import numpy as np

from measure import MeasureError


def _levels(values, count):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,) or not np.all(np.isfinite(values)):
        raise MeasureError(f"need {count} finite held values, got {np.size(values)}")
    return values


def nominal_lsb(held):
    held = _levels(held, 8)
    lsb = (held[7] - held[0]) / 7
    if not lsb > 0:
        raise MeasureError(f"held output does not rise from code 0 ({held[0]:.6g}) to code 7 ({held[7]:.6g})")
    return lsb


def min_step_lsb(held):
    held = _levels(held, 8)
    return np.min(np.diff(held)) / nominal_lsb(held)


def wrap_residual_lsb(held, wrapped):
    held = _levels(held, 8)
    if not np.isfinite(wrapped):
        raise MeasureError("wrapped code-0 value is not finite")
    return (wrapped - held[0]) / nominal_lsb(held)
