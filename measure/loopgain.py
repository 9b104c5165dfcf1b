from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.waves import complex_column, read_wrdata, real_column

MAX_PHASE_STEP = 90.0


def _check_sweep(f, *vectors):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) < 3:
        raise MeasureError("the sweep needs at least three frequencies")
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive, finite and rising")
    for vector in vectors:
        if np.shape(vector) != f.shape:
            raise MeasureError(f"a vector has {np.size(vector)} points, the sweep {len(f)}")
        if not np.all(np.isfinite(vector)):
            raise MeasureError("nan or inf in a loop-gain vector")
    return f


def middlebrook(v_return, v_forward, i_return, i_forward):
    # voltage run: T_v = -v_return / v_forward
    # current run: T_i = i_return / i_forward
    v_return, v_forward, i_return, i_forward = (np.asarray(x, dtype=complex) for x in (v_return, v_forward, i_return, i_forward))
    for name, x in (("v_forward", v_forward), ("i_forward", i_forward)):
        if np.any(x == 0):
            raise MeasureError(f"{name} is zero at some frequency: the injection reached nothing")
    t_v = -v_return / v_forward
    t_i = i_return / i_forward
    denominator = t_v + t_i + 2
    if np.any(denominator == 0):
        raise MeasureError("T_v + T_i + 2 is zero at some frequency")
    gain = (t_v * t_i - 1) / denominator
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is not finite at some frequency")
    return gain


def phase_degrees(f, gain):
    f = _check_sweep(f, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    jump = np.max(np.abs(np.diff(phase)))
    if jump > MAX_PHASE_STEP:
        raise MeasureError(f"phase moves {jump:.1f} deg between two points: the sweep is too coarse to unwrap")
    # negative feedback starts near 0 deg, positive feedback near -180 deg
    phase -= 360 * np.ceil((phase[0] - 90) / 360)
    return phase


def phase_margin(f, gain):
    f = _check_sweep(f, gain)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = phase_degrees(f, gain)
    above = magnitude >= 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise MeasureError(f"|T| never crosses 1 (from {magnitude[0]:.3g} at {f[0]:.3g} Hz to {magnitude[-1]:.3g} at {f[-1]:.3g} Hz)")
    if len(crossings) > 1:
        where = ", ".join(f"{f[i]:.4g} Hz" for i in crossings)
        raise MeasureError(f"|T| crosses 1 {len(crossings)} times, near {where}")
    i = int(crossings[0])
    if not above[i]:
        raise MeasureError(f"|T| rises through 1 near {f[i]:.4g} Hz: below 1 at low frequency")
    x0, x1 = np.log10(f[i]), np.log10(f[i + 1])
    m0, m1 = np.log10(magnitude[i]), np.log10(magnitude[i + 1])
    share = m0 / (m0 - m1)
    unity = 10 ** (x0 + share * (x1 - x0))
    margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])
    return unity, margin


def loop_gain(folder, voltage_file, current_file):
    voltage, current = read_wrdata(Path(folder) / voltage_file), read_wrdata(Path(folder) / current_file)
    f_voltage, f_current = real_column(voltage, "frequency"), real_column(current, "frequency")
    if f_voltage.shape != f_current.shape or not np.allclose(f_voltage, f_current, rtol=1e-9, atol=0):
        raise MeasureError(f"{voltage_file} and {current_file} were swept over different frequencies")
    gain = middlebrook(complex_column(voltage, "vreturn"), complex_column(voltage, "vforward"),
                       complex_column(current, "ireturn"), complex_column(current, "iforward"))
    return f_voltage, gain


def loop_margin(folder, voltage_file, current_file):
    f, gain = loop_gain(folder, voltage_file, current_file)
    try:
        return phase_margin(f, gain)
    except MeasureError as error:
        raise MeasureError(f"{voltage_file}, {current_file}: {error}") from None
