"""Widths of the carry codes of the trimmed capacitors, from short ramp segments around each carry."""

import math
import re
from dataclasses import dataclass

import numpy as np

from comet_sar import linearity
from comet_sar.linearity import CODES, LinearityError, TRIMMED

LOCAL_TITLE = "comet_sar trim capture"
LOCAL_VERSION = 2
PLAN_TITLE = "comet_sar trim segments"
PLAN_VERSION = 1
LOCAL_HEADER = ("die", "trim_p", "trim_n", "ramp_step", "repeats", "segments")
PLAN_HEADER = ("ramp_step", "repeats")
DIE_NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")
CODE = re.compile(r"^-?[0-9]+$")
TRIM_CODES = 16


class CaptureError(ValueError):
    """A capture file that cannot be used, with its file and line."""


def carry_codes(index):
    """Carry codes that P capacitor index widens, in rising order."""
    return [(high << (index + 2)) | (1 << (index + 1)) for high in range(1 << (8 - index))]


GROUPS = ([(f"P C{index}", carry_codes(index)) for index in TRIMMED]
          + [(f"N C{index}", [code - 1 for code in carry_codes(index)]) for index in TRIMMED])
CARRY_CODES = sorted(code for _, codes in GROUPS for code in codes)
PAIRS = [code for code in CARRY_CODES if code % 2 == 0]


def volts(value):
    """Seven decimals, or nine where the value needs them, so a start reads back as written."""
    text = f"{value:.9f}"
    return text[:-2] if text.endswith("00") else text


def segment_end(start, count, step):
    return start + (count - 1) * step


# segment plans

@dataclass
class Plan:
    step: float
    repeats: int
    starts: list
    counts: list

    def inputs(self, index):
        return self.starts[index] + self.step * np.arange(self.counts[index])

    def conversions(self):
        return sum(self.counts) * self.repeats


def check_count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise ValueError(f"{name} {value!r} must be a whole number of at least {minimum}")
    return int(value)


def check_positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} {value!r} must be a positive number")
    return number


def check_segments(plan):
    """ValueError unless the plan has rising segments of two or more steps, each clear of the one before."""
    check_positive("ramp step", plan.step)
    check_count("repeats", plan.repeats, 1)
    if len(plan.starts) != len(plan.counts):
        raise ValueError(f"{len(plan.starts)} segment starts for {len(plan.counts)} counts")
    if not plan.starts:
        raise ValueError("the plan has no segments")
    for index, (start, count) in enumerate(zip(plan.starts, plan.counts)):
        number = index + 1
        if not math.isfinite(start):
            raise ValueError(f"segment {number} starts at {start}")
        check_count(f"segment {number} count", count, 2)
        if index:
            end = segment_end(plan.starts[index - 1], plan.counts[index - 1], plan.step)
            if start < end + plan.step / 2:
                raise ValueError(f"segment {number} starts at {volts(start)} V, inside or below segment "
                                 f"{number - 1}, which ends at {volts(end)} V")


def plan_segments(levels, lsb, step, repeats, margin_lsb=1.0):
    """One segment per carry pair, from below edge k-1 to above edge k+1 of the predicted levels."""
    lsb = check_positive("lsb", lsb)
    step = check_positive("ramp step", step)
    repeats = check_count("repeats", repeats, 1)
    if not math.isfinite(margin_lsb) or margin_lsb < 0:
        raise ValueError(f"margin {margin_lsb!r} must be a number of at least 0")

    starts, counts = [], []
    for pair in PAIRS:
        edges = []
        for code in (pair - 1, pair, pair + 1):
            try:
                level = float(levels[code])
            except (KeyError, IndexError):
                raise ValueError(f"no predicted level for the edge into code {code}") from None
            if not math.isfinite(level):
                raise ValueError(f"predicted level of the edge into code {code} is {level}")
            edges.append(level)
        if edges[2] <= edges[0]:
            raise ValueError(f"predicted edges {pair - 1} to {pair + 1} do not rise: "
                             f"{edges[0]:.7g} V to {edges[2]:.7g} V")

        # snap outward, with a little slack so a level already on the grid stays there
        first = math.floor((edges[0] - margin_lsb * lsb) / step + 1e-9)
        last = math.ceil((edges[2] + margin_lsb * lsb) / step - 1e-9)
        starts.append(round(first * step, 9))
        counts.append(last - first + 1)

    plan = Plan(step, repeats, starts, counts)
    check_segments(plan)
    return plan


