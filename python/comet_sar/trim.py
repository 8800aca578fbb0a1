"""Production trim of the comet_sar capacitor DAC from ramp captures."""

import argparse
import itertools
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field

import numpy as np

from comet_sar import carries, linearity
from comet_sar.carries import DIE_NAME, CaptureError, check_trim, parse_codes
from comet_sar.linearity import CODES, LinearityError, TRIMMED

CAPTURE_TITLE = "comet_sar trim capture"
CAPTURE_VERSION = 1
RESULT_TITLE = "comet_sar trim result"
RESULT_VERSION = 2
HEADER = ("die", "trim_p", "trim_n", "ramp_start", "ramp_step", "ramp_count", "repeats")

NOMINAL_CODE = 8
TRIM_CODES = 16
LABELS = [f"{half} C{index}" for half in "PN" for index in TRIMMED]

# The nominal step only sizes the first move. Every later move uses the step
# measured from the captures.
GUESS_STEP_LSB = 0.1
PROBE_CODES = 3
STEP_RANGE_LSB = (0.02, 0.5)
HYSTERESIS_STEPS = 0.5
MAX_CAPTURES = 6

# local captures: one carry width to about 0.03 LSB, and the band within
# which a capture's worst carry counts as good as the best one's
LOCAL_REPEATS = 22
SEGMENT_MARGIN_LSB = 1.25
ACCEPT_LSB = 0.085
CARRY_HYSTERESIS_STEPS = 0.25
FULL_CAPTURES = 2


class TrimError(RuntimeError):
    """The search cannot choose trim codes, with the reason."""


def trim_word(codes):
    word = 0
    for code in codes:
        word = word << 4 | code
    return word


def word_codes(word):
    return [word >> shift & 15 for shift in (12, 8, 4, 0)]


@dataclass
class Capture:
    path: str
    die: str
    trim_p: list
    trim_n: list
    start: float
    step: float
    count: int
    repeats: int
    inputs: np.ndarray
    codes: np.ndarray


# capture files

