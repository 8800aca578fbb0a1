"""Plot DNL and INL before and after trim from one run of the model bench.

Makes doc/plots/linearity.png from the ramps that the model bench leaves in
its run folder (default: the tt sample 1 run of `signoff run signoff/comet_sar.toml`).
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "python"))

from comet_sar import linearity  # noqa: E402

FOLDER = os.path.join(ROOT, "build", "signoff", "comet_sar", "spec", "model", "tt_sample_1", "model")


def curves(path):
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2:
        sys.exit(f"{path}: expected an input and one code on each line")
    levels = linearity.transition_levels(data[:, 0], data[:, 1:].astype(int))
    return linearity.dnl(levels), linearity.edge_inl(levels)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=FOLDER, help="the model folder of one model-bench run")
    parser.add_argument("--label", default="model, tt sample 1")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "plots", "linearity.png"))
    args = parser.parse_args()
    ramps = {name: os.path.join(args.folder, f"ramp_{name}.txt") for name in ("untrimmed", "trimmed")}
    for path in ramps.values():
        if not os.path.exists(path):
            sys.exit(f"{path} not found: run the model bench first")

    figure, axes = plt.subplots(2, 2, figsize=(8, 4.8), sharex=True, sharey="row")
    for column, (name, path) in enumerate(ramps.items()):
        dnl, inl = curves(path)
        codes = numpy.arange(dnl.size)
        axes[0, column].plot(codes, dnl, linewidth=0.6)
        axes[1, column].plot(codes, inl, linewidth=0.6, color="tab:red")
        axes[0, column].set_title(f"{name} ({args.label})", fontsize=9)
        axes[0, column].text(0.02, 0.9, f"|DNL| max {numpy.nanmax(numpy.abs(dnl)):.2f} LSB",
                             transform=axes[0, column].transAxes, fontsize=8)
        axes[1, column].text(0.02, 0.9, f"|INL| max {numpy.nanmax(numpy.abs(inl)):.2f} LSB",
                             transform=axes[1, column].transAxes, fontsize=8)
        axes[1, column].set_xlabel("code")
    axes[0, 0].set_ylabel("DNL (LSB)")
    axes[1, 0].set_ylabel("INL (LSB)")
    for axis in axes.ravel():
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
