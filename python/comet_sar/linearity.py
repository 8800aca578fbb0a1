"""Static linearity of a slow ramp: averages, line fit, INL, code edges, DNL and bit weights."""

from dataclasses import dataclass

import numpy as np

BITS = 10
CODES = 1 << BITS
CAPACITORS = BITS - 1
NOMINAL_WEIGHTS = 2.0 ** np.arange(CAPACITORS)
TRIMMED = (8, 7, 6, 5)
UNTRIMMED = tuple(index for index in range(CAPACITORS) if index not in TRIMMED)


class LinearityError(ValueError):
    """The data cannot give a linearity figure, with the reason."""


def check_inputs(inputs, minimum=3):
    try:
        values = np.asarray(inputs, dtype=float)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"inputs are not numbers: {error}") from None
    if values.ndim != 1:
        raise LinearityError(f"inputs must be one list of values, got shape {values.shape}")
    if values.size < minimum:
        raise LinearityError(f"{values.size} ramp steps, at least {minimum} needed")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise LinearityError(f"input of step {bad[0]} is {values[bad[0]]}")
    falling = np.flatnonzero(np.diff(values) <= 0)
    if falling.size:
        index = falling[0] + 1
        raise LinearityError(
            f"ramp does not rise at step {index}: {values[index - 1]:.6g} V then {values[index]:.6g} V")
    return values


def check_codes(codes_per_step, steps=None):
    try:
        values = np.asarray(codes_per_step, dtype=float)
    except (TypeError, ValueError):
        raise LinearityError("ramp steps hold different numbers of codes, or codes that are not numbers") from None
    if values.ndim == 1:
        values = values[:, np.newaxis]
    if values.ndim != 2 or values.shape[1] == 0:
        raise LinearityError(f"codes must be a list of repeats per step, got shape {values.shape}")
    if steps is not None and values.shape[0] != steps:
        raise LinearityError(f"{values.shape[0]} steps of codes for {steps} inputs")
    bad = np.argwhere(~np.isfinite(values) | (values != np.round(values)))
    if bad.size:
        step, repeat = bad[0]
        raise LinearityError(f"code {values[step, repeat]} at step {step} is not a whole number")
    bad = np.argwhere((values < 0) | (values >= CODES))
    if bad.size:
        step, repeat = bad[0]
        raise LinearityError(f"code {int(values[step, repeat])} at step {step} is outside 0 to {CODES - 1}")
    return values.astype(int)


def average_codes(codes_per_step):
    return check_codes(codes_per_step).mean(axis=1)


def unclipped(codes_per_step):
    """Steps whose every repeat lies off the end codes, so a fit is not bent by clipping."""
    codes = check_codes(codes_per_step)
    return np.all((codes > 0) & (codes < CODES - 1), axis=1)


def line_fit(inputs, values):
    """Least-squares line through (input, value), as (offset, slope)."""
    x = check_inputs(inputs)
    try:
        y = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"values are not numbers: {error}") from None
    if y.shape != x.shape:
        raise LinearityError(f"{y.size} values for {x.size} inputs")
    bad = np.flatnonzero(~np.isfinite(y))
    if bad.size:
        raise LinearityError(f"value of step {bad[0]} is {y[bad[0]]}")

    centre = x.mean()
    slope = np.dot(x - centre, y - y.mean()) / np.dot(x - centre, x - centre)
    return float(y.mean() - slope * centre), float(slope)


def inl(inputs, averages):
    """Average code minus its best-fit line, in LSB, with the line as (offset, slope)."""
    offset, slope = line_fit(inputs, averages)
    residual = np.asarray(averages, dtype=float) - (offset + slope * np.asarray(inputs, dtype=float))
    return residual, (offset, slope)


def worst(values):
    """Index and value of the largest magnitude, NaN ignored."""
    array = np.asarray(values, dtype=float)
    if array.size == 0 or np.all(np.isnan(array)):
        raise LinearityError("no value to take the worst of")
    index = int(np.nanargmax(np.abs(array)))
    return index, float(array[index])


