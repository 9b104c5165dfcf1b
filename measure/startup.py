import numpy as np

from measure import MeasureError
from measure.waves import check_time, integral_at, sample

CURRENT_TOLERANCE = 0.05
BUS_TOLERANCE = 0.010
CONFIRM_PERIODS = 3


def period_averages(t, y, start, period):
    t, y = check_time(t, y)
    if not period > 0 or start < t[0]:
        raise MeasureError(f"periods of {period!r} s from {start!r} s do not fit the record from {t[0]:.6g} s")
    count = int(np.floor((t[-1] - start) / period * (1 + 1e-12)))
    if count < 1:
        raise MeasureError(f"no whole period of {period:.6g} s from {start:.6g} s in the record")
    bounds = start + period * np.arange(count + 1)
    bounds[-1] = min(bounds[-1], t[-1])
    integrals = integral_at(t, y, bounds)
    return bounds[:-1], np.diff(integrals) / period


def startup_time(t, supply, bus, start, period, track, supply_reference, bus_reference,
                 current_tolerance=CURRENT_TOLERANCE, bus_tolerance=BUS_TOLERANCE, confirm=CONFIRM_PERIODS):
    t, supply = check_time(t, supply)
    _, bus = check_time(np.asarray(t), bus)
    if not 0 < track <= period:
        raise MeasureError(f"track phase {track!r} s does not fit a period of {period!r} s")
    if not supply_reference > 0:
        raise MeasureError(f"reference supply current {supply_reference!r} is not positive")
    starts, averages = period_averages(t, supply, start, period)
    bus_samples = sample(t, bus, starts + track)
    good = (np.abs(averages - supply_reference) <= current_tolerance * supply_reference) & (np.abs(bus_samples - bus_reference) <= bus_tolerance)
    if not good[-1]:
        raise MeasureError(f"the last period from {starts[-1]:.6g} s averages {averages[-1]:.6g} A against {supply_reference:.6g} A "
                           f"and the bus reads {bus_samples[-1]:.6g} V against {bus_reference:.6g} V: never started")
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if len(bad) else 0
    if len(good) - first < confirm:
        raise MeasureError(f"only {len(good) - first} good periods at the end of the record, fewer than {confirm}: too short to confirm")
    return starts[first]
