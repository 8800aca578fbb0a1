import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))

import clock_gate  # noqa: E402
from comet_sar.spicerun import SpiceError  # noqa: E402

PERIOD = 400e-9
SUPPLY = 1.2
EDGE = 0.1e-9
STEP = 0.01e-9


def level_at(time, start, rising):
    """0 to 1 (or 1 to 0) over EDGE from start."""
    fraction = min(max((time - start) / EDGE, 0.0), 1.0)
    return fraction if rising else 1.0 - fraction


def write_waves(path, enable_delays, runt=0.0):
    """CLK falling at every whole period, and an enable that starts low and
    toggles at the chosen delays after chosen falls (period: delay)."""
    toggles = [period * PERIOD + delay for period, delay in sorted(enable_delays.items())]
    end = (max(enable_delays) + 1) * PERIOD
    times = {index * 1e-9 for index in range(int(end / 1e-9) + 1)}
    for period in range(max(enable_delays) + 2):
        times |= {period * PERIOD + index * STEP for index in range(-60, 60)}
    rows = []
    for time in sorted(moment for moment in times if 0 <= moment <= end):
        phase = time % PERIOD
        if phase > PERIOD - 1e-15:
            phase = 0.0
        if phase < PERIOD / 2:
            clock = level_at(phase, 0.0, False)
        else:
            clock = level_at(phase, PERIOD / 2, True)
        enable = 0.0
        for index, start in enumerate(toggles):
            if time >= start:
                enable = level_at(time, start, index % 2 == 0)
        gate = min(clock, enable)
        if runt and any(0 <= time - start <= EDGE for start in toggles[::2]):
            gate = max(gate, runt / SUPPLY)
        rows.append(" ".join(f"{time:.15e} {SUPPLY * value:.9e}" for value in (clock, enable, gate)))
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return str(path)


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


@pytest.mark.parametrize("delays", [(0.4e-9, 0.16e-9), (0.16e-9, 0.4e-9)])
def test_smallest_margin_is_found(tmp_path, delays):
    waves = write_waves(tmp_path / "gate.txt", {1: delays[0], 3: delays[1]})
    found = figures(clock_gate.report(waves))
    assert found["cmp_clk_margin_ns"] == pytest.approx(0.16, abs=0.005)
    assert found["cmp_clk_runt_v"] < 0.05


def test_enable_ahead_of_the_clock_is_negative(tmp_path):
    waves = write_waves(tmp_path / "gate.txt", {1: 0.3e-9, 3: -0.08e-9})
    found = figures(clock_gate.report(waves))
    assert found["cmp_clk_margin_ns"] == pytest.approx(-0.08, abs=0.005)


def test_runt_is_reported(tmp_path):
    waves = write_waves(tmp_path / "gate.txt", {1: 0.3e-9, 3: 0.3e-9}, runt=0.45)
    assert figures(clock_gate.report(waves))["cmp_clk_runt_v"] == pytest.approx(0.45, abs=0.01)


def test_still_enable_fails(tmp_path):
    path = write_waves(tmp_path / "gate.txt", {1: 0.3e-9, 3: 0.3e-9})
    rows = [line.split() for line in open(path).read().splitlines()]
    with open(path, "w") as handle:
        handle.write("\n".join(" ".join(row[:3] + ["0.0"] + row[4:]) for row in rows) + "\n")
    with pytest.raises(SpiceError, match="never changes"):
        clock_gate.report(path)


def test_garbled_waves_fail(tmp_path):
    path = write_waves(tmp_path / "gate.txt", {1: 0.3e-9, 3: 0.3e-9})
    lines = open(path).read().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(SpiceError, match=":21:"):
        clock_gate.report(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(SpiceError, match="was not written"):
        clock_gate.report(str(tmp_path / "gate.txt"))


NETLIST = """* sar_ctrl
.subckt sar_ctrl CLK RST_N CMP_CLK VDD VSS
X1 n5 VALID TRACK_B VDD VSS sg13g2_nor2b_1
X2 CMP_CLK {first} {second} VDD VSS sg13g2_and2_1
.ends sar_ctrl
"""


@pytest.mark.parametrize("first, second", [("CLK", "n5"), ("n5", "CLK")])
def test_enable_net_either_pin(tmp_path, first, second):
    path = tmp_path / "sar_ctrl.spice"
    path.write_text(NETLIST.format(first=first, second=second))
    assert clock_gate.enable_net(str(path)) == "n5"


def test_gate_without_clock_fails(tmp_path):
    path = tmp_path / "sar_ctrl.spice"
    path.write_text(NETLIST.format(first="n4", second="n5"))
    with pytest.raises(SpiceError, match="expected CLK and an enable"):
        clock_gate.enable_net(str(path))


def test_no_gate_fails(tmp_path):
    path = tmp_path / "sar_ctrl.spice"
    path.write_text(NETLIST.format(first="CLK", second="n5").replace("CMP_CLK CLK", "n9 CLK"))
    with pytest.raises(SpiceError, match="0 and2 cells drive CMP_CLK"):
        clock_gate.enable_net(str(path))


def test_placeholder_replaced(tmp_path):
    path = tmp_path / "sar_ctrl.spice"
    path.write_text(NETLIST.format(first="CLK", second="n5"))
    lines = [".save v(xdut.xlogic.cmp_clk_enable)", "wrdata g.txt v(clk) v(xdut.xlogic.cmp_clk_enable)"]
    assert clock_gate.name_enable(lines, str(path))[1] == "wrdata g.txt v(clk) v(xdut.xlogic.n5)"
    with pytest.raises(SpiceError, match="neither saves nor writes"):
        clock_gate.name_enable(lines[:1], str(path))