def write_capture(path, die, trim_p, trim_n, inputs, codes_per_step):
    """One ramp capture, with trim codes C8 first and a list of repeated codes per input."""
    if not isinstance(die, str) or not DIE_NAME.match(die):
        raise ValueError(f"die name {die!r} must be one word of letters, digits and _.+-")
    trim_p = check_trim("trim_p", trim_p)
    trim_n = check_trim("trim_n", trim_n)
    try:
        x = linearity.check_inputs(inputs, minimum=2)
        codes = linearity.check_codes(codes_per_step, steps=len(x))
    except LinearityError as error:
        raise ValueError(str(error)) from None

    step = (x[-1] - x[0]) / (x.size - 1)
    off = np.flatnonzero(np.abs(x - (x[0] + step * np.arange(x.size))) > step / 2)
    if off.size:
        raise ValueError(f"input {x[off[0]]:.7g} V of step {off[0]} is off the even ramp from "
                         f"{x[0]:.7g} V to {x[-1]:.7g} V")
    lines = [f"{CAPTURE_TITLE} {CAPTURE_VERSION}",
             f"die {die}",
             "trim_p " + " ".join(str(code) for code in trim_p),
             "trim_n " + " ".join(str(code) for code in trim_n),
             f"ramp_start {x[0]:.9g}",
             f"ramp_step {step:.9g}",
             f"ramp_count {x.size}",
             f"repeats {codes.shape[1]}"]
    lines += [f"{value:.7f} " + " ".join(map(str, row)) for value, row in zip(x, codes.tolist())]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def read_capture(path):
    """Capture from its file, or CaptureError naming the file, line and fault.

    A version-2 file is a local capture of the carry codes and is read by
    comet_sar.carries.
    """
    def fail(line, what):
        raise CaptureError(f"{path}:{line}: {what}")

    lines = carries.read_lines(path, fail)

    # title
    title = lines[0].split()
    if " ".join(title[:3]) != CAPTURE_TITLE or len(title) != 4:
        fail(1, f"first line must be '{CAPTURE_TITLE} {CAPTURE_VERSION}'")
    if title[3] == str(carries.LOCAL_VERSION):
        return carries.read_local_capture(path)
    if title[3] != str(CAPTURE_VERSION):
        fail(1, f"capture version {title[3]!r}, this reader knows versions {CAPTURE_VERSION} and "
                f"{carries.LOCAL_VERSION}")

    # header
    header, number = carries.read_header(lines, HEADER, "the ramp data", fail)

    # ramp steps
    count, repeats = header["ramp_count"], header["repeats"]
    start, step = header["ramp_start"], header["ramp_step"]
    inputs, codes = [], []
    for number, _, words in carries.data_lines(lines, number):
        if len(inputs) == count:
            fail(number, f"more ramp steps than ramp_count {count}")
        if len(words) != repeats + 1:
            fail(number, f"{len(words) - 1} codes, repeats is {repeats}")
        try:
            value = float(words[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            fail(number, f"input {words[0]!r} is not a number")
        expected = start + len(inputs) * step
        if inputs and value <= inputs[-1]:
            fail(number, f"input {value:.7g} V does not rise from {inputs[-1]:.7g} V")
        if abs(value - expected) > step / 2:
            fail(number, f"input {value:.7g} V is off the ramp, step {len(inputs)} should be {expected:.7g} V")
        inputs.append(value)
        codes.append(parse_codes(words[1:], lambda what: fail(number, what)))
    if len(inputs) < count:
        fail(len(lines) + 1, f"file ends after {len(inputs)} of {count} ramp steps")

    return Capture(str(path), header["die"], header["trim_p"], header["trim_n"], start, step, count,
                   repeats, np.array(inputs), np.array(codes, dtype=int))


# linearity of one capture

@dataclass
class Analysis:
    first: int
    last: int
    dnl: np.ndarray
    dnl_code: int
    dnl_worst: float
    inl: np.ndarray
    inl_input: float
    inl_worst: float
    inl_edges: np.ndarray
    inl_edges_code: int
    inl_edges_worst: float
    missing: list
    offset_lsb: float
    offset_mv: float
    gain: float
    slope: float
    weights: linearity.WeightFit
    levels: np.ndarray

    def errors(self, lsb=None):
        """Trimmed capacitors against their carry targets, in LSB, P C8..C5 then N C8..C5."""
        return self.weights.carry_errors(lsb)


def analyse(capture):
    """DNL, INL, missing codes, offset, gain and weight errors of one capture."""
    try:
        levels = linearity.transition_levels(capture.inputs, capture.codes)
        first, last = linearity.measured_edges(levels)
        dnl = linearity.dnl(levels)
        dnl_code, dnl_worst = linearity.worst(dnl)

        usable = linearity.unclipped(capture.codes)
        if usable.sum() < 3:
            raise LinearityError("fewer than three ramp steps clear of codes 0 and 1023")
        averages = linearity.average_codes(capture.codes)
        residual, (intercept, slope) = linearity.inl(capture.inputs[usable], averages[usable])
        inl = np.full(capture.count, np.nan)
        inl[usable] = residual
        inl_step, inl_worst = linearity.worst(inl)
        inl_edges = linearity.edge_inl(levels)
        inl_edges_code, inl_edges_worst = linearity.worst(inl_edges)

        weights = linearity.fit_weights(levels)
    except LinearityError as error:
        raise CaptureError(f"{capture.path}: {error}") from None

    # offset is where the fit crosses the edge into 512, which lies at zero input when ideal
    offset_lsb = CODES // 2 - 0.5 - intercept
    return Analysis(first, last, dnl, dnl_code, dnl_worst, inl, float(capture.inputs[inl_step]), inl_worst,
                    inl_edges, inl_edges_code, inl_edges_worst,
                    linearity.missing_codes(capture.codes), offset_lsb, 1e3 * offset_lsb / slope,
                    slope * 2.0 / CODES, slope, weights, levels)


def signed(values, width=6, digits=2):
    return " ".join(f"{value:+{width}.{digits}f}" for value in values)


def report(capture, analysis):
    missing = " ".join(map(str, analysis.missing)) if analysis.missing else "none"
    errors = analysis.errors()
    return [
        f"capture  {capture.path}",
        f"die      {capture.die}",
        f"trim_p   0x{trim_word(capture.trim_p):04x} ({' '.join(map(str, capture.trim_p))})",
        f"trim_n   0x{trim_word(capture.trim_n):04x} ({' '.join(map(str, capture.trim_n))})",
        f"ramp     {capture.count} steps of {1e3 * capture.step:.4g} mV from {capture.start:+.4f} V,"
        f" {capture.repeats} repeats",
        f"edges    {analysis.first} to {analysis.last} measured",
        f"dnl      {abs(analysis.dnl_worst):.3f} LSB ({analysis.dnl_worst:+.3f} at code {analysis.dnl_code})",
        f"inl      {abs(analysis.inl_worst):.3f} LSB ({analysis.inl_worst:+.3f} at {analysis.inl_input:+.4f} V),"
        " averaged code less the fitted line",
        f"edge inl {abs(analysis.inl_edges_worst):.3f} LSB ({analysis.inl_edges_worst:+.3f} at code"
        f" {analysis.inl_edges_code}), code edges less their fitted line",
        f"missing  {missing}",
        f"offset   {analysis.offset_lsb:+.3f} LSB ({analysis.offset_mv:+.3f} mV at the input)",
        f"gain     {analysis.gain:.4f} ({analysis.slope:.2f} codes/V)",
        f"weights  fit residual {analysis.weights.residual:.3f} LSB rms",
        "error    " + " ".join(f"{f'C{index}':>7}" for index in TRIMMED) + "  LSB",
        "  P      " + signed(errors[:4], width=7, digits=3),
        "  N      " + signed(errors[4:], width=7, digits=3),
    ]


# trim search

@dataclass
class Search:
    die: str
    trim_p: list
    trim_n: list
    step: float
    captures: list = field(default_factory=list)
    analyses: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    widths: list = field(default_factory=list)
    accepted: carries.CarryWidths = None

    @property
    def untrimmed(self):
        return self.analyses[0]

    def conversions(self):
        return sum(capture.codes.size if isinstance(capture, Capture) else capture.plan().conversions()
                   for capture in self.captures)


def measured_step(history):
    """Step per code common to the eight capacitors, from every capture so far.

    Each capacitor keeps its own intercept, so only the code changes of a
    capacitor against its own errors count.
    """
    codes = np.array([entry[0] for entry in history], dtype=float)
    errors = np.array([entry[1] for entry in history])
    spread = codes - codes.mean(axis=0)
    moved = np.sum(spread ** 2)
    if moved == 0:
        raise TrimError("no capacitor has been captured at two codes, so the step cannot be measured")
    step = float(np.sum(spread * (errors - errors.mean(axis=0))) / moved)

    if abs(step) < STEP_RANGE_LSB[0]:
        raise TrimError(f"the trim barely moves the weights ({step:+.3f} LSB per code, at least "
                        f"{STEP_RANGE_LSB[0]} expected), check that the trim reaches the array")
    if step < 0:
        raise TrimError(f"the weights move against the trim code ({step:+.3f} LSB per code), "
                        f"check that TRIM_P and TRIM_N reach the array in the right order")
    if step > STEP_RANGE_LSB[1]:
        raise TrimError(f"the trim moves the weights by {step:.3f} LSB per code, at most "
                        f"{STEP_RANGE_LSB[1]} expected")

    # one capacitor against the others, with room for noise and drift
    for index, label in enumerate(LABELS):
        own = np.sum(spread[:, index] ** 2)
        if own >= PROBE_CODES ** 2 / 2:
            slope = np.sum(spread[:, index] * (errors[:, index] - errors[:, index].mean())) / own
            if slope < -step / 2:
                raise TrimError(f"{label} moves against its trim code ({slope:+.3f} LSB per code, "
                                f"{step:+.3f} for the die), check its trim bits")
    return step


def estimate(points, step, code):
    """Error at a code from every capture of one capacitor, the nearest ones weighted most."""
    total = weight_sum = 0.0
    for captured, error in points:
        weight = 1.0 / (1 + abs(code - captured)) ** 2
        total += weight * (error + step * (code - captured))
        weight_sum += weight
    return total / weight_sum


def probe(errors):
    codes = []
    for error in errors:
        move = -round(error / GUESS_STEP_LSB)
        if abs(move) < PROBE_CODES:
            move = PROBE_CODES if error <= 0 else -PROBE_CODES
        codes.append(min(max(NOMINAL_CODE + move, 0), TRIM_CODES - 1))
    return codes


def choose(history, step):
    """Code of least estimated error for each capacitor, keeping the last code unless clearly worse."""
    current = history[-1][0]
    chosen = []
    for index in range(len(LABELS)):
        points = [(entry[0][index], entry[1][index]) for entry in history]
        estimates = [abs(estimate(points, step, code)) for code in range(TRIM_CODES)]
        best = int(np.argmin(estimates))
        if estimates[current[index]] <= estimates[best] + HYSTERESIS_STEPS * step:
            best = current[index]
        chosen.append(best)
    return chosen


def label_index(half, bit):
    return 4 * half + TRIMMED.index(bit)


def weight_index(half, bit):
    """Column of a trimmed capacitor in linearity.edge_terms, P C0..C8 then N C0..C8."""
    return half * linearity.CAPACITORS + bit


def predict_levels(reference, codes, step, lsb):
    """Edges of the carry pairs at new codes, from edges measured at other codes and the trim step."""
    levels = {}
    for code, (level, captured) in reference.items():
        terms = linearity.edge_terms(code)
        shift = sum(terms[weight_index(half, bit)] * (codes[label_index(half, bit)] - captured[label_index(half, bit)])
                    for half in (0, 1) for bit in TRIMMED)
        levels[code] = level + shift * step * lsb
    return levels


def carry_moves(codes, widths, step):
    """Codes that centre each carry group, from C5 up, and each group's predicted centre after the move.

    A carry code is as wide as its own capacitor less the lower capacitors of
    the other half, so each group is corrected by the moves already chosen
    for the other half's lower codes.
    """
    chosen = list(codes)
    centres = [0.0] * len(LABELS)
    for bit in sorted(TRIMMED):
        for half in (0, 1):
            index = label_index(half, bit)
            errors = widths.group(LABELS[index])
            lower = sum(chosen[label_index(1 - half, other)] - codes[label_index(1 - half, other)]
                        for other in TRIMMED if other < bit)
            centre = 0.5 * (errors.max() + errors.min()) - step * lower
            move = int(np.clip(-round(centre / step), -codes[index], TRIM_CODES - 1 - codes[index]))
            if abs(centre) - abs(centre + move * step) <= CARRY_HYSTERESIS_STEPS * step:
                move = 0
            chosen[index] = codes[index] + move
            centres[index] = centre + move * step
    return chosen, centres


def take(device, die, codes):
    trim_p, trim_n = codes[:4], codes[4:]
    capture = device(list(trim_p), list(trim_n))
    if isinstance(capture, (str, os.PathLike)):
        capture = read_capture(capture)
    if not isinstance(capture, Capture):
        raise TrimError(f"the device returned {type(capture).__name__}, not a ramp capture")
    check_capture(capture, die, trim_p, trim_n)
    return capture


def take_local(device, die, codes, plan):
    trim_p, trim_n = codes[:4], codes[4:]
    capture = device(list(trim_p), list(trim_n), plan)
    if isinstance(capture, (str, os.PathLike)):
        capture = read_capture(capture)
    if not isinstance(capture, carries.LocalCapture):
        raise TrimError(f"the local device returned {type(capture).__name__}, not a local capture")
    check_capture(capture, die, trim_p, trim_n)
    carries.check_plan(capture, plan)
    return capture


def check_capture(capture, die, trim_p, trim_n):
    if capture.trim_p != list(trim_p) or capture.trim_n != list(trim_n):
        raise CaptureError(
            f"{capture.path}: trim_p {capture.trim_p} and trim_n {capture.trim_n} applied, "
            f"{list(trim_p)} and {list(trim_n)} asked for")
    if die is not None and capture.die != die:
        raise CaptureError(f"{capture.path}: die {capture.die}, {die} expected")


def search(device, local_device, die=None, max_captures=MAX_CAPTURES, log=None):
    """Trim codes for one die, from ramp captures and local captures of its carry codes.

    device(trim_p, trim_n) returns a ramp capture and local_device(trim_p,
    trim_n, plan) a local capture of the plan's segments, each as a capture
    or the path of its file. Two ramps set the codes coarsely from the fitted
    weights: one at code 8, and a probe that moves every capacitor by at
    least three codes, so that the step per code is measured. Local captures
    then set the 30 carry widths, C5 first, and the codes of a later local
    capture are accepted when its worst carry lies within ACCEPT_LSB of the
    best local capture's. Only codes that a local capture measured are
    returned.
    """
    if max_captures < FULL_CAPTURES + 1:
        raise ValueError(f"the search needs at least {FULL_CAPTURES + 1} captures")
    codes = [NOMINAL_CODE] * len(LABELS)
    history = []
    result = Search(die, [], [], 0.0)

    # coarse codes from the weight fit
    for number in range(1, FULL_CAPTURES + 1):
        capture = take(device, die, codes)
        analysis = analyse(capture)
        die = capture.die
        result.captures.append(capture)
        result.analyses.append(analysis)

        # The target is the average unit of the array at code 8, carried to later
        # captures by the untrimmed capacitors, because every code change moves
        # the total capacitance and so the attenuation of the top plates.
        if number == 1:
            ratio = analysis.weights.lsb() / analysis.weights.lsb_untrimmed()
        errors = analysis.errors(ratio * analysis.weights.lsb_untrimmed())
        history.append((list(codes), errors))
        if log:
            log(f"capture {number}: ramp, trim_p 0x{trim_word(codes[:4]):04x} trim_n 0x{trim_word(codes[4:]):04x}"
                f"  dnl {abs(analysis.dnl_worst):.3f}  inl {abs(analysis.inl_worst):.3f}"
                f"  errors P {signed(errors[:4])}  N {signed(errors[4:])}")
        if number == 1:
            codes = probe(errors)
        else:
            result.step = step = measured_step(history)
            ramp_codes, codes = codes, choose(history, step)

    # carry widths from local captures
    lsb = (analysis.levels[analysis.last] - analysis.levels[analysis.first]) / (analysis.last - analysis.first)
    needed = sorted({pair + offset for pair in carries.PAIRS for offset in (-1, 0, 1)})
    reference = {code: (float(analysis.levels[code]), ramp_codes) for code in needed}
    ramp_step = capture.step
    measured = []
    while len(result.captures) < max_captures:
        plan = carries.plan_segments(predict_levels(reference, codes, step, lsb), lsb, ramp_step,
                                     LOCAL_REPEATS, SEGMENT_MARGIN_LSB)
        capture = take_local(local_device, die, codes, plan)
        widths = carries.carry_widths(capture)
        result.captures.append(capture)
        result.widths.append(widths)
        worst_code, worst = widths.worst()
        measured.append((list(codes), abs(worst), widths))
        best = min(measured, key=lambda entry: entry[1])
        chosen, centres = carry_moves(codes, widths, step)
        if log:
            middles = [0.5 * (widths.group(label).max() + widths.group(label).min()) for label in LABELS]
            log(f"capture {len(result.captures)}: local, trim_p 0x{trim_word(codes[:4]):04x}"
                f" trim_n 0x{trim_word(codes[4:]):04x}  carry {abs(worst):.3f} at {worst_code}"
                f"  centres P {signed(middles[:4])}  N {signed(middles[4:])}")

        # the first local capture always sets the codes; a later one is accepted
        # when its worst carry is as good as the best one's, within ACCEPT_LSB
        if len(measured) == 1:
            accepted = chosen == codes
        else:
            accepted = abs(worst) <= best[1] + ACCEPT_LSB
        if accepted:
            result.trim_p, result.trim_n = codes[:4], codes[4:]
            result.accepted = widths
            result.die = die
            result.errors = [entry[1] for entry in history]
            return result

        if chosen == codes:
            chosen = list(best[0])
        for code, level in widths.levels.items():
            if code in reference:
                reference[code] = (level, list(codes))
        codes = chosen

    raise TrimError(f"no convergence in {max_captures} captures: the last capture had "
                    f"{measured[-1][0] if measured else history[-1][0]} and the search then chose {codes}")


# result file

def result_lines(result):
    untrimmed, widths = result.untrimmed, result.accepted
    code, worst = widths.worst()
    centres = [0.5 * (widths.group(label).max() + widths.group(label).min()) for label in LABELS]
    return [f"{RESULT_TITLE} {RESULT_VERSION}",
            f"die {result.die}",
            f"trim_p 0x{trim_word(result.trim_p):04x}",
            f"trim_n 0x{trim_word(result.trim_n):04x}",
            "codes_p " + " ".join(map(str, result.trim_p)),
            "codes_n " + " ".join(map(str, result.trim_n)),
            f"step_lsb {result.step:.4f}",
            f"captures {len(result.captures)}",
            f"conversions {result.conversions()}",
            f"carry_dnl_lsb {abs(worst):.3f}",
            f"carry_code {code}",
            "carry_centre_p_lsb " + " ".join(f"{value:+.3f}" for value in centres[:4]),
            "carry_centre_n_lsb " + " ".join(f"{value:+.3f}" for value in centres[4:]),
            f"dnl_untrimmed_lsb {abs(untrimmed.dnl_worst):.3f}",
            f"inl_untrimmed_lsb {abs(untrimmed.inl_worst):.3f}",
            f"inl_edges_untrimmed_lsb {abs(untrimmed.inl_edges_worst):.3f}",
            "missing_untrimmed " + (" ".join(map(str, untrimmed.missing)) if untrimmed.missing else "none")]


def read_result(path):
    """Die name and the two trim words of a result file."""
    def fail(line, what):
        raise CaptureError(f"{path}:{line}: {what}")

    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise CaptureError(f"{path}: cannot read: {error.strerror}") from None
    if not lines or lines[0].strip() != f"{RESULT_TITLE} {RESULT_VERSION}":
        fail(1, f"first line must be '{RESULT_TITLE} {RESULT_VERSION}'")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        key, _, rest = line.strip().partition(" ")
        values[key] = (number, rest.strip())
    result = {}
    for key in ("die", "trim_p", "trim_n"):
        if key not in values:
            fail(len(lines) + 1, f"{key} missing")
    result["die"] = values["die"][1]
    for key in ("trim_p", "trim_n"):
        number, text = values[key]
        if not re.match(r"^0x[0-9a-fA-F]{4}$", text):
            fail(number, f"{key} {text!r} is not a 16-bit hex word")
        result[key] = word_codes(int(text, 16))
    return result


# command line

def command_devices(template, local_template, die, folder):
    """The ramp device and the local device that run the tester's commands, numbering captures in turn."""
    for name, text, needed in (("device", template, ("{capture}",)),
                               ("local device", local_template, ("{capture}", "{segments}"))):
        for placeholder in needed:
            if placeholder not in text:
                raise TrimError(f"the {name} command has no {placeholder} placeholder")
    numbers = itertools.count(1)

    def run(text, trim_p, trim_n, plan=None):
        number = next(numbers)
        path = os.path.join(folder, f"{die}_{number}.cap")
        segments = os.path.join(folder, f"{die}_{number}.seg")
        for old in (path, segments):
            if os.path.exists(old):
                os.remove(old)
        if plan is not None:
            carries.write_plan(segments, plan)
        command = (text.replace("{trim_p}", f"0x{trim_word(trim_p):04x}")
                   .replace("{trim_n}", f"0x{trim_word(trim_n):04x}")
                   .replace("{die}", shlex.quote(die))
                   .replace("{segments}", shlex.quote(segments))
                   .replace("{capture}", shlex.quote(path)))
        result = subprocess.run(command, shell=True, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if result.returncode != 0:
            tail = (result.stderr or result.stdout).strip().splitlines()[-5:]
            raise TrimError(f"device command failed with exit status {result.returncode}: {command}"
                            + "".join(f"\n  {line}" for line in tail))
        if not os.path.exists(path):
            raise TrimError(f"device command wrote no capture: {command}")
        return read_capture(path)

    def device(trim_p, trim_n):
        return run(template, trim_p, trim_n)

    def local_device(trim_p, trim_n, plan):
        return run(local_template, trim_p, trim_n, plan)

    return device, local_device


def local_report(capture, widths):
    code, worst = widths.worst()
    lines = [f"capture  {capture.path}",
             f"die      {capture.die}",
             f"trim_p   0x{trim_word(capture.trim_p):04x} ({' '.join(map(str, capture.trim_p))})",
             f"trim_n   0x{trim_word(capture.trim_n):04x} ({' '.join(map(str, capture.trim_n))})",
             f"local    {len(capture.starts)} segments of {1e3 * capture.step:.4g} mV steps,"
             f" {capture.repeats} repeats, {capture.plan().conversions()} conversions",
             f"lsb      {1e3 * widths.lsb:.4f} mV, slope of the measured edges",
             f"carry    {abs(worst):.3f} LSB ({worst:+.3f} at code {code})",
             "width error of each carry code, LSB"]
    for label, codes in carries.GROUPS:
        errors = widths.group(label)
        lines.append(f"  {label}  " + "  ".join(f"{code}:{error:+.3f}" for code, error in zip(codes, errors)))
    return lines


def run_analyse(arguments):
    capture = read_capture(arguments.capture)
    if isinstance(capture, carries.LocalCapture):
        lines = local_report(capture, carries.carry_widths(capture))
    else:
        lines = report(capture, analyse(capture))
    for line in lines:
        print(line)


def run_search(arguments):
    if not DIE_NAME.match(arguments.die):
        raise TrimError(f"die name {arguments.die!r} must be one word of letters, digits and _.+-")

    def trim(folder):
        device, local_device = command_devices(arguments.device, arguments.local_device, arguments.die, folder)
        return search(device, local_device, arguments.die, arguments.max_captures, log=print)

    if arguments.captures:
        os.makedirs(arguments.captures, exist_ok=True)
        result = trim(arguments.captures)
    else:
        with tempfile.TemporaryDirectory(prefix="comet_sar_trim_") as folder:
            result = trim(folder)

    lines = result_lines(result)
    with open(arguments.out, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    for line in lines[1:]:
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m comet_sar.trim", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("analyse", help="linearity and weight errors of a ramp capture, "
                                                  "or the carry widths of a local capture")
    command.add_argument("capture")
    command.set_defaults(run=run_analyse)

    command = commands.add_parser("search", help="trim search on one die")
    command.add_argument("--device", required=True,
                         help="shell command that applies the ramp with {trim_p} and {trim_n} "
                              "(16-bit hex words) and writes {capture}, {die} is also filled in")
    command.add_argument("--local-device", required=True,
                         help="shell command that converts the segments listed in the file {segments} "
                              "at {trim_p} and {trim_n} and writes the local capture {capture}")
    command.add_argument("--die", required=True)
    command.add_argument("--out", required=True, help="result file")
    command.add_argument("--captures", help="folder that keeps the captures (default: removed)")
    command.add_argument("--max-captures", type=int, default=MAX_CAPTURES)
    command.set_defaults(run=run_search)

    arguments = parser.parse_args(argv)
    if arguments.command == "search" and arguments.max_captures < FULL_CAPTURES + 1:
        parser.error(f"--max-captures must be at least {FULL_CAPTURES + 1}")
    try:
        arguments.run(arguments)
    except (CaptureError, TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
