import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.model import (closed_loop_step, fit_resonant_step, lag_time_constant, resonant_loop,
                           resonant_loop_step, slow_mode, steepest, step_errors, worst_error_pct)
from measure.settling import both_edges

F = np.logspace(3, 9, 241)
S = 2j * np.pi * F
MHZ = 2e6 * np.pi


def resonant(bandwidth, resonance, quality, dc_gain=None):
    # T = bandwidth / s * resonance^2 / (s^2 + s resonance / quality + resonance^2),
    # with a finite dc gain where given
    integrator = bandwidth / S if dc_gain is None else dc_gain / (1 + S * dc_gain / bandwidth)
    return integrator * resonance ** 2 / (S ** 2 + S * resonance / quality + resonance ** 2)


@pytest.mark.parametrize("bandwidth, resonance, quality", [(17 * MHZ, 60 * MHZ, 1.3), (30 * MHZ, 120 * MHZ, 0.8)])
def test_resonant_loop(bandwidth, resonance, quality):
    found = resonant_loop(F, resonant(bandwidth, resonance, quality))
    assert found == pytest.approx((bandwidth, resonance, quality), rel=0.01)


def test_finite_dc_gain_leaves_the_bandwidth():
    # a dominant pole at 34 kHz, far below the 1 MHz reading
    found = resonant_loop(F, resonant(17 * MHZ, 60 * MHZ, 1.3, dc_gain=500))
    assert found == pytest.approx((17 * MHZ, 60 * MHZ, 1.3), rel=0.01)


def test_pair_is_not_the_bandwidth():
    # twice the quality, the same frequencies: only the quality moves
    low, high = resonant_loop(F, resonant(17 * MHZ, 60 * MHZ, 0.7)), resonant_loop(F, resonant(17 * MHZ, 60 * MHZ, 1.4))
    assert high[2] / low[2] == pytest.approx(2, rel=0.01)
    assert high[:2] == pytest.approx(low[:2], rel=0.01)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        resonant_loop(F, -resonant(17 * MHZ, 60 * MHZ, 1.3))


def test_sweep_that_stops_short_fails():
    short = F < 30e6
    with pytest.raises(MeasureError, match="never lags 180"):
        resonant_loop(F[short], resonant(17 * MHZ, 60 * MHZ, 1.3)[short])
    short = F < 2e5
    with pytest.raises(MeasureError, match="does not hold"):
        resonant_loop(F[short], resonant(17 * MHZ, 60 * MHZ, 1.3)[short])


def test_garbled_loop_gain_fails():
    gain = resonant(17 * MHZ, 60 * MHZ, 1.3)
    gain[100] = np.nan
    with pytest.raises(MeasureError):
        resonant_loop(F, gain)
    with pytest.raises(MeasureError):
        resonant_loop(F[::-1], resonant(17 * MHZ, 60 * MHZ, 1.3))
    with pytest.raises(MeasureError):
        resonant_loop(F[:-1], gain)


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


STEP_TIMES = np.arange(0.25e-9, 300e-9, 0.25e-9)


def test_closed_step_of_an_integrator():
    # T = w / s closes to one pole: 1 - exp(-w t), and through a lag tau of its own value
    # 1 - (w exp(-t / tau) tau - exp(-w t)) / (w tau - 1)
    w, tau = 17 * MHZ, 4e-9
    step = closed_loop_step(F, w / S, STEP_TIMES)
    assert np.max(np.abs(step - (1 - np.exp(-w * STEP_TIMES)))) < 2e-4
    lagged = closed_loop_step(F, w / S, STEP_TIMES, tau)
    expected = 1 - (w * tau * np.exp(-STEP_TIMES / tau) - np.exp(-w * STEP_TIMES)) / (w * tau - 1)
    assert np.max(np.abs(lagged - expected)) < 2e-4


