import numpy as np

from measure import MeasureError
from measure.waves import check_time, mean_over, window

FINAL_FRACTION = 0.25
# a final value is trusted where its window stays within this share of the band
FINAL_SPREAD = 0.1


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


def both_edges(t, y, t_rise, t_fall, band=1e-3, final_spread=None):
    # settling of a step up at t_rise and back down at t_fall, each to band times its own size
    t, y = check_time(t, y)
    start, end = t[0], t[-1]
    if not start < t_rise < t_fall < end:
        raise MeasureError(f"need {start:.6g} < t_rise {t_rise:.6g} < t_fall {t_fall:.6g} < {end:.6g} s")
    _, _, rise = step_size(t, y, start, t_rise, t_fall)
    if not rise > 0:
        raise MeasureError(f"does not rise at t_rise ({rise:.6g})")
    # settled before the rise
    settled_value(t, y, t_rise - FINAL_FRACTION * (t_rise - start), t_rise, band=band * rise)
    _, _, fall = step_size(t, y, t_rise, t_fall, end)
    if not fall < 0:
        raise MeasureError(f"does not fall at t_fall ({fall:.6g})")
    # a slow tail left in either final window would bias the final value
    if final_spread is not None:
        for before, after in ((t_rise, t_fall), (t_fall, end)):
            settled_value(t, y, after - FINAL_FRACTION * (after - before), after, band=final_spread * band * rise)
    rising = settling_time(t, y, t_rise, band * rise, t_end=t_fall)
    falling = settling_time(t, y, t_fall, band * -fall, t_end=end)
    return rising, falling
