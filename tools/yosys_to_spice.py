#!/usr/bin/env python3
"""Yosys gate netlist to an ngspice subcircuit of kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
KIT_PREFIX = "sky130_fd_sc_hd__"
CELL_PREFIX = "lubsr6_hd_"
OUTPUT_PINS = {"X", "Y", "Q", "Q_N"}
DEFAULT_KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)
  | (?P<integer>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{};:,.=])
""", re.VERBOSE)


class MappingError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = TOKEN.match(text, position)
        if not match:
            raise MappingError(f"cannot read netlist near: {text[position:position + 40]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        tokens.append((kind, value))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset][1]
        return None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise MappingError("netlist ends early")
        value = self.tokens[self.index][1]
        if expected is not None and value != expected:
            raise MappingError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def take_range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        msb = int(self.take())
        self.take(":")
        lsb = int(self.take())
        self.take("]")
        return msb, lsb

    def take_net(self):
        """One bit of a net: name, name[bit] or a constant."""
        value = self.take()
        if value == "{":
            raise MappingError("concatenation on a single-bit cell pin")
        if "'" in value:
            return constant_bit(value)
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            if self.peek() == ":":
                raise MappingError(f"part select {value}[{bit}:...] on a single-bit pin")
            self.take("]")
            return ("bit", value, int(bit))
        return ("net", value)


def constant_bit(literal):
    size, _, body = literal.partition("'")
    body = body.lstrip("sS")
    radix, digits = body[0].lower(), body[1:].replace("_", "").lower()
    if size and int(size) != 1:
        raise MappingError(f"constant {literal} is wider than one bit")
    if any(digit in "xz?" for digit in digits):
        raise MappingError(f"undefined constant {literal} in the netlist")
    value = int(digits, {"b": 2, "h": 16, "d": 10, "o": 8}[radix])
    return ("const", value & 1)


def parse_module(text, top):
    parser = Parser(tokenize(text))
    module = None
    while parser.peek() is not None:
        if parser.take() == "module" and parser.peek() == top:
            module = parse_body(parser)
            break
    if module is None:
        raise MappingError(f"module {top} not found")
    return module


def parse_body(parser):
    parser.take()
    port_order = []
    parser.take("(")
    while parser.peek() != ")":
        port_order.append(parser.take())
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    ranges = {}
    directions = {}
    instances = []
    assigns = []
    while parser.peek() != "endmodule":
        keyword = parser.take()
        if keyword in ("input", "output", "inout", "wire"):
            if parser.peek() in ("wire", "logic", "reg"):
                parser.take()
            width = parser.take_range()
            names = [parser.take()]
            while parser.peek() == ",":
                parser.take(",")
                names.append(parser.take())
            parser.take(";")
            for name in names:
                if width is not None:
                    ranges[name] = width
                if keyword != "wire":
                    directions[name] = keyword
        elif keyword == "assign":
            left = parser.take_net()
            parser.take("=")
            right = parser.take_net()
            parser.take(";")
            assigns.append((left, right))
        elif keyword in ("reg", "parameter", "localparam", "always", "initial"):
            raise MappingError(f"'{keyword}' left in a gate netlist")
        else:
            instance = parser.take()
            connections = {}
            parser.take("(")
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.take()
                parser.take("(")
                if parser.peek() == ")":
                    connections[pin] = None
                else:
                    connections[pin] = parser.take_net()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((keyword, instance, connections))
    parser.take("endmodule")
    return {
        "ports": port_order,
        "ranges": ranges,
        "directions": directions,
        "instances": instances,
        "assigns": assigns,
    }


def read_kit_subckts(path):
    subckts = {}
    current = None
    with open(path) as handle:
        for line in handle:
            stripped = line.strip()
            if current is not None and stripped.startswith("+"):
                subckts[current].extend(stripped[1:].split())
                continue
            current = None
            fields = stripped.split()
            if fields and fields[0].lower() == ".subckt":
                current = fields[1]
                subckts[current] = fields[2:]
    if not subckts:
        raise MappingError(f"no .subckt lines in {path}")
    return subckts


def read_cell_library(path):
    """Extracted kit cells by kit name: project name, ports and the subcircuit text."""
    cells = {}
    current = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            if not fields[1].startswith(CELL_PREFIX):
                raise MappingError(f"{fields[1]} in {path} lacks the prefix {CELL_PREFIX}")
            current = fields[1]
            kit_name = KIT_PREFIX + current[len(CELL_PREFIX):]
            cells[kit_name] = {"name": current, "ports": fields[2:], "text": [line]}
        elif current is not None:
            cells[kit_name]["text"].append(line)
            if fields[:1] == [".ends"]:
                current = None
    if not cells:
        raise MappingError(f"no extracted cells in {path}")
    return cells


def read_wire_table(path):
    """Routed wire in fF with its sink count by net name, and the mean wire by sink count."""
    by_net, by_sinks = {}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if fields[0] == "net" and len(fields) == 4:
            by_net[fields[1]] = (float(fields[3]), int(fields[2]))
        elif fields[0] == "sinks" and len(fields) == 4:
            by_sinks[int(fields[1])] = float(fields[2])
        else:
            raise MappingError(f"{path}:{number}: expected 'net NAME SINKS FF' or 'sinks COUNT FF NETS'")
    if not by_sinks:
        raise MappingError(f"{path} has no 'sinks' rows")
    return by_net, by_sinks


def wire_estimate(name, sinks, table):
    """Wire of a net: its routed twin, scaled by sinks if the counts differ, or the mean for its count."""
    by_net, by_sinks = table
    if name in by_net:
        wire, routed_sinks = by_net[name]
        return wire * sinks / routed_sinks if routed_sinks and sinks != routed_sinks else wire
    if sinks in by_sinks:
        return by_sinks[sinks]
    below = max(count for count in by_sinks if count <= max(sinks, min(by_sinks)))
    return by_sinks[below] * max(sinks, 1) / below


def spice_name(net, ranges):
    if net[0] == "const":
        return "VDD" if net[1] else "VSS"
    if net[0] == "net":
        if net[1] in ranges:
            raise MappingError(f"bus {net[1]} connected to a single-bit pin")
        name = net[1]
    else:
        name = f"{net[1]}_{net[2]}"
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return cleaned


def expand_ports(module):
    expanded = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise MappingError(f"port {port} has no direction")
        if port in module["ranges"]:
            msb, lsb = module["ranges"][port]
            step = -1 if msb >= lsb else 1
            for bit in range(msb, lsb + step, step):
                expanded.append((("bit", port, bit), f"{port}{bit}"))
        else:
            expanded.append((("net", port), port))
    return expanded


def wire_loads(module, net_of, table):
    """A capacitor to VSS on every signal net, from the routed sequencer."""
    sinks = {}
    for _, _, connections in module["instances"]:
        for pin, net in connections.items():
            if net is not None:
                name = net_of(net)
                sinks.setdefault(name, 0)
                if pin not in OUTPUT_PINS:
                    sinks[name] += 1

    # An output port counts as one sink, as it does in the flow's count.
    for net, pin in expand_ports(module):
        if module["directions"][net[1]] == "output" and pin in sinks:
            sinks[pin] += 1

    lines = ["* routed wires, from the flow's wire table"]
    total = 0.0
    for name in sorted(sinks):
        if name in ("VDD", "VSS"):
            continue
        value = wire_estimate(name, sinks[name], table)
        total += value
        lines.append(f"cwire_{name} {name} VSS {value:.3f}f")
    print(f"wire loads on {len(lines) - 1} nets, {total:.1f} fF in all")
    return lines


def build_netlist(module, kit, top, source, expected_ports, cells=None, wires=None):
    ports = expand_ports(module)
    port_names = {spice_name(net, module["ranges"]): pin for net, pin in ports}
    if len(set(port_names.values())) != len(port_names):
        raise MappingError("two ports map to one SPICE name")

    # Merge nets joined by assign statements
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for left, right in module["assigns"]:
        a = spice_name(left, module["ranges"])
        b = spice_name(right, module["ranges"])
        root_a, root_b = find(a), find(b)
        if root_a != root_b:
            parent[root_a] = root_b

    groups = {}
    for node in list(parent):
        groups.setdefault(find(node), []).append(node)

    rename = {}
    for members in groups.values():
        fixed = [m for m in members if m in ("VDD", "VSS")]
        named_ports = [m for m in members if m in port_names]
        if len(fixed) > 1 or (fixed and named_ports) or len(named_ports) > 1:
            joined = ", ".join(sorted(members))
            raise MappingError(f"assign joins ports or supplies that must stay apart: {joined}")
        target = (fixed or named_ports or sorted(members))[0]
        for member in members:
            rename[member] = target

    def net_of(net):
        name = spice_name(net, module["ranges"])
        name = rename.get(name, name)
        return port_names.get(name, name)

    spice_ports = [pin for _, pin in ports] + ["VDD", "VSS"]
    if expected_ports is not None and spice_ports != expected_ports:
        raise MappingError(
            "port order differs from the expected one:\n"
            f"  netlist  {' '.join(spice_ports)}\n  expected {' '.join(expected_ports)}")

    lines = [
        f"* Generated by tools/yosys_to_spice.py from {source}, the Yosys gate netlist of {top}",
    ]
    if cells is not None:
        lines.append(f"* Kit cells as Magic extracted them from the kit layouts, named {CELL_PREFIX}*")
    if wires is not None:
        lines.append("* Wire loads from the routed block of the OpenROAD flow (flow/lubsr6_sequencer_wires.txt)")
    lines.append(f".subckt {top} {' '.join(spice_ports)}")
    unconnected = 0
    used = []
    for cell, instance, connections in module["instances"]:
        if not cell.startswith(KIT_PREFIX) or cell not in kit:
            raise MappingError(f"instance {instance}: cell {cell} is not a kit subcircuit")
        kit_pins = kit[cell]
        subckt = cell
        if cells is not None:
            if cell not in cells:
                raise MappingError(f"instance {instance}: no extracted {cell}")
            subckt = cells[cell]["name"]
            kit_pins = cells[cell]["ports"]
            if cell not in used:
                used.append(cell)
        for pin in connections:
            if pin not in kit_pins or pin in POWER_PINS:
                raise MappingError(f"instance {instance}: {cell} has no signal pin {pin}")
        nodes = []
        for pin in kit_pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin not in connections:
                raise MappingError(f"instance {instance}: pin {pin} of {cell} is not connected")
            elif connections[pin] is None:
                unconnected += 1
                nodes.append(f"NC_{unconnected}")
            else:
                nodes.append(net_of(connections[pin]))
        name = re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append(f"X{name} {' '.join(nodes)} {subckt}")
    if wires is not None:
        lines += wire_loads(module, net_of, wires)
    lines.append(f".ends {top}")

    # Carry the extracted cells, so that every deck that includes the sequencer has them
    for cell in sorted(used):
        lines += [""] + cells[cell]["text"]
    return "\n".join(lines) + "\n", len(module["instances"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_verilog -noattr output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--kit-spice", help="kit standard-cell SPICE library")
    parser.add_argument("--ports", help="expected .subckt port order, space separated")
    parser.add_argument("--cells", help="extracted kit cells, written by tools/extract_kit_cells.py")
    parser.add_argument("--wires", help="wire table of the routed sequencer, written by tools/flow_wires.py")
    args = parser.parse_args()

    kit_spice = args.kit_spice
    if kit_spice is None:
        kit_spice = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), DEFAULT_KIT_SPICE)
    expected = args.ports.split() if args.ports else None

    try:
        print(f"reading kit cells from {kit_spice}")
        kit = read_kit_subckts(kit_spice)
        cells = None
        if args.cells:
            print(f"reading extracted cells from {args.cells}")
            cells = read_cell_library(args.cells)
        wires = None
        if args.wires:
            print(f"reading wire loads from {args.wires}")
            wires = read_wire_table(args.wires)
        print(f"reading {args.netlist}")
        module = parse_module(Path(args.netlist).read_text(), args.top)
        text, count = build_netlist(module, kit, args.top, args.netlist, expected, cells, wires)
    except (MappingError, OSError, ValueError) as error:
        print(f"yosys_to_spice: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"wrote {args.output} with {count} kit cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
