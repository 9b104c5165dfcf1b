import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError
from measure.figures import main
from measure.waves import complex_column, read_wrdata, real_column

CURRENTS = ["0", "20"]
BAND = (10e3, 100e6)
SPOTS = {"1mhz": 1e6, "10mhz": 10e6}


def rejection(folder, current):
    # output current per supply volt, in nA per mV
    data = read_wrdata(folder / f"rejection_{current}.dat")
    frequency, current_out = real_column(data, "frequency"), complex_column(data, "iout")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"rejection_{current}.dat: frequency does not rise")
    if frequency[0] > BAND[0] * 1.001 or frequency[-1] < BAND[1] * 0.999:
        raise MeasureError(f"rejection_{current}.dat: sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses the band")
    return frequency, np.abs(current_out) * 1e6


def measure(folder, figures):
    worst, spots = [], {name: [] for name in SPOTS}
    for current in CURRENTS:
        frequency, magnitude = rejection(folder, current)
        inside = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
        worst.append(magnitude[inside].max())
        for name, spot in SPOTS.items():
            spots[name].append(np.interp(np.log(spot), np.log(frequency), magnitude))
    figures.add_all("na_per_mv", worst, "max")
    for name, values in spots.items():
        figures.add_all(f"na_per_mv_{name}", values, "max")


if __name__ == "__main__":
    sys.exit(main(measure, "rejection"))
