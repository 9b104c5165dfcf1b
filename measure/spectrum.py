import numpy as np

from measure import MeasureError
from measure.waves import check_time

POINTS_PER_PERIOD = 1024
SAMPLES_PER_HARMONIC = 20


def line_spectrum(t, y, f0, harmonics=10, periods=4):
    # whole periods at the end of the record, resampled uniformly: frequencies and peak amplitudes
    t, y = check_time(t, y)
    if not f0 > 0 or int(periods) != periods or periods < 1 or int(harmonics) != harmonics or harmonics < 2:
        raise MeasureError(f"f0 {f0!r}, periods {periods!r}, harmonics {harmonics!r}: need f0 > 0, whole periods, two or more harmonics")
    span = periods / f0
    start = t[-1] - span
    if start < t[0]:
        raise MeasureError(f"record of {t[-1] - t[0]:.6g} s is shorter than {periods} periods of {f0:.6g} Hz")
    inside = t >= start
    widest = np.max(np.diff(t[max(int(np.argmax(inside)) - 1, 0):]))
    if widest > 1 / (SAMPLES_PER_HARMONIC * harmonics * f0):
        raise MeasureError(f"time step up to {widest:.3g} s is too coarse for harmonic {harmonics} of {f0:.6g} Hz "
                           f"(at most {1 / (SAMPLES_PER_HARMONIC * harmonics * f0):.3g} s)")
    count = int(periods) * POINTS_PER_PERIOD
    uniform = start + np.arange(count) * (span / count)
    values = np.interp(uniform, t, y)
    amplitudes = np.abs(np.fft.rfft(values) / count * 2)
    alternating = np.sqrt(2) * np.std(values)
    if not amplitudes[int(periods)] > 0.5 * alternating:
        raise MeasureError(f"the fundamental at {f0:.6g} Hz ({amplitudes[int(periods)]:.3g}) carries little of the signal (ac amplitude {alternating:.3g})")
    return np.arange(len(amplitudes)) / span, amplitudes


def harmonic_amplitudes(t, y, f0, harmonics=10, periods=4):
    _, amplitudes = line_spectrum(t, y, f0, harmonics, periods)
    return amplitudes[[k * int(periods) for k in range(1, int(harmonics) + 1)]]


def thd_db(t, y, f0, harmonics=10, periods=4):
    amplitudes = harmonic_amplitudes(t, y, f0, harmonics, periods)
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2))
    if distortion == 0:
        raise MeasureError("no harmonic content at all: THD is minus infinity")
    return 20 * np.log10(distortion / amplitudes[0])
