import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from measure import MeasureError
from measure.figures import main
from measure.readout import held_at_periods, held_values, settled_for_rows, worst_error_pct
from measure.waves import param, params_list, params_words, read_params, read_wrdata


def measure(folder, figures):
    params = read_params(folder / "params.txt")
    rows, reference_rows = params_words(params, "rows"), params_words(params, "ref_rows")
    if len(rows) < 2:
        raise MeasureError(f"{len(rows)} rows read, fewer than two pixels")
    data, first, period = read_wrdata(folder / "readout.dat"), param(params, "t_sample"), param(params, "period")
    held = held_values(data, first, period, len(rows))
    # settled reads in the same record, each after a long run of its own current
    reference_periods = params_list(params, "ref_periods")
    if any(0 <= index < len(rows) for index in reference_periods):
        raise MeasureError(f"settled periods {reference_periods} overlap the {len(rows)} judged ones")
    settled = held_at_periods(data, first, period, reference_periods)
    reference = settled_for_rows(rows, reference_rows, settled)
    # full scale: spread of the settled references
    figures.add("error_pct", worst_error_pct(held, reference, np.ptp(reference)))


if __name__ == "__main__":
    sys.exit(main(measure, "readout"))
