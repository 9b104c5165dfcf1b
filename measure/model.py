import numpy as np

from measure import MeasureError
from measure.figures import worst
from measure.loopgain import phase_degrees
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


def transfer_step(f, transfer, times):
    # step of a transfer function from its real part:
    # s(t) = 2 / pi * integral of Re H(w) sin(w t) / w dw, H flat below the sweep and zero above it
    f = np.asarray(f, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    times = np.asarray(times, dtype=float)
    if f.ndim != 1 or f.shape != transfer.shape or len(f) < 10 or not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise MeasureError(f"need a rising sweep of ten or more frequencies, one value each ({np.size(f)} and {np.size(transfer)})")
    if not np.all(np.isfinite(transfer)) or np.any(transfer == 0):
        raise MeasureError("the transfer is not finite, or is zero at some frequency")
    if not f[0] < SPLIT < f[-1]:
        raise MeasureError(f"the sweep ({f[0]:.4g} to {f[-1]:.4g} Hz) does not hold {SPLIT:.4g} Hz")
    if np.any(times <= 0):
        raise MeasureError("times must be after the step")
    grid = np.concatenate([np.geomspace(f[0], SPLIT, LOG_POINTS), np.arange(SPLIT + LINEAR_STEP, f[-1], LINEAR_STEP)])
    magnitude = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.abs(transfer))))
    phase = np.interp(np.log(grid), np.log(f), np.unwrap(np.angle(transfer)))
    real = (magnitude * np.exp(1j * phase)).real
    w = 2 * np.pi * grid
    steps = []
    for t in times:
        integrand = real * np.sin(w * t) / w
        below = real[0] * w[0] * t
        steps.append(2 / np.pi * (below + np.sum((integrand[1:] + integrand[:-1]) * np.diff(w)) / 2))
    return np.array(steps)


def column_step(column, lag, times):
    # step of the model's small-signal chain: the loop bandwidth / s * resonance^2 / (s^2 + s
    # resonance / quality + resonance^2) closed; its current I with a slow and a mid part,
    # each part' = share * I' - part / time; the copy' = (I + parts - copy) / copy_lag; then the
    # load's lag, where lag is not zero. column is (bandwidth, resonance, quality, slow_share,
    # slow_time, mid_share, mid_time, copy_lag)
    if len(column) != 8:
        raise MeasureError(f"the column takes eight numbers, not {len(column)}")
    bandwidth, resonance, quality, slow_share, slow_time, mid_share, mid_time, copy_lag = (float(x) for x in column)
    if not all(np.isfinite(column)) or min(bandwidth, resonance, quality, slow_time, mid_time, copy_lag) <= 0 or lag < 0:
        raise MeasureError(f"column {tuple(column)!r} and lag {lag!r}: a rate, time or quality is not positive")
    # states: integrator, rate, current, slow part, mid part, copy, load
    system = np.zeros((7, 7))
    system[0, 2] = -bandwidth
    system[1] = [resonance ** 2, -resonance / quality, -resonance ** 2, 0, 0, 0, 0]
    system[2, 1] = 1.0
    system[3, 1], system[3, 3] = slow_share, -1 / slow_time
    system[4, 1], system[4, 4] = mid_share, -1 / mid_time
    system[5, 2:6] = 1 / copy_lag, 1 / copy_lag, 1 / copy_lag, -1 / copy_lag
    if lag > 0:
        system[6, 5:] = 1 / lag, -1 / lag
    else:
        system = system[:6, :6]
    output = len(system) - 1
    drive = np.zeros(len(system))
    drive[0] = bandwidth
    values, vectors = np.linalg.eig(system)
    if not np.all(values.real < 0):
        raise MeasureError(f"bandwidth {bandwidth:.4g}, resonance {resonance:.4g} and quality {quality:.4g} close an unstable loop")
    final = -np.linalg.solve(system, drive)
    weights = np.linalg.solve(vectors, -final)
    times = np.asarray(times, dtype=float)
    return final[output] + (vectors[output] * weights * np.exp(np.outer(times, values))).sum(axis=1).real