def transition_levels(inputs, codes_per_step):
    """Input at each code edge, levels[c] from code c-1 to code c, NaN where the ramp does not show it.

    Each step stands for the input interval halfway to its neighbours, and the
    share of its repeats below code c is counted as that share of the interval.
    With noise this is the mean of the edge, provided the whole noise band lies
    inside the ramp, so only edges above every code of the first step and up to
    every code of the last step are given.
    """
    x = check_inputs(inputs, minimum=2)
    codes = check_codes(codes_per_step, steps=x.size)
    repeats = codes.shape[1]

    bounds = np.concatenate(([x[0] - (x[1] - x[0]) / 2], (x[1:] + x[:-1]) / 2,
                             [x[-1] + (x[-1] - x[-2]) / 2]))
    widths = np.diff(bounds)
    share = np.bincount(codes.ravel(), weights=np.repeat(widths / repeats, repeats), minlength=CODES)
    below = np.concatenate(([0.0], np.cumsum(share)[:-1]))

    levels = np.full(CODES, np.nan)
    first = codes[0].max() + 1
    last = codes[-1].min()
    if last <= first:
        raise LinearityError(f"ramp from {x[0]:.6g} V to {x[-1]:.6g} V crosses no whole code")
    levels[first:last + 1] = bounds[0] + below[first:last + 1]
    return levels


def measured_edges(levels):
    codes = np.flatnonzero(np.isfinite(levels))
    if codes.size < 2:
        raise LinearityError("fewer than two code edges measured")
    if np.any(np.diff(codes) != 1):
        raise LinearityError("measured code edges are not contiguous")
    return int(codes[0]), int(codes[-1])


def dnl(levels):
    """Width of each code whose two edges are measured, less one average code width, in LSB."""
    first, last = measured_edges(levels)
    levels = np.asarray(levels, dtype=float)
    width = (levels[last] - levels[first]) / (last - first)
    if not width > 0:
        raise LinearityError("code edges do not rise with the code")
    result = np.full(CODES, np.nan)
    result[first:last] = np.diff(levels[first:last + 1]) / width - 1
    return result


def edge_inl(levels):
    """Each measured code edge less the best-fit line through the edges, in LSB.

    Unlike the averaged-code INL this holds no quantization: an ideal
    converter reads zero.
    """
    first, last = measured_edges(levels)
    codes = np.arange(first, last + 1)
    offset, slope = line_fit(codes.astype(float), np.asarray(levels, dtype=float)[codes])
    if not slope > 0:
        raise LinearityError("code edges do not rise with the code")
    result = np.full(CODES, np.nan)
    result[codes] = (np.asarray(levels, dtype=float)[codes] - (offset + slope * codes)) / slope
    return result


def missing_codes(codes_per_step):
    """Codes inside the measured range that no conversion gave."""
    codes = check_codes(codes_per_step)
    first = codes[0].max() + 1
    last = codes[-1].min()
    counts = np.bincount(codes.ravel(), minlength=CODES)
    return [int(code) for code in range(first, last) if counts[code] == 0]


def edge_terms(code):
    """Signs of the 18 weights in the edge into code, P weights C0..C8 then N weights C0..C8.

    Decision k (from bit 9 down) that gave 1 has switched P capacitor k-1, one that
    gave 0 has switched N capacitor k-1, and the edge into code is the residue
    of the decision at its lowest set bit.
    """
    terms = np.zeros(2 * CAPACITORS)
    lowest = (code & -code).bit_length() - 1
    for bit in range(lowest + 1, BITS):
        if code >> bit & 1:
            terms[bit - 1] = 1.0
        else:
            terms[CAPACITORS + bit - 1] = -1.0
    return terms


def edge_matrix(codes):
    return np.array([edge_terms(int(code)) for code in codes])


