import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.waves import (integral_at, mean_over, param, params_list, params_words, read_params, read_wrdata,
                           real_column, complex_column, sample, spice_number, whole_param, write_wrdata)

CASES = Path(__file__).resolve().parent / "cases"


def test_ngspice_ac_complex_pairs():
    data = read_wrdata(CASES / "rc_ac.dat")
    f = real_column(data, "frequency")
    out = complex_column(data, "v(out)")
    expected = 1 / (1 + 2j * np.pi * f * 1e3 * 10e-12)
    assert np.allclose(out, expected, rtol=1e-6)
    assert np.allclose(real_column(data, "magnitude"), np.abs(expected), rtol=1e-6)
    assert np.allclose(complex_column(data, "i(vin)"), -(1 - expected) / 1e3, rtol=1e-5)
    assert data["_scale"] == "frequency"


def test_ngspice_records(tmp_path):
    shutil.copy(CASES / "rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    fresh, kept = read_wrdata(tmp_path / "rc_ac.dat"), read_wrdata(CASES / "rc_ac.dat")
    assert fresh.keys() == kept.keys()
    for name in ("frequency", "v(out)", "magnitude", "i(vin)"):
        assert np.allclose(fresh[name], kept[name], rtol=1e-6, atol=0)
    data = read_wrdata(tmp_path / "rc_settle.dat")
    assert set(k for k in data if not k.startswith("_")) == {"time", "out", "hold"}
    assert np.all(np.diff(data["time"]) > 0) and data["time"][-1] == pytest.approx(700e-9)
    params = read_params(tmp_path / "rc_params.txt")
    assert (param(params, "t_rise"), param(params, "t_fall")) == (pytest.approx(100e-9), pytest.approx(400e-9))


def test_round_trip(tmp_path):
    f = np.array([1.0, 10.0, 100.0])
    values = np.array([1 + 2j, -3.5e-7 + 4j, 0.25 - 1e-12j])
    write_wrdata(tmp_path / "x.dat", {"frequency": f, "va": values, "m": np.abs(values)})
    data = read_wrdata(tmp_path / "x.dat")
    assert np.allclose(data["va"], values, rtol=1e-8) and np.iscomplexobj(data["va"])
    assert not np.iscomplexobj(data["m"])


def write(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    return path


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read_wrdata(tmp_path / "none.dat")


def test_missing_column(tmp_path):
    data = read_wrdata(write(tmp_path, " time out\n 0 1\n 1 2\n"))
    with pytest.raises(MeasureError, match="missing column hold"):
        real_column(data, "hold")


@pytest.mark.parametrize("text, words", [
    (" time out\n 0 1\n 1 abc\n", "text where a number"),
    (" time out\n 0 1\n 1 nan\n", "nan or inf"),
    (" time out\n 0 1\n 1 -inf\n", "nan or inf"),
    (" time out\n 0 1\n", "too few"),
    (" time out\n", "too few"),
    ("", "empty"),
    (" time out\n 0 1\n 1 2 3\n", "has 3 fields"),
    (" time out\n 0 1\n 1\n", "has 1 fields"),
    (" 0 1\n 1 2\n", "no header"),
    (" frequency out out frequency vin vin\n 1 1 0 1 1 0\n 2 1 0 2 1 0\n", "more than once"),
    (" time out time\n 0 1 0\n 1 1 1\n", "more than once"),
])
def test_garbled(tmp_path, text, words):
    with pytest.raises(MeasureError, match=words):
        read_wrdata(write(tmp_path, text))


def test_real_and_complex_kinds(tmp_path):
    data = read_wrdata(write(tmp_path, " frequency va va m\n 1 1 0 2\n 2 1 1 2\n"))
    with pytest.raises(MeasureError, match="real where a complex"):
        complex_column(data, "m")
    with pytest.raises(MeasureError, match="complex where a real"):
        real_column(data, "va")


def test_params(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("t_rise = 100n\nT_FALL = 2.5E-07\n\nf0 = 1meg\ncurrents = 0 1 10 20\nsmall = 3m\n")
    params = read_params(path)
    assert param(params, "t_rise") == pytest.approx(1e-7)
    assert param(params, "t_fall") == pytest.approx(2.5e-7)
    assert param(params, "f0") == pytest.approx(1e6)
    assert param(params, "small") == pytest.approx(3e-3)
    assert params_words(params, "currents") == ["0", "1", "10", "20"]
    assert params_list(params, "currents") == [0, 1, 10, 20]
    with pytest.raises(MeasureError, match="not one"):
        param(params, "currents")
    with pytest.raises(MeasureError, match="missing key period"):
        param(params, "period")


@pytest.mark.parametrize("text, words", [
    ("t_rise 100n\n", "not 'key = value'"),
    ("t_rise =\n", "not 'key = value'"),
    ("t_rise = 1\nt_rise = 2\n", "given twice"),
])
def test_params_garbled(tmp_path, text, words):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        read_params(path)


@pytest.mark.parametrize("text", ["100ns", "abc", "nan", "1e999", "1..2", ""])
def test_spice_number_rejects(text):
    with pytest.raises(MeasureError):
        spice_number(text)


def test_params_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read_params(tmp_path / "params.txt")


def test_integrals_on_uneven_time():
    rng = np.random.default_rng(3)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.001, 0.02, 400))))
    y = 2 * t + 1
    stop = t[-1] * 0.9
    assert integral_at(t, y, [0.1, stop]) == pytest.approx([0.1 ** 2 + 0.1, stop ** 2 + stop], rel=1e-9)
    assert mean_over(t, y, 0.2, stop) == pytest.approx(0.2 + stop + 1, rel=1e-9)
    assert sample(t, y, [0.5])[0] == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="outside the record"):
        sample(t, y, [t[-1] + 1])


def test_time_running_backwards():
    with pytest.raises(MeasureError, match="backwards"):
        sample(np.array([0.0, 2.0, 1.0, 3.0]), np.zeros(4), [0.5])


def test_largest_difference_on_own_time_steps():
    from measure.waves import largest_difference
    t1, t2 = np.linspace(0, 100e-9, 1001), np.linspace(0, 100e-9, 337)
    bump = 0.26e-3 * np.exp(-((t1 - 50e-9) / 5e-9) ** 2)
    assert largest_difference((t1, 0.6 + bump), (t2, np.full(t2.shape, 0.6)), 20e-9, 80e-9) == pytest.approx(0.26e-3, rel=0.01)
    assert largest_difference((t2, np.full(t2.shape, 0.6)), (t1, 0.6 - bump), 20e-9, 80e-9) == pytest.approx(0.26e-3, rel=0.01)
    # outside the window the bump is not seen
    assert largest_difference((t1, 0.6 + bump), (t2, np.full(t2.shape, 0.6)), 80e-9, 100e-9) < 1e-9


def test_largest_difference_window_outside_fails():
    from measure.waves import largest_difference
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        largest_difference((t, t), (t, t), 50e-9, 150e-9)


def test_whole_param(tmp_path):
    (tmp_path / "params.txt").write_text("count = 7\nhalf = 2.5\nnone = 0\n")
    params = read_params(tmp_path / "params.txt")
    assert whole_param(params, "count", 2) == 7
    for key in ("half", "none", "missing"):
        with pytest.raises(MeasureError):
            whole_param(params, key, 1)
