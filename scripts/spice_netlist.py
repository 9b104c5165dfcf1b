#!/usr/bin/env python3
import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
RESERVED = {"0", "gnd"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda m: " " * len(m.group(0)), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    tokens = []
    line = 1
    pos = 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise NetlistError(f"line {line}: cannot parse {text[pos:pos + 20]!r}")
        kind = m.lastgroup
        value = m.group(0)
        if kind != "space":
            if kind == "escaped":
                value = value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        pos = m.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.pos = 0

    def peek(self):
        if self.pos >= len(self.tokens):
            return ("end", "", -1)
        return self.tokens[self.pos]

    def next(self):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of file")
        self.pos += 1
        return token

    def expect(self, value):
        kind, got, line = self.next()
        if got != value:
            raise NetlistError(f"line {line}: expected {value!r}, found {got!r}")

    def identifier(self):
        kind, value, line = self.next()
        if kind not in ("name", "escaped"):
            raise NetlistError(f"line {line}: expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value, line = self.next()
        if kind != "number" or not value.isdigit():
            raise NetlistError(f"line {line}: expected an integer, found {value!r}")
        return int(value)

    def at(self, value):
        return self.peek()[1] == value and self.peek()[0] == "punct"

    def range(self):
        if not self.at("["):
            return None
        self.expect("[")
        msb = self.integer()
        self.expect(":")
        lsb = self.integer()
        self.expect("]")
        return (msb, lsb)


def constant_bits(text, line):
    m = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)", text)
    if not m:
        raise NetlistError(f"line {line}: bad constant {text!r}")
    width = int(m.group(1)) if m.group(1) else 32
    digits = m.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"line {line}: undefined constant {text!r}")
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[m.group(2).lower()]
    value = int(digits, base)
    return ["1" if value >> i & 1 else "0" for i in reversed(range(width))]


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def declare(self, name, span, line):
        if name in self.ranges and self.ranges[name] != span:
            raise NetlistError(f"line {line}: {name} declared with two ranges")
        self.ranges[name] = span

    def bits_of(self, name, line):
        if name not in self.ranges:
            raise NetlistError(f"line {line}: undeclared net {name}")
        span = self.ranges[name]
        if span is None:
            return [(name, None)]
        msb, lsb = span
        step = -1 if msb >= lsb else 1
        return [(name, i) for i in range(msb, lsb + step, step)]

    def select(self, name, msb, lsb, line):
        bits = self.bits_of(name, line)
        indices = [b[1] for b in bits]
        step = -1 if msb >= lsb else 1
        wanted = list(range(msb, lsb + step, step))
        if any(i not in indices for i in wanted):
            raise NetlistError(f"line {line}: {name}[{msb}:{lsb}] is out of range")
        return [(name, i) for i in wanted]


def parse_expression(parser, module):
    kind, value, line = parser.peek()
    if kind == "punct" and value == "{":
        parser.next()
        bits = parse_expression(parser, module)
        while parser.at(","):
            parser.next()
            bits += parse_expression(parser, module)
        parser.expect("}")
        return bits
    if kind == "number":
        parser.next()
        if value.isdigit():
            raise NetlistError(f"line {line}: unsized constant {value!r}")
        return constant_bits(value, line)
    name = parser.identifier()
    if parser.at("["):
        parser.next()
        msb = parser.integer()
        lsb = msb
        if parser.at(":"):
            parser.next()
            lsb = parser.integer()
        parser.expect("]")
        return module.select(name, msb, lsb, line)
    return module.bits_of(name, line)


