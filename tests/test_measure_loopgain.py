import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure.loopgain import loop_margin, middlebrook, phase_degrees, phase_margin
from measure.waves import write_wrdata
from postrun import figures, post

CASES = ROOT / "tests" / "cases"
F = np.logspace(0, 10, 201)
S = 2j * np.pi * F


def two_pole(a0=1e4, f1=1e3, f2=20e6, sign=1):
    return sign * a0 / ((1 + S / (2 * np.pi * f1)) * (1 + S / (2 * np.pi * f2)))


def analytic_two_pole(a0=1e4, f1=1e3, f2=20e6):
    p1, p2 = 2 * np.pi * f1, 2 * np.pi * f2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * np.pi), 180 - np.degrees(np.arctan(omega / p1) + np.arctan(omega / p2))


def injection_runs(loop, z_return=3e3, z_forward=None):
    # one node: the loop drives the return side through z_return with -A times the forward voltage
    z_forward = 10e3 / (1 + S * 10e3 * 1e-12) if z_forward is None else z_forward
    drive = loop * (z_return + z_forward) / z_forward
    # voltage run: 1 V from the return side to the forward side
    v_forward = z_forward / ((z_return + z_forward) * (1 + loop))
    v_return = v_forward - 1
    # current run: 1 A into the joined node
    v_node = 1 / (1 / z_forward + (1 + drive) / z_return)
    return v_return, v_forward, v_node * (1 + drive) / z_return, v_node / z_forward


def test_known_two_pole_margin():
    loop = two_pole()
    unity, margin = phase_margin(F, middlebrook(*injection_runs(loop)))
    expected_unity, expected_margin = analytic_two_pole()
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert 55 < expected_margin < 75


def test_injection_matters():
    # either run alone reads the wrong margin here
    v_return, v_forward, i_return, i_forward = injection_runs(two_pole())
    _, expected = analytic_two_pole()
    for alone in (-v_return / v_forward, i_return / i_forward):
        try:
            _, margin = phase_margin(F, alone)
        except MeasureError:
            continue
        assert abs(margin - expected) > 2


def test_recovers_loop_exactly():
    loop = two_pole(a0=300, f1=2e3, f2=5e6)
    assert np.allclose(middlebrook(*injection_runs(loop, z_return=50e3)), loop, rtol=1e-9)


def test_positive_feedback_is_no_margin():
    unity, margin = phase_margin(F, middlebrook(*injection_runs(two_pole(sign=-1))))
    _, healthy = analytic_two_pole()
    assert margin == pytest.approx(healthy - 180, abs=0.5)
    assert margin < 0


def test_phase_unwrapped_past_minus_180():
    # a delay pushes the phase to -200 deg at the crossing, which np.angle folds to +160
    f = np.logspace(2, 7, 1001)
    s = 2j * np.pi * f
    unity = 1e6
    delay = 110 / 360 / unity
    loop = (unity / 1e2) / (1 + s / (2 * np.pi * 1e2)) * np.exp(-s * delay)
    found_unity, margin = phase_margin(f, loop)
    assert found_unity == pytest.approx(unity, rel=1e-3)
    assert margin == pytest.approx(-20, abs=0.5)


def test_never_crosses():
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(F, two_pole(a0=0.5))


def test_crosses_three_times():
    omega = 2 * np.pi * 100e6
    loop = two_pole(a0=1e4, f1=1e2, f2=1e12) - 5 * S * omega / (S ** 2 + S * omega + omega ** 2)
    with pytest.raises(MeasureError, match="crosses 1 3 times"):
        phase_margin(F, loop)


def test_rising_crossing():
    with pytest.raises(MeasureError, match="rises through 1"):
        phase_margin(F, S / (2 * np.pi * 1e5))


def test_coarse_sweep():
    f = np.logspace(0, 10, 11)
    s = 2j * np.pi * f
    with pytest.raises(MeasureError, match="too coarse"):
        phase_margin(f, 1e8 / (1 + s / 1e2) ** 4)


