import numpy as np

from measure import MeasureError
from measure.figures import worst
from measure.loopgain import phase_degrees
from measure.waves import check_time, integral_at, sample

RESAMPLE = 0.1e-9


def resonant_loop(f, loop_gain, low=1e6, start=0.3e6, stop=0.3, iterations=100):
    # T = bandwidth / s * resonance^2 / (s^2 + s resonance / quality + resonance^2):
    # the bandwidth is w |T| at low, and the pair is fitted to log T by least squares
    # from start up to where |T| first falls below stop
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("nan or inf in the loop gain")
    phase = phase_degrees(f, loop_gain)
    if not -100 <= phase[0] <= 10:
        raise MeasureError(f"loop gain starts at {phase[0]:.1f} deg, not between -100 and 10: not negative feedback")
    if not f[0] <= low <= f[-1]:
        raise MeasureError(f"the sweep ({f[0]:.4g} to {f[-1]:.4g} Hz) does not hold {low:.4g} Hz")
    magnitude = np.abs(loop_gain)
    bandwidth = 2 * np.pi * low * np.exp(np.interp(np.log(low), np.log(f), np.log(magnitude)))

    crossing = np.flatnonzero(phase <= -180)
    if len(crossing) == 0:
        raise MeasureError(f"the loop gain never lags 180 deg (least {phase[-1]:.1f} deg at {f[-1]:.4g} Hz)")
    below = np.flatnonzero((magnitude < stop) & (np.arange(len(f)) > crossing[0]))
    if len(below) == 0:
        raise MeasureError(f"|T| never falls below {stop} after the 180 deg point")
    band = (f >= start) & (np.arange(len(f)) <= below[0])
    if np.count_nonzero(band) < 10:
        raise MeasureError(f"{np.count_nonzero(band)} points from {start:.4g} Hz to |T| = {stop}, too few to fit")
    s = 2j * np.pi * f[band]
    measured = loop_gain[band]

    # start from the 180 deg point, where the pair alone lags 90 deg
    i = int(crossing[0])
    resonance = 2 * np.pi * f[i]
    quality = magnitude[i] * resonance / bandwidth
    x = np.log([resonance, quality])

    def misfit(x):
        resonance, quality = np.exp(x)
        pair = s * s + s * resonance / quality + resonance * resonance
        model = bandwidth / s * resonance * resonance / pair
        residual = np.log(model / measured)
        # d log T / d log resonance and d log T / d log quality
        slopes = np.array([2 - (s * resonance / quality + 2 * resonance * resonance) / pair,
                           s * resonance / quality / pair]).T
        return (np.concatenate([residual.real, residual.imag]),
                np.concatenate([slopes.real, slopes.imag]))

    residual, jacobian = misfit(x)
    cost, damping = residual @ residual, 1e-3
    for _ in range(iterations):
        normal = jacobian.T @ jacobian
        step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ residual)
        trial, trial_jacobian = misfit(x + step)
        trial_cost = trial @ trial
        if trial_cost < cost:
            x, residual, jacobian = x + step, trial, trial_jacobian
            done = cost - trial_cost < 1e-12 * cost
            cost, damping = trial_cost, damping / 3
            if done or np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 10
            if damping > 1e6:
                break
    else:
        raise MeasureError(f"the fit of the resonant pair did not settle in {iterations} steps")
    resonance, quality = np.exp(x)
    if not (np.isfinite(resonance) and np.isfinite(quality)):
        raise MeasureError("the fit of the resonant pair diverged")
    return bandwidth, resonance, quality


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
