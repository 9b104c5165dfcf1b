import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError
from measure.figures import main
from measure.settling import FINAL_SPREAD, both_edges
from measure.waves import param, read_params, read_wrdata, real_column

BAND = 1e-3


def measure(folder, figures):
    data = read_wrdata(folder / "settle.dat")
    params = read_params(folder / "params.txt")
    t = real_column(data, "time")
    t_rise, t_fall = param(params, "t_rise"), param(params, "t_fall")
    # the load voltage, then the hold capacitor behind the switch
    values = []
    for name in ("out", "hold"):
        try:
            values += [edge * 1e9 for edge in both_edges(t, real_column(data, name), t_rise, t_fall, BAND, FINAL_SPREAD)]
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    figures.add_all("settling_ns", values, "max")


if __name__ == "__main__":
    sys.exit(main(measure, "settle"))