def test_garbled_sweeps():
    loop = two_pole()
    broken = loop.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        phase_margin(F, broken)
    with pytest.raises(MeasureError, match="rising"):
        phase_margin(F[::-1], loop)
    with pytest.raises(MeasureError, match="points"):
        phase_margin(F, loop[:-1])
    v_return, v_forward, i_return, i_forward = injection_runs(loop)
    with pytest.raises(MeasureError, match="zero"):
        middlebrook(v_return, np.zeros_like(v_forward), i_return, i_forward)


def test_phase_branch():
    assert phase_degrees(F, two_pole())[0] == pytest.approx(0, abs=0.1)
    assert phase_degrees(F, two_pole(sign=-1))[0] == pytest.approx(-180, abs=0.1)


def analytic_case(sign):
    s = 2j * np.pi * np.logspace(0, 9, 400001)
    drive = (1e-3 * 100e3 / (1 + s * 100e3 * 15.9e-9)) * (1e-3 * 10e3 / (1 + s * 10e3 * 159e-12))
    z_forward = 5e3 / (1 + s * 5e3 * 2e-12)
    return phase_margin(s.imag / (2 * np.pi), sign * drive * z_forward / (2e3 + z_forward))


@pytest.fixture(scope="module")
def ngspice_records(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = tmp_path_factory.mktemp("injection")
    shutil.copy(CASES / "loop_injection.sp", folder)
    subprocess.run(["ngspice", "-b", "loop_injection.sp"], cwd=folder, capture_output=True, check=True, timeout=120)
    return folder


@pytest.mark.parametrize("sign", [1, -1])
def test_ngspice_injection_case(ngspice_records, sign):
    unity, margin = loop_margin(ngspice_records, f"loop_v_{sign}.dat", f"loop_i_{sign}.dat")
    expected_unity, expected_margin = analytic_case(sign)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert (margin > 50) == (sign == 1)


def write_runs(folder, prefix, tag, loop, frequency=F):
    v_return, v_forward, i_return, i_forward = injection_runs(loop)
    write_wrdata(folder / f"{prefix}_v_{tag}.dat", {"frequency": frequency, "vreturn": v_return, "vforward": v_forward})
    write_wrdata(folder / f"{prefix}_i_{tag}.dat", {"frequency": frequency, "ireturn": i_return, "iforward": i_forward})


LOOP_CURRENTS = ["0", "1", "5", "10", "12", "15", "18", "20"]


@pytest.mark.parametrize("order", [1, -1])
def test_loop_post_every_current(tmp_path, order):
    second_poles = [8e6, 12e6, 20e6, 30e6, 40e6, 55e6, 70e6, 80e6][::order]
    gains = [5e3, 7e3, 1e4, 1.4e4, 2e4, 2.5e4, 3e4, 4e4][::order]
    for tag, f2, a0 in zip(LOOP_CURRENTS, second_poles, gains):
        write_runs(tmp_path, "loop", tag, two_pole(a0=a0, f2=f2))
    done = post(tmp_path, "loop")
    assert done.returncode == 0, done.stderr
    expected = [analytic_two_pole(a0=a0, f2=f2) for f2, a0 in zip(second_poles, gains)]
    margins, unity = figures(done, "pm_deg"), figures(done, "ugf_mhz")
    assert len(margins) == len(unity) == 8
    assert margins == pytest.approx([m for _, m in expected], abs=0.5)
    assert unity == pytest.approx([u / 1e6 for u, _ in expected], rel=0.01)
    assert figures(done, "pm_deg_worst") == [pytest.approx(min(margins))]
    assert figures(done, "ugf_mhz_worst") == [pytest.approx(min(unity))]
    assert figures(done, "ugf_ratio") == [pytest.approx(min(unity) / max(unity), rel=1e-4)]
    assert min(unity) / max(unity) < 0.3


@pytest.mark.parametrize("where", [2, 5])
def test_loop_post_ratio_from_the_middle(tmp_path, where):
    # the lowest crossing at an inner current, not at an end of the sweep
    gains = [1e4] * 8
    gains[where] = 0.6e4
    for tag, a0 in zip(LOOP_CURRENTS, gains):
        write_runs(tmp_path, "loop", tag, two_pole(a0=a0, f2=1e9))
    done = post(tmp_path, "loop")
    assert done.returncode == 0, done.stderr
    unity = figures(done, "ugf_mhz")
    assert min(unity) == pytest.approx(unity[where])
    assert figures(done, "ugf_ratio") == [pytest.approx(0.6, rel=0.01)]


def test_loop_post_missing_current(tmp_path):
    for tag in LOOP_CURRENTS:
        if tag != "12":
            write_runs(tmp_path, "loop", tag, two_pole())
    done = post(tmp_path, "loop")
    assert done.returncode != 0 and done.stdout == "" and "loop_v_12.dat: missing file" in done.stderr


def test_loop_post_positive_feedback_reads_negative(tmp_path):
    for tag in LOOP_CURRENTS:
        write_runs(tmp_path, "loop", tag, two_pole(sign=-1 if tag == "10" else 1))
    done = post(tmp_path, "loop")
    assert done.returncode == 0, done.stderr
    assert min(figures(done, "pm_deg")) < 0 and figures(done, "pm_deg")[3] < 0


@pytest.mark.parametrize("damage", ["no_column", "real", "frequencies", "garbled", "never"])
def test_loop_post_bad_inputs(tmp_path, damage):
    for tag in LOOP_CURRENTS:
        write_runs(tmp_path, "loop", tag, two_pole(a0=0.5 if damage == "never" and tag == "20" else 1e4))
    target = tmp_path / "loop_i_1.dat"
    if damage == "no_column":
        target.write_text(target.read_text().replace("iforward", "iload"))
    elif damage == "real":
        v_return, v_forward, i_return, i_forward = injection_runs(two_pole())
        write_wrdata(target, {"frequency": F, "ireturn": i_return, "iforward": np.abs(i_forward)})
    elif damage == "frequencies":
        v_return, v_forward, i_return, i_forward = injection_runs(two_pole())
        write_wrdata(target, {"frequency": F * 1.01, "ireturn": i_return, "iforward": i_forward})
    elif damage == "garbled":
        lines = target.read_text().splitlines()
        lines[40] = lines[40].replace("e", "E+", 1)
        target.write_text("\n".join(lines))
    done = post(tmp_path, "loop")
    assert done.returncode != 0 and done.stdout == "" and done.stderr.startswith("error: loop")


@pytest.mark.parametrize("order", [1, -1])
def test_aux_post_every_loop_and_current(tmp_path, order):
    poles = iter([30e6, 60e6, 90e6, 120e6, 150e6, 200e6, 250e6, 300e6][::order])
    expected = []
    for loop in ["booster", "auxp", "auxn", "vrefl"]:
        for current in ["0", "20"]:
            f2 = next(poles)
            write_runs(tmp_path, "aux", f"{loop}_{current}", two_pole(a0=3e4, f2=f2))
            expected.append(analytic_two_pole(a0=3e4, f2=f2)[1])
    (tmp_path / "params.txt").write_text("currents = 0 20\n")
    done = post(tmp_path, "aux")
    assert done.returncode == 0, done.stderr
    assert figures(done, "pm_deg") == pytest.approx(expected, abs=0.5)
    assert figures(done, "pm_deg_worst") == [pytest.approx(min(expected), abs=0.5)]


def test_aux_post_needs_currents(tmp_path):
    for loop in ["booster", "auxp", "auxn", "vrefl"]:
        write_runs(tmp_path, "aux", f"{loop}_0", two_pole())
    done = post(tmp_path, "aux")
    assert done.returncode != 0 and done.stdout == "" and "params.txt: missing file" in done.stderr
    (tmp_path / "params.txt").write_text("currents = 0 20\n")
    done = post(tmp_path, "aux")
    assert done.returncode != 0 and done.stdout == "" and "aux_v_booster_20.dat: missing file" in done.stderr
