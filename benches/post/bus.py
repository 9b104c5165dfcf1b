import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError
from measure.figures import main
from measure.settling import settled_value
from measure.waves import param, read_params, read_wrdata, real_column

# settled within 0.5 mV over the last quarter of each segment
BAND = 0.5e-3


def measure(folder, figures):
    data = read_wrdata(folder / "bus.dat")
    params = read_params(folder / "params.txt")
    t, bus = real_column(data, "time"), real_column(data, "bus")
    t_rise, t_fall = param(params, "t_rise"), param(params, "t_fall")
    if not t[0] < t_rise < t_fall <= t[-1]:
        raise MeasureError(f"need {t[0]:.6g} < t_rise {t_rise:.6g} < t_fall {t_fall:.6g} <= {t[-1]:.6g} s")
    dark = settled_value(t, bus, t_rise - 0.25 * (t_rise - t[0]), t_rise, band=BAND)
    bright = settled_value(t, bus, t_fall - 0.25 * (t_fall - t_rise), t_fall, band=BAND)
    figures.add("shift_mv", abs(bright - dark) * 1e3)


if __name__ == "__main__":
    sys.exit(main(measure, "bus"))
