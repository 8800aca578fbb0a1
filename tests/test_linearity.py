import numpy as np
import pytest

from comet_sar import linearity
from comet_sar.linearity import CODES, NOMINAL_WEIGHTS, LinearityError

LSB_V = 2.0 / CODES * 0.91


def sar_codes(x, weights_p, weights_n):
    """Codes of a monotonic-switching SAR for inputs x in LSB, decided from the MSB down."""
    residue = np.array(x, dtype=float)
    code = np.zeros(residue.shape, dtype=int)
    for bit in range(linearity.BITS - 1, -1, -1):
        decision = residue > 0
        code |= decision.astype(int) << bit
        if bit:
            residue = np.where(decision, residue - weights_p[bit - 1], residue + weights_n[bit - 1])
    return code


def exact_levels(weights_p, weights_n, offset=0.0, lsb=1.0):
    levels = np.full(CODES, np.nan)
    weights = np.concatenate((weights_p, weights_n))
    for code in range(1, CODES):
        levels[code] = offset + lsb * linearity.edge_terms(code) @ weights
    return levels


def codes_from_levels(inputs, levels):
    """Noiseless codes of a converter with the given edges, one repeat per step."""
    edges = levels[1:]
    return np.searchsorted(edges, inputs, side="right")[:, np.newaxis]


# line fit and INL

def test_line_fit_recovers_offset_and_slope():
    inputs = np.linspace(-0.9, 0.9, 37)
    offset, slope = linearity.line_fit(inputs, 511.5 + 562.0 * inputs)
    assert offset == pytest.approx(511.5, abs=1e-9)
    assert slope == pytest.approx(562.0, abs=1e-9)


def test_line_fit_of_a_falling_line_keeps_its_sign():
    inputs = np.linspace(-0.9, 0.9, 37)
    offset, slope = linearity.line_fit(inputs, 511.5 - 562.0 * inputs)
    assert slope == pytest.approx(-562.0, abs=1e-9)


@pytest.mark.parametrize("bow", [3.0, -3.0])
def test_inl_of_a_bow(bow):
    # a parabola on 201 even steps over -1..1 keeps its ends 2/3 of the bow from the fit
    inputs = np.linspace(-1.0, 1.0, 201)
    averages = 512 + 100 * inputs + bow * inputs ** 2
    residual, (_, slope) = linearity.inl(inputs, averages)
    mean_square = np.mean(inputs ** 2)
    assert slope == pytest.approx(100.0, abs=1e-9)
    assert residual[0] == pytest.approx(bow * (1 - mean_square), abs=1e-9)
    assert residual[100] == pytest.approx(-bow * mean_square, abs=1e-9)
    index, value = linearity.worst(residual)
    assert index in (0, 200)
    assert value == pytest.approx(bow * 0.6633, abs=0.001)


def test_average_codes():
    assert linearity.average_codes([[510, 511], [512, 512], [513, 515]]).tolist() == [510.5, 512.0, 514.0]


def test_unclipped_steps_exclude_end_codes():
    codes = [[0, 1], [1, 2], [1022, 1022], [1022, 1023]]
    assert linearity.unclipped(codes).tolist() == [False, True, True, False]


# bad input

def test_too_few_points():
    with pytest.raises(LinearityError, match="2 ramp steps, at least 3"):
        linearity.line_fit([0.0, 0.1], [512, 520])


def test_nan_input():
    with pytest.raises(LinearityError, match="step 1 is nan"):
        linearity.line_fit([0.0, float("nan"), 0.2], [512, 520, 530])


def test_nan_value():
    with pytest.raises(LinearityError, match="value of step 2"):
        linearity.line_fit([0.0, 0.1, 0.2], [512, 520, float("nan")])


def test_ramp_that_falls():
    with pytest.raises(LinearityError, match="does not rise at step 2"):
        linearity.line_fit([0.0, 0.2, 0.1, 0.3], [512, 520, 530, 540])


def test_repeated_input():
    with pytest.raises(LinearityError, match="does not rise at step 1"):
        linearity.transition_levels([0.0, 0.0, 0.1], [[1], [2], [3]])


@pytest.mark.parametrize("code", [1024, -1])
def test_code_out_of_range(code):
    with pytest.raises(LinearityError, match=f"code {code} at step 1 is outside 0 to 1023"):
        linearity.average_codes([[512, 512], [512, code]])


