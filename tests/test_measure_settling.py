import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure.settling import settled_value, settling_time, step_size
from measure.waves import write_wrdata
from postrun import figures, post

CASES = ROOT / "tests" / "cases"
LN1000 = np.log(1000)


def uneven_time(stop, rng, smallest=0.05e-9, largest=0.5e-9):
    steps = rng.uniform(smallest, largest, int(2 * stop / (smallest + largest)) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def edges(t, t_rise, t_fall, tau_rise, tau_fall, dark=0.55, swing=0.3, delay=2e-9):
    y = np.full_like(t, dark)
    after_rise = t > t_rise + delay
    y[after_rise] = dark + swing * (1 - np.exp(-(t[after_rise] - t_rise - delay) / tau_rise))
    level = dark + swing * (1 - np.exp(-(t_fall - t_rise - delay) / tau_rise))
    after_fall = t > t_fall + delay
    y[after_fall] = dark + (level - dark) * np.exp(-(t[after_fall] - t_fall - delay) / tau_fall)
    return y


def test_first_order_rising_and_falling():
    t = uneven_time(1.2e-6, np.random.default_rng(1))
    y = edges(t, 200e-9, 600e-9, 5e-9, 9e-9)
    band = 0.3e-3
    rising = settling_time(t, y, 200e-9, band, t_end=600e-9)
    falling = settling_time(t, y, 600e-9, band)
    assert rising == pytest.approx(2e-9 + 5e-9 * LN1000, abs=0.05e-9)
    assert falling == pytest.approx(2e-9 + 9e-9 * LN1000, abs=0.05e-9)


def test_band_factor_of_two_shows():
    t = uneven_time(600e-9, np.random.default_rng(2))
    y = edges(t, 200e-9, 1e-3, 5e-9, 5e-9)
    tight = settling_time(t, y, 200e-9, 0.3e-3)
    loose = settling_time(t, y, 200e-9, 0.6e-3)
    assert tight - loose == pytest.approx(5e-9 * np.log(2), abs=0.05e-9)


def test_underdamped_last_exit_against_brute_force():
    t = uneven_time(800e-9, np.random.default_rng(4))
    zeta, omega = 0.3, 2 * np.pi * 40e6

    def response(time):
        x = np.clip(time - 100e-9, 0, None)
        damped = omega * np.sqrt(1 - zeta ** 2)
        return 1 - np.exp(-zeta * omega * x) * (np.cos(damped * x) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * x))

    fine = np.arange(100e-9, 800e-9, 1e-13)
    outside = np.abs(response(fine) - 1) > 1e-3
    expected = fine[np.flatnonzero(outside)[-1]] - 100e-9
    found = settling_time(t, response(t), 100e-9, 1e-3, final=1.0)
    assert found == pytest.approx(expected, abs=0.05e-9)
    # overshoot: the last exit comes well after the first entry
    first_entry = fine[np.argmax(np.abs(response(fine) - 1) < 1e-3)] - 100e-9
    assert found > first_entry + 20e-9


def test_record_ends_outside_band():
    t = np.linspace(0, 100e-9, 1001)
    y = np.where(t > 10e-9, t, 0.0)
    with pytest.raises(MeasureError):
        settling_time(t, y, 10e-9, 1e-12, final=200e-9)


def test_ends_outside_band_with_record_final():
    t = np.linspace(0, 100e-9, 1001)
    y = np.where(t > 10e-9, 1.0, 0.0) + np.where(t > 99e-9, 1e-3, 0.0)
    with pytest.raises(MeasureError, match="ends outside the band"):
        settling_time(t, y, 10e-9, 1e-4)


def test_never_leaves_band():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="no step seen"):
        settling_time(t, np.ones_like(t), 10e-9, 1e-3)


def test_step_before_the_step_time():
    t = np.linspace(0, 400e-9, 4001)
    y = edges(t, 50e-9, 1, 5e-9, 5e-9)
    with pytest.raises(MeasureError, match="no step seen"):
        settling_time(t, y, 200e-9, 0.3e-3)


def test_final_window_too_short():
    t = np.linspace(0, 300e-9, 3001)
    y = edges(t, 100e-9, 1, 5e-9, 5e-9) + np.where((t > 280e-9) & (t < 285e-9), np.sign(282.5e-9 - t) * 2e-3, 0.0)
    with pytest.raises(MeasureError, match="too short"):
        settling_time(t, y, 100e-9, 0.3e-3)


