#!/usr/bin/env python3
"""Split the sar_ctrl cell netlist into a gate core for Icarus and its interface cells for ngspice."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice_netlist import KIT_CELLS, SUPPLIES, NetlistError, kit_pins, read_text, statements  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_VERILOG = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v"
CORE = "sar_ctrl_core"
# the output stage of sg13g2_buf_1 is that of sg13g2_dfrbpq_1 (740n and 1.12u)
DRIVER = "sg13g2_buf_1"
# one d_cosim vector holds at most 32 bits
VECTOR_BITS = 32
# with no delay of its own the core's outputs led the transistor netlist's by
# 0.50 to 0.54 ns at tt, the flip-flops' clock-to-output time less the buffer's
CORE_DELAY = "0.5n"
LOGIC_INPUTS = ("CLK", "RST_N", "CMP_P", "CMP_N")


def kit_outputs(path):
    """Output pins of each kit cell, from the kit's Verilog library."""
    text = read_text(path, "cell library")
    outputs = {}
    for name, body in re.findall(r"^module\s+(\w+)\s*\(.*?\);(.*?)^endmodule", text, flags=re.M | re.S):
        pins = re.findall(r"^\s*output\s+([^;]+);", body, flags=re.M)
        outputs[name] = {pin.strip() for group in pins for pin in group.split(",")}
    if not outputs:
        raise NetlistError(f"no modules in {path}")
    return outputs


def read_netlist(text, kit_order):
    name, ports, cells = None, [], []
    for number, fields in statements(text):
        keyword = fields[0].lower()
        if keyword == ".subckt" and name is None:
            name, ports = fields[1], fields[2:]
        elif keyword == ".ends":
            break
        elif keyword.startswith("x") and name is not None:
            cell = fields[-1]
            if cell not in kit_order:
                raise NetlistError(f"line {number}: cell {cell} is not in the kit's SPICE netlist")
            pins = kit_order[cell]
            if len(pins) != len(fields) - 2:
                raise NetlistError(f"line {number}: {fields[0]} connects {len(fields) - 2} pins, {cell} has {len(pins)}")
            cells.append((fields[0], cell, dict(zip(pins, fields[1:-1]))))
        else:
            raise NetlistError(f"line {number}: cannot read '{' '.join(fields)}'")
    if name is None or ports[-2:] != list(SUPPLIES):
        raise NetlistError("no subcircuit with the supplies last")
    return name, ports[:-2], cells


def split(ports, cells, outputs):
    """Cells kept on transistors, the core's cells, and the nets that cross between them."""
    def signal_pins(connection):
        return {pin: net for pin, net in connection.items() if pin not in SUPPLIES}

    driver = {}
    for instance, cell, connection in cells:
        if cell not in outputs:
            raise NetlistError(f"{cell} is not in the kit's Verilog library")
        for pin, net in signal_pins(connection).items():
            if pin in outputs[cell]:
                if net in driver:
                    raise NetlistError(f"net {net} has two drivers")
                driver[net] = (instance, cell)

    missing = [port for port in LOGIC_INPUTS if port not in ports]
    if missing:
        raise NetlistError(f"no port {', '.join(missing)}")
    outputs_of_logic = [port for port in ports if port not in LOGIC_INPUTS]
    undriven = [port for port in outputs_of_logic if port not in driver]
    if undriven:
        raise NetlistError(f"no cell drives {', '.join(undriven)}")

    # the cells on CMP_P and CMP_N, and the combinational cell behind each output
    kept = set()
    for instance, cell, connection in cells:
        reads = [net for pin, net in signal_pins(connection).items() if pin not in outputs[cell]]
        if {"CMP_P", "CMP_N"} & set(reads):
            kept.add(instance)
    stand_in = []
    for port in outputs_of_logic:
        instance, cell = driver[port]
        if cell.startswith("sg13g2_df"):
            stand_in.append(port)
        else:
            kept.add(instance)

    core_cells = [row for row in cells if row[0] not in kept]
    kept_cells = [row for row in cells if row[0] in kept]
    if not core_cells:
        raise NetlistError("nothing is left for the core")

    def nets_of(rows, want_outputs):
        found = []
        for _, cell, connection in rows:
            for pin, net in signal_pins(connection).items():
                if (pin in outputs[cell]) == want_outputs and net not in found:
                    found.append(net)
        return found

    core_driven = set(nets_of(core_cells, True))
    core_read = nets_of(core_cells, False)
    kept_read = nets_of(kept_cells, False)

    # into the core: what it reads and does not drive; out of it: what the
    # kept cells read or a stand-in driver buffers
    into = [net for net in core_read if net not in core_driven]
    out = [net for net in kept_read if net in core_driven and net not in stand_in] + stand_in
    for net in into:
        if net not in LOGIC_INPUTS and (net not in driver or driver[net][0] not in kept):
            raise NetlistError(f"core input {net} is driven neither by a port nor by a kept cell")
    if len(into) > VECTOR_BITS or len(out) > VECTOR_BITS:
        raise NetlistError(f"{len(into)} inputs and {len(out)} outputs, more than {VECTOR_BITS} bits in a vector")
    return kept_cells, core_cells, into, out, stand_in