def test_code_not_whole():
    with pytest.raises(LinearityError, match="512.5 at step 0"):
        linearity.average_codes([[512.5, 512]])


def test_ragged_repeats():
    with pytest.raises(LinearityError, match="different numbers of codes"):
        linearity.average_codes([[512, 512], [513]])


def test_ramp_that_crosses_no_code():
    with pytest.raises(LinearityError, match="crosses no whole code"):
        linearity.transition_levels([0.0, 0.1, 0.2], [[512], [512], [513]])


# worst value

@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.5, float("nan")], (1, -0.5)),
    ([-0.5, 0.3, float("nan")], (0, -0.5)),
    ([float("nan"), 0.5, -0.3], (1, 0.5)),
    ([float("nan"), -0.3, 0.5], (2, 0.5)),
])
def test_worst_in_both_orders(values, expected):
    assert linearity.worst(values) == expected


def test_worst_of_nothing():
    with pytest.raises(LinearityError):
        linearity.worst([float("nan")])


# code edges

def test_edge_equations():
    p = np.arange(1.0, 10.0)
    n = np.arange(1.0, 10.0) * 100
    weights = np.concatenate((p, n))
    assert linearity.edge_terms(768) @ weights == p[8]
    assert linearity.edge_terms(256) @ weights == -n[8]
    assert linearity.edge_terms(512) @ weights == 0
    width = (linearity.edge_terms(768) - linearity.edge_terms(767)) @ weights
    assert width == n[7] - p[:7].sum()


def test_edge_equations_match_a_conversion():
    rng = np.random.default_rng(3)
    weights_p = NOMINAL_WEIGHTS + rng.normal(0, 0.3, 9)
    weights_n = NOMINAL_WEIGHTS + rng.normal(0, 0.3, 9)
    levels = exact_levels(weights_p, weights_n)
    codes = np.arange(1, CODES)
    below = sar_codes(levels[codes] - 1e-9, weights_p, weights_n)
    above = sar_codes(levels[codes] + 1e-9, weights_p, weights_n)
    # codes of zero or negative width have no edge of their own
    wide = np.diff(levels[1:], prepend=-np.inf) > 1e-6
    assert np.all(above[wide] >= codes[wide])
    assert np.all(below[wide] < codes[wide])


def test_levels_of_an_ideal_staircase():
    step = LSB_V / 8
    inputs = np.arange(-0.95, 0.95, step)
    codes = np.clip(np.floor(inputs / LSB_V) + 512, 0, CODES - 1).astype(int)[:, np.newaxis]
    levels = linearity.transition_levels(inputs, codes)
    assert linearity.measured_edges(levels) == (1, 1023)
    expected = (np.arange(CODES) - 512) * LSB_V
    assert np.nanmax(np.abs(levels - expected)) <= step / 2 + 1e-12


def test_levels_under_noise_find_the_mean_edge():
    rng = np.random.default_rng(11)
    step = LSB_V / 8
    inputs = np.arange(-0.95, 0.95, step)
    noisy = inputs[:, np.newaxis] + rng.normal(0, 0.3 * LSB_V, (inputs.size, 32))
    codes = np.clip(np.floor(noisy / LSB_V) + 512, 0, CODES - 1).astype(int)
    levels = linearity.transition_levels(inputs, codes)
    first, last = linearity.measured_edges(levels)
    error = (levels[first:last + 1] - (np.arange(first, last + 1) - 512) * LSB_V) / LSB_V
    assert abs(np.mean(error)) < 0.01
    assert np.max(np.abs(error)) < 0.15


def test_levels_skip_the_ends_the_ramp_does_not_reach():
    step = LSB_V / 4
    inputs = np.arange(-0.5, 0.5, step)
    codes = (np.floor(inputs / LSB_V) + 512).astype(int)[:, np.newaxis]
    levels = linearity.transition_levels(inputs, codes)
    first, last = linearity.measured_edges(levels)
    assert first == codes[0, 0] + 1
    assert last == codes[-1, 0]
    assert np.all(np.isnan(levels[:first])) and np.all(np.isnan(levels[last + 1:]))


# DNL and missing codes

def known_widths(wide, narrow):
    widths = np.ones(CODES)
    widths[300] = wide
    widths[700] = narrow
    levels = np.concatenate(([np.nan], np.cumsum(widths[:-1]) - 512))
    levels[1:] -= levels[512]
    return levels * LSB_V


