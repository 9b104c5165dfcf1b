import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import write_wrdata
from postrun import figures, post


def rejection_case(folder, gains, pole=3e6, start=10e3, stop=100e6):
    # a first-order path from vdd: gain in A/V below the pole
    frequency = np.logspace(np.log10(start), np.log10(stop), 121)
    for current, gain in zip(["0", "20"], gains):
        current_out = gain / (1 + 1j * frequency / pole)
        write_wrdata(folder / f"rejection_{current}.dat", {"frequency": frequency, "iout": current_out})


@pytest.mark.parametrize("gains", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_rejection_known_answer_either_order(tmp_path, gains):
    rejection_case(tmp_path, gains)
    done = post(tmp_path, "rejection")
    assert done.returncode == 0, done.stderr
    assert figures(done, "na_per_mv_worst") == [pytest.approx(5.0, rel=1e-3)]
    assert figures(done, "na_per_mv") == [pytest.approx(gains[0] * 1e6, rel=1e-3), pytest.approx(gains[1] * 1e6, rel=1e-3)]
    # at 1 MHz a 3 MHz pole leaves 1/sqrt(1 + 1/9)
    assert figures(done, "na_per_mv_1mhz_worst") == [pytest.approx(5.0 / np.sqrt(1 + 1 / 9), rel=2e-3)]
    assert figures(done, "na_per_mv_10mhz_worst") == [pytest.approx(5.0 / np.sqrt(1 + 100 / 9), rel=2e-3)]


def test_rejection_short_sweep_fails(tmp_path):
    rejection_case(tmp_path, (1e-6, 1e-6), stop=10e6)
    done = post(tmp_path, "rejection")
    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("damage", ["no_file", "real", "garbled"])
def test_rejection_bad_inputs(tmp_path, damage):
    rejection_case(tmp_path, (1e-6, 2e-6))
    path = tmp_path / "rejection_20.dat"
    if damage == "no_file":
        path.unlink()
    elif damage == "real":
        frequency = np.logspace(4, 8, 50)
        write_wrdata(path, {"frequency": frequency, "iout": np.ones(50)})
    else:
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace(lines[5].split()[1], "x1.0", 1)
        path.write_text("\n".join(lines) + "\n")
    done = post(tmp_path, "rejection")
    assert done.returncode != 0 and done.stdout == ""
