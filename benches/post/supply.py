import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError
from measure.figures import main
from measure.waves import mean_over, param, read_params, read_wrdata, real_column


def measure(folder, figures):
    data = read_wrdata(folder / "supply.dat")
    params = read_params(folder / "params.txt")
    t, idd = real_column(data, "time"), real_column(data, "idd")
    start, stop = param(params, "t_start"), param(params, "t_stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"need {t[0]:.6g} <= t_start {start:.6g} < t_stop {stop:.6g} <= {t[-1]:.6g} s")
    average = mean_over(t, idd, start, stop)
    if not average > 0:
        raise MeasureError(f"supply current {average:.6g} A is not drawn from the supply")
    figures.add("idd_ua", average * 1e6)


if __name__ == "__main__":
    sys.exit(main(measure, "supply"))
