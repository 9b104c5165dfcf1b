import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure.spectrum import harmonic_amplitudes, line_spectrum, thd_db
from measure.waves import write_wrdata

F0 = 1e6
OMEGA = 2 * np.pi * F0


def uneven_time(stop, seed, step=1e-9):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2, 1.8, int(stop / step) + 100) * step)))
    return np.append(t[t < stop], stop)


def signal(t, hd2=0.0, hd3=0.0, offset=10e-6, amplitude=9e-6):
    return offset + amplitude * (np.sin(OMEGA * t) + hd2 * np.sin(2 * OMEGA * t + 0.4) + hd3 * np.sin(3 * OMEGA * t + 1.1))


def test_pure_sine():
    t = uneven_time(8e-6, 1)
    assert thd_db(t, signal(t), F0) < -100


def test_one_percent_second_harmonic():
    t = uneven_time(8e-6, 2)
    assert thd_db(t, signal(t, hd2=0.01), F0) == pytest.approx(-40.0, abs=0.1)


def test_second_and_third():
    t = uneven_time(8e-6, 3)
    assert thd_db(t, signal(t, hd2=0.003, hd3=0.004), F0) == pytest.approx(20 * np.log10(0.005), abs=0.1)


def test_factor_of_two_shows():
    t = uneven_time(8e-6, 4)
    assert thd_db(t, signal(t, hd2=0.02), F0) - thd_db(t, signal(t, hd2=0.01), F0) == pytest.approx(6.02, abs=0.1)


def test_amplitudes():
    t = uneven_time(8e-6, 5)
    amplitudes = harmonic_amplitudes(t, signal(t, hd2=0.003, hd3=0.004), F0)
    assert amplitudes[:3] == pytest.approx([9e-6, 0.027e-6, 0.036e-6], rel=1e-3)
    assert len(amplitudes) == 10


def test_start_transient_left_out():
    t = uneven_time(8e-6, 6)
    y = signal(t, hd2=0.01) + 5e-6 * np.exp(-t / 0.4e-6) * np.sin(2.5 * OMEGA * t)
    assert thd_db(t, y, F0) == pytest.approx(-40.0, abs=0.1)


def test_record_too_short():
    t = uneven_time(3.5e-6, 7)
    with pytest.raises(MeasureError, match="shorter than 4 periods"):
        thd_db(t, signal(t), F0)


def test_coarse_steps():
    t = np.linspace(0, 8e-6, 801)
    with pytest.raises(MeasureError, match="too coarse"):
        thd_db(t, signal(t), F0)


def test_wrong_frequency():
    t = uneven_time(8e-6, 8)
    with pytest.raises(MeasureError, match="fundamental"):
        thd_db(t, signal(t), 1.37e6)


def test_flat_output():
    t = uneven_time(8e-6, 9)
    with pytest.raises(MeasureError):
        thd_db(t, np.full_like(t, 1e-5), F0)


def test_nan_in_waveform():
    t = uneven_time(8e-6, 10)
    y = signal(t)
    y[len(y) // 2] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        thd_db(t, y, F0)


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "thd.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_thd_post(tmp_path):
    t = uneven_time(6e-6, 11)
    write_wrdata(tmp_path / "thd.dat", {"time": t, "out": signal(t, hd2=0.003, hd3=0.004)})
    (tmp_path / "params.txt").write_text("f0 = 1meg\n")
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.split("=")
    assert name.strip() == "thd_db" and float(value) == pytest.approx(-46.02, abs=0.1)


@pytest.mark.parametrize("damage", ["no_data", "no_params", "no_f0", "no_column", "garbled", "short"])
def test_thd_post_bad_inputs(tmp_path, damage):
    t = uneven_time(6e-6, 12)
    columns = {"time": t, "out": signal(t)}
    if damage == "no_column":
        columns = {"time": t, "iout": signal(t)}
    if damage == "short":
        columns = {"time": t[t < 3e-6], "out": signal(t[t < 3e-6])}
    if damage != "no_data":
        write_wrdata(tmp_path / "thd.dat", columns)
    if damage == "garbled":
        text = (tmp_path / "thd.dat").read_text().splitlines()
        text[100] = text[100][:20] + " ? " + text[100][20:]
        (tmp_path / "thd.dat").write_text("\n".join(text))
    if damage != "no_params":
        (tmp_path / "params.txt").write_text("period = 1u\n" if damage == "no_f0" else "f0 = 1meg\n")
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == "" and done.stderr.startswith("error: thd")


def test_line_spectrum_bins():
    t = uneven_time(8e-6, 7)
    frequencies, amplitudes = line_spectrum(t, signal(t, hd3=0.004), F0, periods=4)
    assert frequencies[4] == pytest.approx(F0) and frequencies[12] == pytest.approx(3 * F0)
    assert amplitudes[4] == pytest.approx(9e-6, rel=1e-3)
    assert amplitudes[12] == pytest.approx(0.036e-6, rel=1e-2)
    assert amplitudes[8] < 1e-3 * amplitudes[12]
