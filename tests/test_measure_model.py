import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.model import lag_time_constant, natural_and_damping, steepest, worst_error_pct
from measure.settling import both_edges

F = np.logspace(3, 9, 241)
S = 2j * np.pi * F
MHZ = 2e6 * np.pi


def two_pole(unity, pole):
    # T = wu / (s (1 + s / p)): the closed loop has wn = sqrt(wu p), damping p / (2 wn)
    return unity / (S * (1 + S / pole))


@pytest.mark.parametrize("unity, pole", [(20 * MHZ, 50 * MHZ), (40 * MHZ, 25 * MHZ)])
def test_two_pole_loop(unity, pole):
    natural, damping = natural_and_damping(F, two_pole(unity, pole))
    expected = np.sqrt(unity * pole)
    assert natural == pytest.approx(expected, rel=0.01)
    assert damping == pytest.approx(pole / (2 * expected), rel=0.01)


def test_finite_dc_gain_is_taken_out():
    # T = A0 / ((1 + s / p1)(1 + s / p2)): wn = sqrt(p1 p2 (1 + A0)), damping (p1 + p2) / (2 wn)
    a0, p1, p2 = 20.0, 1 * MHZ, 30 * MHZ
    natural, damping = natural_and_damping(F, a0 / ((1 + S / p1) * (1 + S / p2)))
    expected = np.sqrt(p1 * p2 * (1 + a0))
    assert natural == pytest.approx(expected, rel=0.01)
    assert damping == pytest.approx((p1 + p2) / (2 * expected), rel=0.01)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        natural_and_damping(F, -two_pole(20 * MHZ, 50 * MHZ))
    with pytest.raises(MeasureError, match="not negative feedback"):
        natural_and_damping(F, -20 / ((1 + S / MHZ) * (1 + S / (30 * MHZ))))


def test_sweep_that_stops_short_fails():
    short = F < 5e6
    with pytest.raises(MeasureError, match="never lags 90"):
        natural_and_damping(F[short], two_pole(20 * MHZ, 50 * MHZ)[short])


def test_garbled_loop_gain_fails():
    gain = two_pole(20 * MHZ, 50 * MHZ)
    gain[100] = np.nan
    with pytest.raises(MeasureError):
        natural_and_damping(F, gain)
    with pytest.raises(MeasureError):
        natural_and_damping(F[::-1], two_pole(20 * MHZ, 50 * MHZ))
    with pytest.raises(MeasureError):
        natural_and_damping(F[:-1], gain)


def lagged(tau, t, t_step):
    source = np.where(t >= t_step, 1.0, 0.0)
    follower = np.where(t >= t_step, 1 - np.exp(-np.clip(t - t_step, 0, None) / tau), 0.0)
    return source, follower


def test_lag_time_constant():
    t = np.linspace(0, 100e-9, 20001)
    for tau in (0.3e-9, 3e-9):
        source, follower = lagged(tau, t, 20e-9)
        assert lag_time_constant(t, source, follower, 20e-9, 80e-9) == pytest.approx(tau, rel=0.02)


def test_lead_and_standstill_fail():
    t = np.linspace(0, 100e-9, 20001)
    source, follower = lagged(3e-9, t, 20e-9)
    with pytest.raises(MeasureError, match="does not lag"):
        lag_time_constant(t, follower, source, 19e-9, 80e-9)
    with pytest.raises(MeasureError, match="never moves"):
        lag_time_constant(t, source, np.zeros_like(t), 20e-9, 80e-9)
    with pytest.raises(MeasureError, match="empty window"):
        lag_time_constant(t, source, follower, 20e-9, 20e-9)
    with pytest.raises(MeasureError):
        lag_time_constant(t, source, follower[:-1], 20e-9, 80e-9)


def trapezoid(t, rise, fall):
    # up at rise A/s from 10 ns to 20 uA, down at fall A/s from 100 ns
    up = np.clip((t - 10e-9) * rise, 0, 20e-6)
    down = np.clip((t - 100e-9) * fall, 0, 20e-6)
    return up - down


def test_steepest_rise_and_fall():
    t = np.linspace(0, 200e-9, 4001)
    y = trapezoid(t, 2e3, 1e3)
    assert steepest(t, y, 0, 200e-9, 1) == pytest.approx(2e3, rel=1e-3)
    assert steepest(t, y, 0, 200e-9, -1) == pytest.approx(1e3, rel=1e-3)
    y = trapezoid(t, 1e3, 2e3)
    assert steepest(t, y, 0, 200e-9, 1) == pytest.approx(1e3, rel=1e-3)
    assert steepest(t, y, 0, 200e-9, -1) == pytest.approx(2e3, rel=1e-3)


def test_steepest_without_the_edge_fails():
    t = np.linspace(0, 200e-9, 4001)
    y = trapezoid(t, 2e3, 1e3)
    with pytest.raises(MeasureError, match="does not fall"):
        steepest(t, y, 0, 90e-9, -1)
    with pytest.raises(MeasureError, match="neither"):
        steepest(t, y, 0, 90e-9, 0)
    with pytest.raises(MeasureError):
        steepest(t, y, 0, 300e-9, 1)


def test_worst_error_in_both_orders():
    assert worst_error_pct([110, 100], [100, 100]) == pytest.approx(10)
    assert worst_error_pct([100, 110], [100, 100]) == pytest.approx(10)
    assert worst_error_pct([95, 100], [100, 100]) == pytest.approx(5)
    # the transistors are the reference
    assert worst_error_pct([100], [110]) == pytest.approx(100 / 11)


def test_worst_error_bad_input_fails():
    with pytest.raises(MeasureError):
        worst_error_pct([], [])
    with pytest.raises(MeasureError):
        worst_error_pct([100, 90], [100])
    with pytest.raises(MeasureError, match="not positive"):
        worst_error_pct([100], [0])
    with pytest.raises(MeasureError):
        worst_error_pct([np.nan], [100])


def edges(t, tau_rise, tau_fall, t_rise=200e-9, t_fall=500e-9):
    y = np.full_like(t, 0.55)
    after = t > t_rise
    y[after] += 0.3 * (1 - np.exp(-(t[after] - t_rise) / tau_rise))
    level = 0.55 + 0.3 * (1 - np.exp(-(t_fall - t_rise) / tau_rise))
    after = t > t_fall
    y[after] = 0.55 + (level - 0.55) * np.exp(-(t[after] - t_fall) / tau_fall)
    return y


def test_both_edges_keep_their_order():
    t = np.linspace(0, 800e-9, 16001)
    rising, falling = both_edges(t, edges(t, 5e-9, 9e-9), 200e-9, 500e-9)
    assert rising == pytest.approx(5e-9 * np.log(1000), abs=0.1e-9)
    assert falling == pytest.approx(9e-9 * np.log(1000), abs=0.1e-9)
    rising, falling = both_edges(t, edges(t, 9e-9, 5e-9), 200e-9, 500e-9)
    assert rising == pytest.approx(9e-9 * np.log(1000), abs=0.1e-9)
    assert falling == pytest.approx(5e-9 * np.log(1000), abs=0.1e-9)


def test_both_edges_need_both_steps():
    t = np.linspace(0, 800e-9, 16001)
    with pytest.raises(MeasureError, match="does not rise"):
        both_edges(t, 1.4 - edges(t, 5e-9, 9e-9), 200e-9, 500e-9)
    with pytest.raises(MeasureError):
        both_edges(t, edges(t, 5e-9, 9e-9), 500e-9, 200e-9)
    with pytest.raises(MeasureError):
        both_edges(t, edges(t, 5e-9, 9e-9)[:-1], 200e-9, 500e-9)