@pytest.mark.parametrize("band", [0.0, -1e-3])
def test_band_must_be_positive(band):
    t = np.linspace(0, 1, 10)
    with pytest.raises(MeasureError, match="band"):
        settling_time(t, t, 0.1, band)


def test_step_size_and_settled_value():
    t = uneven_time(1.2e-6, np.random.default_rng(5))
    y = edges(t, 200e-9, 600e-9, 5e-9, 5e-9)
    before, after, step = step_size(t, y, 0.0, 200e-9, 600e-9)
    assert before == pytest.approx(0.55, abs=1e-9)
    assert step == pytest.approx(0.3, rel=1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settled_value(t, y, 190e-9, 230e-9, band=1e-4)


def settle_case(folder, tau_rise, tau_fall, t_rise=300e-9, t_fall=700e-9, params=None, hold_factor=1.0):
    t = uneven_time(1.1e-6, np.random.default_rng(7))
    y = edges(t, t_rise, t_fall, tau_rise, tau_fall)
    hold = edges(t, t_rise, t_fall, tau_rise * hold_factor, tau_fall * hold_factor) - 0.01
    write_wrdata(folder / "settle.dat", {"time": t, "out": y, "hold": hold})
    (folder / "params.txt").write_text(params or f"t_rise = {t_rise:.9g}\nt_fall = {t_fall:.9g}\n")


@pytest.mark.parametrize("tau_rise, tau_fall", [(5e-9, 11e-9), (11e-9, 5e-9)])
def test_settle_post_edges_in_order(tmp_path, tau_rise, tau_fall):
    settle_case(tmp_path, tau_rise, tau_fall)
    done = post(tmp_path, "settle")
    assert done.returncode == 0, done.stderr
    rising, falling, hold_rising, hold_falling = figures(done, "settling_ns")
    assert rising == pytest.approx((2e-9 + tau_rise * LN1000) * 1e9, abs=0.05)
    assert falling == pytest.approx((2e-9 + tau_fall * LN1000) * 1e9, abs=0.05)
    assert (hold_rising, hold_falling) == (pytest.approx(rising, abs=0.05), pytest.approx(falling, abs=0.05))
    assert figures(done, "settling_ns_worst") == [pytest.approx(max(rising, falling), abs=0.05)]


def test_settle_post_slow_hold_is_judged(tmp_path):
    # out settles, the hold capacitor behind the switch takes twice as long
    settle_case(tmp_path, 5e-9, 5e-9, hold_factor=2.0)
    done = post(tmp_path, "settle")
    assert done.returncode == 0, done.stderr
    rising, falling, hold_rising, hold_falling = figures(done, "settling_ns")
    assert hold_rising == pytest.approx((2e-9 + 10e-9 * LN1000) * 1e9, abs=0.05)
    assert hold_falling == pytest.approx((2e-9 + 10e-9 * LN1000) * 1e9, abs=0.05)
    assert figures(done, "settling_ns_worst") == [pytest.approx(hold_rising, abs=0.05)]


def test_settle_post_missing_hold_fails(tmp_path):
    t = uneven_time(1.1e-6, np.random.default_rng(7))
    write_wrdata(tmp_path / "settle.dat", {"time": t, "out": edges(t, 300e-9, 700e-9, 5e-9, 5e-9)})
    (tmp_path / "params.txt").write_text("t_rise = 300n\nt_fall = 700n\n")
    done = post(tmp_path, "settle")
    assert done.returncode != 0 and done.stdout == "" and "hold" in done.stderr


def test_settle_post_swapped_edges_fail(tmp_path):
    settle_case(tmp_path, 5e-9, 11e-9, params="t_rise = 700n\nt_fall = 300n\n")
    done = post(tmp_path, "settle")
    assert done.returncode != 0 and done.stdout == "" and "error: settle" in done.stderr


def test_settle_post_inverted_output_fails(tmp_path):
    t = uneven_time(1.1e-6, np.random.default_rng(7))
    write_wrdata(tmp_path / "settle.dat", {"time": t, "out": 1 - edges(t, 300e-9, 700e-9, 5e-9, 5e-9)})
    (tmp_path / "params.txt").write_text("t_rise = 300n\nt_fall = 700n\n")
    done = post(tmp_path, "settle")
    assert done.returncode != 0 and done.stdout == "" and "does not rise" in done.stderr


def test_settle_post_unsettled_dark_fails(tmp_path):
    t = uneven_time(1.1e-6, np.random.default_rng(7))
    y = edges(t, 300e-9, 700e-9, 5e-9, 5e-9) + 0.01 * np.exp(-t / 100e-9)
    write_wrdata(tmp_path / "settle.dat", {"time": t, "out": y})
    (tmp_path / "params.txt").write_text("t_rise = 300n\nt_fall = 700n\n")
    done = post(tmp_path, "settle")
    assert done.returncode != 0 and done.stdout == "" and "not settled" in done.stderr


def test_settle_post_too_slow_fails(tmp_path):
    settle_case(tmp_path, 5e-9, 60e-9)
    done = post(tmp_path, "settle")
    assert done.returncode != 0 and done.stdout == ""


def test_settle_post_ngspice_record(tmp_path):
    shutil.copy(CASES / "rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    (tmp_path / "rc_settle.dat").rename(tmp_path / "settle.dat")
    (tmp_path / "rc_params.txt").rename(tmp_path / "params.txt")
    done = post(tmp_path, "settle")
    assert done.returncode == 0, done.stderr
    # 10 ns and 20 ns, 0.1%, plus half the 10 ps source edge
    assert figures(done, "settling_ns") == [pytest.approx(10 * LN1000 + 0.005, abs=0.05)] * 2 + \
        [pytest.approx(20 * LN1000 + 0.005, abs=0.1)] * 2


@pytest.mark.parametrize("damage", ["no_data", "no_params", "no_column", "text", "nan", "short", "no_key", "no_folder"])
def test_settle_post_bad_inputs(tmp_path, damage):
    settle_case(tmp_path, 5e-9, 5e-9)
    data = tmp_path / "settle.dat"
    lines = data.read_text().splitlines()
    if damage == "no_data":
        data.unlink()
    elif damage == "no_params":
        (tmp_path / "params.txt").unlink()
    elif damage == "no_column":
        data.write_text(data.read_text().replace("out ", "vout", 1))
    elif damage == "text":
        lines[500] = lines[500].replace("e-", "x-", 1)
        data.write_text("\n".join(lines))
    elif damage == "nan":
        fields = lines[500].split()
        fields[1] = "nan"
        lines[500] = " ".join(fields)
        data.write_text("\n".join(lines))
    elif damage == "short":
        data.write_text("\n".join(lines[:2000]))
    elif damage == "no_key":
        (tmp_path / "params.txt").write_text("t_rise = 300n\n")
    done = post(tmp_path / "absent" if damage == "no_folder" else tmp_path, "settle")
    assert done.returncode != 0 and done.stdout == "" and done.stderr.startswith("error: settle")


def tail_case(folder, t_fall, t_stop, share=0.0015, tau=110e-9):
    # a fast edge and a slow doublet of 0.15% of the step after each edge, as a bias recovering
    t = uneven_time(t_stop, np.random.default_rng(5))
    y = edges(t, 300e-9, t_fall, 2e-9, 2e-9)
    rising = (t > 300e-9) & (t <= t_fall)
    y[rising] -= share * 0.3 * np.exp(-(t[rising] - 300e-9) / tau)
    falling = t > t_fall
    y[falling] += share * 0.3 * np.exp(-(t[falling] - t_fall) / tau)
    write_wrdata(folder / "settle.dat", {"time": t, "out": y, "hold": y - 0.01})
    (folder / "params.txt").write_text(f"t_rise = 300n\nt_fall = {t_fall:.9g}\n")


def test_settle_post_slow_tail_in_a_short_window_fails(tmp_path):
    tail_case(tmp_path, 500e-9, 700e-9)
    done = post(tmp_path, "settle")
    assert done.returncode != 0 and done.stdout == "" and "not settled" in done.stderr


def test_settle_post_slow_tail_in_a_long_window(tmp_path):
    # the tail leaves the 0.1% band at 110 ns times ln(1.5)
    tail_case(tmp_path, 900e-9, 1.5e-6)
    done = post(tmp_path, "settle")
    assert done.returncode == 0, done.stderr
    # the final windows keep a little of the tail, so the figure comes about a nanosecond early
    assert figures(done, "settling_ns_worst") == [pytest.approx(110 * np.log(1.5), abs=2.0)]
