import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import read_wrdata, sample

CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_linear.txt"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "model_step.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "column_model.sv"),
                    str(CASES / "model_step.sv")], check=True)
    return binary


def run(binary, params):
    return subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], cwd=binary.parent,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def record(binary):
    done = run(binary, PARAMS)
    assert done.returncode == 0, done.stdout + done.stderr
    data = read_wrdata(binary.parent / "model_step.dat")
    return data["time"], data


def output_current(bus, gain=0.98, offset=0.2e-6, clamp=20e-6):
    return min(gain * bus + offset, clamp)


def test_settled_levels(record):
    t, data = record
    # dac code 2, rows 1 and 3, row 1 and code 7 (clamped), then held and dark
    for time, bus in ((199e-9, 5e-6), (399e-9, 8e-6), (599e-9, 21.5e-6), (799e-9, 0.0)):
        current = output_current(bus)
        assert sample(t, data["vrefl"], time)[0] == pytest.approx(0.55 + 100 * current, abs=1e-6)
        assert sample(t, data["out"], time)[0] == pytest.approx(0.55 + 15.1e3 * current, abs=1e-5)
    assert sample(t, data["hold"], 799e-9)[0] == pytest.approx(0.55 + 15.1e3 * 20e-6, abs=1e-4)


def test_linear_step_against_its_equations(record):
    # charge' = target - I, rate' = resonance^2 (bandwidth charge - I) - resonance / quality rate,
    # I' = rate: the step from its settled state, through the eigenvalues of that system
    t, data = record
    bandwidth, resonance, quality = 1e8, 4e8, 0.8
    before, after = output_current(5e-6), output_current(8e-6)
    system = np.array([[0.0, 0.0, -1.0],
                       [bandwidth * resonance ** 2, -resonance / quality, -resonance ** 2],
                       [0.0, 1.0, 0.0]])
    values, vectors = np.linalg.eig(system)
    start = np.array([before / bandwidth, 0.0, before])
    final = np.array([after / bandwidth, 0.0, after])
    weights = np.linalg.solve(vectors, start - final)
    times = np.linspace(200e-9, 260e-9, 601)
    x = times - 200e-9
    expected = after + (vectors[2] * weights * np.exp(np.outer(x, values))).sum(axis=1).real
    current = (sample(t, data["out"], times) - 0.55) / 15.1e3
    assert np.max(np.abs(current - expected)) < 0.01 * (after - before)


def test_parameter_file_faults_fail(binary, tmp_path):
    lines = PARAMS.read_text().splitlines()
    cases = {
        "garbled.txt": ["gain abc"] + lines[1:],
        "unknown.txt": lines + ["gian 1.0"],
        "missing.txt": lines[:-1],
        "negative.txt": [line if not line.startswith("tau_load") else "tau_load -1e-9" for line in lines],
    }
    for name, text in cases.items():
        (tmp_path / name).write_text("\n".join(text) + "\n")
        done = run(binary, tmp_path / name)
        assert done.returncode != 0, name
        assert "column_model" in done.stdout + done.stderr
    done = run(binary, tmp_path / "absent.txt")
    assert done.returncode != 0


@pytest.mark.parametrize("rise, fall", [(1e3, 0.5e3), (0.5e3, 1e3)])
def test_slew_rates_bound_both_edges(binary, tmp_path, rise, fall):
    # 8 to 20 uA at 400 ns, then 20 uA to dark at 600 ns
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith("slew_")]
    params = tmp_path / "slew.txt"
    params.write_text("\n".join(lines + [f"slew_rise {rise}", f"slew_fall {fall}"]) + "\n")
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = read_wrdata(tmp_path / "model_step.dat")
    t, current = data["time"], (data["out"] - 0.55) / 15.1e3
    rate = np.diff(current) / np.diff(t)
    rising, falling = (t[1:] > 400e-9) & (t[1:] < 450e-9), (t[1:] > 600e-9) & (t[1:] < 650e-9)
    assert np.max(rate[rising]) == pytest.approx(rise, rel=0.02)
    assert -np.min(rate[falling]) == pytest.approx(fall, rel=0.02)


