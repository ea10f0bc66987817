#!/usr/bin/env python3
"""Write a gate-level Verilog netlist of kit standard cells as one SPICE subcircuit.

Power and well pins go to vdd and vss, which follow the ports of --pins; the kit's
subcircuits of the cells used are copied ahead of the top, so the file stands alone.
"""

import argparse
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "<vss>", "1": "<vdd>"}


class NetlistError(Exception):
    pass


# verilog

def strip_verilog(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return text


TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<const>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=])
  | (?P<space>\s+)
  | (?P<other>.)
""", re.X)


def tokens(text):
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r}")
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        yield kind, value


def constant_bits(literal):
    size, _, rest = literal.partition("'")
    base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    if "x" in digits or "z" in digits:
        raise NetlistError(f"undriven constant {literal}")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    width = int(size) if size else max(1, value.bit_length())
    if value >> width:
        raise NetlistError(f"constant {literal} wider than its size")
    return [CONSTANTS[str((value >> bit) & 1)] for bit in reversed(range(width))]


class Parser:
    def __init__(self, text):
        self.items = list(tokens(strip_verilog(text)))
        self.position = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.items[index] if index < len(self.items) else (None, None)

    def take(self, expected=None):
        if self.position >= len(self.items):
            raise NetlistError("netlist ends early")
        kind, value = self.items[self.position]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number":
            raise NetlistError(f"expected a number, found {value!r}")
        return int(value)

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = self.number()
        self.take(":")
        lsb = self.number()
        self.take("]")
        return msb, lsb

    def expression(self, widths):
        """Bits of a net expression, MSB first."""
        kind, value = self.peek()
        if value == "{":
            self.take("{")
            bits = self.expression(widths)
            while self.peek()[1] == ",":
                self.take(",")
                bits += self.expression(widths)
            self.take("}")
            return bits
        if kind == "const":
            self.take()
            return constant_bits(value)
        net = self.name()
        if self.peek()[1] == "[":
            self.take("[")
            msb = self.number()
            if self.peek()[1] == ":":
                self.take(":")
                lsb = self.number()
            else:
                lsb = msb
            self.take("]")
            step = -1 if msb >= lsb else 1
            return [f"{net}[{bit}]" for bit in range(msb, lsb + step, step)]
        if net in widths and widths[net] is not None:
            msb, lsb = widths[net]
            step = -1 if msb >= lsb else 1
            return [f"{net}[{bit}]" for bit in range(msb, lsb + step, step)]
        return [net]


def parse_module(text):
    """Ports, assigns and instances of the one module in a structural netlist."""
    parser = Parser(text)
    if parser.peek()[1] != "module":
        raise NetlistError("no module")
    parser.take("module")
    module = parser.name()
    header = []
    parser.take("(")
    while parser.peek()[1] != ")":
        if parser.peek()[1] in ("input", "output", "inout"):
            raise NetlistError("ANSI port declarations are not read")
        header.append(parser.name())
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    directions = {}
    widths = {}
    assigns = []
    instances = []
    while True:
        kind, value = parser.peek()
        if value is None:
            raise NetlistError("no endmodule")
        if value == "endmodule":
            break
        if value in ("input", "output", "inout", "wire"):
            parser.take()
            bits = parser.range()
            while True:
                net = parser.name()
                if value != "wire":
                    directions[net] = value
                if net not in widths or bits is not None:
                    widths[net] = bits
                if parser.peek()[1] != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif value == "assign":
            parser.take()
            left = parser.expression(widths)
            parser.take("=")
            right = parser.expression(widths)
            parser.take(";")
            if len(left) != len(right):
                raise NetlistError(f"assign of {len(right)} bits to {len(left)}")
            assigns += list(zip(left, right))
        elif kind == "name":
            cell = parser.name()
            name = parser.name()
            pins = {}
            parser.take("(")
            while parser.peek()[1] != ")":
                parser.take(".")
                pin = parser.name()
                parser.take("(")
                if parser.peek()[1] == ")":
                    bits = []
                else:
                    bits = parser.expression(widths)
                parser.take(")")
                if len(bits) > 1:
                    raise NetlistError(f"{name}.{pin}: {len(bits)} bits on a cell pin")
                if bits:
                    pins[pin] = bits[0]
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, name, pins))
        else:
            raise NetlistError(f"unexpected {value!r} in module {module}")

    missing = [port for port in header if port not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {' '.join(missing)}")
    ports = {port: widths[port] for port in header}
    return module, ports, directions, assigns, instances


# kit

def read_subcircuits(text, wanted):
    """Pin lists and bodies of the kit subcircuits named in wanted."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        if fields and fields[0].lower() == ".subckt" and fields[1] in wanted:
            start = index
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                index += 1
            if index == len(lines):
                raise NetlistError(f"{fields[1]}: no .ends")
            found[fields[1]] = ([pin for pin in fields[2:] if "=" not in pin],
                                "\n".join(lines[start:index + 1]))
        index += 1
    return found


