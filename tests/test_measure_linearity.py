import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure.linearity import fit_line, offset_and_gain_error
from measure.waves import write_wrdata

CURRENTS = np.linspace(0, 20e-6, 11)


def test_known_offset_and_gain():
    offset, error = offset_and_gain_error(CURRENTS, 1.003 * CURRENTS + 50e-9)
    assert offset == pytest.approx(50e-9, rel=1e-6)
    assert error == pytest.approx(0.3, rel=1e-6)


def test_negative_values_and_ideal_gain():
    offset, error = offset_and_gain_error(CURRENTS, 2 * 0.995 * CURRENTS - 80e-9, ideal_gain=2.0)
    assert offset == pytest.approx(-80e-9, rel=1e-6)
    assert error == pytest.approx(-0.5, rel=1e-6)


def test_least_squares_over_range():
    x = np.linspace(-5e-6, 25e-6, 31)
    y = np.where(x > 20e-6, 20e-6, x) + 10e-9
    gain, offset = fit_line(x, y, 0, 20e-6)
    assert gain == pytest.approx(1.0, rel=1e-9) and offset == pytest.approx(10e-9, rel=1e-6)
    gain, _ = fit_line(x, y)
    assert gain < 0.95


def test_symmetric_error_averages_out():
    y = CURRENTS + 1e-9 * np.where(np.arange(11) % 2, 1.0, -1.0)
    offset, error = offset_and_gain_error(CURRENTS, y)
    assert abs(offset) < 1e-9 and abs(error) < 0.01


@pytest.mark.parametrize("x, y", [
    (CURRENTS[:2], CURRENTS[:2]),
    (np.full(5, 1e-6), np.arange(5.0)),
    (CURRENTS, CURRENTS[:-1]),
    (CURRENTS, np.where(CURRENTS > 1e-5, np.nan, CURRENTS)),
])
def test_fit_rejects(x, y):
    with pytest.raises(MeasureError):
        fit_line(x, y)


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "match.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(done):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines()}


@pytest.mark.parametrize("gain, offset", [(1.002, 37e-9), (0.996, -61e-9)])
def test_match_post(tmp_path, gain, offset):
    write_wrdata(tmp_path / "match.dat", {"i-sweep": CURRENTS, "iin": CURRENTS, "iout": gain * CURRENTS + offset})
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done) == {"offset_na": pytest.approx(offset * 1e9, rel=1e-4),
                             "gain_error_pct": pytest.approx((gain - 1) * 100, rel=1e-4)}


@pytest.mark.parametrize("damage, words", [
    ("inverted", "signs of iin and iout"),
    ("broken", "beyond"),
    ("clipped", "not linear"),
    ("partial", "must sweep"),
    ("no_column", "missing column iout"),
    ("no_data", "missing file"),
    ("garbled", "text where a number"),
    ("nan", "nan"),
    ("one_row", "too few"),
])
def test_match_post_bad_inputs(tmp_path, damage, words):
    x, y = CURRENTS, CURRENTS + 20e-9
    columns = {"i-sweep": x, "iin": x, "iout": y}
    if damage == "inverted":
        columns["iout"] = -y
    elif damage == "broken":
        columns["iout"] = y + 3e-6
    elif damage == "clipped":
        columns["iout"] = np.minimum(y, 18e-6)
    elif damage == "partial":
        columns = {"i-sweep": x[:6], "iin": x[:6], "iout": y[:6]}
    elif damage == "no_column":
        del columns["iout"]
    elif damage == "one_row":
        columns = {name: values[:1] for name, values in columns.items()}
    if damage != "no_data":
        write_wrdata(tmp_path / "match.dat", columns)
    if damage in ("garbled", "nan"):
        lines = (tmp_path / "match.dat").read_text().splitlines()
        fields = lines[5].split()
        fields[2] = "1.0e-5x" if damage == "garbled" else "-nan"
        lines[5] = " ".join(fields)
        (tmp_path / "match.dat").write_text("\n".join(lines))
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == "" and words in done.stderr
