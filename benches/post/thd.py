import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.figures import main
from measure.spectrum import thd_db
from measure.waves import param, read_params, read_wrdata, real_column

HARMONICS = 10
PERIODS = 4


def measure(folder, figures):
    data = read_wrdata(folder / "thd.dat")
    f0 = param(read_params(folder / "params.txt"), "f0")
    figures.add("thd_db", thd_db(real_column(data, "time"), real_column(data, "out"), f0, HARMONICS, PERIODS))


if __name__ == "__main__":
    sys.exit(main(measure, "thd"))
