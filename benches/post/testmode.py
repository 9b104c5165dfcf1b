import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from measure import MeasureError
from measure.figures import main
from measure.steps import min_step_lsb, wrap_residual_lsb
from measure.waves import param, read_params, read_wrdata, real_column, sample


def measure(folder, figures):
    data = read_wrdata(folder / "testmode.dat")
    params = read_params(folder / "params.txt")
    period = param(params, "period")
    if not period > 0:
        raise MeasureError(f"period {period!r} is not positive")
    # codes 0 to 7, then code 0 after the wrap
    times = param(params, "t_sample") + period * np.arange(9)
    held = sample(real_column(data, "time"), real_column(data, "hold"), times)
    figures.add("min_step_lsb", min_step_lsb(held[:8]))
    figures.add("wrap_residual_lsb", wrap_residual_lsb(held[:8], held[8]))


if __name__ == "__main__":
    sys.exit(main(measure, "testmode"))
