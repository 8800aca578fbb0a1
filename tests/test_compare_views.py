import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))

import compare_views  # noqa: E402

INPUTS = [-0.13, 0.39, -0.66, 0.92, -0.92, 0.66, -0.39, 0.13]


def write_log(path, codes, fit=0.4, against=10, view="cosim"):
    lines = ["# corner tt, sample 1: analog blocks on transistors"]
    if view:
        lines.append(f"# logic view: {view}")
    lines += [f"# {vin:+.4f} V -> {code}" for vin, code in zip(INPUTS, codes)]
    lines.append(f"# decisions: 80, against the top plates {against}, undecided 0, smallest residue 0.1 mV")
    lines.append(f"fit_error_lsb = {fit:.4f}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


CODES = [440, 720, 154, 1007, 14, 866, 300, 580]


def test_equal_runs(tmp_path):
    first = compare_views.read_run(write_log(tmp_path / "a.log", CODES, view=None))
    second = compare_views.read_run(write_log(tmp_path / "b.log", CODES))
    lines, differ = compare_views.compare(first, second)
    assert differ == 0
    assert lines[0].split() == ["input", "(V)", "transistors", "cosim"]
    assert lines[-1].split()[:3] == ["decisions", "80/10/0", "80/10/0"]


@pytest.mark.parametrize("index", [0, 7])
def test_differing_code_is_counted(tmp_path, index):
    moved = list(CODES)
    moved[index] += 1
    lines, differ = compare_views.compare(compare_views.read_run(write_log(tmp_path / "a.log", CODES)),
                                          compare_views.read_run(write_log(tmp_path / "b.log", moved)))
    assert differ == 1
    assert lines[1 + index].endswith("differs")


def test_short_log_fails(tmp_path):
    with pytest.raises(compare_views.CompareError, match="8 codes"):
        compare_views.read_run(write_log(tmp_path / "a.log", CODES[:7]))


def test_other_inputs_fail(tmp_path):
    first = compare_views.read_run(write_log(tmp_path / "a.log", CODES))
    text = open(write_log(tmp_path / "b.log", CODES)).read().replace("-0.1300 V", "-0.1400 V")
    (tmp_path / "b.log").write_text(text)
    with pytest.raises(compare_views.CompareError, match="other inputs"):
        compare_views.compare(first, compare_views.read_run(str(tmp_path / "b.log")))


def test_missing_log_fails(tmp_path):
    with pytest.raises(compare_views.CompareError, match="cannot read"):
        compare_views.read_run(str(tmp_path / "absent.log"))
