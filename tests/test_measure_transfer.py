import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.transfer import first_reaching, value_at

DEPTH = np.linspace(0, 0.6, 301)


def clamp_current(depth, leak=2e-9, slope=0.04):
    return leak * np.exp(depth / slope)


def test_value_at_known_answer():
    assert value_at(DEPTH, clamp_current(DEPTH), 0.01) == pytest.approx(2e-9 * np.exp(0.25), rel=1e-3)


def test_first_reaching_known_answer():
    # 18 uA from 2 nA at 40 mV a decade of e
    assert first_reaching(DEPTH, clamp_current(DEPTH), 18e-6) == pytest.approx(0.04 * np.log(9000), abs=1e-3)


def test_first_reaching_takes_the_first():
    y = np.where(DEPTH < 0.3, DEPTH, 0.6 - DEPTH)
    assert first_reaching(DEPTH, y, 0.2) == pytest.approx(0.2, abs=1e-6)


def test_sign_swapped_never_reaches():
    with pytest.raises(MeasureError, match="never reaches"):
        first_reaching(DEPTH, -clamp_current(DEPTH), 18e-6)


def test_already_above_fails():
    with pytest.raises(MeasureError, match="already"):
        first_reaching(DEPTH, clamp_current(DEPTH, leak=20e-6), 18e-6)


def test_point_outside_fails():
    with pytest.raises(MeasureError, match="outside"):
        value_at(DEPTH, clamp_current(DEPTH), 0.7)


@pytest.mark.parametrize("x, y", [(DEPTH[::-1], clamp_current(DEPTH)), (DEPTH, clamp_current(DEPTH)[:10]),
                                  (DEPTH, np.full(DEPTH.shape, np.nan))])
def test_garbled_sweep_fails(x, y):
    with pytest.raises(MeasureError):
        value_at(x, y, 0.01)
