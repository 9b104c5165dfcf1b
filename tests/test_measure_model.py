import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.model import (column_step, fit_column_steps, input_device, lag_time_constant, resonant_loop, steepest,
                           step_misfit, transfer_step, worst_error_pct)
from measure.settling import FINAL_SPREAD, both_edges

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


def test_both_edges_refuse_a_moving_final_window():
    # the model bench's check: a 0.5% tail of 200 ns still moves in the last quarter of the rise
    t = np.linspace(0, 1500e-9, 30001)
    y = edges(t, 5e-9, 9e-9, 300e-9, 900e-9)
    tail = 0.3 * 5e-3 * np.exp(-(t - 300e-9) / 200e-9) * (t > 300e-9) * (t <= 900e-9)
    rising, falling = both_edges(t, y, 300e-9, 900e-9, 1e-3, FINAL_SPREAD)
    assert rising == pytest.approx(5e-9 * np.log(1000), abs=0.1e-9)
    assert falling == pytest.approx(9e-9 * np.log(1000), abs=0.1e-9)
    with pytest.raises(MeasureError, match="not settled"):
        both_edges(t, y - tail, 300e-9, 900e-9, 1e-3, FINAL_SPREAD)
    # without the check the band sits about a final value that the tail has not reached
    assert both_edges(t, y - tail, 300e-9, 900e-9, 1e-3)[0] > 200e-9


STEP_TIMES = np.arange(0.25e-9, 300e-9, 0.25e-9)


def closed(loop, lag=0.0):
    # T / (1 + T) through a first-order lag, as the model bench takes the column
    return loop / (1 + loop) / (1 + S[:len(loop)] * lag)


def test_closed_step_of_an_integrator():
    # T = w / s closes to one pole: 1 - exp(-w t), and through a lag tau of its own value
    # 1 - (w exp(-t / tau) tau - exp(-w t)) / (w tau - 1)
    w, tau = 17 * MHZ, 4e-9
    step = transfer_step(F, closed(w / S), STEP_TIMES)
    assert np.max(np.abs(step - (1 - np.exp(-w * STEP_TIMES)))) < 2e-4
    lagged = transfer_step(F, closed(w / S, tau), STEP_TIMES)
    expected = 1 - (w * tau * np.exp(-STEP_TIMES / tau) - np.exp(-w * STEP_TIMES)) / (w * tau - 1)
    assert np.max(np.abs(lagged - expected)) < 2e-4


def loop_only(bandwidth, resonance, quality):
    # the column with no parts and a copy far faster than the loop
    return (bandwidth, resonance, quality, 0.0, 1e-6, 0.0, 1e-6, 1e-13)


def test_closed_step_of_the_resonant_loop():
    loop = resonant(17 * MHZ, 60 * MHZ, 1.3)
    step = transfer_step(F, closed(loop, 3e-9), STEP_TIMES)
    assert np.max(np.abs(step - column_step(loop_only(17 * MHZ, 60 * MHZ, 1.3), 3e-9, STEP_TIMES))) < 5e-4
    # half the bandwidth is another step
    assert np.max(np.abs(step - column_step(loop_only(8.5 * MHZ, 60 * MHZ, 1.3), 3e-9, STEP_TIMES))) > 0.05


def test_closed_step_refuses_a_bad_sweep():
    with pytest.raises(MeasureError):
        transfer_step(F[::-1], closed(resonant(17 * MHZ, 60 * MHZ, 1.3))[::-1], STEP_TIMES)
    with pytest.raises(MeasureError):
        transfer_step(F[:100], closed(resonant(17 * MHZ, 60 * MHZ, 1.3)[:100]), STEP_TIMES)
    with pytest.raises(MeasureError):
        transfer_step(F, closed(np.full(len(F), np.nan)), STEP_TIMES)


@pytest.mark.parametrize("tau", [5e-9, 10e-9])
def test_transfer_step_of_one_pole(tau):
    step = transfer_step(F, 1 / (1 + S * tau), STEP_TIMES)
    assert np.max(np.abs(step - (1 - np.exp(-STEP_TIMES / tau)))) < 2e-4
    assert np.max(np.abs(step - (1 - np.exp(-STEP_TIMES / (2 * tau))))) > 0.1


def test_transfer_step_bad_input_fails():
    with pytest.raises(MeasureError):
        transfer_step(F, np.zeros(len(F)), STEP_TIMES)
    with pytest.raises(MeasureError):
        transfer_step(F[::-1], 1 / (1 + S[::-1] * 5e-9), STEP_TIMES)
    with pytest.raises(MeasureError):
        transfer_step(F, 1 / (1 + S * 5e-9), -STEP_TIMES)


FAST = (1e12, 1e14, 0.7)


