import numpy as np

from measure import MeasureError
from measure.figures import worst
from measure.loopgain import phase_degrees
from measure.waves import check_time, integral_at, sample

RESAMPLE = 0.1e-9


def natural_and_damping(f, loop_gain):
    # the closed loop T / (1 + T) as a second order: it lags 90 deg at the natural
    # frequency, where its magnitude over the dc gain is 1 / (2 damping)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("nan or inf in the loop gain")
    if len(loop_gain) and not -100 <= np.degrees(np.angle(loop_gain[0])) <= 10:
        raise MeasureError(f"loop gain starts at {np.degrees(np.angle(loop_gain[0])):.1f} deg, not between -100 and 10: not negative feedback")
    if np.any(loop_gain == -1):
        raise MeasureError("loop gain is -1 at some frequency")
    closed = loop_gain / (1 + loop_gain)
    phase = phase_degrees(f, closed)
    f = np.asarray(f, dtype=float)
    if abs(phase[0]) > 10:
        raise MeasureError(f"the closed loop starts at {phase[0]:.1f} deg, not near 0: not negative feedback")
    lagging = np.flatnonzero(phase <= -90)
    if len(lagging) == 0:
        raise MeasureError(f"the closed loop never lags 90 deg (least {phase[-1]:.1f} deg at {f[-1]:.4g} Hz)")
    i = int(lagging[0])
    share = (phase[i - 1] + 90) / (phase[i - 1] - phase[i])
    x = np.log(f[i - 1]) + share * (np.log(f[i]) - np.log(f[i - 1]))
    magnitude = np.exp(np.interp(x, np.log(f[i - 1:i + 1]), np.log(np.abs(closed[i - 1:i + 1]))))
    return 2 * np.pi * np.exp(x), np.abs(closed[0]) / (2 * magnitude)


def lag_time_constant(t, source, follower, start, stop):
    # follower' = (source - follower) / tau, so the area between them over a window
    # in which the follower moves from rest to rest is tau times its move
    source, follower = np.asarray(source, dtype=float), np.asarray(follower, dtype=float)
    if source.shape != follower.shape:
        raise MeasureError(f"source has {np.size(source)} points and follower {np.size(follower)}")
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    area = np.diff(integral_at(t, source - follower, [start, stop]))[0]
    move = np.diff(sample(t, follower, [start, stop]))[0]
    if move == 0:
        raise MeasureError("the follower never moves in the window")
    tau = area / move
    if not tau > 0:
        raise MeasureError(f"the follower does not lag its source (time constant {tau:.3g} s)")
    return tau


def steepest(t, y, start, stop, direction):
    # largest rate of rise (direction 1) or of fall (-1) in the window
    if direction not in (1, -1):
        raise MeasureError(f"direction {direction!r} is neither 1 nor -1")
    t, y = check_time(t, y)
    times = np.arange(start, stop, RESAMPLE)
    if len(times) < 3:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is too short")
    rate = direction * np.max(direction * np.diff(sample(t, y, times)) / RESAMPLE)
    if not direction * rate > 0:
        raise MeasureError(f"does not {'rise' if direction > 0 else 'fall'} from {start:.6g} to {stop:.6g} s")
    return abs(rate)


def worst_error_pct(model, reference):
    # worst of |model - reference| / reference, pair by pair
    model, reference = np.asarray(model, dtype=float), np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.ndim != 1 or len(model) == 0:
        raise MeasureError(f"{np.size(model)} model values against {np.size(reference)} references")
    if not np.all(reference > 0):
        raise MeasureError("a reference value is not positive")
    return worst(np.abs(model - reference) / reference * 100, "max")
