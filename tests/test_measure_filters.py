import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.filters import time_constant


def first_order(f, tau, gain=1 / 3):
    return gain / (1 + 2j * np.pi * f * tau)


F = np.logspace(3, 8, 201)


@pytest.mark.parametrize("tau", [1.4e-6, 0.7e-6])
def test_known_time_constant(tau):
    # a factor of 2 in tau must show as a factor of 2
    assert time_constant(F, first_order(F, tau)) == pytest.approx(tau, rel=0.01)


def test_gain_does_not_matter():
    assert time_constant(F, first_order(F, 1e-6, gain=0.306)) == pytest.approx(1e-6, rel=0.01)


def test_sweep_starting_above_the_corner_fails():
    with pytest.raises(MeasureError, match="above the corner"):
        time_constant(F[100:], first_order(F[100:], 1e-6))


def test_no_corner_in_the_sweep_fails():
    with pytest.raises(MeasureError, match="never falls"):
        time_constant(F[:40], first_order(F[:40], 1e-6))


@pytest.mark.parametrize("response", [np.ones(5), np.full(F.shape, np.nan)])
def test_garbled_response_fails(response):
    with pytest.raises(MeasureError):
        time_constant(F, response)


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError):
        time_constant(F[::-1], first_order(F[::-1], 1e-6))
