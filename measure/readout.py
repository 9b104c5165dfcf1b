import numpy as np

from measure import MeasureError


def worst_error_pct(held, reference, full_scale):
    held, reference = np.asarray(held, dtype=float), np.asarray(reference, dtype=float)
    if held.shape != reference.shape or held.ndim != 1 or len(held) == 0:
        raise MeasureError(f"{np.size(held)} held values against {np.size(reference)} references")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(reference))):
        raise MeasureError("nan or inf in the held values")
    if not (np.isfinite(full_scale) and full_scale > 0):
        raise MeasureError(f"full scale {full_scale!r} is not positive")
    return np.max(np.abs(held - reference)) / full_scale * 100
