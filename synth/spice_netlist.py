#!/usr/bin/env python3
"""Finish a Yosys write_spice netlist of sg13g2_stdcell cells for ngspice."""

import argparse
import os
import re
import sys
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}")


def statements(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not rows:
                raise NetlistError(f"line {number}: continuation without a statement")
            rows[-1] = (rows[-1][0], rows[-1][1] + line[1:].split())
        elif line.strip() and not line.lstrip().startswith("*"):
            rows.append((number, line.split()))
    return rows


def kit_pins(path):
    pins = {}
    for _, fields in statements(read_text(path, "cell netlist")):
        if fields[0].lower() == ".subckt" and len(fields) > 1:
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no subcircuits in {path}")
    return pins


def yosys_pins(path):
    """Pin order that write_spice used, from the cells' blackbox headers."""
    text = read_text(path, "cell headers")
    headers = re.findall(r"^module\s+(\S+)\s*\(([^)]*)\)\s*;", text, flags=re.M)
    if not headers:
        raise NetlistError(f"no module headers in {path}")
    return {name: [pin.strip() for pin in pins.split(",") if pin.strip()] for name, pins in headers}


def node_name(net):
    if net in SUPPLIES:
        return net
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*|\d+)(?:\.(\d+))?", net)
    if not match:
        raise NetlistError(f"cannot name net '{net}' in SPICE")
    base = match.group(1)
    if base.isdigit():
        base = "n" + base
    return base + (f"_{match.group(2)}" if match.group(2) else "")


class Joins:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            net = self.parent[net]
        return net

    def join(self, first, second, number):
        if self.find(first) == self.find(second):
            raise NetlistError(f"line {number}: joins form a loop through {first} and {second}")
        self.parent[self.find(first)] = self.find(second)


def parse(text):
    name, ports, instances, joins, ended = None, [], [], [], False
    for number, fields in statements(text):
        keyword = fields[0].upper()
        if keyword == ".SUBCKT" and name is None and len(fields) > 1:
            name, ports = fields[1], fields[2:]
        elif keyword == ".ENDS" and name is not None and not ended and fields[1:] in ([], [name]):
            ended = True
        elif name is None or ended:
            raise NetlistError(f"line {number}: '{' '.join(fields)}' outside one subcircuit")
        elif keyword.startswith("X") and len(fields) >= 3:
            instances.append((number, fields[0], fields[1:-1], fields[-1]))
        elif keyword.startswith("V") and len(fields) == 5 and [f.upper() for f in fields[3:]] == ["DC", "0"]:
            joins.append((number, fields[1], fields[2]))
        else:
            raise NetlistError(f"line {number}: cannot read '{' '.join(fields)}'")
    if name is None or not ended:
        raise NetlistError("no complete .SUBCKT ... .ENDS block")
    return name, ports, instances, joins


def finish(text, cell_order, kit_order):
    name, ports, instances, joins = parse(text)

    # merged nets, named after their port or supply
    nets = Joins()
    for number, first, second in joins:
        nets.join(first, second, number)
    if len(set(ports)) != len(ports):
        raise NetlistError("a port is listed twice")
    groups = {}
    for net in list(nets.parent) + ports + list(SUPPLIES):
        groups.setdefault(nets.find(net), set()).add(net)
    label = {}
    for root, members in groups.items():
        fixed = sorted(members & (set(ports) | set(SUPPLIES)))
        supplies = [net for net in fixed if net in SUPPLIES]
        if supplies and len(fixed) > 1:
            others = [net for net in fixed if net != supplies[0]]
            raise NetlistError(f"{' and '.join(others)} joined to supply {supplies[0]}")
        if len(fixed) > 1:
            raise NetlistError(f"ports {' and '.join(fixed)} are joined, so one must be buffered in synthesis")
        label[root] = node_name(fixed[0] if fixed else min(members))

    def node(net):
        root = nets.find(net)
        if root not in label:
            label[root] = node_name(net)
        return label[root]

    pins = [node(port) for port in ports]
    if set(pins) & set(SUPPLIES):
        raise NetlistError("a port is named like a supply")

    rows, names = [], set()
    for number, instance, nodes, cell in instances:
        if instance in names:
            raise NetlistError(f"line {number}: instance {instance} appears twice")
        names.add(instance)
        if cell not in kit_order:
            raise NetlistError(f"line {number}: cell {cell} is not in the kit's SPICE netlist")
        if cell not in cell_order:
            raise NetlistError(f"line {number}: no pin order for cell {cell}")
        order, kit = cell_order[cell], kit_order[cell]
        if kit[-2:] != list(SUPPLIES) or sorted(kit[:-2]) != sorted(order):
            raise NetlistError(f"cell {cell} has pins {' '.join(order)} in Yosys and {' '.join(kit)} in the kit")
        if len(nodes) != len(order):
            raise NetlistError(f"line {number}: {instance} connects {len(nodes)} pins, {cell} has {len(order)}")
        connection = dict(zip(order, (node(net) for net in nodes)))
        rows.append(" ".join([instance] + [connection[pin] for pin in kit[:-2]] + list(SUPPLIES) + [cell]))

    # two nets that end up with one name would be shorted
    by_name = {}
    for root, text_name in label.items():
        if by_name.setdefault(text_name, root) != root:
            raise NetlistError(f"two nets are both named {text_name}")

    return name, [f".subckt {name} {' '.join(pins + list(SUPPLIES))}"] + rows + [f".ends {name}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="netlist from Yosys write_spice")
    parser.add_argument("--cells", required=True, help="blackbox headers of the cells, from write_verilog -blackboxes")
    parser.add_argument("--kit", default=str(KIT_CELLS), help="the kit's standard-cell SPICE netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    output = Path(args.output)
    try:
        name, lines = finish(read_text(args.netlist, "netlist"), yosys_pins(args.cells), kit_pins(args.kit))
    except NetlistError as error:
        print(f"spice_netlist: error: {args.netlist}: {error}", file=sys.stderr)
        output.unlink(missing_ok=True)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    title = f"* {name}, from Yosys write_spice with joins merged and supplies added"
    output.write_text("\n".join([title] + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