@pytest.mark.parametrize("wide, narrow, code, value", [
    (1.5, 0.7, 300, 0.5),
    (1.3, 0.5, 700, -0.5),
])
def test_dnl_of_known_widths_in_both_orders(wide, narrow, code, value):
    levels = known_widths(wide, narrow)
    result = linearity.dnl(levels)
    mean = (1020 + wide + narrow) / 1022
    assert result[300] == pytest.approx(wide / mean - 1, abs=1e-9)
    assert result[700] == pytest.approx(narrow / mean - 1, abs=1e-9)
    worst_code, worst_value = linearity.worst(result)
    assert worst_code == code
    assert worst_value == pytest.approx(value, abs=0.002)


def test_dnl_from_a_ramp():
    levels = known_widths(1.5, 0.7)
    step = LSB_V / 16
    inputs = np.arange(-0.95, 0.95, step)
    levels_measured = linearity.transition_levels(inputs, codes_from_levels(inputs, levels))
    result = linearity.dnl(levels_measured)
    assert result[300] == pytest.approx(0.5, abs=0.07)
    assert result[700] == pytest.approx(-0.3, abs=0.07)


def test_missing_code_from_a_weight():
    # an N-side C7 one unit short leaves codes 255 and 767 no width
    weights_n = NOMINAL_WEIGHTS.copy()
    weights_n[7] -= 1
    step = LSB_V / 8
    inputs = np.arange(-0.95, 0.95, step)
    rng = np.random.default_rng(5)
    x = inputs[:, np.newaxis] / LSB_V + rng.normal(0, 0.2, (inputs.size, 4))
    codes = sar_codes(x, NOMINAL_WEIGHTS, weights_n)
    assert linearity.missing_codes(codes) == [255, 767]
    result = linearity.dnl(linearity.transition_levels(inputs, codes))
    assert result[255] == pytest.approx(-1, abs=0.01)
    assert result[767] == pytest.approx(-1, abs=0.01)
    assert linearity.worst(result)[1] == pytest.approx(-1, abs=0.01)


def test_no_missing_code_on_an_ideal_ramp():
    inputs = np.arange(-0.95, 0.95, LSB_V / 4)
    codes = sar_codes(inputs[:, np.newaxis] / LSB_V, NOMINAL_WEIGHTS, NOMINAL_WEIGHTS)
    assert linearity.missing_codes(codes) == []


# INL from the code edges

@pytest.mark.parametrize("bow", [0.3, -0.45])
def test_edge_inl_of_a_bow(bow):
    # a parabola of height bow over the codes keeps 2/3 of it at the ends once the line is removed
    codes = np.arange(CODES, dtype=float)
    levels = (codes - 512 + bow * ((codes - 512) / 511) ** 2) * LSB_V
    levels[0] = np.nan
    result = linearity.edge_inl(levels)
    assert np.isnan(result[0])
    worst_code, worst_value = linearity.worst(result)
    assert worst_code in (1, 1023)
    assert worst_value == pytest.approx(2 * bow / 3, abs=0.01)
    assert result[512] == pytest.approx(-bow / 3, abs=0.01)


def test_edge_inl_of_an_ideal_ramp_holds_no_quantization():
    inputs = np.arange(-0.95, 0.95, LSB_V / 8)
    codes = sar_codes(inputs[:, np.newaxis] / LSB_V, NOMINAL_WEIGHTS, NOMINAL_WEIGHTS)
    levels = linearity.transition_levels(inputs, codes)
    assert linearity.worst(linearity.edge_inl(levels))[1] == pytest.approx(0, abs=0.07)
    usable = linearity.unclipped(codes)
    averaged, _ = linearity.inl(inputs[usable], linearity.average_codes(codes)[usable])
    assert abs(linearity.worst(averaged)[1]) == pytest.approx(0.5, abs=0.1)


def test_edge_inl_needs_rising_edges():
    levels = np.full(CODES, np.nan)
    levels[10:20] = -np.arange(10) * LSB_V
    with pytest.raises(LinearityError, match="do not rise"):
        linearity.edge_inl(levels)


# weight fit

