import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from measure import MeasureError
from measure.figures import main
from measure.readout import held_values, worst_error_pct
from measure.waves import param, params_list, read_params, read_wrdata, real_column, sample, whole_param, window


def measure(folder, figures):
    params = read_params(folder / "params.txt")
    count = whole_param(params, "count", 2)
    judged = params_list(params, "judged")
    if not judged or any(index != int(index) or not 0 <= index < count for index in judged):
        raise MeasureError(f"judged periods {judged!r} must be whole numbers below count {count}")
    judged = [int(index) for index in judged]
    first, period = param(params, "t_sample"), param(params, "period")
    record = read_wrdata(folder / "overload.dat")
    held = held_values(record, first, period, count)
    reference = held_values(read_wrdata(folder / "overload_ref.dat"), first, period, count)
    # full scale: spread of the settled references
    full_scale = np.ptp(reference)
    errors = [worst_error_pct(held[[index]], reference[[index]], full_scale) for index in judged]
    figures.add_all("error_pct", errors, "max")
    # how far the bus falls below its dark level while the 40 uA pixels are read
    t, bus = real_column(record, "time"), real_column(record, "bus")
    dark = float(sample(t, bus, [first])[0])
    _, during = window(t, bus, first, first + (count - 1) * period)
    figures.add("bus_depth_mv", (dark - np.min(during)) * 1e3)


if __name__ == "__main__":
    sys.exit(main(measure, "overload"))
