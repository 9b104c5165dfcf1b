import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from measure import MeasureError
from measure.figures import main
from measure.readout import held_values, settled_for_rows, worst_error_pct
from measure.waves import param, params_words, read_params, read_wrdata


def measure(folder, figures):
    params = read_params(folder / "params.txt")
    rows, reference_rows = params_words(params, "rows"), params_words(params, "ref_rows")
    if len(rows) < 2:
        raise MeasureError(f"{len(rows)} rows read, fewer than two pixels")
    held = held_values(read_wrdata(folder / "readout.dat"), param(params, "t_sample"), param(params, "period"), len(rows))
    settled = held_values(read_wrdata(folder / "readout_ref.dat"), param(params, "ref_t_sample"), param(params, "ref_period"), len(reference_rows))
    reference = settled_for_rows(rows, reference_rows, settled)
    # full scale: spread of the settled references
    figures.add("error_pct", worst_error_pct(held, reference, np.ptp(reference)))


if __name__ == "__main__":
    sys.exit(main(measure, "readout"))
