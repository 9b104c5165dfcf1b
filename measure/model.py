import numpy as np

from measure import MeasureError
from measure.figures import worst
from measure.loopgain import phase_degrees
from measure.settling import settling_time
from measure.waves import check_time, integral_at, mean_over, sample

RESAMPLE = 0.1e-9
# the closed loop's step, by its sine integral: a log grid up to SPLIT, then a linear one
SPLIT = 1e6
LOG_POINTS = 2000
LINEAR_STEP = 20e3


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


def closed_loop_step(f, loop_gain, times, lag=0.0):
    # step of T / (1 + T) through a first-order lag, from its real part:
    # s(t) = 2 / pi * integral of Re H(w) sin(w t) / w dw, H flat below the sweep and zero above it
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    times = np.asarray(times, dtype=float)
    if f.ndim != 1 or f.shape != loop_gain.shape or len(f) < 10 or not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise MeasureError(f"need a rising sweep of ten or more frequencies, one loop gain each ({np.size(f)} and {np.size(loop_gain)})")
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == -1):
        raise MeasureError("the loop gain is not finite, or is -1 at some frequency")
    if not f[0] < SPLIT < f[-1]:
        raise MeasureError(f"the sweep ({f[0]:.4g} to {f[-1]:.4g} Hz) does not hold {SPLIT:.4g} Hz")
    if lag < 0 or np.any(times <= 0):
        raise MeasureError("times must be after the step and the lag not negative")
    closed = loop_gain / (1 + loop_gain)
    grid = np.concatenate([np.geomspace(f[0], SPLIT, LOG_POINTS), np.arange(SPLIT + LINEAR_STEP, f[-1], LINEAR_STEP)])
    magnitude = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.abs(closed))))
    phase = np.interp(np.log(grid), np.log(f), np.unwrap(np.angle(closed)))
    real = (magnitude * np.exp(1j * phase) / (1 + 2j * np.pi * grid * lag)).real
    w = 2 * np.pi * grid
    steps = []
    for t in times:
        integrand = real * np.sin(w * t) / w
        below = real[0] * w[0] * t
        steps.append(2 / np.pi * (below + np.sum((integrand[1:] + integrand[:-1]) * np.diff(w)) / 2))
    return np.array(steps)


def resonant_loop_step(bandwidth, resonance, quality, lag, times):
    # step of the loop bandwidth / s * resonance^2 / (s^2 + s resonance / quality + resonance^2),
    # closed, through a first-order lag where lag is not zero
    system = np.array([[0.0, 0.0, -bandwidth, 0.0],
                       [resonance ** 2, -resonance / quality, -resonance ** 2, 0.0],
                       [0.0, 1.0, 0.0, 0.0],
                       [0.0, 0.0, 0.0, 0.0]])
    if lag > 0:
        system[3, 2:] = 1 / lag, -1 / lag
        output = 3
    else:
        system = system[:3, :3]
        output = 2
    drive = np.zeros(len(system))
    drive[0] = bandwidth
    values, vectors = np.linalg.eig(system)
    if not np.all(values.real < 0):
        raise MeasureError(f"bandwidth {bandwidth:.4g}, resonance {resonance:.4g} and quality {quality:.4g} close an unstable loop")
    final = -np.linalg.solve(system, drive)
    weights = np.linalg.solve(vectors, -final)
    return final[output] + (vectors[output] * weights * np.exp(np.outer(times, values))).sum(axis=1).real


def fit_resonant_step(times, step, lag, start, band_from=0.1, band_to=150e-9, final_from=225e-9, iterations=100,
                      reach=3.0):
    # bandwidth, resonance and quality whose closed step through the lag follows the given step,
    # by least squares from where the step last leaves band_from of its final value until band_to;
    # the final value is the step's mean from final_from on, as the settling measure takes it.
    # each stays within a factor of reach of its start, so that a step that hardly depends on
    # one of them cannot carry it off
    times, step = check_time(times, step)
    if not times[-1] > final_from > band_to > times[0]:
        raise MeasureError(f"the step ({times[0]:.4g} to {times[-1]:.4g} s) does not hold {band_to:.4g} and {final_from:.4g} s")
    final = np.mean(step[times >= final_from])
    if not final > 0:
        raise MeasureError(f"the step does not rise (final value {final:.4g})")
    step = step / final
    outside = np.flatnonzero(np.abs(step - 1) > band_from)
    if len(outside) == 0:
        raise MeasureError(f"the step is within {band_from} of its final value from the start")
    band = (np.arange(len(times)) > outside[-1]) & (times <= band_to)
    if np.count_nonzero(band) < 10:
        raise MeasureError(f"{np.count_nonzero(band)} points between {band_from} of the final value and {band_to:.4g} s, too few to fit")
    x = np.log(np.asarray(start, dtype=float))
    if not np.all(np.isfinite(x)) or len(x) != 3 or not reach > 1:
        raise MeasureError(f"start {start!r} is not three positive numbers, or reach {reach!r} is not above 1")
    low, high = x - np.log(reach), x + np.log(reach)

    def misfit(x):
        return resonant_loop_step(*np.exp(x), lag, times[band]) - step[band]

    def trial_misfit(x):
        # a trial that closes an unstable loop is refused like a worse one
        try:
            return misfit(x)
        except (MeasureError, FloatingPointError):
            return None

    residual = misfit(x)
    cost, damping = residual @ residual, 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(residual), 3))
        for k in range(3):
            nudge = np.zeros(3)
            nudge[k] = 1e-6
            jacobian[:, k] = (misfit(x + nudge) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        change = -np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ residual)
        # at most a factor of e a step
        change *= min(1.0, 1.0 / np.max(np.abs(change)))
        change = np.clip(x + change, low, high) - x
        trial = trial_misfit(x + change)
        trial_cost = np.inf if trial is None else trial @ trial
        if trial_cost < cost:
            x, residual = x + change, trial
            done = cost - trial_cost < 1e-6 * cost
            cost, damping = trial_cost, damping / 3
            if done or np.max(np.abs(change)) < 1e-6:
                break
        else:
            damping *= 10
            if damping > 1e8:
                break
    else:
        raise MeasureError(f"the fit of the closed step did not settle in {iterations} steps")
    bandwidth, resonance, quality = np.exp(x)
    if not all(np.isfinite([bandwidth, resonance, quality])):
        raise MeasureError("the fit of the closed step diverged")
    return bandwidth, resonance, quality