def read_directions(text, wanted):
    """Signal pin directions of the wanted cells from a Liberty file."""
    directions = {}
    cell = None
    pin = None
    pattern = re.compile(
        r'(?<![\w])(cell|pin|direction)\s*(?:\(\s*"?([\w]+)"?\s*\)|:\s*"?(\w+)"?)')
    for match in pattern.finditer(text):
        key, name, value = match.groups()
        if key == "cell":
            cell = name if name in wanted else None
            pin = None
        elif key == "pin" and cell:
            pin = name
        elif key == "direction" and cell and pin:
            directions.setdefault(cell, {})[pin] = value
    return directions


# spice

class Names:
    """SPICE node names, unique without regard to case (ngspice lowers them)."""

    def __init__(self, reserved):
        self.taken = {name.lower() for name in reserved}
        self.names = {}

    def __call__(self, net):
        if net in CONSTANTS.values():
            return net.strip("<>")
        if net not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_") or "net"
            if base[0].isdigit():
                base = "n" + base
            name, count = base, 1
            while name.lower() in self.taken:
                count += 1
                name = f"{base}_{count}"
            self.taken.add(name.lower())
            self.names[net] = name
        return self.names[net]


def expand_pins(spec, ports):
    """Port bits in the order of --pins; every port exactly once."""
    bits = []
    seen = set()
    for item in spec:
        match = re.fullmatch(r"(\w+)(?:\[(\d+):(\d+)\])?", item)
        if not match:
            raise NetlistError(f"pin {item!r} not understood")
        port, msb, lsb = match.group(1), match.group(2), match.group(3)
        if port not in ports:
            raise NetlistError(f"pin {port} is not a port of the module")
        if port in seen:
            raise NetlistError(f"pin {port} given twice")
        seen.add(port)
        width = ports[port]
        if width is None:
            if msb is not None:
                raise NetlistError(f"pin {port} is a single bit")
            bits.append(port)
            continue
        if msb is None or (int(msb), int(lsb)) != width:
            raise NetlistError(f"pin {port} is [{width[0]}:{width[1]}]")
        step = -1 if width[0] >= width[1] else 1
        bits += [f"{port}[{bit}]" for bit in range(width[0], width[1] + step, step)]
    left_out = [port for port in ports if port not in seen]
    if left_out:
        raise NetlistError(f"ports not in --pins: {' '.join(left_out)}")
    return bits


def convert(verilog, kit_spice, liberty, pins, source="netlist"):
    module, ports, directions, assigns, instances = parse_module(verilog)
    if not instances:
        raise NetlistError(f"module {module} holds no cells")
    if pins is None:
        pins = [port if ports[port] is None else f"{port}[{ports[port][0]}:{ports[port][1]}]"
                for port in ports]
    port_bits = expand_pins(pins, ports)

    # assigns merge nets; two ports or a port and a rail stay apart through a 0 V source
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    sources = []
    for left, right in assigns:
        a, b = root(left), root(right)
        if a == b:
            continue
        fixed_a = a in port_bits or a in CONSTANTS.values()
        fixed_b = b in port_bits or b in CONSTANTS.values()
        if fixed_a and fixed_b:
            sources.append((a, b))
        elif fixed_a:
            parent[b] = a
        else:
            parent[a] = b

    cells = sorted({cell for cell, _, _ in instances})
    kit = read_subcircuits(kit_spice, set(cells))
    absent = [cell for cell in cells if cell not in kit]
    if absent:
        raise NetlistError(f"not in the kit's SPICE: {' '.join(absent)}")
    pin_directions = read_directions(liberty, set(cells))

    names = Names(["vdd", "vss"])
    header = [names(bit) for bit in port_bits]
    lines = [f"* generated by tools/netlist_spice.py from {source}; do not edit",
             f"* {len(instances)} cells of {len(cells)} kinds", ""]
    for cell in cells:
        lines += [kit[cell][1], ""]
    lines.append(f".subckt {module} {' '.join(header)} vdd vss")
    for index, (a, b) in enumerate(sources):
        lines.append(f"vassign{index} {names(a)} {names(b)} 0")

    used = set()
    for cell, name, connections in instances:
        order, _ = kit[cell]
        unknown = set(connections) - set(order)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {' '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in connections:
                net = root(connections[pin])
                used.add(net)
                nodes.append(names(net))
            elif pin_directions.get(cell, {}).get(pin) == "output":
                nodes.append(names(f"open_{name}_{pin}"))
            else:
                raise NetlistError(f"{name}: input {pin} of {cell} is not connected")
        lines.append(f"{names('x' + name)} {' '.join(nodes)} {cell}")
    lines += [f".ends {module}", ""]

    idle = [bit for bit in port_bits if directions[bit.split("[")[0]] == "output"
            and root(bit) not in used and root(bit) not in CONSTANTS.values()
            and not any(root(bit) in pair for pair in sources)]
    if idle:
        raise NetlistError(f"outputs that no cell drives: {' '.join(idle)}")
    return "\n".join(lines), len(instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate-level Verilog from Yosys or OpenROAD")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--spice", required=True, help="the kit's cell SPICE")
    parser.add_argument("--liberty", required=True, help="a Liberty file of the same cells")
    parser.add_argument("--pins", nargs="+", help="port order, e.g. refclk tgt[11:0]")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            verilog = handle.read()
        with open(args.spice) as handle:
            kit = handle.read()
        with open(args.liberty) as handle:
            liberty = handle.read()
        text, count = convert(verilog, kit, liberty, args.pins, source=args.netlist)
    except (OSError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"netlist_spice: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