@dataclass
class WeightFit:
    offset: float
    weights_p: np.ndarray
    weights_n: np.ndarray
    residual: float

    def lsb(self):
        """Average unit of the whole array, in volts at the input."""
        return (self.weights_p.sum() + self.weights_n.sum()) / (2 * NOMINAL_WEIGHTS.sum())

    def lsb_untrimmed(self):
        """Average unit of C4 to C0 of both halves, which no trim code moves."""
        index = list(UNTRIMMED)
        return (self.weights_p[index].sum() + self.weights_n[index].sum()) / (2 * NOMINAL_WEIGHTS[index].sum())

    def errors(self, lsb=None):
        """Weight errors in LSB against the binary weights, P and N C0..C8."""
        lsb = lsb or self.lsb()
        return self.weights_p / lsb - NOMINAL_WEIGHTS, self.weights_n / lsb - NOMINAL_WEIGHTS

    def trimmed(self, lsb=None):
        """Errors of the trimmed capacitors in LSB, P C8..C5 then N C8..C5."""
        errors_p, errors_n = self.errors(lsb)
        return np.concatenate((errors_p[list(TRIMMED)], errors_n[list(TRIMMED)]))

    def carry_targets(self, lsb=None):
        """Weights of the trimmed capacitors that make every carry one LSB wide, P C8..C5 then N C8..C5.

        The code at the carry of capacitor i of one half is as wide as that
        capacitor less all lower ones of the other half. Each target therefore
        takes the other half's untrimmed weights and its lower targets, so it
        depends on no trim code.
        """
        lsb = lsb or self.lsb()
        targets = {"p": {}, "n": {}}
        below = {"p": self.weights_n[list(UNTRIMMED)].sum(), "n": self.weights_p[list(UNTRIMMED)].sum()}
        for index in sorted(TRIMMED):
            for half, other in (("p", "n"), ("n", "p")):
                targets[half][index] = lsb + below[half]
            for half, other in (("p", "n"), ("n", "p")):
                below[half] += targets[other][index]
        return np.array([targets[half][index] for half in ("p", "n") for index in TRIMMED])

    def carry_errors(self, lsb=None):
        """Trimmed weights less their carry targets, in LSB, P C8..C5 then N C8..C5."""
        lsb = lsb or self.lsb()
        weights = np.concatenate((self.weights_p[list(TRIMMED)], self.weights_n[list(TRIMMED)]))
        return (weights - self.carry_targets(lsb)) / lsb


def fit_weights(levels):
    """Least-squares fit of offset and the 18 weights, in volts, to the code edges."""
    first, last = measured_edges(levels)
    if first > CODES // 8 or last < CODES - CODES // 8:
        raise LinearityError(
            f"code edges {first} to {last} measured, the weight fit needs at least {CODES // 8} to {CODES - CODES // 8}")
    codes = np.arange(first, last + 1)
    design = np.column_stack((np.ones(codes.size), edge_matrix(codes)))
    measured = np.asarray(levels)[codes]

    # normal equations rather than lstsq, whose threaded LAPACK call leaves
    # OpenBLAS threads spinning on every core long after a fit this small
    normal = design.T @ design
    if np.linalg.matrix_rank(normal) < design.shape[1]:
        raise LinearityError("the measured code edges do not fix every weight")
    solution = np.linalg.solve(normal, design.T @ measured)

    fit = WeightFit(float(solution[0]), solution[1:CAPACITORS + 1], solution[CAPACITORS + 1:], 0.0)
    if not fit.lsb_untrimmed() > 0 or not fit.lsb() > 0:
        raise LinearityError(f"the weights fit to {fit.lsb():.4g} V per LSB, {fit.lsb_untrimmed():.4g} V untrimmed")
    fit.residual = float(np.sqrt(np.mean((design @ solution - measured) ** 2)) / fit.lsb())
    return fit
