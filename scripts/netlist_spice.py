#!/usr/bin/env python3
"""Write a routed gate-level Verilog netlist as a SPICE subcircuit of the kit's standard cells."""
import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_cells(spice_text):
    """Port lists of the library's subcircuits, by cell name."""
    cells = {}
    devices = {}
    current = None
    lines = spice_text.splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = [port for port in words[2:] if "=" not in port]
            devices[current] = 0
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            devices[current] += 1
    return cells, devices


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokens(text):
    pattern = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}.,;:=#]")
    position = 0
    for match in pattern.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise NetlistError(f"unexpected text {gap.strip()[:20]!r}")
        position = match.end()
        yield match.group(0)
    if text[position:].strip():
        raise NetlistError(f"unexpected text {text[position:].strip()[:20]!r}")


class Parser:
    def __init__(self, text):
        self.items = list(tokens(strip_comments(text)))
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else None

    def take(self, expected=None):
        item = self.peek()
        if item is None:
            raise NetlistError("netlist ends early")
        if expected is not None and item != expected:
            raise NetlistError(f"expected {expected!r}, found {item!r}")
        self.index += 1
        return item

    def name(self):
        item = self.take()
        if item.startswith("\\"):
            return item[1:]
        if not re.match(r"[A-Za-z_]", item):
            raise NetlistError(f"expected a name, found {item!r}")
        return item

    def range(self):
        self.take("[")
        high = int(self.take())
        self.take(":")
        low = int(self.take())
        self.take("]")
        step = -1 if high >= low else 1
        return list(range(high, low + step, step))

    def signal(self):
        """One bit: a name, a bit of a bus, or a constant."""
        item = self.peek()
        if re.match(r"\d+'[bB][01]$", item or ""):
            self.take()
            return "1'b" + item[-1]
        base = self.name()
        if self.peek() == "[":
            self.take("[")
            bit = int(self.take())
            self.take("]")
            return f"{base}[{bit}]"
        return base


def parse(text, top):
    parser = Parser(text)
    while parser.peek() is not None and parser.peek() != "module":
        parser.take()
    parser.take("module")
    if parser.name() != top:
        raise NetlistError(f"the first module is not {top}")
    parser.take("(")
    order = []
    while parser.peek() != ")":
        order.append(parser.name())
        if parser.peek() == ",":
            parser.take()
    parser.take(")")
    parser.take(";")

    ports = {}
    wires = {}
    instances = []
    assigns = []
    while True:
        item = parser.peek()
        if item is None:
            raise NetlistError("no endmodule")
        if item == "endmodule":
            break
        if item in ("input", "output", "inout", "wire"):
            parser.take()
            bits = parser.range() if parser.peek() == "[" else None
            names = [parser.name()]
            while parser.peek() == ",":
                parser.take()
                names.append(parser.name())
            parser.take(";")
            for name in names:
                if item == "wire":
                    wires[name] = bits
                else:
                    ports[name] = (item, bits)
        elif item == "assign":
            parser.take()
            left = parser.signal()
            parser.take("=")
            right = parser.signal()
            parser.take(";")
            assigns.append((left, right))
        else:
            cell = parser.name()
            instance = parser.name()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.name()
                parser.take("(")
                pins[pin] = None if parser.peek() == ")" else parser.signal()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take()
            parser.take(")")
            parser.take(";")
            instances.append((cell, instance, pins))
    parser.take("endmodule")

    missing = [name for name in order if name not in ports]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    return order, ports, instances, assigns


def node_name(signal):
    """A SPICE node for a Verilog bit: wwl_sel[3] becomes wwl_sel3."""
    if signal == "1'b1":
        return "VDD"
    if signal == "1'b0":
        return "VSS"
    match = re.fullmatch(r"(.+)\[(\d+)\]", signal)
    text = match.group(1) + match.group(2) if match else signal
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def rtl_ports(text, top):
    """Port bits of a SystemVerilog module with an ANSI header, in declaration order, buses as declared."""
    header = re.search(rf"\bmodule\s+{re.escape(top)}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", strip_comments(text), flags=re.S)
    if not header:
        raise NetlistError(f"no module {top} in the RTL")
    bits = []
    for declaration in header.group(1).split(","):
        match = re.fullmatch(r"\s*(?:input|output|inout)\s+(?:logic|wire|reg)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*",
                             declaration)
        if not match:
            raise NetlistError(f"cannot read the port declaration {declaration.strip()!r}")
        high, low, name = match.groups()
        if high is None:
            bits.append(name)
        else:
            step = -1 if int(high) >= int(low) else 1
            bits += [f"{name}[{bit}]" for bit in range(int(high), int(low) + step, step)]
    return bits


