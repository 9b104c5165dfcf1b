import numpy as np

from measure import MeasureError
from measure.waves import complex_column, read_wrdata, real_column

BAND = (10e3, 100e6)


def rejection_curve(path):
    # output current per supply volt, in nA per mV
    data = read_wrdata(path)
    frequency, current_out = real_column(data, "frequency"), complex_column(data, "iout")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    if frequency[0] > BAND[0] * 1.001 or frequency[-1] < BAND[1] * 0.999:
        raise MeasureError(f"{path}: sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses the band")
    return frequency, np.abs(current_out) * 1e6
