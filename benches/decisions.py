"""Each comparator decision of a convert run against the top plates just before its clock edge."""

import argparse
import bisect
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from comet_sar.spicerun import SpiceError, read_waves  # noqa: E402

COLUMNS = 7
BEFORE_EDGE_S = 2e-9
READ_AFTER_EDGE_S = 150e-9
CLEAR_RESIDUE_V = 5e-3


def value_at(times, values, when):
    index = min(max(bisect.bisect_left(times, when), 1), len(times) - 1)
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)


def rising_edges(times, values, level):
    return [times[index] for index in range(1, len(times)) if values[index - 1] < level <= values[index]]


def decisions(times, waves):
    """(time, residue in V, output difference in V) of each decision, and the supply level."""
    top_p, top_n, cmp_clk, cmp_p, cmp_n = waves[:5]
    supply = max(cmp_clk)
    found = []
    for edge in rising_edges(times, cmp_clk, supply / 2):
        read = edge + READ_AFTER_EDGE_S
        if read > times[-1]:
            break
        residue = value_at(times, top_p, edge - BEFORE_EDGE_S) - value_at(times, top_n, edge - BEFORE_EDGE_S)
        output = value_at(times, cmp_p, read) - value_at(times, cmp_n, read)
        found.append((edge, residue, output))
    if not found:
        raise SpiceError("no comparator clock edge in the waves")
    return found, supply


def judge(found, supply):
    """Decisions against the sign of the top plates, and undecided ones.

    The output's sign is taken from the clear residues. With mismatch the
    comparator's offset decides residues below it against the plates, so
    such a decision is not wrong by itself.
    """
    clear = [(residue > 0) == (output > 0) for _, residue, output in found if abs(residue) > CLEAR_RESIDUE_V]
    if not clear:
        raise SpiceError(f"no decision with a residue above {CLEAR_RESIDUE_V * 1e3:g} mV to fix the sign")
    same_sign = sum(clear) > len(clear) / 2
    against, undecided = [], []
    for edge, residue, output in found:
        if abs(output) < supply / 2:
            undecided.append((edge, residue, output))
        elif ((residue > 0) == (output > 0)) != same_sign:
            against.append((edge, residue, output))
    return against, undecided


def report(path):
    times, waves = read_waves(path, COLUMNS)
    found, supply = decisions(times, waves)
    against, undecided = judge(found, supply)
    smallest = min(abs(residue) for _, residue, _ in found)
    lines = [f"# decisions: {len(found)}, against the top plates {len(against)}, undecided {len(undecided)}, "
             f"smallest residue {smallest * 1e3:.3f} mV (top plates {BEFORE_EDGE_S * 1e9:g} ns before the edge)"]
    for label, entries in (("against", against), ("undecided", undecided)):
        for edge, residue, output in entries:
            lines.append(f"#   {label} at {edge * 1e6:.4f} us: residue {residue * 1e3:+.3f} mV, "
                         f"outputs {output:+.3f} V apart")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="convert_waves.txt of a convert run")
    args = parser.parse_args(argv)
    try:
        lines = report(args.waves)
    except SpiceError as error:
        print(f"decisions: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