def parse_netlist(text):
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek()[0] != "end":
        kind, value, line = parser.next()
        if value != "module":
            raise NetlistError(f"line {line}: expected module, found {value!r}")
        module = Module(parser.identifier())
        parser.expect("(")
        if not parser.at(")"):
            module.port_order.append(parser.identifier())
            while parser.at(","):
                parser.next()
                module.port_order.append(parser.identifier())
        parser.expect(")")
        parser.expect(";")
        while True:
            kind, value, line = parser.next()
            if kind == "name" and value == "endmodule":
                break
            if kind == "name" and value in ("input", "output", "wire"):
                span = parser.range()
                names = [parser.identifier()]
                while parser.at(","):
                    parser.next()
                    names.append(parser.identifier())
                parser.expect(";")
                for name in names:
                    module.declare(name, span, line)
                    if value != "wire":
                        if name in module.directions:
                            raise NetlistError(f"line {line}: port {name} declared twice")
                        module.directions[name] = value
            elif kind == "name" and value == "assign":
                lhs = parse_expression(parser, module)
                parser.expect("=")
                rhs = parse_expression(parser, module)
                parser.expect(";")
                if len(lhs) != len(rhs):
                    raise NetlistError(f"line {line}: assign of unequal widths")
                module.assigns.append((lhs, rhs, line))
            elif kind in ("name", "escaped") and value not in VERILOG_KEYWORDS:
                cell = value
                instance = parser.identifier()
                parser.expect("(")
                pins = {}
                while not parser.at(")"):
                    parser.expect(".")
                    pin = parser.identifier()
                    parser.expect("(")
                    bits = [] if parser.at(")") else parse_expression(parser, module)
                    parser.expect(")")
                    if pin in pins:
                        raise NetlistError(f"line {line}: pin {pin} of {instance} connected twice")
                    if len(bits) > 1:
                        raise NetlistError(f"line {line}: pin {pin} of {instance} is {len(bits)} bits wide")
                    pins[pin] = bits[0] if bits else None
                    if not parser.at(")"):
                        parser.expect(",")
                parser.expect(")")
                parser.expect(";")
                module.instances.append((cell, instance, pins, line))
            else:
                raise NetlistError(f"line {line}: unsupported statement {value!r}")
        for port in module.port_order:
            if port not in module.directions:
                raise NetlistError(f"module {module.name}: port {port} has no direction")
        for port, direction in module.directions.items():
            if port not in module.port_order:
                raise NetlistError(f"module {module.name}: {direction} {port} is not in the port list")
        modules.append(module)
    return modules


VERILOG_KEYWORDS = {
    "reg", "inout", "always", "initial", "parameter", "localparam", "supply0",
    "supply1", "tri", "wand", "wor", "generate", "function", "task", "defparam",
    "specify", "integer", "real", "logic", "assign", "module", "endmodule",
}


def read_kit_ports(path, cells):
    ports = {}
    with open(path) as f:
        for line in f:
            if line[:7].lower() == ".subckt":
                fields = line.split()
                if fields[1] in cells:
                    ports[fields[1]] = fields[2:]
    missing = sorted(cells - ports.keys())
    if missing:
        raise NetlistError("no subcircuit in the kit SPICE for " + ", ".join(missing))
    return ports


def read_directions(path, cells):
    with open(path) as f:
        text = f.read()
    heads = [(m.start(), m.group(1)) for m in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)', text)]
    directions = {}
    for k, (start, name) in enumerate(heads):
        if name not in cells:
            continue
        end = heads[k + 1][0] if k + 1 < len(heads) else len(text)
        body = text[start:end]
        pins = {}
        chunks = re.split(r'(?<![\w])pin\s*\(\s*"?([\w$]+)"?\s*\)', body)
        for pin, chunk in zip(chunks[1::2], chunks[2::2]):
            m = re.search(r'direction\s*:\s*"?(\w+)"?', chunk)
            if not m:
                raise NetlistError(f"liberty: pin {pin} of {name} has no direction")
            pins[pin] = m.group(1)
        directions[name] = pins
    missing = sorted(cells - directions.keys())
    if missing:
        raise NetlistError("no liberty cell for " + ", ".join(missing))
    return directions


def spice_name(name, index):
    plain = re.sub(r"[\[\]]", "", name)
    plain = re.sub(r"[^A-Za-z0-9_]", "_", plain)
    return plain if index is None else f"{plain}{index}"


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def bit_key(bit):
    return (bit[0], -1 if bit[1] is None else bit[1])


def ordered_port_bits(module, names):
    by_name = {}
    for port in module.port_order:
        bits = sorted(module.bits_of(port, 0), key=bit_key)
        by_name[port] = bits
        for bit in bits:
            by_name.setdefault(spice_name(*bit), [bit])
    order = []
    for name in names:
        if name not in by_name:
            raise NetlistError(f"{name} is not a port of {module.name}")
        order += by_name[name]
    every = [b for port in module.port_order for b in by_name[port]]
    if sorted(order, key=bit_key) != sorted(every, key=bit_key):
        raise NetlistError(f"port order {' '.join(names)} does not name each port bit once")
    return order


