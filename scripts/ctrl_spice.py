#!/usr/bin/env python3
"""Turn the gate-level Verilog that Yosys writes into a SPICE subcircuit of kit cells.

Usage: ctrl_spice.py NETLIST.v KIT.spice OUT.spice
"""

import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"

IDENT = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
NET_REF = re.compile(rf"^({IDENT})\s*(?:\[\s*(\d+)\s*\])?$")
CONSTANT = re.compile(r"^\d*'[bh]([01])$")
RANGE = r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+{RANGE}(.+)$", re.S)
MODULE = re.compile(rf"^module\s+({IDENT})\s*\((.*)\)$", re.S)
INSTANCE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.({IDENT})\s*\((.*)\)$", re.S)
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$", re.S)


class NetlistError(Exception):
    pass


def read_text(path, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}")
    if not text.strip():
        raise NetlistError(f"{what} {path} is empty")
    return text


def kit_ports(text):
    """Map every .subckt in the kit file to its port list, continuation lines included."""
    cells = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()[1:]
        follow = index + 1
        while follow < len(lines) and lines[follow].startswith("+"):
            words += lines[follow][1:].split()
            follow += 1
        ports = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        cells[words[0]] = ports
    return cells


def plain(name):
    """SPICE-safe form of a Verilog identifier."""
    if name.startswith("\\"):
        name = re.sub(r"[^A-Za-z0-9_]", "_", name[1:])
    return name.replace("$", "_")


def short(statement):
    return " ".join(statement.split())[:60]


