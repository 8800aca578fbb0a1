#!/usr/bin/env python3
"""Convert a Yosys gate netlist in sg13g2_stdcell to an ngspice subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
DEFAULT_CELLS = STDCELL / "spice" / "sg13g2_stdcell.spice"
DEFAULT_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

SUPPLIES = ("VDD", "VSS")
TIE_CELLS = {0: ("sg13g2_tielo", "L_LO"), 1: ("sg13g2_tiehi", "L_HI")}
BUFFER_CELL = ("sg13g2_buf_1", "A", "X")


class NetlistError(Exception):
    pass


# kit views

def read_cell_pins(path):
    """Pin order of every subcircuit in the kit's SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell netlist {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no subcircuits in cell netlist {path}")
    return pins


def read_pin_directions(path, cells):
    """Pin directions of the given cells from a Liberty file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read Liberty file {path}: {error.strerror}")
    token = re.compile(r'(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{|(\})|(\w+)\s*:\s*"?([^";]*)"?\s*;')
    directions = {}
    stack = []
    for match in token.finditer(text):
        if match.group(1):
            stack.append((match.group(1), match.group(2).strip()))
        elif match.group(3):
            if stack:
                stack.pop()
        elif match.group(4) == "direction" and len(stack) >= 2:
            (group, pin), (parent, cell) = stack[-1], stack[-2]
            if group == "pin" and parent == "cell" and cell in cells:
                directions.setdefault(cell, {})[pin] = match.group(5).strip()
    return directions


# verilog

TOKEN = re.compile(
    r"\s*(?:"
    r"(?P<escaped>\\\S+)"
    r"|(?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)"
    r"|(?P<number>\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<symbol>[()\[\]{},;.:=#])"
    r")"
)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"unexpected text on line {line}: {text[position:position + 30]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value, text.count("\n", 0, position) + 1))
        position = match.end()


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return None

    def kind(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][0]
        return None

    def fail(self, message):
        if self.index < len(self.tokens):
            raise NetlistError(f"line {self.tokens[self.index][2]}: {message}")
        raise NetlistError(f"netlist ends early: {message}")

    def take(self, expected=None):
        value = self.peek()
        if value is None or (expected is not None and value != expected):
            self.fail(f"expected '{expected}', found '{value}'" if expected else "expected more text")
        self.index += 1
        return value

    def name(self):
        if self.kind() != "name":
            self.fail(f"expected a name, found '{self.peek()}'")
        return self.take()

    def integer(self):
        value = self.take()
        if not value.isdigit():
            self.index -= 1
            self.fail(f"expected a number, found '{value}'")
        return int(value)


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


def constant_bits(text):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)", text)
    width = int(match.group(1)) if match.group(1) else 32
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"undefined constant {text}")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    return [("const", (value >> bit) & 1) for bit in reversed(range(width))]


def parse_range(parser):
    parser.take("[")
    msb = parser.integer()
    parser.take(":")
    lsb = parser.integer()
    parser.take("]")
    return msb, lsb


def parse_expression(parser, module):
    """Bits of an expression, most significant first."""
    value = parser.peek()
    if value == "{":
        parser.take("{")
        bits = parse_expression(parser, module)
        while parser.peek() == ",":
            parser.take(",")
            bits += parse_expression(parser, module)
        parser.take("}")
        return bits
    if parser.kind() == "constant":
        return constant_bits(parser.take())
    name = parser.name()
    if name not in module.ranges:
        parser.fail(f"undeclared net '{name}'")
    declared = module.ranges[name]
    if parser.peek() != "[":
        if declared is None:
            return [("net", name)]
        msb, lsb = declared
    else:
        parser.take("[")
        msb = lsb = parser.integer()
        if parser.peek() == ":":
            parser.take(":")
            lsb = parser.integer()
        parser.take("]")
        if declared is None:
            parser.fail(f"bit select on scalar net '{name}'")
    step = -1 if msb >= lsb else 1
    bits = []
    for bit in range(msb, lsb + step, step):
        if declared is not None and not min(declared) <= bit <= max(declared):
            parser.fail(f"bit {bit} outside {name}[{declared[0]}:{declared[1]}]")
        bits.append(("net", f"{name}[{bit}]"))
    return bits


def declared_bits(name, declared):
    if declared is None:
        return [name]
    msb, lsb = declared
    step = -1 if msb >= lsb else 1
    return [f"{name}[{bit}]" for bit in range(msb, lsb + step, step)]


def parse_module(parser):
    parser.take("module")
    module = Module(parser.name())
    if parser.peek() == "(":
        parser.take("(")
        while parser.peek() != ")":
            module.ports.append(parser.name())
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
    parser.take(";")

    while True:
        keyword = parser.peek()
        if keyword is None:
            parser.fail(f"module {module.name} has no endmodule")
        if keyword == "endmodule":
            parser.take()
            break
        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            declared = parse_range(parser) if parser.peek() == "[" else None
            while True:
                name = parser.name()
                if keyword != "wire":
                    if name not in module.ports:
                        parser.fail(f"'{name}' declared {keyword} but not in the port list")
                    module.directions[name] = keyword
                if name in module.ranges and module.ranges[name] != declared:
                    parser.fail(f"'{name}' declared with two widths")
                module.ranges[name] = declared
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif keyword == "assign":
            parser.take()
            left = parse_expression(parser, module)
            parser.take("=")
            right = parse_expression(parser, module)
            parser.take(";")
            if len(left) != len(right):
                parser.fail(f"assign of {len(right)} bits to {len(left)} bits")
            module.assigns += list(zip(left, right))
        else:
            cell = parser.name()
            instance = parser.name()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.name()
                parser.take("(")
                bits = [] if parser.peek() == ")" else parse_expression(parser, module)
                parser.take(")")
                if len(bits) > 1:
                    parser.fail(f"{instance}.{pin} connects {len(bits)} bits")
                if pin in pins:
                    parser.fail(f"{instance}.{pin} connected twice")
                pins[pin] = bits[0] if bits else None
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module.instances.append((cell, instance, pins))

    for port in module.ports:
        if port not in module.directions:
            parser.fail(f"port '{port}' has no direction")
    return module


def read_verilog(path, top=None):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek() is not None:
        module = parse_module(parser)
        modules[module.name] = module
    if not modules:
        raise NetlistError(f"no module in {path}")
    if top is None:
        if len(modules) > 1:
            raise NetlistError(f"several modules in {path}, name one with --top")
        return next(iter(modules.values()))
    if top not in modules:
        raise NetlistError(f"no module {top} in {path}")
    return modules[top]


# nets

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(bit):
    name = re.sub(r"\[(\d+)\]$", r"_\1", bit)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(module, cell_pins, liberty_path):
    port_bits = []
    for port in module.ports:
        for bit in declared_bits(port, module.ranges[port]):
            port_bits.append((bit, module.directions[port]))
    port_names = [spice_name(bit) for bit, _ in port_bits]
    for name in port_names:
        if name in SUPPLIES:
            raise NetlistError(f"port {name} clashes with a supply pin")
    if len(set(port_names)) != len(port_names):
        raise NetlistError("two ports map to the same SPICE name")

    # merge joined nets
    nets = Nets()
    for left, right in module.assigns:
        if left[0] == "const":
            raise NetlistError("assign to a constant")
        nets.join(left, right)
    for _, _, pins in module.instances:
        for bit in pins.values():
            if bit is not None:
                nets.find(bit)
    for bit, _ in port_bits:
        nets.find(("net", bit))

    groups = {}
    for item in list(nets.parent):
        groups.setdefault(nets.find(item), []).append(item)

    # one node per group, named after its port where it has one
    node = {}
    lines = []
    used = set(port_names) | set(SUPPLIES)
    port_order = {bit: index for index, (bit, _) in enumerate(port_bits)}
    directions = dict(port_bits)
    extra = []
    for root, members in groups.items():
        constants = {value for kind, value in members if kind == "const"}
        names = sorted((value for kind, value in members if kind == "net"),
                       key=lambda bit: (port_order.get(bit, len(port_order)), bit))
        ports = [bit for bit in names if bit in port_order]
        inputs = [bit for bit in ports if directions[bit] == "input"]
        if len(constants) > 1:
            raise NetlistError(f"net {names[0] if names else ''} tied to both 0 and 1")
        if inputs and (constants or len(inputs) > 1):
            raise NetlistError(f"input {inputs[0]} joined to another driver")
        if ports:
            driver = inputs[0] if inputs else ports[0]
            label = spice_name(driver)
        else:
            base = spice_name(names[0]) if names else "tie"
            label = base
            suffix = 1
            while label in used:
                label = f"{base}_{suffix}"
                suffix += 1
            used.add(label)
        node[root] = label
        if constants:
            extra.append(("tie", constants.pop(), label))
        for port in ports:
            if port != driver:
                extra.append(("buffer", label, spice_name(port)))

    def node_of(bit):
        return node[nets.find(bit)]

    instance_names = set()

    def instance_name(base):
        label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", base)
        name, suffix = label, 1
        while name in instance_names:
            name = f"{label}_{suffix}"
            suffix += 1
        instance_names.add(name)
        return name

    def place(cell, instance, connections):
        if cell not in cell_pins:
            raise NetlistError(f"cell {cell} of {instance} is not in the kit's SPICE netlist")
        order = cell_pins[cell]
        for supply in SUPPLIES:
            if supply not in order:
                raise NetlistError(f"kit subcircuit {cell} has no {supply} pin")
        for pin in connections:
            if pin not in order or pin in SUPPLIES:
                raise NetlistError(f"cell {cell} has no pin {pin} ({instance})")
        row = [instance_name(instance)]
        row += [pin if pin in SUPPLIES else connections[pin] for pin in order]
        row.append(cell)
        lines.append(" ".join(row))

    # the design's own cells
    directions_of = None
    for cell, instance, pins in module.instances:
        if cell not in cell_pins:
            raise NetlistError(f"cell {cell} of {instance} is not in the kit's SPICE netlist")
        connections = {}
        for pin, bit in pins.items():
            if bit is not None:
                connections[pin] = node_of(bit)
        missing = [pin for pin in cell_pins[cell] if pin not in SUPPLIES and pin not in connections]
        if missing:
            if directions_of is None:
                used_cells = {item[0] for item in module.instances}
                directions_of = read_pin_directions(liberty_path, used_cells)
            for pin in missing:
                direction = directions_of.get(cell, {}).get(pin)
                if direction != "output":
                    raise NetlistError(f"input {pin} of {instance} ({cell}) is not connected")
                label = spice_name(f"nc_{instance}_{pin}")
                while label in used:
                    label += "_"
                used.add(label)
                connections[pin] = label
        place(cell, instance, connections)

    # ties and port buffers
    for index, item in enumerate(extra):
        if item[0] == "tie":
            cell, pin = TIE_CELLS[item[1]]
            place(cell, f"tie_{index}", {pin: item[2]})
        else:
            cell, pin_in, pin_out = BUFFER_CELL
            place(cell, f"join_{item[2]}", {pin_in: item[1], pin_out: item[2]})

    header = f".subckt {module.name} {' '.join(port_names)} {' '.join(SUPPLIES)}"
    return "\n".join([header] + lines + [f".ends {module.name}"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys gate netlist (write_verilog -noattr)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert, when the file holds several")
    parser.add_argument("--cells", default=str(DEFAULT_CELLS), help="kit cell SPICE netlist")
    parser.add_argument("--liberty", default=str(DEFAULT_LIBERTY), help="kit Liberty file, for pin directions")
    args = parser.parse_args(argv)

    try:
        module = read_verilog(args.netlist, args.top)
        cell_pins = read_cell_pins(args.cells)
        body = convert(module, cell_pins, args.liberty)
    except NetlistError as error:
        print(f"spice_netlist: error: {args.netlist}: {error}", file=sys.stderr)
        return 1

    title = f"* {module.name}, converted from {args.netlist} by synth/spice_netlist.py\n"
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(title + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
