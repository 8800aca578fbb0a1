"""Plot one conversion at tt from the convert bench's waveforms.

Makes doc/plots/conversion_tt.png from the file that `signoff sim signoff/comet_sar.toml
convert --corner tt` leaves in build/signoff/comet_sar.sim.convert/spec/convert/tt/.
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
WAVES = os.path.join(ROOT, "build", "signoff", "comet_sar.sim.convert", "spec", "convert", "tt",
                     "convert_waves.txt")
NAMES = ["top_p", "top_n", "cmp_clk", "cmp_p", "cmp_n", "clk", "valid"]
PERIOD = 1 / 2.4e6


def load(path):
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(NAMES):
        sys.exit(f"{path}: expected {2 * len(NAMES)} columns of time and value")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(NAMES)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default=WAVES)
    parser.add_argument("--conversion", type=int, default=4, help="1 to 8")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "plots", "conversion_tt.png"))
    args = parser.parse_args()
    if not os.path.exists(args.waves):
        sys.exit(f"{args.waves} not found: run the convert bench at tt first")

    time, wave = load(args.waves)
    start = (12 * args.conversion - 12) * PERIOD
    window = (time >= start) & (time <= start + 12.5 * PERIOD)
    micro = (time[window] - start) * 1e6

    figure, (top, clock) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2),
                                        gridspec_kw={"height_ratios": [2, 1]})
    top.plot(micro, wave["top_p"][window], label="TOP_P")
    top.plot(micro, wave["top_n"][window], label="TOP_N")
    top.set_ylabel("top plate (V)")
    top.legend(loc="upper right")
    top.grid(alpha=0.3)
    top.set_title(f"comet_sar at tt, conversion {args.conversion} of the convert bench (schematic)")

    clock.plot(micro, wave["cmp_clk"][window], label="CMP_CLK", color="grey")
    clock.plot(micro, wave["cmp_p"][window] + 1.4, label="CMP_P (+1.4 V)", color="tab:green")
    clock.set_ylabel("V")
    clock.set_xlabel("time from the start of tracking (us)")
    clock.legend(loc="upper right", fontsize=8)
    clock.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