def statements(text):
    """Split the module text into (line number, statement) pairs."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    result = []
    line = 1
    start = None
    current = ""
    for token in re.split(r"(;|\n|\bendmodule\b)", text):
        if token == "\n":
            line += 1
            current += " "
            continue
        if token == "endmodule":
            if current.strip():
                raise NetlistError(f"line {start}: statement not closed: {short(current)}")
            result.append((line, token))
            continue
        if token == ";":
            result.append((start or line, current.strip()))
            current, start = "", None
            continue
        if token.strip() and start is None:
            start = line
        current += token
    if current.strip():
        raise NetlistError(f"line {start}: statement not closed: {short(current)}")
    return result


class Netlist:
    def __init__(self):
        self.module = None
        self.ports = []
        self.nets = {}
        self.nodes = {}
        self.instances = []
        self.assigns = []
        self.ended = False

    def declare(self, names, high, low, line):
        for name in names:
            if not re.fullmatch(IDENT, name):
                raise NetlistError(f"line {line}: bad net name '{name}'")
            bits = None if high is None else range(min(int(high), int(low)), max(int(high), int(low)) + 1)
            if name in self.nets:
                if self.nets[name] != bits:
                    raise NetlistError(f"line {line}: net '{name}' declared twice with different widths")
                continue
            self.nets[name] = bits

            # Escaped names and vector bits are flattened, so two nets could meet in one node
            for node in [plain(name)] if bits is None else [f"{plain(name)}_{bit}" for bit in bits]:
                if self.nodes.setdefault(node, name) != name:
                    raise NetlistError(f"line {line}: nets '{self.nodes[node]}' and '{name}' both become node {node}")

    def net(self, text, line):
        """Node name for a net reference, or ('const', bit) for a constant."""
        text = text.strip()
        constant = CONSTANT.match(text)
        if constant:
            return ("const", constant.group(1))
        reference = NET_REF.match(text)
        if not reference:
            raise NetlistError(f"line {line}: cannot read net '{text}'")
        name, bit = reference.groups()
        if name not in self.nets:
            raise NetlistError(f"line {line}: net '{name}' is not declared")
        bits = self.nets[name]
        if bit is None:
            if bits is not None:
                raise NetlistError(f"line {line}: vector '{name}' used without a bit select")
            return plain(name)
        if bits is None or int(bit) not in bits:
            raise NetlistError(f"line {line}: '{text}' is not a bit of a declared vector")
        return f"{plain(name)}_{bit}"


def parse(text):
    netlist = Netlist()
    for line, statement in statements(text):
        if netlist.ended:
            raise NetlistError(f"line {line}: text after endmodule")
        if statement == "endmodule":
            if netlist.module is None:
                raise NetlistError(f"line {line}: endmodule without module")
            netlist.ended = True
            continue
        module = MODULE.match(statement)
        if module:
            if netlist.module is not None:
                raise NetlistError(f"line {line}: only one module is supported")
            netlist.module = plain(module.group(1))
            netlist.ports = [port.strip() for port in module.group(2).split(",") if port.strip()]
            continue
        if netlist.module is None:
            raise NetlistError(f"line {line}: statement before module: {short(statement)}")
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, high, low, names = declaration.groups()
            netlist.declare([name.strip() for name in names.split(",")], high, low, line)
            continue
        assign = ASSIGN.match(statement)
        if assign:
            netlist.assigns.append((line, assign.group(1), assign.group(2)))
            continue
        instance = INSTANCE.match(statement)
        if instance:
            cell, name, body = instance.groups()
            pins = {}
            for item in re.split(r",(?![^(]*\))", body):
                connection = CONNECTION.match(item.strip())
                if not connection:
                    raise NetlistError(f"line {line}: cannot read connection '{item.strip()}' of {name}")
                pin, net = connection.groups()
                if pin in pins:
                    raise NetlistError(f"line {line}: pin {pin} of {name} connected twice")
                pins[pin] = net.strip()
            netlist.instances.append((line, cell, name, pins))
            continue
        raise NetlistError(f"line {line}: not understood: {short(statement)}")
    if netlist.module is None:
        raise NetlistError("no module found")
    if not netlist.ended:
        raise NetlistError("module has no endmodule")
    for port in netlist.ports:
        if port not in netlist.nets or netlist.nets[port] is not None:
            raise NetlistError(f"port '{port}' is not declared as a single-bit net")
    return netlist


def build(netlist, cells):
    ports = [plain(port) for port in netlist.ports]
    for rail in ("vdd", "vss"):
        if rail in ports or rail in {plain(name) for name in netlist.nets}:
            raise NetlistError(f"net name '{rail}' is kept for the supply")
    ties = []

    def tie(bit, node=None):
        if TIE_CELL not in cells:
            raise NetlistError(f"a constant needs {TIE_CELL}, which the kit file lacks")
        index = len(ties)
        node = node or f"tie{index}_{'hi' if bit == '1' else 'lo'}"
        ties.append((index, bit, node))
        return node

    # Assigns merge nets into one node, with a port name kept where there is one
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for line, left, right in netlist.assigns:
        target = netlist.net(left, line)
        if isinstance(target, tuple):
            raise NetlistError(f"line {line}: cannot assign to a constant")
        source = netlist.net(right, line)
        if isinstance(source, tuple):
            if any(node == target for _, _, node in ties):
                raise NetlistError(f"line {line}: '{left}' is tied twice")
            tie(source[1], target)
            continue
        first, second = root(target), root(source)
        if first == second:
            continue
        if first in ports and second in ports:
            raise NetlistError(f"line {line}: assign joins ports '{first}' and '{second}', which one SPICE node cannot carry")
        if first in ports:
            first, second = second, first
        parent[first] = second

    lines = []
    for line, cell, name, pins in netlist.instances:
        if cell not in cells:
            raise NetlistError(f"line {line}: cell {cell} ({name}) is not in the kit file")
        order = cells[cell]
        for pin in pins:
            if pin in POWER_PINS:
                raise NetlistError(f"line {line}: {name} connects supply pin {pin}, which is tied here")
            if pin not in order:
                raise NetlistError(f"line {line}: {cell} has no pin {pin} ({name})")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in pins or not pins[pin]:
                raise NetlistError(f"line {line}: pin {pin} of {name} ({cell}) is not connected")
            node = netlist.net(pins[pin], line)
            nodes.append(tie(node[1]) if isinstance(node, tuple) else root(node))
        lines.append(f"X{plain(name)} {' '.join(nodes)} {cell}")

    tie_order = cells.get(TIE_CELL, [])
    for index, bit, node in ties:
        pin_node = {"HI": f"tie{index}_spare", "LO": f"tie{index}_spare"}
        pin_node["HI" if bit == "1" else "LO"] = root(node)
        nodes = [POWER_PINS.get(pin) or pin_node[pin] for pin in tie_order]
        lines.append(f"Xtie{index} {' '.join(nodes)} {TIE_CELL}")

    used = {node for text in lines for node in text.split()[1:-1]}
    for port in ports:
        if port not in used:
            raise NetlistError(f"port '{port}' is connected to no cell")
    return lines


def generate(netlist_path, kit_path, out_path):
    netlist = parse(read_text(netlist_path, "netlist"))
    cells = kit_ports(read_text(kit_path, "kit file"))
    if not cells:
        raise NetlistError(f"kit file {kit_path} has no .subckt")
    body = build(netlist, cells)
    ports = " ".join(plain(port) for port in netlist.ports)
    text = [
        f"* Generated by scripts/ctrl_spice.py from {netlist_path}, do not edit",
        f".subckt {netlist.module} {ports} vdd vss",
        *body,
        ".ends",
    ]
    Path(out_path).write_text("\n".join(text) + "\n")


def main(argv):
    if len(argv) != 4:
        print("usage: ctrl_spice.py NETLIST.v KIT.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        generate(*argv[1:])
    except NetlistError as error:
        # Remove an old output so that no bench picks up a netlist this run refused
        Path(argv[3]).unlink(missing_ok=True)
        print(f"ctrl_spice.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
