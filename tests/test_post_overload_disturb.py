import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import write_wrdata
from postrun import figures, post

T = np.linspace(0, 740e-9, 7401)
PERIOD = 100e-9


def steps(levels):
    # one level a period from 35 ns, as the sequencer holds them
    index = np.clip(np.floor((T - 35e-9) / PERIOD).astype(int), 0, len(levels) - 1)
    return np.asarray(levels)[index]


def overload_case(folder, errors, judged="2 4 6", depth=0.0):
    reference = [0.55, 0.85, 0.85, 0.70, 0.70, 0.55, 0.55]
    held = [0.55, 1.15, 0.85 + errors[0], 1.15, 0.70 + errors[1], 1.15, 0.55 + errors[2]]
    bus = steps([0.6, 0.6 - depth, 0.6, 0.6 - depth / 2, 0.6, 0.6, 0.6])
    write_wrdata(folder / "overload.dat", {"time": T, "hold": steps(held), "bus": bus})
    write_wrdata(folder / "overload_ref.dat", {"time": T, "hold": steps(reference), "bus": np.full(T.shape, 0.6)})
    (folder / "params.txt").write_text(f"t_sample = 132n\nperiod = 100n\ncount = 7\njudged = {judged}\n")


@pytest.mark.parametrize("errors, worst", [((0.6e-3, -0.15e-3, 0.0), 0.2), ((0.0, -0.15e-3, 0.6e-3), 0.2)])
def test_overload_known_answer_both_orders(tmp_path, errors, worst):
    overload_case(tmp_path, errors)
    done = post(tmp_path, "overload")
    assert done.returncode == 0, done.stderr
    assert figures(done, "error_pct_worst") == [pytest.approx(worst, rel=1e-3)]
    assert len(figures(done, "error_pct")) == 3


def test_overload_bus_depth(tmp_path):
    overload_case(tmp_path, (0.0, 0.0, 0.0), depth=0.35)
    done = post(tmp_path, "overload")
    assert figures(done, "bus_depth_mv") == [pytest.approx(350, rel=1e-3)]


def test_overload_never_judges_the_40_ua_pixel(tmp_path):
    # the 40 uA pixels read 0.3 V above their references and must not count
    overload_case(tmp_path, (0.0, 0.0, 0.0))
    done = post(tmp_path, "overload")
    assert figures(done, "error_pct_worst") == [pytest.approx(0.0, abs=1e-6)]


@pytest.mark.parametrize("judged", ["2 4 7", "1.5", "x"])
def test_overload_garbled_judged_fails(tmp_path, judged):
    overload_case(tmp_path, (0.0, 0.0, 0.0), judged=judged)
    done = post(tmp_path, "overload")
    assert done.returncode != 0 and done.stdout == ""


def disturb_case(folder, shifts, vbus_bump=0.0, reference_file=True):
    vrefl = np.full(T.shape, 0.55)
    quiet = {"time": T, "hold": steps([0.85] * 7), "vrefl": vrefl, "vbus": np.full(T.shape, 0.6), "vtarget": vrefl}
    bump = vbus_bump * np.exp(-((T - 380e-9) / 5e-9) ** 2)
    # vrefl moves too, and the held value rides on it
    disturbed = {"time": T, "hold": steps([0.85, 0.85, 0.85, 0.85 + shifts[0] + 1e-3, 0.85 + shifts[1] + 1e-3, 0.85, 0.85]),
                 "vrefl": vrefl + 1e-3, "vbus": 0.6 + bump, "vtarget": vrefl}
    write_wrdata(folder / "disturb.dat", disturbed)
    if reference_file:
        write_wrdata(folder / "disturb_quiet.dat", quiet)
    (folder / "params.txt").write_text("t_sample = 432n\nperiod = 100n\ncount = 2\ntrack_start = 335n\ntrack_stop = 415n\n")


@pytest.mark.parametrize("shifts", [(-1.5e-3, 0.15e-3), (0.15e-3, 1.5e-3)])
def test_disturb_known_answer_both_orders(tmp_path, shifts):
    disturb_case(tmp_path, shifts, vbus_bump=0.26e-3)
    done = post(tmp_path, "disturb")
    assert done.returncode == 0, done.stderr
    assert figures(done, "shift_mv_worst") == [pytest.approx(1.5, rel=1e-3)]
    assert figures(done, "reference_shift_mv_worst") == [pytest.approx(0.26, rel=0.02)]


def test_disturb_missing_quiet_run_fails(tmp_path):
    disturb_case(tmp_path, (0.0, 0.0), reference_file=False)
    done = post(tmp_path, "disturb")
    assert done.returncode != 0 and done.stdout == "" and "missing file" in done.stderr
