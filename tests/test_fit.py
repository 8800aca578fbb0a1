import os
import subprocess
import sys

import pytest

from conftest import ROOT
from comet_sar.fit import FitError, fit_error_lsb, read_conversions, read_figures

INPUTS = [0.1, -0.1, 0.3, -0.3, 0.5, -0.5, 0.7, -0.7]
IDEAL = [512 + round(512 * vin) for vin in INPUTS]
CONVERT = os.path.join(ROOT, "benches", "convert_run.py")


def test_ideal_codes_fit_within_rounding():
    assert fit_error_lsb(INPUTS, IDEAL) <= 0.5


def test_known_bow_is_measured():
    # a 2 LSB bow at +-0.1 V against a straight line through the rest
    codes = [code + (2 if abs(vin) < 0.2 else 0) for vin, code in zip(INPUTS, IDEAL)]
    error = fit_error_lsb(INPUTS, codes)
    assert 1.2 < error < 1.8


def test_offset_and_gain_are_removed():
    codes = [30 + round(560 * vin) + 512 for vin in INPUTS]
    assert fit_error_lsb(INPUTS, codes) <= 0.5


def test_doubled_slope_is_refused():
    codes = [512 + round(1024 * vin) for vin in [0.1, -0.1, 0.3, -0.3, 0.4, -0.4, 0.45, -0.45]]
    with pytest.raises(FitError, match="slope"):
        fit_error_lsb([0.1, -0.1, 0.3, -0.3, 0.4, -0.4, 0.45, -0.45], codes)


def test_halved_slope_is_refused():
    codes = [512 + round(256 * vin) for vin in INPUTS]
    with pytest.raises(FitError, match="slope"):
        fit_error_lsb(INPUTS, codes)


def test_swapped_sign_is_refused():
    codes = [1023 - code for code in IDEAL]
    with pytest.raises(FitError, match="increase"):
        fit_error_lsb(INPUTS, codes)


def test_one_swapped_pair_is_refused():
    codes = list(IDEAL)
    codes[0], codes[2] = codes[2], codes[0]
    with pytest.raises(FitError, match="increase"):
        fit_error_lsb(INPUTS, codes)


def test_worst_error_found_in_either_order():
    codes = list(IDEAL)
    codes[6] += 6
    forward = fit_error_lsb(INPUTS, codes)
    backward = fit_error_lsb(INPUTS[::-1], codes[::-1])
    assert forward == pytest.approx(backward)
    assert forward > 3


def test_too_few_conversions_fail():
    with pytest.raises(FitError, match="expected 8"):
        fit_error_lsb(INPUTS[:7], IDEAL[:7])


def test_code_out_of_range_fails():
    codes = list(IDEAL)
    codes[6] = 1024
    with pytest.raises(FitError, match="10-bit"):
        fit_error_lsb(INPUTS, codes)


def test_not_a_number_fails():
    codes = list(IDEAL)
    codes[3] = float("nan")
    with pytest.raises(FitError, match="finite"):
        fit_error_lsb(INPUTS, codes)


def log_lines(inputs, codes):
    lines = ["Circuit: convert", "Total analysis time (seconds) = 12.3"]
    for index, (vin, code) in enumerate(zip(inputs, codes), start=1):
        lines.append(f"vin_{index} = {vin:.6e}")
        lines.append(f"code_{index} = {code:.6e}")
    return lines


def test_log_is_read_back():
    inputs, codes = read_conversions(read_figures(log_lines(INPUTS, IDEAL)))
    assert inputs == pytest.approx(INPUTS)
    assert codes == IDEAL


def test_missing_code_fails():
    lines = [line for line in log_lines(INPUTS, IDEAL) if not line.startswith("code_5 ")]
    with pytest.raises(FitError, match="code_5 is missing"):
        read_conversions(read_figures(lines))


def test_repeated_scratch_values_are_ignored():
    lines = log_lines(INPUTS, IDEAL) + ["level               =  4.827924e-08",
                                        "level               =  1.200000e+00"]
    inputs, codes = read_conversions(read_figures(lines))
    assert codes == IDEAL


def test_code_printed_twice_fails():
    lines = log_lines(INPUTS, IDEAL) + ["code_3 = 700"]
    with pytest.raises(FitError, match="code_3 printed twice"):
        read_conversions(read_figures(lines))


def test_garbled_code_fails():
    lines = [line.replace("code_2 = ", "code_2 = x") for line in log_lines(INPUTS, IDEAL)]
    with pytest.raises(FitError, match="code_2 is missing"):
        read_conversions(read_figures(lines))


def test_convert_bench_needs_the_corner_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, CONVERT], capture_output=True, text=True, env=environment,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout
