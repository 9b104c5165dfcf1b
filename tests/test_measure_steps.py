import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure.readout import held_values, settled_for_rows, worst_error_pct
from measure.steps import min_step_lsb, nominal_lsb, wrap_residual_lsb
from measure.waves import write_wrdata

LSB = 2.5e-6 * 15e3
IDEAL = 0.55 + LSB * np.arange(8)


def test_ideal_ramp():
    assert min_step_lsb(IDEAL) == pytest.approx(1.0)
    assert nominal_lsb(IDEAL) == pytest.approx(LSB)


def test_short_step():
    held = IDEAL.copy()
    held[4:] -= 0.4 * LSB
    assert min_step_lsb(held) == pytest.approx(0.6 / (6.6 / 7))


@pytest.mark.parametrize("where", [1, 6])
def test_non_monotonic_is_negative(where):
    held = IDEAL.copy()
    held[where] += 1.3 * LSB
    assert min_step_lsb(held) == pytest.approx(-0.3)


def test_wrap_residual():
    assert wrap_residual_lsb(IDEAL, IDEAL[0] + 0.28 * LSB) == pytest.approx(0.28)
    assert wrap_residual_lsb(IDEAL, IDEAL[0] - 0.1 * LSB) == pytest.approx(-0.1)


@pytest.mark.parametrize("held", [IDEAL[::-1], np.full(8, 0.55), IDEAL[:7], np.append(IDEAL[:7], np.nan)])
def test_steps_reject(held):
    with pytest.raises(MeasureError):
        min_step_lsb(held)


def test_readout_worst_error():
    reference = np.array([0.55, 0.85, 0.55, 0.85, 0.7])
    held = reference + np.array([0.0, -0.00015, 0.0001, 0.0, 0.00021])
    assert worst_error_pct(held, reference, 0.3) == pytest.approx(0.07)
    assert worst_error_pct(held[::-1], reference[::-1], 0.3) == pytest.approx(0.07)


@pytest.mark.parametrize("held, reference, scale", [
    (np.ones(3), np.ones(4), 1.0),
    (np.ones(3), np.ones(3), 0.0),
    (np.array([1.0, np.nan]), np.ones(2), 1.0),
    (np.array([]), np.array([]), 1.0),
])
def test_readout_rejects(held, reference, scale):
    with pytest.raises(MeasureError):
        worst_error_pct(held, reference, scale)


def test_held_values_sample_each_period():
    t = np.linspace(0, 400e-9, 4001)
    hold = np.floor(t / 100e-9) * 0.1
    data = {"time": t, "hold": hold}
    assert held_values(data, 97e-9, 100e-9, 4) == pytest.approx([0.0, 0.1, 0.2, 0.3])


@pytest.mark.parametrize("period", [0.0, -100e-9])
def test_held_values_reject_period(period):
    data = {"time": np.linspace(0, 1e-6, 11), "hold": np.zeros(11)}
    with pytest.raises(MeasureError):
        held_values(data, 0.0, period, 3)


def staircase(levels, first, period, stop, seed):
    # each level held from first + k period, reached in 10 ns
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.1e-9, 1e-9, int(stop / 0.5e-9) + 100))))
    t = np.append(t[t < stop], stop)
    y = np.full_like(t, levels[0])
    for k in range(1, len(levels)):
        start = first + k * period - 0.5 * period
        y += (levels[k] - levels[k - 1]) * np.clip((t - start) / 10e-9, 0, 1)
    return t, y


def post(folder, name):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / f"{name}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(done):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines()}


def test_testmode_post(tmp_path):
    held = IDEAL.copy()
    held[3:] += 0.2 * LSB
    t, y = staircase(list(held) + [held[0] + 0.1 * LSB], 195e-9, 100e-9, 1.2e-6, 1)
    write_wrdata(tmp_path / "testmode.dat", {"time": t, "hold": y})
    (tmp_path / "params.txt").write_text("t_sample = 195n\nperiod = 100n\n")
    done = post(tmp_path, "testmode")
    assert done.returncode == 0, done.stderr
    lsb = (held[7] - held[0]) / 7
    assert figures(done) == {"min_step_lsb": pytest.approx(LSB / lsb, rel=1e-6),
                             "wrap_residual_lsb": pytest.approx(0.1 * LSB / lsb, rel=1e-6)}


@pytest.mark.parametrize("damage", ["short", "no_key", "no_column", "reversed", "period", "no_data", "nan", "no_params"])
def test_testmode_post_bad_inputs(tmp_path, damage):
    levels = list(IDEAL[::-1] if damage == "reversed" else IDEAL) + [IDEAL[0]]
    t, y = staircase(levels, 195e-9, 100e-9, 0.9e-6 if damage == "short" else 1.2e-6, 2)
    if damage == "nan":
        y[300] = np.nan
    if damage != "no_data":
        write_wrdata(tmp_path / "testmode.dat", {"time": t, "out" if damage == "no_column" else "hold": y})
    params = {"no_key": "t_sample = 195n\n", "period": "t_sample = 195n\nperiod = 0\n"}
    if damage != "no_params":
        (tmp_path / "params.txt").write_text(params.get(damage, "t_sample = 195n\nperiod = 100n\n"))
    done = post(tmp_path, "testmode")
    assert done.returncode != 0 and done.stdout == "" and done.stderr.startswith("error: testmode")


def readout_case(folder, errors, seed=3, periods="7 8 10 11"):
    # six judged pixels, then the settled reads of rows 0 1 3 2 at periods 7, 8, 10 and 11
    pixels = np.array([0.0, 20e-6, 0.0, 20e-6, 10e-6, 0.0]) * 15e3 + 0.55
    settled = np.array([0.0, 20e-6, 20e-6, 20e-6, 10e-6, 10e-6]) * 15e3 + 0.55 + np.array([0, 0, 1e-4, 0, 1e-4, 0])
    t, y = staircase(list(pixels + errors) + [pixels[0]] + list(settled), 95e-9, 100e-9, 1.3e-6, seed)
    write_wrdata(folder / "readout.dat", {"time": t, "hold": y})
    (folder / "params.txt").write_text("t_sample = 95n\nperiod = 100n\nrows = 0 1 0 3 2 0\nref_rows = 0 1 3 2\n"
                                       f"ref_periods = {periods}\n")


@pytest.mark.parametrize("errors", [np.array([0, 1e-4, 0, -2e-4, 0, 0]), np.array([0, -2e-4, 0, 1e-4, 0, 0])])
def test_readout_post(tmp_path, errors):
    readout_case(tmp_path, errors)
    done = post(tmp_path, "readout")
    assert done.returncode == 0, done.stderr
    assert figures(done) == {"error_pct": pytest.approx(2e-4 / 0.3 * 100, rel=1e-6)}


def test_readout_post_reads_the_named_periods(tmp_path):
    # settled reads one period early land on the steps' other side and move the figure
    readout_case(tmp_path, np.zeros(6), periods="6 7 9 10")
    done = post(tmp_path, "readout")
    assert done.returncode == 0, done.stderr
    assert figures(done)["error_pct"] > 10


@pytest.mark.parametrize("damage", ["no_data", "no_column", "no_key", "garbled", "unsettled_row", "short", "flat",
                                    "overlap", "twice", "fraction", "beyond", "before"])
def test_readout_post_bad_inputs(tmp_path, damage):
    readout_case(tmp_path, np.zeros(6))
    params = (tmp_path / "params.txt").read_text()
    if damage == "no_data":
        (tmp_path / "readout.dat").unlink()
    elif damage == "no_column":
        (tmp_path / "readout.dat").write_text((tmp_path / "readout.dat").read_text().replace("hold", "held", 1))
    elif damage == "no_key":
        (tmp_path / "params.txt").write_text(params.replace("ref_periods = 7 8 10 11\n", ""))
    elif damage == "garbled":
        lines = (tmp_path / "readout.dat").read_text().splitlines()
        lines[200] = lines[200].replace(" ", " - ", 2)
        (tmp_path / "readout.dat").write_text("\n".join(lines))
    elif damage == "unsettled_row":
        (tmp_path / "params.txt").write_text(params.replace("rows = 0 1 0 3 2 0", "rows = 0 1 0 3 2 7"))
    elif damage == "short":
        (tmp_path / "params.txt").write_text(params.replace("ref_periods = 7 8 10 11", "ref_periods = 7 8 10 30"))
    elif damage == "flat":
        t = np.linspace(0, 1.3e-6, 2001)
        write_wrdata(tmp_path / "readout.dat", {"time": t, "hold": np.full_like(t, 0.55)})
    elif damage == "overlap":
        (tmp_path / "params.txt").write_text(params.replace("ref_periods = 7 8 10 11", "ref_periods = 5 8 10 11"))
    elif damage == "twice":
        (tmp_path / "params.txt").write_text(params.replace("ref_periods = 7 8 10 11", "ref_periods = 7 8 8 11"))
    elif damage == "fraction":
        (tmp_path / "params.txt").write_text(params.replace("ref_periods = 7 8 10 11", "ref_periods = 7 8.5 10 11"))
    elif damage == "before":
        (tmp_path / "params.txt").write_text(params.replace("ref_periods = 7 8 10 11", "ref_periods = -1 8 10 11"))
    elif damage == "beyond":
        (tmp_path / "params.txt").write_text(params.replace("ref_periods = 7 8 10 11", "ref_periods = 7 8 10"))
    done = post(tmp_path, "readout")
    assert done.returncode != 0 and done.stdout == "" and done.stderr.startswith("error: readout")


def test_settled_for_rows_maps_each_row():
    settled = np.array([0.55, 0.85, 0.5502, 0.849, 0.7])
    rows = ["0", "1", "0", "3", "2", "0", "1", "2"]
    assert settled_for_rows(rows, ["0", "1", "0", "3", "2"], settled) == pytest.approx(
        [0.5502, 0.85, 0.5502, 0.849, 0.7, 0.5502, 0.85, 0.7])
    assert settled_for_rows(rows[::-1], ["2", "3", "0", "1", "0"], settled[::-1]) == pytest.approx(
        [0.7, 0.85, 0.55, 0.7, 0.849, 0.55, 0.85, 0.55])


@pytest.mark.parametrize("rows, reference_rows, settled", [
    (["0", "4"], ["0", "1"], [0.55, 0.85]),
    (["0", "1"], ["0", "1", "2"], [0.55, 0.85]),
    ([], ["0"], [0.55]),
])
def test_settled_for_rows_rejects(rows, reference_rows, settled):
    with pytest.raises(MeasureError):
        settled_for_rows(rows, reference_rows, settled)
