"""The model bench: front end on transistors, then the real-number model's linearity and ENOB.

Run by signoff at each corner and sample. The trim is searched at 1.2 V and
27 C on the corner's process with the sample's mismatch, and the codes found
are held at the corner's own supply and temperature.
"""

import argparse
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import front_end  # noqa: E402
from comet_sar import carries, linearity, spicerun, trim  # noqa: E402
from comet_sar.spicerun import SpiceError  # noqa: E402

LSB_V = 2.0 / 1024
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
RAMP_LIMIT_V = 0.96
STEPS_PER_LSB = 16
SINE_COUNT = 2048
SINE_CYCLES = 67
SINE_BACKOFF = 0.97
SOURCES = ["model/comet_sar_model.sv", "model/model_tb.sv"]

# conversions per ramp step of the trim search's captures; the tester's
# recommended ramp takes 8, CI takes 2 to save time (make trim-ramp runs 8)
TRIM_REPEATS = 2


class ModelError(RuntimeError):
    """The model could not be built or run, with the reason."""


class Model:
    """The compiled model with its bench, run in one folder."""

    def __init__(self, folder):
        self.folder = folder
        os.makedirs(folder, exist_ok=True)
        self.binary = os.path.join(folder, "model.vvp")
        sources = [os.path.join(ROOT, source) for source in SOURCES]
        result = subprocess.run(["iverilog", "-g2012", "-o", self.binary] + sources,
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(self.binary):
            raise ModelError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")

    def run(self, name, params, arguments, seed=1):
        out = os.path.join(self.folder, f"{name}.txt")
        command = ["vvp", "-n", self.binary, f"+params={params}", f"+seed={seed}", f"+out={out}"] + arguments
        result = subprocess.run(command, capture_output=True, text=True, cwd=self.folder)
        with open(os.path.join(self.folder, f"{name}.log"), "w") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout or not os.path.exists(out):
            raise ModelError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-300:]}")
        with open(out) as handle:
            return handle.read().splitlines()


def trim_repeats():
    text = os.environ.get("COMET_SAR_TRIM_REPEATS", str(TRIM_REPEATS))
    if not text.isdigit() or int(text) < 1:
        raise ModelError(f"COMET_SAR_TRIM_REPEATS {text!r} is not a count of conversions")
    return int(text)


def trim_search(folder, params, die, seed, repeats):
    """Trim words that the tester's search chooses on the model of the die, and its refusal if any.

    The model converts each capture with noise, as capture.py does for `make
    trim-demo`. A die that the search refuses keeps the codes of its last
    capture, so that the linearity at those codes is still judged.
    """
    captures = os.path.join(folder, "trim")
    os.makedirs(captures, exist_ok=True)
    template = (f"{sys.executable} {os.path.join(ROOT, 'model', 'capture.py')} --params {params} --die {die}"
                f" --repeats {repeats} --seed {seed} --trim-p {{trim_p}} --trim-n {{trim_n}} --capture {{capture}}")
    device, local_device = trim.command_devices(template, template + " --segments {segments}", die, captures)
    taken = []

    def guarded(take):
        def model_die(*arguments):
            try:
                capture = take(*arguments)
            except trim.TrimError as error:
                raise ModelError(f"the model could not take a capture: {error}") from None
            taken.append(capture)
            return capture
        return model_die

    lines = []
    try:
        result = trim.search(guarded(device), guarded(local_device), die, log=lines.append)
    except trim.TrimError as refusal:
        if not taken:
            raise ModelError(f"the trim search took no capture: {refusal}") from None
        last = taken[-1]
        return (trim.trim_word(last.trim_p), trim.trim_word(last.trim_n)), lines, str(refusal), taken
    return (trim.trim_word(result.trim_p), trim.trim_word(result.trim_n)), lines, None, taken


def ramp(model, name, params, words, steps_per_lsb):
    step = LSB_V / steps_per_lsb
    count = int(round(2 * RAMP_LIMIT_V / step)) + 1
    lines = model.run(name, params, ["+mode=ramp", f"+start={-RAMP_LIMIT_V}", f"+step={step:.9g}",
                                     f"+count={count}", "+repeats=1", f"+trim_p={words[0]:04x}",
                                     f"+trim_n={words[1]:04x}"])
    if len(lines) != count:
        raise ModelError(f"ramp {name} gave {len(lines)} of {count} steps")
    inputs = [float(line.split()[0]) for line in lines]
    codes = [[int(field) for field in line.split()[1:]] for line in lines]
    return inputs, codes


def linearity_of(inputs, codes):
    """Largest DNL and INL over the measured codes, INL from the edges' best-fit line."""
    levels = linearity.transition_levels(inputs, codes)
    _, worst_dnl = linearity.worst(linearity.dnl(levels))
    _, worst_inl = linearity.worst(linearity.edge_inl(levels))
    return abs(worst_dnl), abs(worst_inl), levels, linearity.missing_codes(codes)


def dnl_beside(untrimmed, trimmed):
    """DNL at code 8 and after trim, side by side, and whether the trim left the die worse."""
    lines = []
    for name, levels in (("code 8", untrimmed), ("trimmed", trimmed)):
        dnl = linearity.dnl(levels)
        code, worst = linearity.worst(dnl)
        carry_code, carry = linearity.worst(dnl[carries.CARRY_CODES])
        lines.append(f"# dnl {name:8s} {abs(worst):.3f} LSB ({worst:+.3f} at code {code}), worst carry code "
                     f"{carries.CARRY_CODES[carry_code]} {carry:+.3f}")
    before = abs(linearity.worst(linearity.dnl(untrimmed))[1])
    after = abs(linearity.worst(linearity.dnl(trimmed))[1])
    if after > before:
        lines.append(f"# the trim leaves this die worse than code 8, by {after - before:.3f} LSB of DNL")
    else:
        lines.append(f"# the trim leaves this die no worse than code 8 ({before - after:.3f} LSB less DNL)")
    return lines


