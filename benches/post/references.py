import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.figures import main
from measure.filters import time_constant
from measure.waves import complex_column, read_wrdata, real_column


def measure(folder, figures):
    data = read_wrdata(folder / "references.dat")
    f = real_column(data, "frequency")
    constants = [time_constant(f, complex_column(data, name)) * 1e6 for name in ("vbus", "vtarget")]
    figures.add_all("filter_us", constants, "min")


if __name__ == "__main__":
    sys.exit(main(measure, "references"))
