import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError
from measure.figures import main
from measure.settling import FINAL_FRACTION, settled_value, settling_time, step_size
from measure.waves import param, read_params, read_wrdata, real_column

BAND = 1e-3


def edges(t, y, t_rise, t_fall):
    start, end = t[0], t[-1]
    # settled levels: last quarter of each segment
    _, _, rise = step_size(t, y, start, t_rise, t_fall)
    if not rise > 0:
        raise MeasureError(f"does not rise at t_rise ({rise:.6g})")
    # dark before the rise, settled
    settled_value(t, y, t_rise - FINAL_FRACTION * (t_rise - start), t_rise, band=BAND * rise)
    _, _, fall = step_size(t, y, t_rise, t_fall, end)
    if not fall < 0:
        raise MeasureError(f"does not fall at t_fall ({fall:.6g})")
    rising = settling_time(t, y, t_rise, BAND * rise, t_end=t_fall)
    falling = settling_time(t, y, t_fall, BAND * -fall, t_end=end)
    return [rising * 1e9, falling * 1e9]


def measure(folder, figures):
    data = read_wrdata(folder / "settle.dat")
    params = read_params(folder / "params.txt")
    t = real_column(data, "time")
    t_rise, t_fall = param(params, "t_rise"), param(params, "t_fall")
    if not t[0] < t_rise < t_fall < t[-1]:
        raise MeasureError(f"need {t[0]:.6g} < t_rise {t_rise:.6g} < t_fall {t_fall:.6g} < {t[-1]:.6g} s")
    # the load voltage, then the hold capacitor behind the switch
    values = []
    for name in ("out", "hold"):
        try:
            values += edges(t, real_column(data, name), t_rise, t_fall)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    figures.add_all("settling_ns", values, "max")


if __name__ == "__main__":
    sys.exit(main(measure, "settle"))
