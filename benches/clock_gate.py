"""The enable margin of sar_ctrl's comparator clock gate in a convert run.

CMP_CLK is CLK and-ed with an enable that flip-flops change after CLK falls.
The margin of each enable edge is the time from the nearest fall of CLK
through half the supply at the gate's input to the enable crossing half the
supply. A negative or vanishing margin lets CMP_CLK glitch.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from comet_sar.spicerun import SpiceError, read_waves  # noqa: E402

COLUMNS = 3
RUNT_WINDOW_S = 2e-9
TOKEN = "xdut.xlogic.cmp_clk_enable"


def enable_net(netlist):
    """The net that enables the and2 cell driving CMP_CLK in a sar_ctrl cell netlist."""
    try:
        with open(netlist) as handle:
            rows = [line.split() for line in handle if line.strip() and not line.startswith(("*", "+"))]
    except OSError as error:
        raise SpiceError(f"cannot read {netlist}: {error.strerror}") from None
    gates = [fields for fields in rows if len(fields) == 7 and fields[-1].startswith("sg13g2_and2_")
             and fields[1] == "CMP_CLK"]
    if len(gates) != 1:
        raise SpiceError(f"{netlist}: {len(gates)} and2 cells drive CMP_CLK, expected one")
    inputs = gates[0][2:4]
    if inputs.count("CLK") != 1:
        raise SpiceError(f"{netlist}: the CMP_CLK gate has inputs {' '.join(inputs)}, expected CLK and an enable")
    return inputs[1] if inputs[0] == "CLK" else inputs[0]


def name_enable(lines, netlist):
    """Deck lines with the enable's placeholder replaced by its net in the cell netlist."""
    enable = enable_net(netlist)
    named = [line.replace(TOKEN, f"xdut.xlogic.{enable}") for line in lines]
    if sum(line.count(TOKEN) for line in lines) < 2:
        raise SpiceError(f"the deck neither saves nor writes {TOKEN}")
    return named


def crossings(times, values, level):
    """(time, rising) of every crossing of the level, interpolated between points."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level) != (after < level):
            fraction = (level - before) / (after - before)
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), after > before))
    return found


def margins(times, clk, enable, cmp_clk):
    """(time, rising, margin, CMP_CLK peak) of every enable edge, margin from the nearest CLK fall."""
    level = max(clk) / 2
    if max(clk) - min(clk) < level:
        raise SpiceError("CLK does not swing")
    falls = [when for when, rising in crossings(times, clk, level) if not rising]
    if not falls:
        raise SpiceError("CLK never falls")
    edges = crossings(times, enable, level)
    if not edges:
        raise SpiceError("the clock gate's enable never changes")
    found = []
    for when, rising in edges:
        fall = min(falls, key=lambda moment: abs(moment - when))
        peak = max((value for moment, value in zip(times, cmp_clk) if fall <= moment <= fall + RUNT_WINDOW_S),
                   default=0.0)
        found.append((when, rising, when - fall, peak))
    return found


def report(path):
    times, (clk, enable, cmp_clk) = read_waves(path, COLUMNS)
    found = margins(times, clk, enable, cmp_clk)
    worst = min(found, key=lambda entry: entry[2])
    rises = [entry for entry in found if entry[1]]
    runt = max(entry[3] for entry in rises) if rises else 0.0
    return [f"# CMP_CLK gate: {len(found)} enable edges, smallest margin {worst[2] * 1e9:.3f} ns "
            f"({'rising' if worst[1] else 'falling'} enable at {worst[0] * 1e6:.4f} us); "
            f"CMP_CLK peaks at {runt:.3f} V within {RUNT_WINDOW_S * 1e9:g} ns of an enabling edge",
            f"cmp_clk_margin_ns = {worst[2] * 1e9:.4f}",
            f"cmp_clk_runt_v = {runt:.4f}"]