def test_weight_fit_recovers_known_errors():
    errors_p = np.zeros(9)
    errors_n = np.zeros(9)
    errors_p[[8, 7, 6, 5]] = [0.45, -0.2, 0.1, -0.05]
    errors_n[[8, 7, 6, 5]] = [-0.45, 0.3, -0.1, -0.05]
    levels = exact_levels(NOMINAL_WEIGHTS + errors_p, NOMINAL_WEIGHTS + errors_n, offset=3e-3, lsb=LSB_V)
    fit = linearity.fit_weights(levels)
    assert fit.offset == pytest.approx(3e-3, abs=1e-12)
    assert fit.lsb() == pytest.approx(LSB_V, rel=1e-12)
    assert fit.lsb_untrimmed() == pytest.approx(LSB_V, rel=1e-12)
    assert np.allclose(fit.errors()[0], errors_p, atol=1e-9)
    assert np.allclose(fit.errors()[1], errors_n, atol=1e-9)
    assert np.allclose(fit.trimmed(), [0.45, -0.2, 0.1, -0.05, -0.45, 0.3, -0.1, -0.05], atol=1e-9)
    assert fit.residual < 1e-9


def test_weight_errors_are_against_the_average_unit():
    # every trimmed capacitor 0.2 % large: against the array average the big ones
    # read large and the untrimmed ones small, against the untrimmed ones all of it
    weights = NOMINAL_WEIGHTS.copy()
    weights[5:] *= 1.002
    fit = linearity.fit_weights(exact_levels(weights, weights, lsb=LSB_V))
    average = (2 * 31 + 2 * 480 * 1.002) / 1022
    assert fit.lsb() == pytest.approx(LSB_V * average, rel=1e-12)
    assert fit.lsb_untrimmed() == pytest.approx(LSB_V, rel=1e-12)
    assert np.allclose(fit.trimmed(), np.array([256, 128, 64, 32] * 2) * (1.002 / average - 1), atol=1e-9)
    assert np.allclose(fit.errors()[0][:5], NOMINAL_WEIGHTS[:5] * (1 / average - 1), atol=1e-9)
    assert np.allclose(fit.trimmed(fit.lsb_untrimmed()), 0.002 * np.array([256, 128, 64, 32] * 2), atol=1e-9)


def test_weight_fit_under_noise():
    rng = np.random.default_rng(21)
    errors = np.zeros((2, 9))
    errors[0, 8], errors[1, 8] = 0.4, -0.4
    step = 0.25e-3
    inputs = np.arange(-0.95, 0.95, step)
    x = (inputs[:, np.newaxis] - 2e-3) / LSB_V + rng.normal(0, 0.15, (inputs.size, 8))
    codes = sar_codes(x, NOMINAL_WEIGHTS + errors[0], NOMINAL_WEIGHTS + errors[1])
    fit = linearity.fit_weights(linearity.transition_levels(inputs, codes))
    assert fit.trimmed()[0] == pytest.approx(0.4, abs=0.15)
    assert fit.trimmed()[4] == pytest.approx(-0.4, abs=0.15)
    assert np.max(np.abs(fit.trimmed()[[1, 2, 3, 5, 6, 7]])) < 0.15


def test_weight_fit_needs_most_of_the_range():
    levels = exact_levels(NOMINAL_WEIGHTS, NOMINAL_WEIGHTS)
    levels[:200] = np.nan
    with pytest.raises(LinearityError, match="edges 200 to 1023 measured"):
        linearity.fit_weights(levels)


@pytest.mark.parametrize("heavy, expected", [
    ("n", [-2.0, -1.0, -0.5, -0.5, -2.0, -1.0, -0.5, 0.0]),
    ("p", [-2.0, -1.0, -0.5, 0.0, -2.0, -1.0, -0.5, -0.5]),
])
def test_carry_targets_follow_the_other_half(heavy, expected):
    # C0 of one half half a unit heavy: the other half's C5 must carry it, and every higher carry after it
    weights = {"p": NOMINAL_WEIGHTS.copy(), "n": NOMINAL_WEIGHTS.copy()}
    weights[heavy][0] += 0.5
    fit = linearity.WeightFit(0.0, weights["p"], weights["n"], 0.0)
    assert np.allclose(fit.carry_errors(1.0), expected, atol=1e-12)
    side = 0 if heavy == "n" else 4
    assert np.allclose(fit.carry_targets(1.0)[side:side + 4], [258.0, 129.0, 64.5, 32.5], atol=1e-12)