def test_bandwidth_follows_the_current_smoothly(binary):
    # bandwidth 1e8, 2e8 and 1e8 rad/s at 0, 10 and 20 uA: near 8 uA the quadratic in the logarithm
    # gives 1e8 * 2^0.96 = 1.945e8, where a line would give 1.8e8, and the approach decays at the
    # slowest root of s^3 + s^2 resonance / quality + s resonance^2 + bandwidth resonance^2
    done = run(binary, CASES / "model_varying.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    data = read_wrdata(binary.parent / "model_step.dat")
    t, current = data["time"], (data["out"] - 0.55) / 15.1e3
    error = output_current(8e-6) - sample(t, current, [225e-9, 245e-9])
    assert np.all(error > 0)
    rate = np.log(error[0] / error[1]) / 20e-9
    resonance, quality = 4e9, 0.5
    roots = np.roots([1.0, resonance / quality, resonance ** 2, 1e8 * 2 ** 0.96 * resonance ** 2])
    assert rate == pytest.approx(np.min(-roots.real), rel=0.02)


@pytest.mark.parametrize("sense", [2e-6, 4e-6])
def test_input_device_cuts_off_on_a_large_fall(binary, record, tmp_path, sense):
    # 20 uA (clamped) to dark at 600 ns: the integrator takes no more than the input device's standing
    # current, so the output falls at bandwidth * sense_current (1e8 rad/s: 200 and 400 A/s) and
    # overshoots while the bus gives its charge back; the 8 to 20 uA rise at 400 ns is not bounded
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith("sense_current")]
    params = tmp_path / "sense.txt"
    params.write_text("\n".join(lines + [f"sense_current {sense}"]) + "\n")
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = read_wrdata(tmp_path / "model_step.dat")
    t, current = data["time"], (data["out"] - 0.55) / 15.1e3
    rate = np.diff(current) / np.diff(t)
    falling = (t[1:] > 620e-9) & (t[1:] < 640e-9)
    assert np.median(rate[falling]) == pytest.approx(-1e8 * sense, rel=0.03)
    assert np.min(current[t > 600e-9]) < output_current(0.0) - 0.05e-6
    plain_t, plain = record
    rising = np.linspace(400e-9, 450e-9, 51)
    assert sample(t, current, rising) == pytest.approx((sample(plain_t, plain["out"], rising) - 0.55) / 15.1e3, abs=1e-9)


def test_sense_current_not_positive_fails(binary, tmp_path):
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith("sense_current")]
    params = tmp_path / "bad.txt"
    params.write_text("\n".join(lines + ["sense_current 0"]) + "\n")
    assert run(binary, params).returncode != 0


def run_with(binary, tmp_path, name, lines):
    kept = [line for line in PARAMS.read_text().splitlines() if line.split()[0] not in {item.split()[0] for item in lines}]
    params = tmp_path / f"{name}.txt"
    params.write_text("\n".join(kept + lines) + "\n")
    folder = tmp_path / name
    folder.mkdir()
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = read_wrdata(folder / "model_step.dat")
    return data["time"], (data["out"] - 0.55) / 15.1e3


def test_input_lag_slows_the_fall_only(binary, tmp_path):
    # 20 uA to dark at 600 ns with the device's standing current at 30 uA, so that it never cuts off:
    # the lag of the starving device holds the fall back, the longer the lag the more, and leaves
    # the rises at 200 and 400 ns as they are
    falls = {}
    for lag in (0.0, 2e-9, 4e-9):
        t, current = run_with(binary, tmp_path, f"lag{lag:g}", ["sense_current 30e-6", f"input_lag {lag}"])
        falls[lag] = sample(t, current, [605e-9, 610e-9, 615e-9])
        rises = sample(t, current, np.linspace(200e-9, 590e-9, 80))
        if lag == 0.0:
            plain = rises
        assert rises == pytest.approx(plain, abs=1e-12)
    assert np.all(falls[2e-9] > falls[0.0] + 0.05e-6)
    assert np.all(falls[4e-9] > falls[2e-9] + 0.05e-6)