def test_column_step_of_the_integrator():
    # a pair far above the bandwidth leaves 1 - exp(-w t)
    w = 17 * MHZ
    step = column_step((w, 1e12, 0.7, 0.0, 1e-6, 0.0, 1e-6, 1e-14), 0.0, STEP_TIMES)
    assert np.max(np.abs(step - (1 - np.exp(-w * STEP_TIMES)))) < 5e-4
    assert np.max(np.abs(step - (1 - np.exp(-2 * w * STEP_TIMES)))) > 0.1


@pytest.mark.parametrize("share, time", [(2e-3, 200e-9), (-1e-3, 100e-9)])
def test_column_step_of_a_slow_part(share, time):
    # a loop far faster than the part: the current steps and the part jumps by share and decays
    step = column_step((*FAST, share, time, 0.0, 1e-6, 1e-13), 0.0, STEP_TIMES)
    late = STEP_TIMES > 20e-9
    assert np.max(np.abs(step[late] - (1 + share * np.exp(-STEP_TIMES[late] / time)))) < 2e-6
    # the mid part is the same part
    mid = column_step((*FAST, 0.0, 1e-6, share, time, 1e-13), 0.0, STEP_TIMES)
    assert mid == pytest.approx(step, abs=1e-9)


def test_column_step_of_the_copy_and_the_load():
    # two lags in turn: 1 - (a exp(-t / a) - b exp(-t / b)) / (a - b)
    a, b = 2e-9, 5e-9
    step = column_step((*FAST, 0.0, 1e-6, 0.0, 1e-6, a), b, STEP_TIMES)
    expected = 1 - (a * np.exp(-STEP_TIMES / a) - b * np.exp(-STEP_TIMES / b)) / (a - b)
    assert np.max(np.abs(step - expected)) < 5e-4
    assert np.max(np.abs(step - (1 - np.exp(-STEP_TIMES / b)))) > 0.05
    swapped = column_step((*FAST, 0.0, 1e-6, 0.0, 1e-6, b), a, STEP_TIMES)
    assert swapped == pytest.approx(step, abs=1e-6)


def test_column_step_bad_input_fails():
    # integrator and pair close unstable once the bandwidth passes resonance / quality
    with pytest.raises(MeasureError, match="unstable"):
        column_step(loop_only(60 * MHZ / 1.3 * 1.1, 60 * MHZ, 1.3), 3e-9, STEP_TIMES)
    with pytest.raises(MeasureError):
        column_step(loop_only(17 * MHZ, 60 * MHZ, 1.3)[:7], 3e-9, STEP_TIMES)
    with pytest.raises(MeasureError):
        column_step((17 * MHZ, 60 * MHZ, 1.3, 0.0, -1e-6, 0.0, 1e-6, 1e-9), 3e-9, STEP_TIMES)
    with pytest.raises(MeasureError):
        column_step(loop_only(17 * MHZ, 60 * MHZ, 1.3), -3e-9, STEP_TIMES)


LONG_TIMES = np.arange(0.25e-9, 600e-9, 0.5e-9)
COLUMNS = [(17 * MHZ, 62 * MHZ, 0.9, 0.0005, 200e-9, 0.010, 15e-9, 1.5e-9),
           (16 * MHZ, 58 * MHZ, 0.8, 0.0010, 200e-9, 0.007, 15e-9, 1.5e-9),
           (18 * MHZ, 70 * MHZ, 0.7, 0.0030, 200e-9, 0.002, 15e-9, 1.5e-9)]


def test_fit_column_steps_finds_the_columns_again():
    # from starts about 20% off each way, as the fit to T gives them
    steps = [column_step(column, 3e-9, LONG_TIMES) for column in COLUMNS]
    starts = [(1.2 * c[0], 0.8 * c[1], 1.25 * c[2]) for c in COLUMNS]
    found, rms = fit_column_steps(LONG_TIMES, steps, 3e-9, starts)
    assert rms < 1e-3
    for column, fitted in zip(COLUMNS, found):
        assert fitted[:3] == pytest.approx(column[:3], rel=0.02)
        assert fitted[3] == pytest.approx(column[3], abs=1e-4)
        assert fitted[5] == pytest.approx(column[5], abs=1e-3)
        assert fitted[4] == pytest.approx(200e-9, rel=0.1)
        assert fitted[6] == pytest.approx(15e-9, rel=0.1)
        assert fitted[7] == pytest.approx(1.5e-9, rel=0.1)


def test_fit_column_steps_bad_input_fails():
    steps = [column_step(column, 3e-9, LONG_TIMES) for column in COLUMNS]
    starts = [c[:3] for c in COLUMNS]
    with pytest.raises(MeasureError):
        fit_column_steps(LONG_TIMES, steps, 3e-9, starts[:2])
    with pytest.raises(MeasureError):
        fit_column_steps(LONG_TIMES, [np.ones(len(LONG_TIMES))] + steps[1:], 3e-9, starts)
    with pytest.raises(MeasureError):
        fit_column_steps(LONG_TIMES, [-steps[0]] + steps[1:], 3e-9, starts)
    with pytest.raises(MeasureError):
        fit_column_steps(LONG_TIMES[:300], [step[:300] for step in steps], 3e-9, [(1, 1, 1)] * 3)
    garbled = steps[0].copy()
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        fit_column_steps(LONG_TIMES, [garbled] + steps[1:], 3e-9, starts)


