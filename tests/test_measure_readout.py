import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.readout import held_against_vrefl, held_shifts, held_values
from measure.waves import read_wrdata, write_wrdata

T = np.linspace(0, 300e-9, 3001)


def record(path, hold, vrefl):
    write_wrdata(path, {"time": T, "hold": hold, "vrefl": vrefl})
    return read_wrdata(path)


def test_hold_against_vrefl_known_answer(tmp_path):
    # vrefl drifts by 1 mV; the difference does not
    vrefl = 0.55 + 1e-3 * T / T[-1]
    data = record(tmp_path / "a.dat", vrefl + 0.3, vrefl)
    assert held_against_vrefl(data, 132e-9, 100e-9, 2) == pytest.approx([0.3, 0.3], abs=1e-9)
    assert held_values(data, 132e-9, 100e-9, 2)[1] - held_values(data, 132e-9, 100e-9, 2)[0] == pytest.approx(1e-3 / 3, rel=1e-3)


def test_sign_of_the_difference(tmp_path):
    data = record(tmp_path / "a.dat", np.full(T.shape, 0.55), np.full(T.shape, 0.85))
    assert held_against_vrefl(data, 132e-9, 100e-9, 1) == pytest.approx([-0.3])


def test_missing_vrefl_fails(tmp_path):
    write_wrdata(tmp_path / "a.dat", {"time": T, "hold": np.zeros(T.shape)})
    with pytest.raises(MeasureError, match="vrefl"):
        held_against_vrefl(read_wrdata(tmp_path / "a.dat"), 132e-9, 100e-9, 1)


def test_sample_past_the_record_fails(tmp_path):
    data = record(tmp_path / "a.dat", np.zeros(T.shape), np.zeros(T.shape))
    with pytest.raises(MeasureError, match="outside"):
        held_against_vrefl(data, 132e-9, 100e-9, 3)


@pytest.mark.parametrize("disturbed, quiet", [([0.3004, 0.3001], [0.3, 0.3]), ([0.3, 0.3], [0.3004, 0.3001])])
def test_shifts_both_orders(disturbed, quiet):
    assert held_shifts(disturbed, quiet) == pytest.approx([0.4e-3, 0.1e-3], abs=1e-9)


@pytest.mark.parametrize("disturbed, quiet", [([0.3], [0.3, 0.3]), ([], []), ([np.nan], [0.3])])
def test_shifts_garbled_fail(disturbed, quiet):
    with pytest.raises(MeasureError):
        held_shifts(disturbed, quiet)
