import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import write_wrdata
from postrun import figures, post


def uneven_time(stop, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.05e-9, 0.5e-9, int(stop / 0.2e-9) + 100))))
    return np.append(t[t < stop], stop)


def bus_case(folder, dark, bright, t_rise=300e-9, t_fall=600e-9, tau=10e-9, params=None):
    t = uneven_time(800e-9)
    level = np.where(t < t_rise, dark, np.where(t < t_fall, bright, dark))
    # a settling tail after each edge
    tail = np.where(t >= t_rise, (dark - bright) * np.exp(-(t - t_rise) / tau), 0.0)
    tail = np.where(t >= t_fall, (bright - dark) * np.exp(-(t - t_fall) / tau), tail)
    write_wrdata(folder / "bus.dat", {"time": t, "bus": level + tail})
    (folder / "params.txt").write_text(params or f"t_rise = {t_rise:.9g}\nt_fall = {t_fall:.9g}\n")


@pytest.mark.parametrize("dark, bright", [(0.600, 0.6042), (0.6042, 0.600)])
def test_bus_shift_known_answer_either_sign(tmp_path, dark, bright):
    bus_case(tmp_path, dark, bright)
    done = post(tmp_path, "bus")
    assert done.returncode == 0, done.stderr
    assert figures(done, "shift_mv") == [pytest.approx(4.2, abs=0.01)]


def test_bus_shift_swapped_times_fail(tmp_path):
    bus_case(tmp_path, 0.6, 0.605, params="t_rise = 600n\nt_fall = 300n\n")
    done = post(tmp_path, "bus")
    assert done.returncode != 0 and done.stdout == ""


def test_bus_unsettled_fails(tmp_path):
    # a 200 ns tail has not settled to 0.5 mV by the end of its segment
    bus_case(tmp_path, 0.6, 0.62, tau=200e-9)
    done = post(tmp_path, "bus")
    assert done.returncode != 0 and done.stdout == "" and "not settled" in done.stderr


@pytest.mark.parametrize("damage", ["no_data", "no_params", "no_column", "nan"])
def test_bus_bad_inputs(tmp_path, damage):
    bus_case(tmp_path, 0.6, 0.605)
    if damage == "no_data":
        (tmp_path / "bus.dat").unlink()
    elif damage == "no_params":
        (tmp_path / "params.txt").unlink()
    elif damage == "no_column":
        text = (tmp_path / "bus.dat").read_text().replace("bus", "vbus", 1)
        (tmp_path / "bus.dat").write_text(text)
    else:
        lines = (tmp_path / "bus.dat").read_text().splitlines()
        lines[5] = lines[5].split()[0] + " nan"
        (tmp_path / "bus.dat").write_text("\n".join(lines) + "\n")
    done = post(tmp_path, "bus")
    assert done.returncode != 0 and done.stdout == ""


def supply_case(folder, mean, params=None):
    t = uneven_time(1.2e-6)
    # clock spikes on a steady current, each period averaging to the mean
    phase = np.mod(t, 10e-9)
    spike = np.where(phase < 1e-9, 1 - np.cos(2 * np.pi * phase / 1e-9), 0.0)
    idd = mean * (0.5 + 5 * spike)
    write_wrdata(folder / "supply.dat", {"time": t, "idd": idd})
    (folder / "params.txt").write_text(params or "t_start = 200n\nt_stop = 1.2u\n")


def test_supply_known_answer(tmp_path):
    supply_case(tmp_path, 230e-6)
    done = post(tmp_path, "supply")
    assert done.returncode == 0, done.stderr
    assert figures(done, "idd_ua") == [pytest.approx(230, rel=0.01)]


def test_supply_window_matters(tmp_path):
    # double the current after 700 ns: the average over 200 ns to 1.2 us is 1.5 times
    supply_case(tmp_path, 100e-6)
    text = (tmp_path / "supply.dat").read_text().splitlines()
    rows = [text[0]] + [" ".join([r.split()[0], repr(float(r.split()[1]) * (2 if float(r.split()[0]) > 700e-9 else 1))])
                        for r in text[1:]]
    (tmp_path / "supply.dat").write_text("\n".join(rows) + "\n")
    done = post(tmp_path, "supply")
    assert figures(done, "idd_ua") == [pytest.approx(150, rel=0.02)]


def test_supply_sign_error_fails(tmp_path):
    supply_case(tmp_path, -230e-6)
    done = post(tmp_path, "supply")
    assert done.returncode != 0 and done.stdout == "" and "not drawn" in done.stderr


@pytest.mark.parametrize("damage", ["no_data", "no_key", "outside", "text"])
def test_supply_bad_inputs(tmp_path, damage):
    supply_case(tmp_path, 230e-6)
    if damage == "no_data":
        (tmp_path / "supply.dat").unlink()
    elif damage == "no_key":
        (tmp_path / "params.txt").write_text("t_start = 200n\n")
    elif damage == "outside":
        (tmp_path / "params.txt").write_text("t_start = 200n\nt_stop = 2u\n")
    else:
        lines = (tmp_path / "supply.dat").read_text().splitlines()
        lines[3] = lines[3].split()[0] + " abc"
        (tmp_path / "supply.dat").write_text("\n".join(lines) + "\n")
    done = post(tmp_path, "supply")
    assert done.returncode != 0 and done.stdout == ""