def test_closed_step_of_the_resonant_loop():
    loop = resonant(17 * MHZ, 60 * MHZ, 1.3)
    step = closed_loop_step(F, loop, STEP_TIMES, 3e-9)
    assert np.max(np.abs(step - resonant_loop_step(17 * MHZ, 60 * MHZ, 1.3, 3e-9, STEP_TIMES))) < 5e-4
    # half the bandwidth is another step
    assert np.max(np.abs(step - resonant_loop_step(8.5 * MHZ, 60 * MHZ, 1.3, 3e-9, STEP_TIMES))) > 0.05


def test_closed_step_refuses_a_bad_sweep():
    with pytest.raises(MeasureError):
        closed_loop_step(F[::-1], resonant(17 * MHZ, 60 * MHZ, 1.3)[::-1], STEP_TIMES)
    with pytest.raises(MeasureError):
        closed_loop_step(F[:100], resonant(17 * MHZ, 60 * MHZ, 1.3)[:100], STEP_TIMES)
    with pytest.raises(MeasureError):
        closed_loop_step(F, np.full(len(F), np.nan), STEP_TIMES)


@pytest.mark.parametrize("bandwidth, resonance, quality", [(17 * MHZ, 60 * MHZ, 1.3), (25 * MHZ, 90 * MHZ, 0.8)])
def test_fit_to_the_closed_step(bandwidth, resonance, quality):
    # from a start about 20% off each way, as the fit to T gives one
    step = closed_loop_step(F, resonant(bandwidth, resonance, quality), STEP_TIMES, 3e-9)
    start = (1.2 * bandwidth, 0.8 * resonance, 1.25 * quality)
    found = fit_resonant_step(STEP_TIMES, step, 3e-9, start)
    assert found == pytest.approx((bandwidth, resonance, quality), rel=0.02)


def test_fit_to_the_closed_step_needs_a_step():
    flat = np.ones(len(STEP_TIMES))
    with pytest.raises(MeasureError):
        fit_resonant_step(STEP_TIMES, flat, 3e-9, (17 * MHZ, 60 * MHZ, 1.3))
    with pytest.raises(MeasureError):
        fit_resonant_step(STEP_TIMES[:400], flat[:400], 3e-9, (17 * MHZ, 60 * MHZ, 1.3))
    with pytest.raises(MeasureError):
        fit_resonant_step(STEP_TIMES, -resonant_loop_step(17 * MHZ, 60 * MHZ, 1.3, 3e-9, STEP_TIMES), 3e-9,
                          (17 * MHZ, 60 * MHZ, 1.3))


def test_unstable_loop_is_refused():
    # integrator and pair close unstable once the bandwidth passes resonance / quality
    assert resonant_loop_step(17 * MHZ, 60 * MHZ, 1.3, 3e-9, STEP_TIMES)[-1] == pytest.approx(1, abs=1e-6)
    with pytest.raises(MeasureError):
        resonant_loop_step(60 * MHZ / 1.3 * 1.1, 60 * MHZ, 1.3, 3e-9, STEP_TIMES)


STEP_EDGES = [300e-9, 600e-9, 900e-9, 1200e-9]
STEP_LEVELS = [0.0, 10e-6, 20e-6, 10e-6, 0.0]


def half_steps(share, rise, fall, t, lag=3e-9):
    # the bus in 10 uA steps through a lag, and the same less a slow part
    loop = np.zeros_like(t)
    rising, falling = np.zeros_like(t), np.zeros_like(t)
    for edge, move in zip(STEP_EDGES, np.diff(STEP_LEVELS)):
        after = t >= edge
        loop[after] += move * (1 - np.exp(-(t[after] - edge) / lag))
        if rise > 0:
            rising[after] += move * np.exp(-(t[after] - edge) / rise)
        falling[after] += move * np.exp(-(t[after] - edge) / fall)
    return loop, loop - share * (falling - rising)


