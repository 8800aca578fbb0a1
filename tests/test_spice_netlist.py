import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "synth" / "spice_netlist.py"
CASES = ROOT / "tests" / "cases"
CELLS = CASES / "spice_netlist_cells.v"

TOGGLE = """.SUBCKT toggle CLK RST_N EN Q Y.1 Y.0
X0 state Y.1 sg13g2_inv_1
X1 EN state 3 sg13g2_xor2_1
X2 CLK 3 state RST_N sg13g2_dfrbpq_1
{extra}
.ENDS toggle
"""


def convert(netlist, output, cells=CELLS):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--cells", str(cells), "-o", str(output)],
                          capture_output=True, text=True)


def test_joins_merged_in_kit_order(tmp_path):
    output = tmp_path / "toggle.spice"
    result = convert(CASES / "spice_netlist_joins.spice", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[1:] == [
        ".subckt toggle CLK RST_N EN Q Y_1 Y_0 VDD VSS",
        "X0 Y_1 Q VDD VSS sg13g2_inv_1",
        "X1 Y_0 EN Q VDD VSS sg13g2_xor2_1",
        "X2 Q CLK Y_0 RST_N VDD VSS sg13g2_dfrbpq_1",
        "X3 n5 EN VDD VSS sg13g2_inv_1",
        "X4 n6 n5 VDD VDD VSS sg13g2_xor2_1",
        ".ends toggle",
    ]


def test_garbled_line_fails(tmp_path):
    output = tmp_path / "toggle.spice"
    output.write_text("stale")
    result = convert(CASES / "spice_netlist_garbled.spice", output)
    assert result.returncode == 1
    assert "line 6: cannot read" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("extra, message", [
    ("V0 3 Y.0 DC 0\nV1 Y.0 3 DC 0", "loop"),
    ("V0 VSS Y.0 DC 0", "Y.0 joined to supply VSS"),
    ("V0 Q Y.0 DC 0", "ports Q and Y.0 are joined"),
    ("V0 3 Y.0 DC 1", "cannot read"),
    ("X3 EN sg13g2_inv_1", "X3 connects 1 pins, sg13g2_inv_1 has 2"),
    ("X3 EN 5 nokit_inv_1", "cell nokit_inv_1 is not in the kit"),
    ("X3 EN 5 sg13g2_buf_1", "no pin order for cell sg13g2_buf_1"),
    ("X0 EN 5 sg13g2_inv_1", "X0 appears twice"),
])
def test_bad_input_fails(tmp_path, extra, message):
    netlist = tmp_path / "toggle_yosys.spice"
    netlist.write_text(TOGGLE.format(extra=extra))
    result = convert(netlist, tmp_path / "toggle.spice")
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_cells_file_fails(tmp_path):
    result = convert(CASES / "spice_netlist_joins.spice", tmp_path / "toggle.spice", tmp_path / "absent.v")
    assert result.returncode == 1
    assert "cannot read cell headers" in result.stderr