def write_plan(path, plan):
    check_segments(plan)
    lines = [f"{PLAN_TITLE} {PLAN_VERSION}",
             f"ramp_step {plan.step:.9g}",
             f"repeats {plan.repeats}"]
    lines += [f"segment {volts(start)} {count}" for start, count in zip(plan.starts, plan.counts)]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


# reading

def read_lines(path, fail):
    """Lines of a text file without the final line end, refusing a file that is empty or cut short."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise CaptureError(f"{path}: cannot read: {error.strerror}") from None
    try:
        lines = data.decode("utf-8").split("\n")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise CaptureError(f"{path}:{line}: not a text file") from None
    if lines == [""]:
        fail(1, "file is empty")
    if lines[-1] != "":
        fail(len(lines), "last line has no line end, so the file was cut short")
    lines.pop()
    return lines


def check_title(lines, title, version, kind, fail):
    words = lines[0].split()
    size = len(title.split())
    if " ".join(words[:size]) != title or len(words) != size + 1:
        fail(1, f"first line must be '{title} {version}'")
    if words[size] != str(version):
        fail(1, f"{kind} version {words[size]!r}, this reader knows version {version}")


def parse_header(key, text, fail):
    words = text.split()
    if key == "die":
        if len(words) != 1 or not DIE_NAME.match(words[0]):
            fail(f"die name {text!r} must be one word of letters, digits and _.+-")
        return words[0]
    if key in ("trim_p", "trim_n"):
        if len(words) != len(TRIMMED) or not all(CODE.match(word) and 0 <= int(word) < TRIM_CODES for word in words):
            fail(f"{key} needs {len(TRIMMED)} codes from 0 to 15 (C8 first), got {text!r}")
        return [int(word) for word in words]
    if len(words) != 1:
        fail(f"{key} needs one value, got {text!r}")
    if key in ("repeats", "segments", "ramp_count"):
        if not CODE.match(words[0]) or int(words[0]) < (2 if key == "ramp_count" else 1):
            fail(f"{key} {words[0]!r} is not a count")
        return int(words[0])
    value = parse_number(words[0])
    if key == "ramp_start":
        if not math.isfinite(value):
            fail(f"{key} {words[0]!r} is not a number")
    elif not value > 0:
        fail(f"{key} {words[0]!r} is not a positive number")
    return value


def add_segment(starts, counts, step, start, count, fail):
    segment = len(starts) + 1
    if count < 2:
        fail(f"segment {segment} needs at least 2 steps, count {count} given")
    if starts:
        end = segment_end(starts[-1], counts[-1], step)
        if start < end + step / 2:
            fail(f"segment {segment} starts at {volts(start)} V, inside or below segment "
                 f"{segment - 1}, which ends at {volts(end)} V")
    starts.append(start)
    counts.append(count)


def parse_codes(words, fail):
    """The words of a data line after its input as codes from 0 to 1023."""
    for word in words:
        if not CODE.match(word):
            fail(f"code {word!r} is not a whole number")
        if not 0 <= int(word) < CODES:
            fail(f"code {word} is outside 0 to {CODES - 1}")
    return [int(word) for word in words]


def parse_number(word):
    """The word as a finite float, or NaN."""
    try:
        value = float(word)
    except ValueError:
        return math.nan
    return value if math.isfinite(value) else math.nan


def data_lines(lines, first):
    """Number, text and words of each line from line first on that is neither blank nor a comment."""
    for number in range(first, len(lines) + 1):
        text = lines[number - 1].strip()
        if text and not text.startswith("#"):
            yield number, text, text.split()


def read_header(lines, keys, before, fail):
    """Header values by key, and the number of the first line after the header."""
    header = {}
    line = len(lines) + 1
    for index in range(1, len(lines)):
        text = lines[index].strip()
        if not text or text.startswith("#"):
            continue
        key, _, rest = text.partition(" ")
        if key not in keys:
            line = index + 1
            break
        if key in header:
            fail(index + 1, f"header {key} given twice")
        header[key] = parse_header(key, rest.strip(), lambda what: fail(index + 1, what))
    for key in keys:
        if key not in header:
            fail(line, f"header {key} missing before {before}")
    return header, line


def read_head(path, title, version, kind, keys):
    """Lines, header, first line after the header and the refusal of a segmented file.

    The refusal raises CaptureError naming the file, the line and the fault.
    """
    def fail(line, what):
        raise CaptureError(f"{path}:{line}: {what}")

    lines = read_lines(path, fail)
    check_title(lines, title, version, kind, fail)
    header, first = read_header(lines, keys, "the first segment", fail)
    return lines, header, first, fail


def read_plan(path):
    """Plan from its file, or CaptureError naming the file, line and fault."""
    lines, header, first, fail = read_head(path, PLAN_TITLE, PLAN_VERSION, "segment plan", PLAN_HEADER)
    step = header["ramp_step"]

    starts, counts = [], []
    for line, text, words in data_lines(lines, first):
        if words[0] in PLAN_HEADER:
            fail(line, f"header {words[0]} after the first segment")
        if words[0] != "segment" or len(words) != 3 or not math.isfinite(parse_number(words[1])) \
                or not CODE.match(words[2]):
            fail(line, f"segment line must be 'segment START COUNT', got {text!r}")
        add_segment(starts, counts, step, parse_number(words[1]), int(words[2]), lambda what: fail(line, what))
    if not starts:
        fail(len(lines) + 1, "no segments")
    return Plan(step, header["repeats"], starts, counts)


# local captures

@dataclass
class LocalCapture:
    path: str
    die: str
    trim_p: list
    trim_n: list
    step: float
    repeats: int
    starts: list
    inputs: list
    codes: list

    def plan(self):
        return Plan(self.step, self.repeats, list(self.starts), [len(inputs) for inputs in self.inputs])


def check_trim(name, codes):
    codes = list(codes)
    if len(codes) != len(TRIMMED):
        raise ValueError(f"{name} needs {len(TRIMMED)} codes (C8 first), got {len(codes)}")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < TRIM_CODES:
            raise ValueError(f"{name} code {code!r} is not a 4-bit code")
    return [int(code) for code in codes]


def write_local_capture(path, die, trim_p, trim_n, plan, codes_per_segment):
    """One local capture: the plan's segments, each with its steps of repeated codes."""
    if not isinstance(die, str) or not DIE_NAME.match(die):
        raise ValueError(f"die name {die!r} must be one word of letters, digits and _.+-")
    trim_p = check_trim("trim_p", trim_p)
    trim_n = check_trim("trim_n", trim_n)
    check_segments(plan)
    if len(codes_per_segment) != len(plan.starts):
        raise ValueError(f"codes for {len(codes_per_segment)} segments, the plan has {len(plan.starts)}")

    lines = [f"{LOCAL_TITLE} {LOCAL_VERSION}",
             f"die {die}",
             "trim_p " + " ".join(map(str, trim_p)),
             "trim_n " + " ".join(map(str, trim_n)),
             f"ramp_step {plan.step:.9g}",
             f"repeats {plan.repeats}",
             f"segments {len(plan.starts)}"]
    for index, codes_per_step in enumerate(codes_per_segment):
        try:
            codes = linearity.check_codes(codes_per_step, steps=plan.counts[index])
        except LinearityError as error:
            raise ValueError(f"segment {index + 1}: {error}") from None
        if codes.shape[1] != plan.repeats:
            raise ValueError(f"segment {index + 1} has {codes.shape[1]} repeats, the plan {plan.repeats}")
        lines.append(f"segment {index + 1} {volts(plan.starts[index])} {plan.counts[index]}")
        lines += [f"{value:.7f} " + " ".join(map(str, row))
                  for value, row in zip(plan.inputs(index), codes.tolist())]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def read_local_capture(path):
    """Local capture from its file, or CaptureError naming the file, line and fault."""
    lines, header, first, fail = read_head(path, LOCAL_TITLE, LOCAL_VERSION, "capture", LOCAL_HEADER)
    step, repeats, declared = header["ramp_step"], header["repeats"], header["segments"]

    starts, counts, inputs, codes = [], [], [], []
    for line, text, words in data_lines(lines, first):

        # segment line
        if words[0] == "segment":
            segment = len(starts) + 1
            if starts and len(inputs[-1]) < counts[-1]:
                fail(line, f"segment line after {len(inputs[-1])} of {counts[-1]} steps of segment {segment - 1}")
            if len(starts) == declared:
                fail(line, f"more segments than the {declared} declared")
            if len(words) != 4 or not CODE.match(words[1]) or not math.isfinite(parse_number(words[2])) \
                    or not CODE.match(words[3]):
                fail(line, f"segment line must be 'segment NUMBER START COUNT', got {text!r}")
            if int(words[1]) != segment:
                fail(line, f"segment {words[1]} where segment {segment} expected")
            add_segment(starts, counts, step, parse_number(words[2]), int(words[3]), lambda what: fail(line, what))
            inputs.append([])
            codes.append([])
            continue

        # ramp step
        if not starts:
            fail(line, "ramp step before the first segment line")
        segment = len(starts)
        if len(inputs[-1]) == counts[-1]:
            fail(line, f"more steps than the {counts[-1]} of segment {segment}")
        if len(words) != repeats + 1:
            fail(line, f"{len(words) - 1} codes, repeats is {repeats}")
        value = parse_number(words[0])
        if math.isnan(value):
            fail(line, f"input {words[0]!r} is not a number")
        expected = starts[-1] + len(inputs[-1]) * step
        if inputs[-1] and value <= inputs[-1][-1]:
            fail(line, f"input {value:.7g} V does not rise from {inputs[-1][-1]:.7g} V")
        if abs(value - expected) > step / 2:
            fail(line, f"input {value:.7g} V is off the ramp, step {len(inputs[-1])} of segment {segment} "
                       f"should be {expected:.7g} V")
        inputs[-1].append(value)
        codes[-1].append(parse_codes(words[1:], lambda what: fail(line, what)))

    if starts and len(inputs[-1]) < counts[-1]:
        fail(len(lines) + 1, f"file ends after {len(inputs[-1])} of {counts[-1]} steps of segment {len(starts)}")
    if len(starts) < declared:
        fail(len(lines) + 1, f"file ends after {len(starts)} of {declared} segments")

    return LocalCapture(str(path), header["die"], header["trim_p"], header["trim_n"], step, repeats, starts,
                        [np.array(values) for values in inputs],
                        [np.array(rows, dtype=int).reshape(-1, repeats) for rows in codes])


