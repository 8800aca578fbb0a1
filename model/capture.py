"""A tester stand-in for the trim procedure: the model converts a ramp, or the segments of a plan, and writes a capture.

Used as the --device and --local-device commands of `python3 -m
comet_sar.trim search`, with the front-end parameters of one corner and
sample (the parameters.txt that the model bench leaves in its run folder).
"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import numpy as np  # noqa: E402

from comet_sar import carries, trim  # noqa: E402
from run_model import Model, ModelError  # noqa: E402


def local(model, args, words, codes_p, codes_n):
    """Every step of every segment converted plan.repeats times in turn, with noise."""
    plan = carries.read_plan(args.segments)
    inputs = np.concatenate([np.repeat(plan.inputs(index), plan.repeats) for index in range(len(plan.starts))])
    listing = os.path.join(model.folder, "local_inputs.txt")
    np.savetxt(listing, inputs, fmt="%.9f")
    lines = model.run("local", os.path.abspath(args.params),
                      ["+mode=inputs", "+noise", f"+in={listing}", f"+trim_p={words[0]:04x}",
                       f"+trim_n={words[1]:04x}"], args.seed)
    if len(lines) != inputs.size:
        raise ModelError(f"the model converted {len(lines)} of {inputs.size} inputs")
    codes = np.array([int(line.split()[1]) for line in lines]).reshape(-1, plan.repeats)
    per_segment = np.split(codes, np.cumsum(plan.counts)[:-1])
    carries.write_local_capture(args.capture, args.die, codes_p, codes_n, plan, per_segment)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--params", required=True, help="front-end parameter file")
    parser.add_argument("--trim-p", required=True, help="TRIM_P word, e.g. 0x8888")
    parser.add_argument("--trim-n", required=True, help="TRIM_N word")
    parser.add_argument("--capture", required=True)
    parser.add_argument("--die", default="model")
    parser.add_argument("--start", type=float, default=-0.95)
    parser.add_argument("--step", type=float, default=0.25e-3)
    parser.add_argument("--count", type=int, default=7601)
    parser.add_argument("--repeats", type=int, default=8)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--segments", help="segment plan of a local capture, in place of the ramp")
    args = parser.parse_args(argv)
    try:
        words = [int(args.trim_p, 16), int(args.trim_n, 16)]
        if not all(0 <= word < 1 << 16 for word in words):
            raise ValueError("trim words are 16 bits")
        if not os.path.exists(args.params):
            raise ModelError(f"{args.params} not found")
        model = Model(os.path.join(os.path.dirname(os.path.abspath(args.capture)), "capture_model"))
        codes_p, codes_n = trim.word_codes(words[0]), trim.word_codes(words[1])
        if args.segments:
            local(model, args, words, codes_p, codes_n)
            return 0
        lines = model.run("ramp", os.path.abspath(args.params),
                          ["+mode=ramp", "+noise", f"+start={args.start}", f"+step={args.step}",
                           f"+count={args.count}", f"+repeats={args.repeats}",
                           f"+trim_p={words[0]:04x}", f"+trim_n={words[1]:04x}"], args.seed)
        inputs = [float(line.split()[0]) for line in lines]
        codes = [[int(field) for field in line.split()[1:]] for line in lines]
        trim.write_capture(args.capture, args.die, codes_p, codes_n, inputs, codes)
    except (ModelError, ValueError, OSError, trim.CaptureError) as error:
        print(f"capture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
