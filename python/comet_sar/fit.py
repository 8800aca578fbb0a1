"""Static linearity of a handful of DC conversions."""

import math
import re

BITS = 10
CODES = 1 << BITS
FULL_SCALE_V = 2.0
IDEAL_SLOPE = CODES / FULL_SCALE_V
SLOPE_TOLERANCE = 0.2
INPUT_COUNT = 8


class FitError(ValueError):
    """The conversions cannot be fitted, with the reason."""


def line_fit(inputs, codes):
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    sxx = sum((x - mean_x) ** 2 for x in inputs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes))
    slope = sxy / sxx
    return mean_y - slope * mean_x, slope


def check_conversions(inputs, codes, count=INPUT_COUNT):
    if len(inputs) != count or len(codes) != count:
        raise FitError(f"expected {count} inputs and codes, got {len(inputs)} and {len(codes)}")
    for value in list(inputs) + list(codes):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"not a finite number: {value!r}")
    if len(set(inputs)) != count:
        raise FitError("inputs repeat")
    for code in codes:
        if code != int(code) or not 0 <= code < CODES:
            raise FitError(f"code {code} is not a {BITS}-bit code")

    ordered = sorted(zip(inputs, codes))
    ranked = [code for _, code in ordered]
    for (low_in, low_code), (high_in, high_code) in zip(ordered, ordered[1:]):
        if high_code <= low_code:
            raise FitError(
                f"codes do not increase with the input: {low_code} at {low_in:+.3f} V, "
                f"{high_code} at {high_in:+.3f} V")

    _, slope = line_fit([x for x, _ in ordered], ranked)
    if abs(slope / IDEAL_SLOPE - 1) > SLOPE_TOLERANCE:
        raise FitError(
            f"slope {slope:.1f} codes/V is more than {SLOPE_TOLERANCE:.0%} from the ideal "
            f"{IDEAL_SLOPE:.0f} codes/V")


def fit_error_lsb(inputs, codes):
    """Largest code error after removing offset and gain by a least-squares line."""
    check_conversions(inputs, codes)
    offset, slope = line_fit(inputs, codes)
    return max(abs(code - (offset + slope * x)) for x, code in zip(inputs, codes))


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class Figures(dict):
    """Figures by name, with the names that were printed with two values."""

    def __init__(self):
        super().__init__()
        self.conflicts = set()


def read_figures(lines):
    """Figures printed as 'name = value'.

    ngspice's own measure lines (a loop's scratch values) repeat freely, so a
    name printed with two values is only an error where it is asked for.
    """
    figures = Figures()
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if name in figures and figures[name] != value:
            figures.conflicts.add(name)
        figures[name] = value
    return figures


def read_conversions(figures, count=INPUT_COUNT):
    inputs, codes = [], []
    for index in range(1, count + 1):
        for name in (f"vin_{index}", f"code_{index}"):
            if name not in figures:
                raise FitError(f"{name} is missing")
            if name in getattr(figures, "conflicts", ()):
                raise FitError(f"{name} printed twice with different values")
        inputs.append(figures[f"vin_{index}"])
        codes.append(figures[f"code_{index}"])
    return inputs, codes


def fit_log(lines):
    """Figures, conversions and fit error of one convert log, with their report lines."""
    figures = read_figures(lines)
    inputs, codes = read_conversions(figures)
    error = fit_error_lsb(inputs, codes)
    report = [f"# {vin:+.3f} V -> {int(code)}" for vin, code in sorted(zip(inputs, codes))]
    return figures, error, report
