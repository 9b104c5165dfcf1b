#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

SUPPLIES = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    with open(path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{path} has no subcircuit")
    return ports


def read_spef_loads(path):
    # each net's total capacitance in fF, under its netlist name
    units = {"FF": 1.0, "PF": 1e3}
    scale = None
    names = {}
    loads = {}
    in_map = False
    with open(path) as f:
        for number, line in enumerate(f, 1):
            fields = line.split()
            if not fields or not fields[0].startswith("*"):
                continue
            where = f"{path}:{number}"
            key = fields[0]
            if in_map and re.fullmatch(r"\*\d+", key):
                if len(fields) != 2:
                    raise NetlistError(f"{where}: name map line {line.strip()!r}")
                names[key] = fields[1]
                continue
            in_map = key == "*NAME_MAP"
            if key == "*C_UNIT":
                if len(fields) != 3 or fields[2].upper() not in units:
                    raise NetlistError(f"{where}: capacitance unit {line.strip()!r}")
                scale = float(fields[1]) * units[fields[2].upper()]
            elif key == "*D_NET":
                if scale is None:
                    raise NetlistError(f"{where}: a net before the capacitance unit")
                if len(fields) != 3:
                    raise NetlistError(f"{where}: net line {line.strip()!r}")
                reference, value = fields[1], fields[2]
                if reference.startswith("*"):
                    if reference not in names:
                        raise NetlistError(f"{where}: {reference} is not in the name map")
                    reference = names[reference]
                name = re.sub(r"\\(.)", r"\1", reference)
                try:
                    load = float(value) * scale
                except ValueError:
                    raise NetlistError(f"{where}: capacitance {value!r}") from None
                if not load >= 0 or load == float("inf"):
                    raise NetlistError(f"{where}: capacitance {value!r}")
                if name in loads:
                    raise NetlistError(f"{where}: net {name} twice")
                loads[name] = load
    if not loads:
        raise NetlistError(f"{path} has no net")
    return loads


def bit_loads(module, net_loads):
    # a bit may go by several names, and the spef uses one of them
    bits = {}
    for name, net in module["netnames"].items():
        offset = net.get("offset", 0)
        for index, bit in enumerate(net["bits"]):
            label = name if len(net["bits"]) == 1 else f"{name}[{offset + index}]"
            if bits.setdefault(label, bit) != bit:
                raise NetlistError(f"netlist name {label} stands for two nets")
    loads = {}
    for name, load in net_loads.items():
        if not isinstance(bits.get(name), int):
            raise NetlistError(f"spef net {name} is not a net of the netlist")
        if bits[name] in loads:
            raise NetlistError(f"spef net {name} is another spef net's too")
        loads[bits[name]] = load
    return loads


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_names(module):
    # a port's name before any other, shown names before hidden ones
    def rank(item):
        name, net = item
        return (name not in module["ports"], net.get("hide_name", 0), name)

    names = {}
    for name, net in sorted(module["netnames"].items(), key=rank):
        if net.get("upto"):
            raise NetlistError(f"net {name} is declared with an ascending range")
        bits = net["bits"]
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                label = name if len(bits) == 1 else f"{name}{offset + index}"
                names.setdefault(bit, spice_name(label))
    return names


def direction(design, cell, pin):
    # a pin left open has no entry in port_directions, but the cell's own module may be in the design
    if pin in cell.get("port_directions", {}):
        return cell["port_directions"][pin]
    return design["modules"].get(cell["type"], {}).get("ports", {}).get(pin, {}).get("direction")


def subcircuit(design, top, order, kit_ports, power, ground, wire_load_ff=0.0, net_loads=None, subckt_name=None):
    if top not in design["modules"]:
        raise NetlistError(f"no module {top}")
    module = design["modules"][top]
    names = bit_names(module)

    def node(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to constant {bit}")
        return names[bit]

    # ports in the order given, each vector's bits ascending
    ports = module["ports"]
    for name in order:
        if name not in ports:
            raise NetlistError(f"{name} is not a port of {top}")
    if sorted(order) != sorted(ports):
        raise NetlistError(f"port order {' '.join(order)} does not name each port of {top} once")
    port_nodes = [node(bit, f"port {name}") for name in order for bit in ports[name]["bits"]]

    lines = []
    owners = {}
    for bit, name in names.items():
        owners.setdefault(name.lower(), []).append(bit)
    signal_nets = {}
    for instance, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"{instance}: no subcircuit {kind} in the kit SPICE")
        pins = kit_ports[kind]
        connections = cell["connections"]
        for pin in connections:
            if pin not in pins or pin in SUPPLIES:
                raise NetlistError(f"{instance}: pin {pin} is not a signal pin of {kind}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(power if SUPPLIES[pin] == "power" else ground)
                continue
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"{instance}: pin {pin} is {len(bits)} bits wide")
            if bits:
                nodes.append(node(bits[0], f"{instance} pin {pin}"))
            elif direction(design, cell, pin) == "output":
                name = spice_name(f"nc_{instance}_{pin}")
                owners.setdefault(name.lower(), []).append(f"{instance}.{pin}")
                nodes.append(name)
            else:
                raise NetlistError(f"{instance}: input {pin} is unconnected")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {kind}")
        signal_nets.update((net, None) for net in nodes if net not in (power, ground))

    # ngspice ignores case
    reserved = {"0", "gnd", power.lower(), ground.lower()}
    for name, users in owners.items():
        if len(users) > 1 or name in reserved:
            raise NetlistError(f"node name {name} is ambiguous in ngspice")
    instances = [line.split()[0].lower() for line in lines]
    if len(set(instances)) != len(instances):
        raise NetlistError("two instances share one SPICE name")

    # wire load, one capacitor a signal net: estimated, or from the spef
    if not wire_load_ff >= 0:
        raise NetlistError(f"wire load {wire_load_ff} fF is not a capacitance")
    if net_loads is None:
        loads = [f"cw_{net} {net} {ground} {wire_load_ff:g}f" for net in signal_nets] if wire_load_ff > 0 else []
    else:
        if wire_load_ff > 0:
            raise NetlistError("an estimated wire load and the spef's are both given")
        by_bit = bit_loads(module, net_loads)
        bit_of = {node: bit for bit, node in names.items()}
        idle = by_bit.keys() - {bit_of[net] for net in signal_nets if net in bit_of}
        if idle:
            raise NetlistError(f"spef net {', '.join(sorted(names.get(bit, str(bit)) for bit in idle))} reaches no cell")
        loads = []
        for net in signal_nets:
            if net not in bit_of:
                continue
            if bit_of[net] not in by_bit:
                raise NetlistError(f"net {net} has no capacitance in the spef")
            loads.append(f"cw_{net} {net} {ground} {by_bit[bit_of[net]]:.6g}f")

    header = f".subckt {subckt_name or top} {' '.join(port_nodes)} {power} {ground}"
    return [header] + lines + loads + [".ends"]


def main():
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd")
    parser = argparse.ArgumentParser(description="Yosys JSON netlist of kit cells to a SPICE subcircuit")
    parser.add_argument("netlist", help="write_json output of the mapped design")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--ports", required=True, help="port names in subcircuit order, vectors bit 0 first")
    parser.add_argument("--kit-spice", default=os.path.join(kit, "spice", "sky130_fd_sc_hd.spice"))
    parser.add_argument("--power", default="vddd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--name", help="subcircuit name, the top module's by default")
    loads = parser.add_mutually_exclusive_group()
    loads.add_argument("--wire-load", type=float, default=0.0, help="estimated wire capacitance of each signal net, fF")
    loads.add_argument("--spef", help="each signal net's capacitance from this extraction of the routed block")
    args = parser.parse_args()

    try:
        with open(args.netlist) as f:
            design = json.load(f)
        net_loads = read_spef_loads(args.spef) if args.spef else None
        body = subcircuit(design, args.top, args.ports.split(), read_kit_ports(args.kit_spice),
                          args.power, args.ground, args.wire_load, net_loads, args.name)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        sys.exit(f"json_spice: {args.netlist}: {error}")

    sources = f"{args.netlist} and {args.spef}" if args.spef else args.netlist
    text = f"* generated by scripts/json_spice.py from {sources}, do not edit\n"
    text += "\n".join(body) + "\n"
    with open(args.output + ".tmp", "w") as f:
        f.write(text)
    os.replace(args.output + ".tmp", args.output)
    cells = sum(1 for line in body if line.startswith("x"))
    print(f"{args.output}: {cells} cells, {len(body) - 2 - cells} wire loads")


if __name__ == "__main__":
    main()
