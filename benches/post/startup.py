import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError
from measure.figures import main
from measure.startup import startup_time
from measure.waves import param, read_params, read_wrdata, real_column


def measure(folder, figures):
    data = read_wrdata(folder / "startup.dat")
    params = read_params(folder / "params.txt")
    t = real_column(data, "time")
    t_ramp, start = param(params, "t_ramp"), param(params, "t0")
    if start < t_ramp:
        raise MeasureError(f"t0 {start:.6g} s lies before the ramp at {t_ramp:.6g} s")
    started = startup_time(t, real_column(data, "idd"), real_column(data, "vbus"), start, param(params, "period"),
                           param(params, "track"), param(params, "idd_ref"), param(params, "vbus_ref"))
    figures.add("startup_us", (started - t_ramp) * 1e6)


if __name__ == "__main__":
    sys.exit(main(measure, "startup"))