def step_settling(times, step, band=1e-3, final_from=225e-9):
    # last exit of a closed step from band of its final value, the mean from final_from on
    times, step = check_time(times, step)
    if not times[0] < final_from < times[-1]:
        raise MeasureError(f"the step ({times[0]:.4g} to {times[-1]:.4g} s) does not hold {final_from:.4g} s")
    final = np.mean(step[times >= final_from])
    if not final > 0:
        raise MeasureError(f"the step does not rise (final value {final:.4g})")
    return times[0] + settling_time(times, step / final, times[0], band, final=1.0)


def match_settling(times, step, lag, fitted, span=0.2, points=9, tolerance=0.02, band_from=0.1, band_to=150e-9,
                   final_from=225e-9):
    # the loop whose closed step settles as the given step does: on a grid of factors from
    # exp(-span) to exp(span) on bandwidth, resonance and quality about the fitted loop, the least
    # squares of the step from where it last leaves band_from until band_to, among the loops whose
    # settling to 0.1% is within tolerance of the step's; where none is, the nearest settling
    times, step = check_time(times, step)
    fitted = np.asarray(fitted, dtype=float)
    if fitted.shape != (3,) or not np.all(fitted > 0) or not (span > 0 and points >= 3 and points % 2 == 1):
        raise MeasureError(f"fitted loop {fitted!r} is not three positive numbers, or the grid ({span!r}, {points!r}) is empty")
    target = step_settling(times, step, final_from=final_from)
    final = np.mean(step[times >= final_from])
    outside = np.flatnonzero(np.abs(step / final - 1) > band_from)
    band = (np.arange(len(times)) > outside[-1]) & (times <= band_to)
    if np.count_nonzero(band) < 10:
        raise MeasureError(f"{np.count_nonzero(band)} points between {band_from} of the final value and {band_to:.4g} s, too few to fit")
    factors = np.exp(np.linspace(-span, span, points))
    best = None
    for a in factors:
        for b in factors:
            for c in factors:
                loop = fitted * (a, b, c)
                try:
                    model = resonant_loop_step(*loop, lag, times)
                    settling = step_settling(times, model, final_from=final_from)
                except MeasureError:
                    continue
                cost = np.sum((model[band] - step[band] / final) ** 2)
                key = (max(abs(settling - target) / target, tolerance), cost)
                if best is None or key < best[0]:
                    best = (key, loop)
    if best is None:
        raise MeasureError("no loop on the grid settles")
    return tuple(best[1])


def input_device(netlist, cell="coa", instance="xcoa", drain="a", gate="m1_gate", source="in_sense"):
    # the vectors of the drain current of each device of cell between drain and source under gate,
    # the input device, named as ngspice names a kit device inside the instance
    lines, inside, found = [], False, []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and len(words) >= 6:
            if words[2] == gate and {words[1], words[3]} == {drain, source}:
                found.append(f"@m.{instance}.{words[0].lower()}.m{words[5].lower()}[id]")
    if not found:
        raise MeasureError(f"no device of {cell} between {drain} and {source} under {gate}")
    return found


def step_misfit(t, reference, model, edges, stop, band_from=0.1, final_fraction=0.25):
    # squared difference of two records' steps, each step taken as its error from its own final
    # value (the mean of the last final_fraction up to the next edge, the last to stop) over its
    # size, from where the reference's step last leaves band_from of its size until the next edge;
    # summed over the steps
    t, reference = check_time(t, reference)
    _, model = check_time(t, model)
    edges = [float(edge) for edge in edges]
    ends = edges[1:] + [float(stop)]
    if not edges or not all(b > a for a, b in zip(edges, ends)) or not t[0] < edges[0] or ends[-1] > t[-1]:
        raise MeasureError(f"edges {edges!r} and stop {stop!r} do not fit the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    total = 0.0
    for before_edge, edge, end in zip([t[0]] + edges[:-1], edges, ends):
        errors = []
        for y in (reference, model):
            before = mean_over(t, y, edge - final_fraction * (edge - before_edge), edge)
            final = mean_over(t, y, end - final_fraction * (end - edge), end)
            if final == before:
                raise MeasureError(f"no step at {edge:.6g} s")
            errors.append((y - final) / (final - before))
        inside = (t > edge) & (t <= end)
        outside = np.flatnonzero(inside & (np.abs(errors[0]) > band_from))
        if len(outside) == 0:
            raise MeasureError(f"the step at {edge:.6g} s never leaves {band_from} of its size")
        window = inside & (t > t[outside[-1]])
        if np.count_nonzero(window) < 10:
            raise MeasureError(f"fewer than ten points after the step at {edge:.6g} s")
        total += np.sum((errors[1][window] - errors[0][window]) ** 2)
    return total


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