NETLIST = """* two cells
.subckt other a m1_gate in_sense vss
X1 a m1_gate in_sense vss sky130_fd_pr__nfet_01v8 w=6 l=0.3
.ends
.subckt coa in_sense in_force out m1_gate vss
X7 in_sense m1_gate a vss sky130_fd_pr__nfet_01v8 w=3 l=0.3
X8 a m1_gate
+ in_sense vss sky130_fd_pr__nfet_01v8 w=3 l=0.3
X9 a m1_gate out vss sky130_fd_pr__nfet_01v8 w=3 l=0.3
X10 a vbn in_sense vss sky130_fd_pr__nfet_01v8 w=3 l=0.3
.ends
"""


def test_input_device_in_either_orientation():
    # both fingers of the coa subcircuit, drain and source either way; not the other cell's,
    # nor a device on another net
    assert input_device(NETLIST) == ["@m.xcoa.x7.msky130_fd_pr__nfet_01v8[id]", "@m.xcoa.x8.msky130_fd_pr__nfet_01v8[id]"]


def test_input_device_missing_fails():
    with pytest.raises(MeasureError):
        input_device(NETLIST.replace("m1_gate", "bst"))
    with pytest.raises(MeasureError):
        input_device("")
    with pytest.raises(MeasureError):
        input_device(NETLIST, cell="nokit")


def settling_steps(t, tau, edges=(1e-6, 2e-6), levels=(0.0, 10e-6, 0.0)):
    # steps between the levels at the edges, each approaching its level as exp(-t / tau)
    y = np.full_like(t, levels[0])
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        after_edge = t >= edge
        y[after_edge] = after + (before - after) * np.exp(-(t[after_edge] - edge) / tau)
    return y


def test_step_misfit_known_answer():
    # exp(-x / 20 ns) against exp(-x / 10 ns) from where the second leaves 10%, x = 10 ns ln 10:
    # the integral of their squared difference over the sample step, for each of the two steps
    t = np.arange(0.0, 3e-6, 0.1e-9)
    reference, model = settling_steps(t, 10e-9), settling_steps(t, 20e-9)
    a, t1, t2 = 10e-9 * np.log(10), 10e-9, 20e-9
    integral = (t2 / 2 * np.exp(-2 * a / t2) - 2 * t1 * t2 / (t1 + t2) * np.exp(-a * (1 / t1 + 1 / t2))
                + t1 / 2 * np.exp(-2 * a / t1))
    expected = 2 * integral / 0.1e-9
    assert step_misfit(t, reference, model, [1e-6, 2e-6], 3e-6 - 1e-9) == pytest.approx(expected, rel=0.03)
    assert step_misfit(t, reference, reference, [1e-6, 2e-6], 3e-6 - 1e-9) == pytest.approx(0, abs=1e-12)


def test_step_misfit_in_both_orders():
    # the window starts where the reference leaves 10%: later for the slower reference, which
    # leaves out more of the difference
    t = np.arange(0.0, 3e-6, 0.1e-9)
    fast, slow = settling_steps(t, 10e-9), settling_steps(t, 20e-9)
    one, other = (step_misfit(t, a, b, [1e-6, 2e-6], 3e-6 - 1e-9) for a, b in ((fast, slow), (slow, fast)))
    a, t1, t2 = 20e-9 * np.log(10), 10e-9, 20e-9
    integral = (t2 / 2 * np.exp(-2 * a / t2) - 2 * t1 * t2 / (t1 + t2) * np.exp(-a * (1 / t1 + 1 / t2))
                + t1 / 2 * np.exp(-2 * a / t1))
    assert other == pytest.approx(2 * integral / 0.1e-9, rel=0.03)
    assert one > 3 * other


def test_step_misfit_bad_input_fails():
    t = np.arange(0.0, 3e-6, 0.1e-9)
    steps = settling_steps(t, 10e-9)
    with pytest.raises(MeasureError):
        step_misfit(t, np.zeros_like(t), steps, [1e-6, 2e-6], 3e-6 - 1e-9)
    with pytest.raises(MeasureError):
        step_misfit(t, steps, steps, [2e-6, 1e-6], 3e-6 - 1e-9)
    with pytest.raises(MeasureError):
        step_misfit(t, steps, steps, [1e-6, 2e-6], 4e-6)
    with pytest.raises(MeasureError):
        step_misfit(t, steps, steps[:-10], [1e-6, 2e-6], 3e-6 - 1e-9)
