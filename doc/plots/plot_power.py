"""Plot the converter's power against supply, from the convert runs at the three corners.

Makes doc/plots/power.png from the logs that `signoff run signoff/comet_sar.toml`
leaves in build/signoff/comet_sar/spec/convert/CORNER/.
"""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNERS = {"ss_cold": (1.08, -20), "tt": (1.2, 27), "ff_hot": (1.32, 85)}
FIGURE = re.compile(r"^(power_uw|vdd_power_uw|vddd_power_uw|vref_power_uw) = (\S+)$", re.M)


def figures(folder, corner):
    path = os.path.join(folder, corner, "command.log")
    if not os.path.exists(path):
        sys.exit(f"{path} not found: run signoff on comet_sar first")
    with open(path) as handle:
        found = {name: float(value) for name, value in FIGURE.findall(handle.read())}
    if len(found) != 4:
        sys.exit(f"{path}: power figures missing")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "signoff", "comet_sar", "spec", "convert"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "plots", "power.png"))
    args = parser.parse_args()
    supplies, totals, vdd_parts, vddd_parts, vref_parts = [], [], [], [], []
    for corner, (vdd, _) in CORNERS.items():
        values = figures(args.folder, corner)
        supplies.append(vdd)
        totals.append(values["power_uw"])
        vdd_parts.append(values["vdd_power_uw"])
        vddd_parts.append(values["vddd_power_uw"])
        vref_parts.append(values["vref_power_uw"])
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    axis.plot(supplies, totals, marker="o", label="total")
    axis.plot(supplies, vdd_parts, marker="s", label="from VDD, comparator")
    axis.plot(supplies, vddd_parts, marker="D", label="from VDDD, sar_ctrl")
    axis.plot(supplies, vref_parts, marker="^", label="from VREF, DAC")
    for supply, total, (corner, (_, temp)) in zip(supplies, totals, CORNERS.items()):
        axis.annotate(f"{corner}, {temp} C", (supply, total), textcoords="offset points", xytext=(4, 6), fontsize=8)
    axis.axhline(20, color="black", linewidth=0.8, linestyle="--", label="limit at tt, 20 uW")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("power at 200 kS/s (uW)")
    axis.set_ylim(0, 22)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
