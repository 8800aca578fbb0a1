"""Codes, fits and decision checks of convert runs with sar_ctrl on transistors and co-simulated, side by side."""

import argparse
import os
import re
import sys

CODE = re.compile(r"^# ([+-]\d+\.\d+) V -> (\d+)")
FIT = re.compile(r"^fit_error_lsb = (\S+)")
DECISIONS = re.compile(r"^# decisions: (\d+), against the top plates (\d+), undecided (\d+)")
VIEW = re.compile(r"^# logic view: (\w+)")


class CompareError(RuntimeError):
    pass


def read_run(path):
    """View, codes by input, fit and (decisions, against, undecided) of one convert command.log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    views = [match.group(1) for match in map(VIEW.match, lines) if match]
    codes = [(float(match.group(1)), int(match.group(2))) for match in map(CODE.match, lines) if match]
    fits = [float(match.group(1)) for match in map(FIT.match, lines) if match]
    checks = [tuple(int(value) for value in match.groups()) for match in map(DECISIONS.match, lines) if match]
    # runs from before the view was printed had sar_ctrl on transistors
    if len(views) > 1 or len(codes) != 8 or len(fits) != 1 or len(checks) != 1:
        raise CompareError(f"{path}: expected at most one view, 8 codes, one fit and one decision check, found "
                           f"{len(views)}, {len(codes)}, {len(fits)} and {len(checks)}")
    return (views[0] if views else "transistors"), codes, fits[0], checks[0]


def compare(first, second):
    """Table lines and the number of codes that differ."""
    view_a, codes_a, fit_a, check_a = first
    view_b, codes_b, fit_b, check_b = second
    if [vin for vin, _ in codes_a] != [vin for vin, _ in codes_b]:
        raise CompareError("the two runs converted other inputs")
    lines = [f"{'input (V)':>10} {view_a:>12} {view_b:>12}"]
    differ = 0
    for (vin, code_a), (_, code_b) in zip(codes_a, codes_b):
        differ += code_a != code_b
        lines.append(f"{vin:>+10.4f} {code_a:>12d} {code_b:>12d}" + ("  differs" if code_a != code_b else ""))
    lines.append(f"{'fit (LSB)':>10} {fit_a:>12.4f} {fit_b:>12.4f}")
    lines.append(f"{'decisions':>10} {'%d/%d/%d' % check_a:>12} {'%d/%d/%d' % check_b:>12}  (all, against the plates, undecided)")
    return lines, differ


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="pairs of command.log files: first view, second view")
    args = parser.parse_args(argv)
    if len(args.runs) % 2:
        print("compare_views: give the runs in pairs", file=sys.stderr)
        return 2
    total = 0
    try:
        for first, second in zip(args.runs[::2], args.runs[1::2]):
            lines, differ = compare(read_run(first), read_run(second))
            print(f"== {os.path.dirname(first)} against {os.path.dirname(second)}")
            print("\n".join(lines))
            total += differ
    except CompareError as error:
        print(f"compare_views: {error}", file=sys.stderr)
        return 1
    print(f"codes that differ: {total} of {4 * len(args.runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