def core_verilog(core_cells, into, out):
    lines = ["`timescale 1ps/1ps", "",
             f"module {CORE} (input [{len(into) - 1}:0] in, output [{len(out) - 1}:0] out);"]
    nets = sorted({net for _, _, connection in core_cells for pin, net in connection.items()
                   if pin not in SUPPLIES})
    lines.append("  wire " + ", ".join(nets) + ";")
    # d_cosim gives the first node of a vector its most significant bit
    for index, net in enumerate(into):
        lines.append(f"  assign {net} = in[{len(into) - 1 - index}];")
    for index, net in enumerate(out):
        lines.append(f"  assign out[{len(out) - 1 - index}] = {net};")
    for instance, cell, connection in core_cells:
        pins = ", ".join(f".{pin}({net})" for pin, net in connection.items() if pin not in SUPPLIES)
        lines.append(f"  {cell} {instance.lower()} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def cosim_spice(name, ports, kept_cells, into, out, stand_in, kit_order):
    def bridged(net):
        return f"core_{net}"

    lines = [f".subckt {name} {' '.join(ports + list(SUPPLIES))}",
             "* thresholds at half the supply, no delay in the bridges",
             ".model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12",
             ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2e-11 t_fall=2e-11",
             f".model logic_core d_cosim simulation=\"ivlng\" sim_args=[\"{CORE}.vvp\"] delay={CORE_DELAY}",
             f"ain [{' '.join(into)}] [{' '.join(bridged(net) for net in into)}] logic_in",
             f"acore [{' '.join(bridged(net) for net in into)}] [{' '.join(bridged(net) for net in out)}] logic_core"]
    for net in out:
        target = f"drive_{net}" if net in stand_in else net
        lines.append(f"aout_{net} [{bridged(net)}] [{target}] logic_out")
    lines.append("* interface cells on transistors")
    for instance, cell, connection in kept_cells:
        lines.append(" ".join([instance] + [connection[pin] for pin in kit_order[cell][:-2]] + list(SUPPLIES) + [cell]))
    lines.append("* outputs that a flip-flop drives, through a cell of the same output stage")
    driver_pins = kit_order[DRIVER]
    if driver_pins[:-2] != ["X", "A"]:
        raise NetlistError(f"{DRIVER} has pins {' '.join(driver_pins)}")
    for net in stand_in:
        lines.append(f"xdrive_{net} {net} drive_{net} {' '.join(SUPPLIES)} {DRIVER}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="sar_ctrl's cell netlist from spice_netlist.py")
    parser.add_argument("--kit", default=str(KIT_CELLS), help="the kit's standard-cell SPICE netlist")
    parser.add_argument("--library", default=str(KIT_VERILOG), help="the kit's standard-cell Verilog library")
    parser.add_argument("--core", required=True, help="Verilog of the gate core")
    parser.add_argument("-o", "--output", required=True, help="SPICE subcircuit with the core in d_cosim")
    args = parser.parse_args(argv)

    try:
        kit_order = kit_pins(args.kit)
        name, ports, cells = read_netlist(read_text(args.netlist, "netlist"), kit_order)
        outputs = kit_outputs(args.library)
        kept_cells, core_cells, into, out, stand_in = split(ports, cells, outputs)
        verilog = core_verilog(core_cells, into, out)
        spice = cosim_spice(name, ports, kept_cells, into, out, stand_in, kit_order)
    except NetlistError as error:
        print(f"cosim_netlist: error: {args.netlist}: {error}", file=sys.stderr)
        return 1

    Path(args.core).parent.mkdir(parents=True, exist_ok=True)
    Path(args.core).write_text(f"// {CORE}: sar_ctrl's cells less its interface cells, written by synth/cosim_netlist.py\n"
                               + verilog)
    Path(args.output).write_text(f"* {name} with its gate core in Icarus, written by synth/cosim_netlist.py\n" + spice)
    print(f"cosim_netlist: {len(core_cells)} cells in the core, {len(kept_cells)} kept and "
          f"{len(stand_in)} output drivers on transistors, {len(into)} inputs and {len(out)} outputs bridged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
