#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = "/opt/pdk/sky130A/libs.tech/combined"
# res and cap: one level for both, or res/cap where they lie apart
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_hot_rhigh_clow": ("ss", 1.71, 85, "high/low"),
    "ss_hot_rlow_chigh": ("ss", 1.71, 85, "low/high"),
    "ss_cold": ("ss", 1.71, 0, "high"),
    "ff_cold": ("ff", 1.89, 0, "low"),
    "ff_hot_low": ("ff", 1.71, 85, "low"),
    "ss_cold_high": ("ss", 1.89, 0, "high"),
    "ss_hot_high_rlow_chigh": ("ss", 1.89, 85, "low/high"),
    "ff_hot_high_low": ("ff", 1.89, 85, "low"),
}
QUIESCENT = ("xcolumn.xcoa.xpfb1", "xcolumn.xcoa.xnfb1")
CASCODES = ("xcolumn.xcoa.xnfbc", "xcolumn.xcoa.xnoutc")
GAP = ("xcolumn.xcoa.xcor1", "xcolumn.xcoa.xcor2", "xcolumn.xcoa.xcor3")
# the source end of each two-segment stack works in triode, as that part of one long device does;
# the clamp comparator's output and the start-up sensor and inverter sit at rails once started
BY_DESIGN = ("xpfb1", "xpout1", "xnfb1", "xnout1", "xrp1", "xrn1", "xip1", "xclp1", "xcmo", "xsts", "xsti")
SINKS = ("xcolumn.xcoa.xfolps", "xcolumn.xcoa.xfolns", "xcolumn.xcoa.xrfps", "xcolumn.xcoa.xrfns")
CURRENTS = [0, 10, 20]
FET = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)", re.I)
SUB = re.compile(r"^(x\S+)\s+(.*?)\s+(\w+)\s*$")


def header(process, vdd, temp, rescap):
    res, _, cap = rescap.partition("/")
    cap = cap or res
    rc = "res_{}__cap_{}".format(*("typical" if level == "nom" else level for level in (res, cap)))
    parts = ["parameters_fet_" + process, "parameters_res_" + res, "parameters_cap_" + cap]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT}/continuous/{name}.spice" for name in parts]
    lines += [f".include {KIT}/continuous/models_{name}.spice" for name in
              ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rc}.spice", f".include {KIT}/rescap/{rc}__lin.spice",
              f".temp {temp}", f".param vdd={vdd} vddd={vdd}"]
    return "\n".join(lines)


def subcircuits():
    # name -> list of (instance, cell or fet model)
    cells = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name, cells[words[1]] = words[1], []
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name and words[0].lower().startswith("x"):
                model = next((w for w in words[1:] if "=" not in w and w.startswith("sky130_fd_pr__")), None)
                if model:
                    cells[name].append((words[0], model))
                else:
                    last = [w for w in words if "=" not in w][-1]
                    cells[name].append((words[0], last))
    return cells


def devices(cells, cell, path):
    for instance, target in cells[cell]:
        if target.startswith("sky130_fd_pr__") and "fet" in target:
            yield f"{path}.{instance}", f"m.{path}.{instance}.m{target}", target
        elif target in cells:
            yield from devices(cells, target, f"{path}.{instance}")


def deck(corner, current, names):
    process, vdd, temp, rescap = CORNERS[corner]
    probes = "\n".join(f"print {n}[vds] {n}[vdsat] {n}[vgs] {n}[vth] {n}[id]".replace(f"{n}[", f"@{n}[") for n in names)
    return f"""* headroom at {corner}, {current} uA
{header(process, vdd, temp, rescap)}
.include {ROOT}/cells/column.spice
{''.join(f'.include {p}{chr(10)}' for p in sorted(str(q) for q in (ROOT / 'cells').glob('*.spice')) if not p.endswith('column.spice'))}
.include {ROOT}/benches/models/tester.spice
vdd vdd 0 {{vdd}}
vtester vtester 0 {{vdd}}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u
xcolumn bus out hold vrefl vdd 0 0 0 iref itref vdd 0 column
ipixel bus 0 {current}u
.control
set num_threads=1
op
{probes}
.endc
.end
"""


