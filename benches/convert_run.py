"""The convert bench: eight DC inputs through the whole converter on transistors, and the model on the same inputs.

Run by signoff at each corner and sample. At a corner's nominal run the
front end is characterised at the same corner and the real-number model
converts the inputs that the transistors saw, so that the raw codes can be
compared.
"""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import decisions  # noqa: E402
import front_end  # noqa: E402
from comet_sar import spicerun  # noqa: E402
from comet_sar.fit import FitError, check_conversions, fit_error_lsb, read_conversions, read_figures  # noqa: E402
from comet_sar.spicerun import SpiceError  # noqa: E402
from run_model import Model, ModelError  # noqa: E402

DECK = "benches/convert.sp"
TRIM_NOMINAL = 0x8888
RANDOM_LIMIT_V = 0.92


def random_inputs(seed, count=8):
    """Differential inputs drawn evenly over +-0.92 V from a fixed seed."""
    values = np.random.default_rng(seed).uniform(-RANDOM_LIMIT_V, RANDOM_LIMIT_V, count)
    return {f"d{index + 1}": f"{value:.6f}" for index, value in enumerate(values)}


def transistor_run(folder, corner, conversions, inputs=None):
    header = spicerun.header_at(corner["header"])
    body = spicerun.deck_body(DECK, dict(inputs or {}, conversions=conversions))
    log = spicerun.run_deck(folder, "convert", "comet_sar converting eight DC inputs", header,
                            [corner["netlist"], spicerun.stdcell_netlist()], body, progress=True)
    figures = read_figures(log.splitlines())
    inputs, codes = read_conversions(figures, conversions)
    for name in ("power_uw", "vdd_power_uw", "vddd_power_uw", "vref_power_uw"):
        if name not in figures:
            raise FitError(f"{name} was not printed")
    return inputs, codes, figures


def model_codes(folder, corner, inputs):
    label = f"corner {corner['corner']}, nominal"
    front = front_end.FrontEnd(os.path.join(folder, "front_end"), spicerun.header_at(corner["header"]),
                               corner["netlist"], label)
    model = Model(os.path.join(folder, "model"))
    listing = os.path.join(folder, "model", "inputs.in")
    with open(listing, "w") as handle:
        handle.write("\n".join(f"{value:.9f}" for value in inputs) + "\n")
    lines = model.run("inputs", front.path, ["+mode=inputs", f"+in={listing}",
                                             f"+trim_p={TRIM_NOMINAL:04x}", f"+trim_n={TRIM_NOMINAL:04x}"])
    if len(lines) != len(inputs):
        raise ModelError(f"the model converted {len(lines)} of {len(inputs)} inputs")
    return [int(line.split()[1]) for line in lines], front


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--conversions", type=int, default=8, choices=range(2, 9), metavar="2..8",
                        help="fewer conversions give codes and power but no fit")
    parser.add_argument("--random", type=int, metavar="SEED",
                        help="inputs drawn over +-0.92 V from this seed in place of the eight fixed ones")
    args = parser.parse_args(argv)
    try:
        corner = spicerun.corner_environment()
        folder = corner["dir"]
        where = f"corner {corner['corner']}, sample {corner['seed'] or 'nominal'}"
        drawn = random_inputs(args.random) if args.random is not None else None
        inputs, codes, figures = transistor_run(folder, corner, args.conversions, drawn)
        checked = decisions.report(os.path.join(folder, "convert_waves.txt"))
        if args.conversions == 8:
            error = fit_error_lsb(inputs, codes)
        else:
            check_conversions(inputs, codes, args.conversions)
            error = None
        modelled = None
        if not corner["seed"]:
            modelled, front = model_codes(folder, corner, inputs)
    except (SpiceError, ModelError, FitError, OSError, ValueError) as problem:
        print(f"convert: {problem}", file=sys.stderr)
        return 1

    print(f"# {where}: whole converter on transistors, extracted array, synthesized logic")
    if drawn:
        print(f"# inputs drawn from seed {args.random}")
    for index, (vin, code) in enumerate(zip(inputs, codes)):
        line = f"# {vin:+.4f} V -> {int(code)}"
        if modelled is not None:
            line += f", model {modelled[index]}"
        print(line)
    for line in checked:
        print(line)
    for name in ("power_uw", "vdd_power_uw", "vddd_power_uw", "vref_power_uw"):
        print(f"{name} = {figures[name]:.4f}")
    if error is not None:
        print(f"fit_error_lsb = {error:.4f}")
    else:
        print(f"# {args.conversions} conversions: no fit")
    if modelled is not None:
        for line in front.summary():
            print(line)
        print("# code_diff_lsb: model against transistors on the same inputs, trim code 8")
        print(f"code_diff_lsb = {max(abs(model - int(code)) for model, code in zip(modelled, codes))}")
    else:
        print("# the model is compared at each corner's nominal run only")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