def test_input_lag_negative_fails(binary, tmp_path):
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith("input_lag")]
    params = tmp_path / "bad.txt"
    params.write_text("\n".join(lines + ["input_lag -1e-9"]) + "\n")
    assert run(binary, params).returncode != 0


def output_after(binary, tmp_path, name, lines, times):
    t, current = run_with(binary, tmp_path, name, lines)
    return sample(t, current, times)


def test_part_decays_at_its_time_with_the_mean_share(binary, tmp_path, part="slow"):
    # 5 to 8 uA at 200 ns: the part adds the mean of its share over the move, times the move, and
    # decays at its own time; the share is quadratic through 0, 10 and 20 uA (0.01, 0.03, 0.01 is
    # 0.01 + 0.04 x - 0.02 x^2 in x = I / 10 uA), so its mean over the move is 2.7 times 0.01
    times = np.array([300e-9, 340e-9])
    plain = output_after(binary, tmp_path, f"{part}_plain", [], times)
    flat = output_after(binary, tmp_path, f"{part}_flat", [f"{part}_share_0 0.01", f"{part}_share_10 0.01",
                                                            f"{part}_share_20 0.01", f"{part}_time 40e-9"], times)
    curved = output_after(binary, tmp_path, f"{part}_curved", [f"{part}_share_0 0.01", f"{part}_share_10 0.03",
                                                                f"{part}_share_20 0.01", f"{part}_time 40e-9"], times)
    negative = output_after(binary, tmp_path, f"{part}_negative", [f"{part}_share_0 -0.01", f"{part}_share_10 -0.01",
                                                                    f"{part}_share_20 -0.01", f"{part}_time 40e-9"],
                            times)
    low, high = output_current(5e-6) / 10e-6, output_current(8e-6) / 10e-6
    x = np.linspace(low, high, 1001)
    mean = np.mean(0.01 + 0.04 * x - 0.02 * x ** 2)
    flat, curved, negative = flat - plain, curved - plain, negative - plain
    assert np.all(flat > 0) and np.all(negative < 0)
    assert np.log(flat[0] / flat[1]) / 40e-9 == pytest.approx(1 / 40e-9, rel=0.02)
    assert curved / flat == pytest.approx([mean / 0.01] * 2, rel=0.02)
    assert negative == pytest.approx(-flat, rel=1e-6)


def test_mid_part_is_the_slow_part(binary, tmp_path):
    times = np.linspace(200e-9, 390e-9, 96)
    slow = output_after(binary, tmp_path, "slow_only", ["slow_share_0 0.01", "slow_share_10 0.03", "slow_share_20 0.02",
                                                        "slow_time 40e-9"], times)
    mid = output_after(binary, tmp_path, "mid_only", ["mid_share_0 0.01", "mid_share_10 0.03", "mid_share_20 0.02",
                                                      "mid_time 40e-9"], times)
    assert mid == pytest.approx(slow, abs=1e-13)


def test_copy_lag_delays_by_its_time(binary, tmp_path):
    # a first-order lag holds back the area of its time constant times the move
    times = np.linspace(200e-9, 390e-9, 3801)
    plain = output_after(binary, tmp_path, "copy_plain", [], times)
    for lag in (2e-9, 4e-9):
        lagged = output_after(binary, tmp_path, f"copy_{lag:g}", [f"copy_lag {lag}"], times)
        area = np.sum((plain - lagged)[1:] * np.diff(times))
        assert area / (output_current(8e-6) - output_current(5e-6)) == pytest.approx(lag, rel=0.02)


@pytest.mark.parametrize("name", ["slow_time", "mid_time", "copy_lag"])
def test_part_times_not_positive_fail(binary, tmp_path, name):
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith(name)]
    params = tmp_path / "bad.txt"
    params.write_text("\n".join(lines + [f"{name} 0"]) + "\n")
    assert run(binary, params).returncode != 0
