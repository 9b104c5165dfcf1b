"""Wiring capacitance of the drawn core against its budgets.

Reads the netlist that Magic extracts for coa (capacitance only) and tables the total wiring
capacitance of each signal net and the coupling of each swinging net to each slow bias node.
Exits 1 where a budget is missed and 2 where the netlist is missing or cannot be read.
"""

import argparse
import math
import re
import sys

FEMTO = 1e-15

# nets joined outside coa at a loop-break port pair count as one
JOINED = {"m1_gate": "bst_out", "casp_gate": "auxp_out", "casn_gate": "auxn_out"}

# total wiring capacitance, fF; sn is budgeted above its capacitor plate
TOTALS = [
    (("a", "az"), 30.0),
    (("gp",), 40.0),
    (("gn",), 40.0),
    (("in_sense",), 40.0),
]
PLATE_NET = "sn"
PLATE_MARGIN = 40.0

SWINGING = [
    "a", "az", "gp", "gn", "sn", "in_sense", "in_force", "out",
    "dpfb", "dpout", "dnfb", "dnout", "pfbm", "poutm", "nfbm", "noutm",
    "auxp_out", "auxn_out", "bst_out",
    "xauxp_sp", "xauxp_sn", "xauxn_sp", "xauxn_sn", "xbst_tail",
]
SLOW = ["pref", "nref", "vbnk", "vbpk", "ctl", "vbn", "vbp", "vtc"]
COUPLING = 2.0

# metal 3 to substrate in Magic's sky130A rules, aF/um2 and aF/um; metal 3 encloses capm by 0.14 um
PLATE_AREA = 12.37
PLATE_EDGE = 40.99
PLATE_ENCLOSURE = 0.14

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumakg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2)]
    if not math.isfinite(value):
        raise NetlistError(f"not a number: {text}")
    return value


def lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation without a card")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read(text, cell="coa"):
    """Wiring capacitors as {(net, net): F}, and the MIM devices as (top, bottom, w, l)."""
    inside = False
    found = False
    caps = {}
    mims = []
    nets = set()
    for line in lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            if inside:
                nets.update(words[2:])
            continue
        if key.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if key.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"short capacitor card: {line}")
            a, b = (JOINED.get(n, n) for n in words[1:3])
            value = number(words[3])
            if value < 0:
                raise NetlistError(f"negative capacitance: {line}")
            nets.update((a, b))
            if a != b:
                pair = tuple(sorted((a, b)))
                caps[pair] = caps.get(pair, 0.0) + value
        elif key.startswith("x"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            terminals = [w for w in words[1:] if "=" not in w]
            nets.update(JOINED.get(n, n) for n in terminals[:-1])
            if terminals and terminals[-1].endswith("cap_mim_m3_1"):
                if len(terminals) != 3 or "w" not in params or "l" not in params:
                    raise NetlistError(f"unreadable capacitor: {line}")
                top, bottom = (JOINED.get(n, n) for n in terminals[:2])
                mims.append((top, bottom, number(params["w"]), number(params["l"])))
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if not caps:
        raise NetlistError("no wiring capacitance")
    return caps, mims, nets


def plate(mims, net):
    """Own capacitance to substrate of the metal-3 plates of the MIM capacitors whose bottom is net, fF."""
    total = 0.0
    for _, bottom, w, l in mims:
        if bottom != net:
            continue
        w += 2 * PLATE_ENCLOSURE
        l += 2 * PLATE_ENCLOSURE
        total += w * l * PLATE_AREA + 2 * (w + l) * PLATE_EDGE
    return total * 1e-3


def total(caps, mims, group):
    """Wiring capacitance of a group of nets to everything else, leaving out capacitance across a MIM."""
    across = {tuple(sorted((top, bottom))) for top, bottom, _, _ in mims}
    value = 0.0
    for pair, c in caps.items():
        if pair in across:
            continue
        inside = sum(n in group for n in pair)
        if inside == 1:
            value += c
        elif inside == 2 and len(group) > 1:
            value += c
    return value / FEMTO


def coupling(caps, a, b):
    return caps.get(tuple(sorted((a, b))), 0.0) / FEMTO


def judge(caps, mims, nets):
    missing = [n for n in [PLATE_NET, *SLOW, *(n for g, _ in TOTALS for n in g)] if n not in nets]
    if missing:
        raise NetlistError("nets not in the netlist: " + " ".join(missing))
    rows = []
    for group, budget in TOTALS:
        rows.append(("total", "+".join(group), total(caps, mims, group), budget))
    own = plate(mims, PLATE_NET)
    if own <= 0:
        raise NetlistError(f"no capacitor plate on {PLATE_NET}")
    rows.append(("total", PLATE_NET, total(caps, mims, (PLATE_NET,)), own + PLATE_MARGIN))
    for net in SWINGING:
        if net not in nets:
            continue
        for slow in SLOW:
            rows.append(("coupling", f"{net}/{slow}", coupling(caps, net, slow), COUPLING))
    return rows


def table(rows, out):
    out.write(f"{'kind':<9} {'net':<20} {'fF':>9} {'budget':>9}  verdict\n")
    for kind, name, value, budget in rows:
        verdict = "within" if value < budget else "MISSED"
        out.write(f"{kind:<9} {name:<20} {value:9.2f} {budget:9.2f}  {verdict}\n")
    missed = sum(value >= budget for _, _, value, budget in rows)
    out.write(f"{missed} of {len(rows)} rows missed\n")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default="build/extracted/coa.spice")
    parser.add_argument("--cell", default="coa")
    parser.add_argument("--all", action="store_true", help="list every coupling row, not only the ones above 0.1 fF")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        caps, mims, nets = read(text, args.cell)
        rows = judge(caps, mims, nets)
    except (OSError, NetlistError, ValueError) as error:
        sys.stderr.write(f"wiring: {args.netlist}: {error}\n")
        return 2
    shown = [r for r in rows if args.all or r[0] == "total" or r[2] >= 0.1]
    table(shown, sys.stdout)
    budgeted = {n for group, _ in TOTALS for n in group} | {PLATE_NET}
    for net in SWINGING:
        if net in nets and net not in budgeted:
            sys.stdout.write(f"no budget: {net} {total(caps, mims, (net,)):.2f} fF\n")
    for pair in sorted({tuple(sorted((top, bottom))) for top, bottom, _, _ in mims}):
        if pair in caps:
            sys.stdout.write(f"left out, across a capacitor: {pair[0]}/{pair[1]} {caps[pair] / FEMTO:.2f} fF\n")
    return 1 if any(value >= budget for _, _, value, budget in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
