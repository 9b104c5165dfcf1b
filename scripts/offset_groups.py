#!/usr/bin/env python3
"""Offset sigma of the match bench with the kit's threshold mismatch on one group of devices at a time.

Each sample is one ngspice run of the match bench's circuit with the kit's mismatch switched on and a
fixed seed, as sign-off draws it. The run reads every transistor's drawn delvto, then sweeps the pixel
current once per group with the transistors outside the group altered back to their nominal delvto.
The product netlist is not touched. Resistor and capacitor mismatch stays at the draw in every group.
"""
import argparse
import importlib.util
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.linearity import fit_line  # noqa: E402

spec = importlib.util.spec_from_file_location("headroom", ROOT / "scripts" / "headroom.py")
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

FULL_SCALE = 20e-6
INSTANCES = [("xcoa", "coa"), ("xbias", "bias"), ("xsh", "sample_hold"), ("xdac", "test_dac")]
INPUT = ("xrefs", "xrefsc", "xnref", "xnrefc", "xsink", "xsinkc", "xnp", "xnpc", "xpref", "xprefc", "xtop", "xtopc", "xtcn", "xtcd")
MIRRORS = ("xpfb1", "xpfb2", "xpout1", "xpout2", "xnfb1", "xnfb2", "xnout1", "xnout2",
           "xpfbc", "xpoutc", "xnfbc", "xnoutc")


def group_of(short):
    parts = short.split(".")
    if parts[0] == "xcoa" and len(parts) == 2 and parts[1] in INPUT:
        return "input"
    if parts[0] == "xcoa" and len(parts) == 2 and parts[1] in MIRRORS:
        return "mirrors"
    if parts[0] == "xcoa" and len(parts) > 2 and parts[1] in ("xauxp", "xauxn", "xbst"):
        return "auxiliary"
    return "rest"


GROUPS = ["input", "mirrors", "auxiliary", "rest", "all"]


def circuit():
    text = (ROOT / "benches" / "match.sp").read_text()
    body = text.split(".control")[0].splitlines()[1:]
    return "\n".join(line.replace(".include benches/", f".include {ROOT}/benches/") for line in body)


def deck(corner, seed, names, nominal):
    process, vdd, temp, rescap = headroom.CORNERS[corner]
    head = headroom.header(process, vdd, temp, rescap)
    head = head.replace("MC_MM_SWITCH=0", f"MC_MM_SWITCH={1 if seed else 0}")
    cells = "".join(f".include {p}\n" for p in sorted(str(q) for q in (ROOT / "cells").glob("*.spice"))
                    if not p.endswith("column.spice"))
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"let d{i} = @{n}[delvto]" for i, n in enumerate(names)]
    if nominal:
        lines += [f"print d{i}" for i in range(len(names))]
    else:
        for group in GROUPS:
            lines.append("setplot op1")
            for i, (n, g) in enumerate(zip(names, groups_of_names)):
                value = f"d{i}" if group in ("all", g) else repr(nominal_values[i])
                lines.append(f"alter @{n}[delvto] = {value}")
            lines += ["dc ipixel 0 20u 1u", f"wrdata {group}.dat i(vpixel) i(vout)"]
    control = "\n".join(lines)
    return f"""* offset groups at {corner}, seed {seed}
{head}
.option seed={seed if seed else 1}
{cells}{circuit()}
.control
{control}
.endc
.end
"""


def offset(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 21:
        raise SystemExit(f"offset groups: {path} holds no sweep")
    current_in, current_out = data[:, 1], data[:, 2]
    margin = 0.01 * FULL_SCALE
    gain, value = fit_line(current_in, current_out, -margin, FULL_SCALE + margin)
    return value


def run(corner, seed, names):
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(["ngspice", "-b"], input=deck(corner, seed, names, False), capture_output=True,
                                text=True, cwd=folder, timeout=900)
        complaint = re.search(r"^.*(error|no such vector|not found).*$", result.stdout + result.stderr, re.M | re.I)
        if complaint:
            raise SystemExit(f"offset groups: seed {seed}: {complaint.group(0)}")
        values = {}
        for group in GROUPS:
            path = Path(folder) / f"{group}.dat"
            if not path.exists():
                raise SystemExit(f"offset groups: seed {seed} wrote no {group}.dat\n{result.stdout[-2000:]}")
            values[group] = offset(path)
    return values


def main():
    global groups_of_names, nominal_values
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if arguments.corner not in headroom.CORNERS:
        raise SystemExit(f"offset groups: no corner {arguments.corner}")
    cells = headroom.subcircuits()
    entries = [entry for instance, cell in INSTANCES for entry in headroom.devices(cells, cell, instance)]
    names = [name for short, name, model in entries]
    groups_of_names = [group_of(short) for short, name, model in entries]
    with tempfile.TemporaryDirectory() as folder:
        text = subprocess.run(["ngspice", "-b"], input=deck(arguments.corner, 0, names, True),
                              capture_output=True, text=True, cwd=folder, timeout=900).stdout
    found = dict(re.findall(r"^(d\d+) = (\S+)$", text, re.M))
    if len(found) != len(names):
        raise SystemExit(f"offset groups: nominal delvto read for {len(found)} of {len(names)} transistors")
    nominal_values = [float(found[f"d{i}"]) for i in range(len(names))]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        samples = list(pool.map(lambda seed: run(arguments.corner, seed, names), range(1, arguments.samples + 1)))
    counts = {g: groups_of_names.count(g) for g in GROUPS[:-1]}
    counts["all"] = len(names)
    print(f"offset groups at {arguments.corner}, {arguments.samples} samples, threshold mismatch of the kit")
    print(f"{'group':<10} {'transistors':>11} {'sigma (nA)':>10} {'mean (nA)':>10}")
    for group in GROUPS:
        values = np.array([s[group] for s in samples]) * 1e9
        print(f"{group:<10} {counts[group]:>11} {values.std(ddof=1):>10.1f} {values.mean():>10.1f}")
    parts = np.array([[s[g] for g in GROUPS[:-1]] for s in samples]) * 1e9
    print(f"{'rss':<10} {'':>11} {np.sqrt((parts.std(axis=0, ddof=1) ** 2).sum()):>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