def fit_column_steps(times, steps, lag, starts, floor=3e-3, band_from=0.1, reach=3.0, slow=(60e-9, 3e-6),
                     mid=(8e-9, 60e-9), copy=(0.3e-9, 5e-9), slow_share=0.01, mid_share=0.05, iterations=200):
    # the column at each current, one step each, fitted together: bandwidth, resonance, quality and the
    # shares of both parts at each current, and the parts' and the copy's times common to all. Each
    # step is normalised to its final value 1; its error from where it last leaves band_from is
    # weighed by 1 / max(|step - 1|, floor), so that the tail near the 0.1% band counts as much as the
    # edge. Bandwidth, resonance and quality stay within a factor of reach of their starts, the
    # times within their ranges and the shares within plus or minus their bounds
    times = np.asarray(times, dtype=float)
    if len(steps) == 0 or len(steps) != len(starts):
        raise MeasureError(f"{len(steps)} steps against {len(starts)} starts")
    windows = []
    for step in steps:
        times, step = check_time(times, step)
        error = np.abs(step - 1)
        outside = np.flatnonzero(error > band_from)
        if len(outside) == 0 or not abs(np.mean(step[-len(step) // 10:]) - 1) < band_from:
            raise MeasureError("a step does not rise from 0 to 1")
        inside = np.arange(len(times)) > outside[-1]
        if np.count_nonzero(inside) < 20:
            raise MeasureError(f"{np.count_nonzero(inside)} points after a step, too few to fit")
        windows.append((times[inside], step[inside], 1 / np.maximum(error[inside], floor)))
    starts = np.asarray(starts, dtype=float)
    if starts.shape != (len(steps), 3) or not np.all(starts > 0) or not reach > 1:
        raise MeasureError(f"starts {starts.tolist()!r} are not three positive numbers a step, or reach {reach!r} is not above 1")
    count = len(steps)
    # x: per step log bandwidth, log resonance, log quality, slow share, mid share; then the log times
    x = np.concatenate([np.column_stack([np.log(starts), np.zeros(count), np.zeros(count)]).ravel(),
                        np.log([np.sqrt(slow[0] * slow[1]), np.sqrt(mid[0] * mid[1]), np.sqrt(copy[0] * copy[1])])])
    low, high = x.copy(), x.copy()
    for k in range(count):
        low[5 * k:5 * k + 3] -= np.log(reach)
        high[5 * k:5 * k + 3] += np.log(reach)
        low[5 * k + 3], high[5 * k + 3] = -slow_share, slow_share
        low[5 * k + 4], high[5 * k + 4] = -mid_share, mid_share
    low[-3:], high[-3:] = np.log([slow[0], mid[0], copy[0]]), np.log([slow[1], mid[1], copy[1]])

    def columns(x):
        slow_time, mid_time, copy_lag = np.exp(x[-3:])
        return [(*np.exp(x[5 * k:5 * k + 3]), x[5 * k + 3], slow_time, x[5 * k + 4], mid_time, copy_lag)
                for k in range(count)]

    def misfit(x):
        # a trial that closes an unstable loop is refused like a worse one
        try:
            return np.concatenate([(column_step(column, lag, t) - step) * weight
                                   for column, (t, step, weight) in zip(columns(x), windows)])
        except (MeasureError, FloatingPointError, np.linalg.LinAlgError):
            return None

    residual = misfit(x)
    if residual is None:
        raise MeasureError("the starting columns close an unstable loop")
    cost, damping = residual @ residual, 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(residual), len(x)))
        for k in range(len(x)):
            nudge = np.zeros(len(x))
            nudge[k] = 1e-6
            nudged = misfit(x + nudge)
            if nudged is None:
                nudge[k] = -1e-6
                nudged = misfit(x + nudge)
                if nudged is None:
                    raise MeasureError("the fit stands at the edge of a stable loop")
            jacobian[:, k] = (nudged - residual) / nudge[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            # a parameter held at a bound that the step would cross stays out of this step
            free = np.ones(len(x), dtype=bool)
            for _held in range(len(x)):
                change = np.zeros(len(x))
                sub = normal[np.ix_(free, free)]
                change[free] = -np.linalg.solve(sub + damping * np.diag(np.diag(sub) + 1e-30), gradient[free])
                held = free & (((x <= low) & (change < 0)) | ((x >= high) & (change > 0)))
                if not held.any():
                    break
                free &= ~held
            change = np.clip(x + change, low, high) - x
            trial = misfit(x + change)
            trial_cost = np.inf if trial is None else trial @ trial
            if trial_cost < cost:
                done = cost - trial_cost < 1e-6 * cost or np.max(np.abs(change)) < 1e-6
                x, residual, cost, damping = x + change, trial, trial_cost, damping / 3
                break
            damping *= 10
            if damping > 1e8:
                done = True
                break
        if done:
            break
    else:
        raise MeasureError(f"the fit of the column's steps did not settle in {iterations} steps")
    return columns(x), float(np.sqrt(cost / len(residual)))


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