def enob(codes):
    """ENOB of a coherent sine from its spectrum, every bin but DC and the signal's as noise."""
    samples = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = spectrum[SINE_CYCLES]
    noise = spectrum[1:].sum() - signal
    if signal <= 0 or noise <= 0:
        raise ModelError("the sine record has no signal or no noise")
    sinad = 10 * math.log10(signal / noise)
    return (sinad - 1.76) / 6.02, sinad


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        corner = spicerun.corner_environment()
        folder = os.path.abspath(args.folder or corner["dir"])
        seed = int(corner["seed"] or 0)
        label = f"corner {corner['corner']}, sample {corner['seed'] or 'nominal'}"
        header = spicerun.header_at(corner["header"])
        front = front_end.FrontEnd(os.path.join(folder, "front_end"), header, corner["netlist"], label)
        for line in front.summary():
            print(line)

        # trim search at the tester's supply and temperature, with every
        # front-end bench run there on the corner's process
        if float(corner["vdd"]) == TRIM_VDD and float(corner["temp"]) == TRIM_TEMP:
            trim_params = front.path
        else:
            trim_header = spicerun.header_at(corner["header"], TRIM_VDD, TRIM_TEMP)
            trim_front = front_end.FrontEnd(os.path.join(folder, "front_end_trim"), trim_header,
                                            corner["netlist"], f"{label} at 1.2 V and 27 C")
            trim_params = trim_front.path
            for line in trim_front.summary():
                print("# at 1.2 V and 27 C for the trim search:" + line[1:])

        model = Model(os.path.join(folder, "model"))
        die = f"model_{corner['corner']}_{seed}"
        repeats = trim_repeats()
        words, search_log, refusal, captures = trim_search(folder, trim_params, die, seed or 1, repeats)
        for line in search_log:
            print(f"# trim search: {line}")

        inputs, codes = ramp(model, "ramp_untrimmed", front.path, (0x8888, 0x8888), STEPS_PER_LSB)
        dnl_untrimmed, inl_untrimmed, levels_untrimmed, missing_untrimmed = linearity_of(inputs, codes)
        inputs, codes = ramp(model, "ramp_trimmed", front.path, words, STEPS_PER_LSB)
        dnl_trimmed, inl_trimmed, levels, missing_trimmed = linearity_of(inputs, codes)

        # the tester's own analysis of a capture that the model wrote
        capture = os.path.join(folder, "model", "trimmed.cap")
        codes_p, codes_n = trim.word_codes(words[0]), trim.word_codes(words[1])
        trim.write_capture(capture, "model", codes_p, codes_n, inputs, codes)
        analysed = subprocess.run([sys.executable, "-m", "comet_sar.trim", "analyse", capture],
                                  capture_output=True, text=True,
                                  env=dict(os.environ, PYTHONPATH=os.path.join(ROOT, "python")))
        if analysed.returncode != 0:
            raise ModelError(f"the trim procedure could not read the model's capture: {analysed.stderr.strip()}")
        for line in analysed.stdout.splitlines():
            print(f"# trim analyse: {line}")

        full_scale = min(-levels[1], levels[1023])
        amplitude = SINE_BACKOFF * full_scale
        sine = model.run("sine", front.path, ["+mode=sine", "+noise", f"+count={SINE_COUNT}",
                                              f"+cycles={SINE_CYCLES}", f"+amplitude={amplitude:.6f}",
                                              f"+trim_p={words[0]:04x}", f"+trim_n={words[1]:04x}"], seed)
        bits, sinad = enob([int(line) for line in sine])
        beside = dnl_beside(levels_untrimmed, levels)
    except (SpiceError, ModelError, linearity.LinearityError, trim.CaptureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    ramps = sum(isinstance(capture, trim.Capture) for capture in captures)
    conversions = sum(capture.codes.size if isinstance(capture, trim.Capture) else capture.plan().conversions()
                      for capture in captures)
    if refusal:
        print(f"# trim search refused the die after {len(captures)} captures: {refusal}")
        print(f"# dnl_trimmed is given at the codes of its last capture: TRIM_P 0x{words[0]:04x}, TRIM_N 0x{words[1]:04x}")
    else:
        print(f"# trim search at 1.2 V and 27 C chose TRIM_P 0x{words[0]:04x}, TRIM_N 0x{words[1]:04x} in {ramps} ramp "
              f"captures of {repeats} conversions per step and {len(captures) - ramps} local "
              f"capture{'' if len(captures) - ramps == 1 else 's'} of {trim.LOCAL_REPEATS}, {conversions} conversions in all")
    for line in beside:
        print(line)
    print(f"# missing codes: untrimmed {missing_untrimmed or 'none'}, trimmed {missing_trimmed or 'none'}")
    print(f"# sine at {amplitude:.4f} V ({20 * math.log10(SINE_BACKOFF):.2f} dB below the {full_scale:.4f} V "
          f"full scale), SINAD {sinad:.2f} dB, with kT/C and comparator noise from .noise (estimates)")
    print(f"# model figures ({label}), on the model with front-end parameters from the transistors")
    print(f"dnl_untrimmed_lsb = {dnl_untrimmed:.4f}")
    print(f"inl_untrimmed_lsb = {inl_untrimmed:.4f}")
    print(f"dnl_trimmed_lsb = {dnl_trimmed:.4f}")
    print(f"inl_trimmed_lsb = {inl_trimmed:.4f}")
    print(f"enob_bits = {bits:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
