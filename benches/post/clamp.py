import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError
from measure.figures import main
from measure.transfer import first_reaching, value_at
from measure.waves import param, read_params, read_wrdata, real_column


def measure(folder, figures):
    data = read_wrdata(folder / "clamp.dat")
    params = read_params(folder / "params.txt")
    depth, current = real_column(data, "depth"), real_column(data, "iclamp")
    regulated, full = param(params, "regulated"), param(params, "full")
    leak = value_at(depth, current, regulated)
    if leak < -1e-9:
        raise MeasureError(f"the clamp sinks {-leak:.3g} A from the bus: check the sign of iclamp")
    figures.add("leak_na", max(leak, 0.0) * 1e9)
    figures.add("full_depth_mv", first_reaching(depth, current, full) * 1e3)


if __name__ == "__main__":
    sys.exit(main(measure, "clamp"))