@pytest.mark.parametrize("share, rise, fall", [(0.002, 20e-9, 150e-9), (-0.004, 50e-9, 80e-9)])
def test_slow_mode_found_again(share, rise, fall):
    t = np.arange(0, 1.5e-6, 0.1e-9)
    model, transistors = half_steps(share, rise, fall, t)
    starts = [edge + 40e-9 for edge in STEP_EDGES]
    rises = np.array([0.0, 10e-9, 20e-9, 50e-9, 100e-9])
    falls = np.array([40e-9, 80e-9, 150e-9, 300e-9])
    found = slow_mode(t, transistors, model, STEP_EDGES, t[-1], starts, rises, falls)
    assert found[0] == pytest.approx(share, rel=0.01)
    assert found[1:] == pytest.approx((rise, fall), rel=1e-9)


def test_slow_mode_of_a_plain_lag_is_none():
    t = np.arange(0, 1.5e-6, 0.1e-9)
    model, _ = half_steps(0.0, 20e-9, 150e-9, t)
    share, _, _ = slow_mode(t, model, model, STEP_EDGES, t[-1], [edge + 40e-9 for edge in STEP_EDGES],
                            np.array([0.0, 20e-9]), np.array([40e-9, 150e-9]))
    assert abs(share) < 1e-9


def test_slow_mode_bad_input_fails():
    t = np.arange(0, 1.5e-6, 0.1e-9)
    model, transistors = half_steps(0.002, 20e-9, 150e-9, t)
    starts = [edge + 40e-9 for edge in STEP_EDGES]
    with pytest.raises(MeasureError):
        slow_mode(t, transistors, model, STEP_EDGES, t[-1], starts[:3])
    with pytest.raises(MeasureError):
        slow_mode(t, transistors, model, STEP_EDGES, t[-1], [edge - 1e-9 for edge in STEP_EDGES])
    with pytest.raises(MeasureError):
        slow_mode(t, transistors, np.zeros_like(t), STEP_EDGES, t[-1], starts)
    with pytest.raises(MeasureError):
        slow_mode(t, transistors[:-5], model, STEP_EDGES, t[-1], starts)
    with pytest.raises(MeasureError):
        slow_mode(t, transistors, model, STEP_EDGES, 2e-6, starts)


def test_step_levels_from_the_last_quarter():
    # 1 V, then 3 V at 1 us and 2 V at 2 us, each with a ramp that is over before its last quarter
    t = np.linspace(0, 3e-6, 3001)
    y = 1 + np.clip((t - 1e-6) / 0.5e-6, 0, 1) * 2 - np.clip((t - 2e-6) / 0.5e-6, 0, 1)
    steps = step_errors(t, y, [1e-6, 2e-6], 3e-6)
    assert [step[2:] for step in steps] == [pytest.approx((1.0, 3.0)), pytest.approx((3.0, 2.0))]
    assert [step[:2] for step in steps] == [(1e-6, 2e-6), (2e-6, 3e-6)]
    with pytest.raises(MeasureError):
        step_errors(t, y, [1e-6, 2e-6], 4e-6)
    with pytest.raises(MeasureError):
        step_errors(t, y, [2e-6, 1e-6], 3e-6)
    with pytest.raises(MeasureError):
        step_errors(t, np.ones_like(t), [1e-6, 2e-6], 3e-6)


def test_slow_mode_keeps_its_fall_above_the_bound():
    t = np.arange(0, 1.5e-6, 0.1e-9)
    model, transistors = half_steps(0.002, 0.0, 20e-9, t)
    starts = [edge + 40e-9 for edge in STEP_EDGES]
    rises, falls = np.array([0.0, 10e-9]), np.array([15e-9, 20e-9, 30e-9, 50e-9, 100e-9])
    _, _, fall = slow_mode(t, transistors, model, STEP_EDGES, t[-1], starts, rises, falls)
    assert fall == pytest.approx(20e-9)
    _, _, fall = slow_mode(t, transistors, model, STEP_EDGES, t[-1], starts, rises, falls, shortest=40e-9)
    assert fall == pytest.approx(50e-9)