def build_subcircuit(module, port_order, kit_ports, directions, power, ground):
    nets = Nets()
    for lhs, rhs, line in module.assigns:
        for a, b in zip(lhs, rhs):
            nets.join(a, b)

    port_bits = port_order
    port_set = set(port_bits)
    for cell, instance, pins, line in module.instances:
        for bit in pins.values():
            if bit is not None:
                nets.find(bit)
    for bit in port_bits:
        nets.find(bit)

    # one name per connected group, a port's name where there is one
    groups = {}
    for bit in list(nets.parent):
        groups.setdefault(nets.find(bit), []).append(bit)
    node = {}
    owners = {}
    for root, members in groups.items():
        constants = {b for b in members if b in ("0", "1")}
        signals = sorted((b for b in members if b not in ("0", "1")), key=bit_key)
        ports = [b for b in signals if b in port_set]
        if len(constants) > 1:
            raise NetlistError("a net is tied to both 0 and 1")
        if ports and (constants or len(ports) > 1):
            raise NetlistError(f"port {spice_name(*ports[0])} is joined to another port or a constant")
        if constants:
            node[root] = power if "1" in constants else ground
            continue
        node[root] = spice_name(*(ports or signals)[0])
        owners.setdefault(node[root].lower(), []).append(root)

    def node_of(bit):
        if bit in ("0", "1"):
            return power if bit == "1" else ground
        return node[nets.find(bit)]

    lines = []
    drivers = {}
    for cell, instance, pins, line in module.instances:
        order = kit_ports[cell]
        cell_dirs = directions[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"line {line}: {cell} has no pin {pin}")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                if pin in pins:
                    raise NetlistError(f"line {line}: power pin {pin} of {instance} is connected in the netlist")
                nodes.append(power if POWER_PINS[pin] == "power" else ground)
                continue
            direction = cell_dirs.get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"line {line}: pin {pin} of {cell} has direction {direction}")
            bit = pins.get(pin)
            if bit is None:
                if direction == "input":
                    raise NetlistError(f"line {line}: input {pin} of {instance} is unconnected")
                name = spice_name(f"nc_{instance}_{pin}", None)
                owners.setdefault(name.lower(), []).append((instance, pin))
                nodes.append(name)
                continue
            name = node_of(bit)
            nodes.append(name)
            if direction == "output":
                if name in (power, ground):
                    raise NetlistError(f"line {line}: output {pin} of {instance} is tied to a rail")
                drivers.setdefault(name, []).append(f"{instance}.{pin}")
        lines.append(f"x{spice_name(instance, None)} {' '.join(nodes)} {cell}")

    port_nodes = [node_of(b) for b in port_bits]
    for b, name in zip(port_bits, port_nodes):
        if module.directions[b[0]] == "input":
            drivers.setdefault(name, []).append("input port")

    # every net driven exactly once
    for name in sorted(n for n in set(node.values()) if n not in (power, ground)):
        count = len(drivers.get(name, []))
        if count != 1:
            raise NetlistError(f"net {name} has {count} drivers {drivers.get(name, [])}")

    # ngspice ignores case
    reserved = RESERVED | {power.lower(), ground.lower()}
    for name, users in owners.items():
        if len(users) > 1 or name in reserved:
            raise NetlistError(f"node name {name} is ambiguous")
    instance_names = [l.split()[0].lower() for l in lines]
    if len(set(instance_names)) != len(instance_names):
        raise NetlistError("two instances map to one SPICE name")

    header = f".subckt {module.name} {' '.join(port_nodes)} {power} {ground}"
    return [header] + lines + [".ends"]


def main():
    pdk = os.environ.get("PDK_ROOT", "")
    kit = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd")
    ap = argparse.ArgumentParser(description="flat sky130_fd_sc_hd netlist to a SPICE subcircuit")
    ap.add_argument("netlist", help="flat gate-level Verilog from Yosys")
    ap.add_argument("-o", "--output", required=True)
    ap.add_argument("--ports", help="port order, a vector by its name (bits ascending) or by its bits")
    ap.add_argument("--kit-spice", default=os.path.join(kit, "spice", "sky130_fd_sc_hd.spice"))
    ap.add_argument("--liberty", default=os.path.join(kit, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"))
    ap.add_argument("--power", default="vddd")
    ap.add_argument("--ground", default="vss")
    args = ap.parse_args()
    try:
        with open(args.netlist) as f:
            modules = parse_netlist(f.read())
        if len(modules) != 1:
            raise NetlistError(f"expected one flat module, found {len(modules)}")
        module = modules[0]
        order = ordered_port_bits(module, args.ports.split() if args.ports else module.port_order)
        cells = {cell for cell, _, _, _ in module.instances}
        kit_ports = read_kit_ports(args.kit_spice, cells)
        directions = read_directions(args.liberty, cells)
        body = build_subcircuit(module, order, kit_ports, directions, args.power, args.ground)
    except (NetlistError, OSError) as error:
        sys.exit(f"spice_netlist: {args.netlist}: {error}")
    text = f"* generated by scripts/spice_netlist.py from {args.netlist}, do not edit\n"
    text += "\n".join(body) + "\n"
    temporary = args.output + ".tmp"
    with open(temporary, "w") as f:
        f.write(text)
    os.replace(temporary, args.output)
    print(f"{args.output}: {len(body) - 2} cells")


if __name__ == "__main__":
    main()
