import numpy as np

from measure import MeasureError
from measure.waves import real_column, sample


def worst_error_pct(held, reference, full_scale):
    held, reference = np.asarray(held, dtype=float), np.asarray(reference, dtype=float)
    if held.shape != reference.shape or held.ndim != 1 or len(held) == 0:
        raise MeasureError(f"{np.size(held)} held values against {np.size(reference)} references")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(reference))):
        raise MeasureError("nan or inf in the held values")
    if not (np.isfinite(full_scale) and full_scale > 0):
        raise MeasureError(f"full scale {full_scale!r} is not positive")
    return np.max(np.abs(held - reference)) / full_scale * 100


def held_values(data, first, period, count):
    return held_at_periods(data, first, period, np.arange(count))


def held_at_periods(data, first, period, indices):
    indices = np.asarray(indices, dtype=float)
    if not period > 0:
        raise MeasureError(f"period {period!r} is not positive")
    if indices.ndim != 1 or len(indices) == 0 or np.any(indices != np.round(indices)):
        raise MeasureError(f"periods {list(indices)} are none or not whole numbers")
    if len(set(indices)) != len(indices):
        raise MeasureError(f"periods {list(indices)} name one period twice")
    return sample(real_column(data, "time"), real_column(data, "hold"), first + period * indices)


def settled_for_rows(rows, reference_rows, reference):
    # each pixel against the last settled read of its own row
    reference = np.asarray(reference, dtype=float)
    if len(reference_rows) != len(reference) or len(rows) == 0:
        raise MeasureError(f"{len(reference)} settled values for {len(reference_rows)} settled rows, {len(rows)} rows read")
    last = {row: index for index, row in enumerate(reference_rows)}
    missing = sorted(set(rows) - set(last))
    if missing:
        raise MeasureError(f"row {missing[0]} is read but never settled in the reference run")
    return reference[[last[row] for row in rows]]


def held_against_vrefl(data, first, period, count):
    # as a converter reads it: hold sampled against the load's reference
    if not period > 0:
        raise MeasureError(f"period {period!r} is not positive")
    times = first + period * np.arange(count)
    t = real_column(data, "time")
    return sample(t, real_column(data, "hold"), times) - sample(t, real_column(data, "vrefl"), times)


def held_shifts(disturbed, quiet):
    disturbed, quiet = np.asarray(disturbed, dtype=float), np.asarray(quiet, dtype=float)
    if disturbed.shape != quiet.shape or disturbed.ndim != 1 or len(disturbed) == 0:
        raise MeasureError(f"{np.size(disturbed)} disturbed values against {np.size(quiet)} quiet ones")
    if not (np.all(np.isfinite(disturbed)) and np.all(np.isfinite(quiet))):
        raise MeasureError("nan or inf in the held values")
    return np.abs(disturbed - quiet)
