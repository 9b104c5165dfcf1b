import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure.figures import main
from measure.linearity import fit_line
from measure.loopgain import middlebrook
from measure.model import (fit_column_steps, input_device, lag_time_constant, resonant_loop, steepest, step_misfit,
                           transfer_step, worst_error_pct)
from measure.settling import FINAL_SPREAD, both_edges
from measure.transfer import value_at
from measure.waves import complex_column, param, read_params, read_wrdata, real_column, sample

BENCH = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "column_model.sv"
CURRENTS = ["0", "10", "20"]
FULL_SCALE = 20e-6
HALF_SCALE = 10e-6
OVERLOAD = 40e-6
DAC_CODE = 7
TIME_STEP = 20e-12
BAND = 1e-3
# lags are fitted while the step moves, from its start to this long after it
LAG_WINDOW = 60e-9
# the column's small-signal step, as long as an edge of the judged steps
STEP_TIMES = np.arange(0.25e-9, 600e-9, 0.25e-9)
HALF_STEPS = ("t_up1", "t_up2", "t_down1", "t_down2")
RECORD_STEP = 0.1e-9
# the input device's lag at half its standing current: none, then 0.25 to 8 ns
INPUT_LAGS = [0.0] + [0.25e-9 * 2 ** (k / 2) for k in range(11)]


def simulate(folder, deck, extra=()):
    # the deck with this run's models and netlist, run where signoff asked
    text = (BENCH / deck).read_text()
    for name, value in (("$SIGNOFF_HEADER", os.environ.get("SIGNOFF_HEADER")),
                        ("$SIGNOFF_NETLIST", os.environ.get("SIGNOFF_NETLIST")), ("$ROOT", str(ROOT))) + tuple(extra):
        if not value:
            raise MeasureError(f"{name[1:]} is not set")
        text = text.replace(name, value)
    (folder / deck).write_text(text)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text(errors="replace").splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise MeasureError(f"{deck}: ngspice exited with {done.returncode}: {(errors or ['no error line'])[0]}; see {log}")


def loop_parameters(folder, lag):
    # at each current the output current's step, from T / (1 + T) of the loop, the output copy over
    # the fed-back current and the load's lag; the column's chain fitted to the three together, from
    # the pair's fit to T
    steps, starts = [], []
    for current in CURRENTS:
        voltage = read_wrdata(folder / f"loop_v_{current}.dat")
        injected = read_wrdata(folder / f"loop_i_{current}.dat")
        frequency = real_column(voltage, "frequency")
        gain = middlebrook(complex_column(voltage, "vreturn"), complex_column(voltage, "vforward"),
                           complex_column(injected, "ireturn"), complex_column(injected, "iforward"))
        copy = complex_column(injected, "ioutput") / complex_column(injected, "ireturn")
        try:
            starts.append(resonant_loop(frequency, gain))
            column = gain / (1 + gain) * copy / copy[0] / (1 + 2j * np.pi * frequency * lag)
            steps.append(transfer_step(frequency, column, STEP_TIMES) / column[0].real)
        except MeasureError as error:
            raise MeasureError(f"loop at {current} uA: {error}") from None
    try:
        columns, _ = fit_column_steps(STEP_TIMES, steps, lag, starts)
    except MeasureError as error:
        raise MeasureError(f"column's steps: {error}") from None
    parameters = {}
    for current, column in zip(CURRENTS, columns):
        bandwidth, resonance, quality, slow_share, slow_time, mid_share, mid_time, copy_lag = column
        parameters.update({f"bandwidth_{current}": bandwidth, f"resonance_{current}": resonance,
                           f"quality_{current}": quality, f"slow_share_{current}": slow_share,
                           f"mid_share_{current}": mid_share})
    parameters.update({"slow_time": slow_time, "mid_time": mid_time, "copy_lag": copy_lag})
    return parameters


def dc_parameters(folder):
    data = read_wrdata(folder / "transfer.dat")
    bus = real_column(data, data["_scale"])
    output, load, reference = (real_column(data, name) for name in ("output", "load", "reference"))
    gain, offset = fit_line(bus, output, 0, FULL_SCALE)
    r_load, _ = fit_line(output, load)
    r_vrefl, vrefl = fit_line(output, reference)
    overload = read_wrdata(folder / "overload.dat")
    dac = real_column(read_wrdata(folder / "dac.dat"), "output")
    return {
        "gain": gain,
        "offset": offset,
        "clamp": value_at(real_column(overload, overload["_scale"]), real_column(overload, "output"), OVERLOAD),
        "r_load": r_load,
        "vrefl": vrefl,
        "r_vrefl": r_vrefl,
        "dac_unit": (dac[0] - offset) / (gain * DAC_CODE),
        "sense_current": param(read_params(folder / "input_params.txt"), "input_current"),
    }


def step_parameters(folder, parameters):
    data = read_wrdata(folder / "step.dat")
    times = read_params(folder / "step_params.txt")
    ups = [param(times, name) for name in ("t_up1", "t_up2")]
    downs = [param(times, name) for name in ("t_down1", "t_down2")]
    ends = dict(zip(ups + downs, ups[1:] + downs + [param(times, "t_stop")]))
    t = real_column(data, "time")
    output, out, hold, reference = (real_column(data, name) for name in ("output", "out", "hold", "reference"))
    load = reference + parameters["r_load"] * output
    # the lag of out behind r_load times the core's current, and of hold behind out
    lags = {"tau_load": (load, out), "tau_hold": (out, hold)}
    for name, (source, follower) in lags.items():
        # every half-scale step, the worst one
        parameters[name] = max(lag_time_constant(t, source, follower, edge, edge + LAG_WINDOW) for edge in ends)
    # half-scale steps only, since the full-scale step is the one that the agreement judges.
    # the column's steepest rate grows in proportion to its step, so the limit is scaled to full scale
    scale = FULL_SCALE / HALF_SCALE
    parameters["slew_rise"] = scale * max(steepest(t, output, edge, ends[edge], 1) for edge in ups)
    parameters["slew_fall"] = scale * max(steepest(t, output, edge, ends[edge], -1) for edge in downs)
    return parameters


