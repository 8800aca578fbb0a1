import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "synth" / "spice_netlist.py"
CASES = ROOT / "tests" / "cases"


def convert(netlist, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "-o", str(output)],
                          capture_output=True, text=True)


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def test_pin_order_and_supplies(tmp_path):
    output = tmp_path / "toggle.spice"
    result = convert(CASES / "spice_netlist_joins.v", output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert ".subckt toggle CLK RST_N EN Q Y_1 Y_0 Z LO VDD VSS" in text.splitlines()

    # kit order is Q Q_N CLK D RESET_B VDD VSS, and the unused Q_N gets its own node
    flop = instances(text)["X_3_"]
    assert flop[0] == "Q"
    assert flop[1] not in ("Q", "Y_0", "VDD", "VSS")
    assert flop[2:] == ["CLK", "Y_0", "RST_N", "VDD", "VSS", "sg13g2_dfrbp_1"]

    for row in instances(text).values():
        assert row[-3:-1] == ["VDD", "VSS"]


def test_joins_merged(tmp_path):
    output = tmp_path / "toggle.spice"
    assert convert(CASES / "spice_netlist_joins.v", output).returncode == 0
    text = output.read_text()
    rows = instances(text)
    assert not any(line.split()[0][0] in "Vv" for line in text.splitlines() if line.strip())

    # _0_, _1_ and Y[0] are one node named after the port
    assert rows["X_4_"] == ["Y_0", "EN", "Q", "VDD", "VSS", "sg13g2_xor2_1"]
    assert rows["X_5_"] == ["Y_1", "Q", "VDD", "VSS", "sg13g2_inv_1"]

    # a port joined to a port is driven through a buffer, a constant through a tie cell
    buffers = [row for row in rows.values() if row[-1] == "sg13g2_buf_1"]
    assert buffers == [["Z", "Y_0", "VDD", "VSS", "sg13g2_buf_1"]]
    ties = [row for row in rows.values() if row[-1] == "sg13g2_tielo"]
    assert ties == [["LO", "VDD", "VSS", "sg13g2_tielo"]]


def test_missing_input_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = convert(CASES / "spice_netlist_absent.v", output)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not output.exists()


def test_garbled_input_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = convert(CASES / "spice_netlist_garbled.v", output)
    assert result.returncode == 1
    assert "error" in result.stderr and "line 9" in result.stderr
    assert not output.exists()
