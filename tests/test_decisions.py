import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))

import decisions  # noqa: E402
from comet_sar.spicerun import SpiceError  # noqa: E402

PERIOD = 400e-9
SUPPLY = 1.2


def write_waves(path, residues, outputs, sign=1):
    """A convert waves file: one comparator decision a period, rising edge at half a period."""
    rows = []
    step = 1e-9
    for index in range(int(len(residues) * PERIOD / step) + 1):
        time = index * step
        period = min(int(time / PERIOD), len(residues) - 1)
        high = (time % PERIOD) >= PERIOD / 2
        clock = SUPPLY if high else 0.0
        residue = residues[period]
        output = sign * outputs[period] if high else 0.0
        values = [0.3 + residue / 2, 0.3 - residue / 2, clock, SUPPLY / 2 + output / 2, SUPPLY / 2 - output / 2,
                  clock, 0.0]
        rows.append(" ".join(f"{time:.12e} {value:.9e}" for value in values))
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return str(path)


@pytest.mark.parametrize("sign", [1, -1])
def test_wrong_and_undecided_decisions_are_found(tmp_path, sign):
    residues = [20e-3, -30e-3, 8e-3, -0.4e-3, 0.2e-3, -12e-3]
    outputs = [1.2, -1.2, 1.2, 1.2, 0.1, -1.2]
    lines = decisions.report(write_waves(tmp_path / "waves.txt", residues, outputs, sign))
    assert lines[0].startswith("# decisions: 6, against the top plates 1, undecided 1, smallest residue 0.200 mV")
    assert "against at 1.4000 us: residue -0.400 mV" in lines[1]
    assert "undecided at 1.8000 us: residue +0.200 mV" in lines[2]


def test_every_decision_right(tmp_path):
    residues = [-20e-3, 30e-3, 1e-3]
    lines = decisions.report(write_waves(tmp_path / "waves.txt", residues, [-1.2, 1.2, 1.2]))
    assert lines == ["# decisions: 3, against the top plates 0, undecided 0, smallest residue 1.000 mV "
                     "(top plates 2 ns before the edge)"]


def test_no_clear_residue_fails(tmp_path):
    with pytest.raises(SpiceError, match="no decision with a residue above"):
        decisions.report(write_waves(tmp_path / "waves.txt", [1e-3, -1e-3], [1.2, -1.2]))


def test_garbled_waves_fail(tmp_path):
    path = write_waves(tmp_path / "waves.txt", [20e-3, -20e-3], [1.2, -1.2])
    lines = open(path).read().splitlines()
    lines[30] = lines[30].replace(" ", " x", 1)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(SpiceError, match="31"):
        decisions.report(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(SpiceError, match="was not written"):
        decisions.report(str(tmp_path / "none.txt"))
