import numpy as np

from measure import MeasureError
from measure.waves import check_time, mean_over, window

FINAL_FRACTION = 0.25


def settled_value(t, y, start, stop, band=None):
    value = mean_over(t, y, start, stop)
    if band is not None:
        _, part = window(t, y, start, stop)
        spread = np.max(np.abs(part - value))
        if spread > band:
            raise MeasureError(f"not settled from {start:.6g} to {stop:.6g} s: moves {spread:.3g} about its mean, band {band:.3g}")
    return value


def step_size(t, y, t_before, t_step, t_after, fraction=FINAL_FRACTION):
    # settled values: the last part of each side
    before = settled_value(t, y, t_step - fraction * (t_step - t_before), t_step)
    after = settled_value(t, y, t_after - fraction * (t_after - t_step), t_after)
    return before, after, after - before


def settling_time(t, y, t_step, band, final=None, final_window=None, t_end=None):
    t, y = check_time(t, y)
    if not band > 0:
        raise MeasureError(f"band {band!r} is not positive")
    t_end = t[-1] if t_end is None else t_end
    if not t[0] <= t_step < t_end <= t[-1]:
        raise MeasureError(f"step at {t_step:.6g} s and end at {t_end:.6g} s do not fit the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    if final is None:
        if final_window is None:
            final_window = FINAL_FRACTION * (t_end - t_step)
        if not 0 < final_window < t_end - t_step:
            raise MeasureError(f"final window {final_window:.6g} s does not fit after the step")
        final = mean_over(t, y, t_end - final_window, t_end)
    times, values = window(t, y, t_step, t_end)
    outside = np.abs(values - final) > band
    if not outside[0]:
        raise MeasureError(f"already inside the band at the step time {t_step:.6g} s: no step seen there")
    if outside[-1]:
        raise MeasureError(f"the record ends outside the band at {t_end:.6g} s ({values[-1]:.6g} against {final:.6g} +- {band:.3g})")
    last = int(np.flatnonzero(outside)[-1])
    edge = final + band * np.sign(values[last] - final)
    crossing = times[last] + (edge - values[last]) * (times[last + 1] - times[last]) / (values[last + 1] - values[last])
    if final_window is not None and crossing > t_end - final_window:
        raise MeasureError(f"last exit at {crossing:.6g} s falls inside the final window: the record is too short to settle")
    return crossing - t_step
