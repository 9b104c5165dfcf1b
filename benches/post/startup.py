import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError
from measure.figures import main
from measure.startup import startup_time
from measure.waves import param, read_params, read_wrdata, real_column, sample, window

# 1% of the 0.3 V full scale at OUT
OUT_TOLERANCE = 3e-3


def measure(folder, figures):
    data = read_wrdata(folder / "startup.dat")
    params = read_params(folder / "params.txt")
    t = real_column(data, "time")
    t_ramp, start = param(params, "t_ramp"), param(params, "t0")
    t_bright, t_check = param(params, "t_bright"), param(params, "t_check")
    if not t_ramp <= start < t_bright < t_check <= t[-1]:
        raise MeasureError(f"need t_ramp {t_ramp:.6g} <= t0 {start:.6g} < t_bright {t_bright:.6g} < t_check {t_check:.6g} "
                           f"<= {t[-1]:.6g} s")
    # dark periods only: a bright pixel draws more supply current
    dark_t, idd = window(t, real_column(data, "idd"), t[0], t_bright)
    _, vbus = window(t, real_column(data, "vbus"), t[0], t_bright)
    started = startup_time(dark_t, idd, vbus, start, param(params, "period"), param(params, "track"),
                           param(params, "idd_ref"), param(params, "vbus_ref"))
    # a 20 uA pixel must then read as it does from the operating point
    out, out_ref = float(sample(t, real_column(data, "out"), [t_check])[0]), param(params, "out_ref")
    if abs(out - out_ref) > OUT_TOLERANCE:
        raise MeasureError(f"OUT reads {out:.6g} V at {t_check:.6g} s against {out_ref:.6g} V from the operating point: "
                           "started into a wrong state")
    figures.add("startup_us", (started - t_ramp) * 1e6)


if __name__ == "__main__":
    sys.exit(main(measure, "startup"))