def check_plan(capture, plan):
    """CaptureError naming the capture unless it holds the ramp the plan asked for."""
    path = capture.path
    if abs(capture.step - plan.step) > 1e-6 * plan.step:
        raise CaptureError(f"{path}: ramp step {capture.step:.9g} V, {plan.step:.9g} V asked for")
    if capture.repeats != plan.repeats:
        raise CaptureError(f"{path}: {capture.repeats} repeats, {plan.repeats} asked for")
    if len(capture.starts) != len(plan.starts):
        raise CaptureError(f"{path}: {len(capture.starts)} segments, {len(plan.starts)} asked for")
    for index, (start, asked) in enumerate(zip(capture.starts, plan.starts)):
        if abs(start - asked) > plan.step / 2:
            raise CaptureError(f"{path}: segment {index + 1} starts at {volts(start)} V, {volts(asked)} V asked for")
        if len(capture.inputs[index]) != plan.counts[index]:
            raise CaptureError(f"{path}: segment {index + 1} has {len(capture.inputs[index])} steps, "
                               f"{plan.counts[index]} asked for")


# carry widths

@dataclass
class CarryWidths:
    codes: np.ndarray
    widths: np.ndarray
    lsb: float
    levels: dict

    def errors(self):
        return self.widths - 1

    def worst(self):
        errors = self.errors()
        index = int(np.argmax(np.abs(errors)))
        return int(self.codes[index]), float(errors[index])

    def group(self, label):
        groups = dict(GROUPS)
        if label not in groups:
            raise ValueError(f"no carry group {label!r}, the groups are {', '.join(groups)}")
        return self.errors()[np.searchsorted(self.codes, groups[label])]


