"""The convert bench: eight DC inputs through the whole converter on transistors, and the model on the same inputs.

Run by signoff at each corner and sample. At a corner's nominal run the
front end is characterised at the same corner and the real-number model
converts the inputs that the transistors saw, so that the raw codes can be
compared.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import clock_gate  # noqa: E402
import decisions  # noqa: E402
import front_end  # noqa: E402
from comet_sar import spicerun  # noqa: E402
from comet_sar.fit import FitError, check_conversions, fit_error_lsb, read_conversions, read_figures  # noqa: E402
from comet_sar.spicerun import SpiceError  # noqa: E402
from run_logic import RunError, kit_cells  # noqa: E402
from run_model import Model, ModelError  # noqa: E402

DECK = "benches/convert.sp"
TRIM_NOMINAL = 0x8888
RANDOM_LIMIT_V = 0.92
CELL_NETLIST = "build/synth/sar_ctrl.spice"
COSIM_NETLIST = "build/synth/sar_ctrl_cosim.spice"
COSIM_CORE = "build/synth/sar_ctrl_core.v"
VIEWS = {
    "transistors": "sar_ctrl on transistors",
    "cosim": "sar_ctrl's gates in Icarus through d_cosim, its interface cells on transistors",
}


def random_inputs(seed, count=8):
    """Differential inputs drawn evenly over +-0.92 V from a fixed seed."""
    values = np.random.default_rng(seed).uniform(-RANDOM_LIMIT_V, RANDOM_LIMIT_V, count)
    return {f"d{index + 1}": f"{value:.6f}" for index, value in enumerate(values)}


def compile_core(folder):
    """The gate core as a vvp image in the run folder, where d_cosim looks for it."""
    image = os.path.join(folder, "sar_ctrl_core.vvp")
    sources = [os.path.join(ROOT, COSIM_CORE)] + [str(path) for path in kit_cells(Path(folder))]
    command = ["iverilog", "-g2012", "-s", "sar_ctrl_core", "-o", image] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise SpiceError(f"iverilog failed on the gate core: {result.stderr.strip()}")


def logic_view(body, view, folder):
    """Deck lines with sar_ctrl's netlist of the view, the core compiled where it is needed."""
    if view == "transistors":
        return body
    compile_core(folder)
    target = os.path.join(ROOT, CELL_NETLIST)
    lines = [line.replace(target, os.path.join(ROOT, COSIM_NETLIST)) if line.split()[1:] == [target] else line
             for line in body]
    if lines == body:
        raise SpiceError(f"the deck does not include {CELL_NETLIST}")
    return lines


def converter_run(folder, corner, conversions, view, inputs=None):
    header = spicerun.header_at(corner["header"])
    body = spicerun.deck_body(DECK, dict(inputs or {}, conversions=conversions))
    body = clock_gate.name_enable(logic_view(body, view, folder), os.path.join(ROOT, CELL_NETLIST))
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
    parser.add_argument("--logic", choices=("auto",) + tuple(VIEWS), default="auto",
                        help="view of sar_ctrl; auto takes transistors at a nominal run and cosim with mismatch")
    args = parser.parse_args(argv)
    try:
        corner = spicerun.corner_environment()
        folder = corner["dir"]
        where = f"corner {corner['corner']}, sample {corner['seed'] or 'nominal'}"
        view = args.logic if args.logic != "auto" else ("cosim" if corner["seed"] else "transistors")
        drawn = random_inputs(args.random) if args.random is not None else None
        inputs, codes, figures = converter_run(folder, corner, args.conversions, view, drawn)
        checked = decisions.report(os.path.join(folder, "convert_waves.txt"))
        gate = clock_gate.report(os.path.join(folder, "clock_gate.txt"))
        if args.conversions == 8:
            error = fit_error_lsb(inputs, codes)
        else:
            check_conversions(inputs, codes, args.conversions)
            error = None
        modelled = None
        if not corner["seed"]:
            modelled, front = model_codes(folder, corner, inputs)
    except (SpiceError, ModelError, FitError, RunError, OSError, ValueError) as problem:
        print(f"convert: {problem}", file=sys.stderr)
        return 1

    print(f"# {where}: analog blocks on transistors, drawn cells extracted, {VIEWS[view]}")
    print(f"# logic view: {view}")
    if drawn:
        print(f"# inputs drawn from seed {args.random}")
    for index, (vin, code) in enumerate(zip(inputs, codes)):
        line = f"# {vin:+.4f} V -> {int(code)}"
        if modelled is not None:
            line += f", model {modelled[index]}"
        print(line)
    for line in checked:
        print(line)
    if view == "transistors":
        for line in gate:
            print(line)
        for name in ("power_uw", "vdd_power_uw", "vddd_power_uw", "vref_power_uw"):
            print(f"{name} = {figures[name]:.4f}")
    else:
        # the enable leaves the core after its fixed output delay, so this is
        # no margin of the logic, and VDDD feeds only the interface cells
        print(gate[0].replace("# CMP_CLK gate:", "# CMP_CLK gate, enable from the core's fixed delay:"))
        for name in ("vdd_power_uw", "vref_power_uw"):
            print(f"{name} = {figures[name]:.4f}")
        print(f"# VDDD {figures['vddd_power_uw']:.4f} uW in the interface cells alone; no power total with the core in Icarus")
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
