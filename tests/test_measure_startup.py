import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure.startup import period_averages, startup_time
from measure.waves import write_wrdata

PERIOD, TRACK = 100e-9, 80e-9
REFERENCE, BUS = 230e-6, 0.6


def uneven_time(stop, seed):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.05e-9, 0.4e-9, int(stop / 0.2e-9) + 100))))
    return np.append(t[t < stop], stop)


def pulse_shape(t):
    # mean one over a period: a 270 uA-like spike at each track edge
    phase = np.mod(t, PERIOD)
    spike = np.where(phase < 4e-9, 1 - np.cos(2 * np.pi * phase / 4e-9), 0.0)
    return 0.5 + spike * 0.5 * PERIOD / 4e-9


def record(t, current_tau=1e-6, bus_tau=0.5e-6, wrong=1.0):
    supply = REFERENCE * (wrong * pulse_shape(t) + 0.5 * np.exp(-t / current_tau))
    bus = BUS + 0.1 * np.exp(-t / bus_tau)
    return supply, bus


def expected_start(current_tau, bus_tau):
    k = np.arange(100)
    current_ok = 0.5 * np.exp(-k * PERIOD / current_tau) * current_tau / PERIOD * (1 - np.exp(-PERIOD / current_tau)) <= 0.05
    bus_ok = 0.1 * np.exp(-(k * PERIOD + TRACK) / bus_tau) <= 0.01
    return int(np.argmax(current_ok & bus_ok)) * PERIOD


def test_period_averages_on_uneven_time():
    t = uneven_time(1e-6, 1)
    starts, averages = period_averages(t, REFERENCE * pulse_shape(t), 0.0, PERIOD)
    assert len(starts) == 10
    assert averages == pytest.approx(np.full(10, REFERENCE), rel=3e-3)


@pytest.mark.parametrize("current_tau, bus_tau", [(1e-6, 0.5e-6), (0.3e-6, 1.5e-6)])
def test_known_start(current_tau, bus_tau):
    t = uneven_time(6e-6, 2)
    supply, bus = record(t, current_tau, bus_tau)
    found = startup_time(t, supply, bus, 0.0, PERIOD, TRACK, REFERENCE, BUS)
    assert found == pytest.approx(expected_start(current_tau, bus_tau), abs=1e-12)
    assert found > 1e-6


def test_late_glitch_moves_start():
    t = uneven_time(6e-6, 3)
    supply, bus = record(t)
    bus = bus + np.where((t > 4.0e-6) & (t < 4.1e-6), 0.05, 0.0)
    assert startup_time(t, supply, bus, 0.0, PERIOD, TRACK, REFERENCE, BUS) == pytest.approx(4.1e-6)


def test_wrong_steady_state_fails():
    # settles quickly, but 20% low: judged against the operating point, not the last period
    t = uneven_time(6e-6, 4)
    supply, bus = record(t, wrong=0.8)
    with pytest.raises(MeasureError, match="never started"):
        startup_time(t, supply, bus, 0.0, PERIOD, TRACK, REFERENCE, BUS)
    with pytest.raises(MeasureError, match="never started"):
        startup_time(t, *record(t), 0.0, PERIOD, TRACK, REFERENCE, BUS + 0.02)


def test_too_short_to_confirm():
    t = uneven_time(2.45e-6, 5)
    with pytest.raises(MeasureError, match="too short"):
        startup_time(t, *record(t), 0.0, PERIOD, TRACK, REFERENCE, BUS)


def test_bad_arguments():
    t = uneven_time(1e-6, 6)
    supply, bus = record(t)
    with pytest.raises(MeasureError):
        startup_time(t, supply, bus, 0.0, PERIOD, TRACK, -REFERENCE, BUS)
    with pytest.raises(MeasureError):
        startup_time(t, supply, bus, 0.0, PERIOD, 2 * PERIOD, REFERENCE, BUS)
    with pytest.raises(MeasureError):
        period_averages(t, supply, 0.0, 2e-6)


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "startup.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


PARAMS = ("t_ramp = 0\nt0 = 0\nperiod = 100n\ntrack = 80n\nidd_ref = 230u\nvbus_ref = 0.6\n"
          "t_bright = 5.5u\nt_check = 5.88u\nout_ref = 0.85\n")


def bright(t, supply, out_after=0.85):
    # a 20 uA pixel from 5.5 us: more supply current, OUT steps up
    after = t >= 5.5e-6
    supply = np.where(after, supply + 20e-6, supply)
    out = np.where(after, 0.55 + (out_after - 0.55) * (1 - np.exp(-(t - 5.5e-6) / 10e-9)), 0.55)
    return supply, out


def test_startup_post(tmp_path):
    t = uneven_time(6e-6, 7)
    supply, bus = record(t)
    supply, out = bright(t, supply)
    write_wrdata(tmp_path / "startup.dat", {"time": t, "idd": supply, "vbus": bus, "out": out})
    (tmp_path / "params.txt").write_text(PARAMS)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.split("=")
    assert name.strip() == "startup_us" and float(value) == pytest.approx(expected_start(1e-6, 0.5e-6) * 1e6, abs=1e-6)


def test_startup_post_ramp_offset(tmp_path):
    t = uneven_time(6e-6, 8)
    supply, bus = record(t)
    supply, out = bright(t, supply)
    write_wrdata(tmp_path / "startup.dat", {"time": t, "idd": supply, "vbus": bus, "out": out})
    (tmp_path / "params.txt").write_text(PARAMS.replace("t_ramp = 0", "t_ramp = -0.5u"))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(expected_start(1e-6, 0.5e-6) * 1e6 + 0.5, abs=1e-6)


def test_startup_post_output_latched(tmp_path):
    # supply and bus start, but a 20 uA pixel moves OUT only half way
    t = uneven_time(6e-6, 10)
    supply, bus = record(t)
    supply, out = bright(t, supply, out_after=0.70)
    write_wrdata(tmp_path / "startup.dat", {"time": t, "idd": supply, "vbus": bus, "out": out})
    (tmp_path / "params.txt").write_text(PARAMS)
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == "" and "wrong state" in done.stderr


@pytest.mark.parametrize("damage", ["latched", "no_column", "no_out", "no_key", "no_params", "nan", "short", "order"])
def test_startup_post_bad_inputs(tmp_path, damage):
    t = uneven_time(6e-6 if damage != "short" else 0.05e-6, 9)
    supply, bus = record(t, wrong=0.8 if damage == "latched" else 1.0)
    supply, out = bright(t, supply)
    columns = {"time": t, "idd": supply, "vbus": bus, "out": out}
    if damage == "no_out":
        del columns["out"]
    if damage == "no_column":
        del columns["vbus"]
    if damage == "nan":
        columns["idd"][500] = np.nan
    write_wrdata(tmp_path / "startup.dat", columns)
    if damage != "no_params":
        text = PARAMS.replace("idd_ref = 230u\n", "") if damage == "no_key" else PARAMS
        if damage == "order":
            text = text.replace("t_check = 5.88u", "t_check = 5.4u")
        (tmp_path / "params.txt").write_text(text)
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == "" and done.stderr.startswith("error: startup")