def convert(verilog_text, spice_text, top, source="", leave_out=(), order_text=None):
    cells, devices = read_cells(spice_text)
    order, ports, instances, assigns = parse(verilog_text, top)

    port_bits = []
    for name in order:
        bits = ports[name][1]
        port_bits += [f"{name}[{bit}]" for bit in bits] if bits is not None else [name]
    if order_text is not None:
        wanted = rtl_ports(order_text, top)
        if sorted(wanted) != sorted(port_bits):
            differ = sorted(set(wanted) ^ set(port_bits))
            raise NetlistError(f"the netlist's ports differ from the RTL's: {', '.join(differ[:8])}")
        port_bits = wanted
    port_nodes = [node_name(bit) for bit in port_bits]
    if len(set(port_nodes)) != len(port_nodes) or set(port_nodes) & set(SUPPLIES):
        raise NetlistError("two ports map to one SPICE node")

    # An assign joins two nets under one name, a constant's before a port's before a wire's.
    parent = {}

    def resolve(signal):
        while signal in parent:
            signal = parent[signal]
        return signal

    def rank(signal):
        return 0 if signal.startswith("1'b") else 1 if signal in port_bits else 2

    for left, right in assigns:
        left, right = resolve(left), resolve(right)
        if left == right:
            continue
        keep, drop = sorted((left, right), key=rank)
        if rank(drop) < 2:
            raise NetlistError(f"assign joins {left} and {right}, which one subcircuit node cannot keep apart")
        parent[drop] = keep

    internal = {}
    lines = []
    left_out = {}
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's SPICE")
        if cell in leave_out:
            if devices[cell]:
                raise NetlistError(f"{instance}: {cell} has devices and cannot be left out")
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        unknown = set(pins) - set(cells[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            signal = pins.get(pin)
            if signal is None:
                nodes.append(node_name(f"open_{instance}_{pin}"))
                continue
            signal = resolve(signal)
            node = node_name(signal)
            if signal not in port_bits and not signal.startswith("1'b"):
                node = "n_" + node
                if internal.setdefault(node, signal) != signal:
                    raise NetlistError(f"nets {internal[node]} and {signal} map to one SPICE node")
            nodes.append(node)
        lines.append(f"x{node_name(instance)} {' '.join(nodes)} {cell}")

    names = [line.split()[0] for line in lines]
    if len(set(names)) != len(names):
        raise NetlistError("two instances map to one SPICE name")

    header = [f"* {top}: routed gate-level netlist in the kit's standard cells, generated by scripts/netlist_spice.py"]
    if source:
        header.append(f"* from {source}")
    for cell, count in sorted(left_out.items()):
        header.append(f"* {count} x {cell} left out, a cell without devices")
    body = [f".subckt {top} " + " ".join(port_nodes + list(SUPPLIES))] + lines + [f".ends {top}"]
    return "\n".join(header + body) + "\n", len(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice", help="the kit's standard-cell SPICE")
    parser.add_argument("out")
    parser.add_argument("--top", default="asaki_ctrl")
    parser.add_argument("--leave-out", nargs="*", default=[])
    parser.add_argument("--order", help="RTL whose module header sets the order of the subcircuit's ports")
    args = parser.parse_args()
    try:
        with open(args.verilog) as handle:
            verilog_text = handle.read()
        with open(args.spice) as handle:
            spice_text = handle.read()
        order_text = None
        if args.order:
            with open(args.order) as handle:
                order_text = handle.read()
        text, count = convert(verilog_text, spice_text, args.top, args.verilog, args.leave_out, order_text)
    except (OSError, NetlistError) as error:
        sys.exit(f"netlist_spice: {error}")
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"{args.out}: {count} cells")


if __name__ == "__main__":
    main()
