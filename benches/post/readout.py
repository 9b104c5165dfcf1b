import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from measure import MeasureError
from measure.figures import main
from measure.readout import held_values, worst_error_pct
from measure.waves import param, read_params, read_wrdata


def measure(folder, figures):
    params = read_params(folder / "params.txt")
    count = param(params, "count")
    if count != int(count) or count < 2:
        raise MeasureError(f"count {count!r} is not a whole number of two or more pixels")
    held = held_values(read_wrdata(folder / "readout.dat"), param(params, "t_sample"), param(params, "period"), int(count))
    reference = held_values(read_wrdata(folder / "readout_ref.dat"), param(params, "ref_t_sample"), param(params, "ref_period"), int(count))
    # full scale: spread of the settled references
    figures.add("error_pct", worst_error_pct(held, reference, np.ptp(reference)))


if __name__ == "__main__":
    sys.exit(main(measure, "readout"))
