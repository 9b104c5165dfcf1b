import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.figures import main
from measure.rejection import BAND, rejection_curve

CURRENTS = ["0", "20"]
SPOTS = {"1mhz": 1e6, "10mhz": 10e6}


def measure(folder, figures):
    worst, spots = [], {name: [] for name in SPOTS}
    for current in CURRENTS:
        frequency, magnitude = rejection_curve(folder / f"rejection_{current}.dat")
        inside = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
        worst.append(magnitude[inside].max())
        for name, spot in SPOTS.items():
            spots[name].append(np.interp(np.log(spot), np.log(frequency), magnitude))
    figures.add_all("na_per_mv", worst, "max")
    for name, values in spots.items():
        figures.add_all(f"na_per_mv_{name}", values, "max")


if __name__ == "__main__":
    sys.exit(main(measure, "rejection"))