def run_model(folder, parameters, bench, name, times, params_file):
    # the model on one of its benches, with these parameters and the bench's times
    file = folder / params_file
    file.write_text("".join(f"{key} {value:.9g}\n" for key, value in parameters.items()))
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(BENCH / bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog: {compiled.stderr.strip()[:300]}")
    arguments = [f"+params={file}", f"+out={folder / (name + '.dat')}"]
    arguments += [f"+{key}={value:.9g}" for key, value in times.items()]
    done = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasureError(f"vvp exited with {done.returncode}: {(done.stdout + done.stderr).strip()[-300:]}")
    return read_wrdata(folder / f"{name}.dat")


def input_lag_parameter(folder, parameters):
    # the input device's lag, from the half-scale steps: the model on the step run's bus current at
    # each lag of the grid, and the lag whose steps of OUT follow the transistors' most closely
    times = read_params(folder / "step_params.txt")
    edges = [param(times, name) for name in HALF_STEPS]
    stop = param(times, "t_stop")
    arguments = {name: param(times, name) for name in HALF_STEPS}
    arguments["t_stop"] = stop + 2 * RECORD_STEP
    t = np.arange(RECORD_STEP, stop + RECORD_STEP / 2, RECORD_STEP)
    data = read_wrdata(folder / "step.dat")
    transistors = sample(real_column(data, "time"), real_column(data, "out"), t)
    best = None
    for lag in INPUT_LAGS:
        model = run_model(folder, dict(parameters, input_lag=lag), "halfsteps.sv", "model_halfsteps", arguments,
                          "halfstep_params.txt")
        misfit = step_misfit(t, transistors, sample(real_column(model, "time"), real_column(model, "out"), t),
                             edges, stop)
        if best is None or misfit < best[0]:
            best = (misfit, lag)
    parameters["input_lag"] = best[1]
    return parameters


def edges(data, times):
    t_rise, t_fall = param(times, "t_rise"), param(times, "t_fall")
    # a final window that still moves would bias the final value, as in the settle bench
    return [edge * 1e9 for edge in both_edges(real_column(data, "time"), real_column(data, "out"), t_rise, t_fall, BAND,
                                              FINAL_SPREAD)]


def measure(folder, figures):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("SIGNOFF_NETLIST is not set")
    sense = " + ".join(f"abs({vector})" for vector in input_device(Path(netlist).read_text()))
    for deck in ("loop.sp", "dc.sp", "step.sp", "settle.sp"):
        simulate(folder, deck, (("$INPUT_CURRENT", sense),))
    parameters = {"time_step": TIME_STEP}
    parameters.update(dc_parameters(folder))
    step_parameters(folder, parameters)
    parameters.update(loop_parameters(folder, parameters["tau_load"]))
    try:
        input_lag_parameter(folder, parameters)
    except MeasureError as error:
        raise MeasureError(f"input lag: {error}") from None

    times = read_params(folder / "settle_params.txt")
    try:
        arguments = {name: param(times, name) for name in ("t_rise", "t_fall", "t_stop")}
        model = edges(run_model(folder, parameters, "steps.sv", "model_steps", arguments, "model_params.txt"), times)
    except MeasureError as error:
        raise MeasureError(f"model: {error}") from None
    try:
        transistors = edges(read_wrdata(folder / "settle.dat"), times)
    except MeasureError as error:
        raise MeasureError(f"transistors: {error}") from None

    figures.add_all("settling_ns", model, "max")
    figures.add("error_pct", worst_error_pct(model, transistors))
    for value in transistors:
        figures.add("transistor_settling_ns", value)
    for current in CURRENTS:
        figures.add("bandwidth_mhz", parameters[f"bandwidth_{current}"] / (2e6 * math.pi))
    for current in CURRENTS:
        figures.add("resonance_mhz", parameters[f"resonance_{current}"] / (2e6 * math.pi))
    for current in CURRENTS:
        figures.add("quality", parameters[f"quality_{current}"])
    for current in CURRENTS:
        figures.add("slow_share_pct", parameters[f"slow_share_{current}"] * 100)
    figures.add("slow_time_ns", parameters["slow_time"] * 1e9)
    for current in CURRENTS:
        figures.add("mid_share_pct", parameters[f"mid_share_{current}"] * 100)
    figures.add("mid_time_ns", parameters["mid_time"] * 1e9)
    figures.add("copy_lag_ns", parameters["copy_lag"] * 1e9)
    figures.add("slew_rise_ua_per_ns", parameters["slew_rise"] * 1e-3)
    figures.add("slew_fall_ua_per_ns", parameters["slew_fall"] * 1e-3)
    figures.add("tau_load_ns", parameters["tau_load"] * 1e9)
    figures.add("tau_hold_ns", parameters["tau_hold"] * 1e9)
    figures.add("sense_current_ua", parameters["sense_current"] * 1e6)
    figures.add("input_lag_ns", parameters["input_lag"] * 1e9)


if __name__ == "__main__":
    sys.exit(main(measure, "model"))
