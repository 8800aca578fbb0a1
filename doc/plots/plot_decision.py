"""Plot the comparator's decision time at 0.85 mV against the common mode, at each corner.

Makes doc/plots/decision.png from `make decision-curve`, which runs the compare
bench at five common modes and each corner into build/decision/CORNER.
"""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNERS = ("tt", "ss_cold", "ff_hot")
WHERE = re.compile(r"^(\w+) vcm=([0-9.]+)$")


def points(corner):
    path = os.path.join(ROOT, "build", "decision", corner, "spec", "values.csv")
    if not os.path.exists(path):
        sys.exit(f"{path} not found: run make decision-curve first")
    found = []
    with open(path) as handle:
        for row in csv.DictReader(handle):
            match = WHERE.match(row["where"])
            if row["row"] != "decision" or not match or match.group(1) != corner:
                continue
            found.append((float(match.group(2)), float(row["value"])))
    if len(found) < 2:
        sys.exit(f"{path}: fewer than two decision times at {corner}")
    return sorted(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "plots", "decision.png"))
    args = parser.parse_args()
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        data = points(corner)
        axis.plot([vcm for vcm, _ in data], [time for _, time in data], marker="o", label=corner)
    axis.axhline(40, color="black", linewidth=0.8, linestyle="--", label="limit, 40 ns")
    axis.set_xlabel("common mode (V)")
    axis.set_ylabel("decision at 0.85 mV (ns)")
    axis.set_ylim(0, 45)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