def carry_widths(capture):
    """Width of each carry code in LSB, the LSB being the slope of every measured edge against its code."""
    path = capture.path
    if len(capture.inputs) != len(PAIRS):
        raise CaptureError(f"{path}: {len(capture.inputs)} segments, the carry widths need one for each "
                           f"of the {len(PAIRS)} carry pairs")

    levels = {}
    for index, pair in enumerate(PAIRS):
        try:
            measured = linearity.transition_levels(capture.inputs[index], capture.codes[index])
        except LinearityError as error:
            raise CaptureError(f"{path}: segment {index + 1}: {error}") from None
        edges = np.flatnonzero(np.isfinite(measured))
        first, last = int(edges[0]), int(edges[-1])
        if first > pair - 1 or last < pair + 1:
            raise CaptureError(f"{path}: segment {index + 1} measures edges {first} to {last}, not the "
                               f"edges {pair - 1} to {pair + 1} of carry codes {pair - 1} and {pair}")
        levels.update((int(code), float(measured[code])) for code in edges)

    codes = sorted(levels)
    try:
        _, lsb = linearity.line_fit(np.array(codes, dtype=float), [levels[code] for code in codes])
    except LinearityError as error:
        raise CaptureError(f"{path}: {error}") from None
    if not lsb > 0:
        raise CaptureError(f"{path}: code edges do not rise with the code")

    carries = np.array(CARRY_CODES)
    widths = np.array([(levels[code + 1] - levels[code]) / lsb for code in CARRY_CODES])
    return CarryWidths(carries, widths, lsb, levels)