def run(corner, current, entries):
    names = [entry[1] for entry in entries]
    with tempfile.TemporaryDirectory() as folder:
        text = subprocess.run(["ngspice", "-b"], input=deck(corner, current, names), capture_output=True, text=True,
                              cwd=folder, timeout=600).stdout
    values = dict(re.findall(r"^@(\S+) = (\S+)$", text, re.M))
    table = {}
    for short, name, model in entries:
        try:
            table[short] = tuple(float(values[f"{name}[{p}]"]) for p in ("vds", "vdsat", "vgs", "vth", "id"))
        except KeyError:
            raise SystemExit(f"headroom: no operating point for {name} at {corner}, {current} uA")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    entries = list(devices(subcircuits(), "column", "xcolumn"))
    rows = {}
    for corner in CORNERS:
        for current in CURRENTS:
            for short, values in run(corner, current, entries).items():
                rows.setdefault(short, {})[(corner, current)] = values
    columns = [(c, i) for c in CORNERS for i in CURRENTS]
    summary = ["Currents of the pfet and nfet feedback devices at 0 uA (I_P, I_N), which differ by the bleed, and",
               "the quiescent current of the class AB stage, I_Q = ((sqrt(I_P) + sqrt(I_N)) / 2) squared, which sets",
               "the summed gm of the square-law pair, the gap current in the 75 kOhm resistor (sum of the three",
               "pfets), the least current of the two nfet cascodes at 20 uA, and the least VDS minus VDSAT of the",
               "follower sinks of the driver and of its replica, at 0, 10 and 20 uA:", "",
               ".. list-table::", "   :header-rows: 1", "",
               "   * - corner", "     - I_P (uA)", "     - I_N (uA)", "     - I_Q (uA)", "     - gap current (uA)",
               "     - nfet cascodes, 20 uA (uA)", *[f"     - sinks, {i} uA (mV)" for i in CURRENTS]]
    for corner in CORNERS:
        pfet, nfet = (abs(rows[n][(corner, 0)][4]) * 1e6 for n in QUIESCENT)
        iq = ((pfet ** 0.5 + nfet ** 0.5) / 2) ** 2
        gap = sum(abs(rows[n][(corner, 0)][4]) for n in GAP) * 1e6
        floor = min(abs(rows[n][(corner, 20)][4]) for n in CASCODES) * 1e6
        summary += [f"   * - {corner}", f"     - {pfet:.2f}", f"     - {nfet:.2f}", f"     - {iq:.2f}", f"     - {gap:.2f}",
                    f"     - {floor:.2f}"]
        for current in CURRENTS:
            least = min((abs(v[0]) - abs(v[1])) * 1e3 for n, per in rows.items() for k, v in per.items()
                        if k == (corner, current) and n.startswith(SINKS))
            summary.append(f"     - {least:.0f}")
    out = [".. generated by scripts/headroom.py (make headroom) from ngspice operating points; do not edit", "",
           "Headroom", "========", "",
           "Each entry is VDS minus VDSAT in millivolts, from an operating point of the schematic column with the",
           "pixel current drawn from the bus by an ideal sink, at 0, 10 and 20 uA. A negative entry is a device out of",
           "saturation. Corners: " + ", ".join(f"{c} ({p}, {v} V, {t} C, res and cap {r})"
                                            for c, (p, v, t, r) in CORNERS.items()) + ".", "",
           *summary, "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - device", *[f"     - {c} {i} uA" for c, i in columns]]
    low = []
    for short in sorted(rows):
        out.append(f"   * - {short.replace('xcolumn.', '')}")
        for key in columns:
            vds, vdsat, vgs, vth, current = rows[short][key]
            margin = (abs(vds) - abs(vdsat)) * 1e3
            out.append(f"     - {margin:.0f}")
            if margin < 0 and abs(current) > 1e-7 and not short.endswith("sw") and \
                    short.split(".")[-1] not in BY_DESIGN:
                low.append(f"{short.replace('xcolumn.', '')} at {key[0]}, {key[1]} uA: {margin:.0f} mV")
    out += ["", "Devices carrying more than 0.1 uA below saturation, left out: switches (names ending in sw), the",
            "source-end segment of each two-segment stack (" + ", ".join(BY_DESIGN[:-3]) + "), which works in",
            "triode as that part of one long device does, the clamp comparator's output (xcmo), which sits at",
            "a rail while the clamp is off, and the start-up sensor and inverter (xsts, xsti), which sit at rails",
            "once the column has started:", ""]
    out += [f"* {entry}" for entry in low] or ["* none"]
    Path(arguments.output).write_text("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
