import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "synth" / "cosim_netlist.py"
SMALL = ROOT / "tests" / "cases" / "cosim_small.spice"


def split(netlist, folder):
    core, output = folder / "core.v", folder / "cosim.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--core", str(core), "-o", str(output)],
                            capture_output=True, text=True)
    return result, core, output


def test_interface_cells_stay_on_transistors(tmp_path):
    result, core, output = split(SMALL, tmp_path)
    assert result.returncode == 0, result.stderr
    spice = output.read_text()
    assert re.search(r"^X1 n1 CMP_N CMP_P VDD VSS sg13g2_nor2b_1$", spice, re.M)
    assert re.search(r"^X7 CMP_CLK CLK n3 VDD VSS sg13g2_and2_1$", spice, re.M)
    assert re.search(r"^X5 TRACK TRACK_B VDD VSS sg13g2_inv_1$", spice, re.M)
    drivers = re.findall(r"^xdrive_(\S+) (\S+) drive_(\S+) VDD VSS sg13g2_buf_1$", spice, re.M)
    assert [name for name, _, _ in drivers] == ["TRACK_B", "SW_0", "VALID"]
    assert "ain [CLK n1 RST_N]" in spice
    assert "aout_n3 [core_n3] [n3] logic_out" in spice
    verilog = core.read_text()
    assert "module sar_ctrl_core (input [2:0] in, output [3:0] out);" in verilog
    assert "assign CLK = in[2];" in verilog and "assign RST_N = in[0];" in verilog
    assert "assign out[3] = n3;" in verilog and "assign out[0] = VALID;" in verilog
    assert re.findall(r"^  (sg13g2_\w+) (x\d+)", verilog, re.M) == [
        ("sg13g2_dfrbpq_1", "x2"), ("sg13g2_dfrbpq_1", "x3"), ("sg13g2_inv_1", "x4"),
        ("sg13g2_nor2b_1", "x6"), ("sg13g2_dfrbpq_1", "x8")]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_core_compiles_with_the_kit_cells(tmp_path):
    sys.path.insert(0, str(ROOT / "model"))
    from run_logic import kit_cells
    result, core, _ = split(SMALL, tmp_path)
    assert result.returncode == 0, result.stderr
    sources = [str(core)] + [str(path) for path in kit_cells(tmp_path)]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "sar_ctrl_core", "-o", str(tmp_path / "core.vvp")]
                              + sources, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr


@pytest.mark.parametrize("change, message", [
    (("X4 n2 VALID", "X4 SW_0 VALID"), "net SW_0 has two drivers"),
    (("X5 TRACK TRACK_B", "X5 n9 TRACK_B"), "no cell drives TRACK"),
    (("CMP_N TRACK ", "TRACK "), "no port CMP_N"),
    (("X4 n2 VALID VDD VSS sg13g2_inv_1", "X4 n2 VALID VDD VSS nokit_inv_1"), "nokit_inv_1 is not in the kit"),
    (("X4 n2 VALID VDD VSS", "X4 n2 VDD VSS"), "X4 connects 3 pins, sg13g2_inv_1 has 4"),
    (("X6 n3 VALID TRACK_B", "X6 n3 VALID n8"), "core input n8 is driven neither"),
])
def test_bad_netlist_fails(tmp_path, change, message):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(SMALL.read_text().replace(*change, 1))
    result, core, output = split(netlist, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    result, _, output = split(tmp_path / "absent.spice", tmp_path)
    assert result.returncode == 1
    assert "cannot read netlist" in result.stderr
