import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "model" / "run_logic.py"


def run(tmp_path, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    return subprocess.run([sys.executable, str(RUNNER), *options], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


def test_missing_netlist_gives_no_figures(tmp_path):
    front = tmp_path / "front.sv"
    front.write_text("module comet_sar_front;\nendmodule\n")
    result = run(tmp_path, "--front", str(front), "--netlist", str(tmp_path / "absent.v"))
    assert result.returncode == 1
    assert "absent.v" in result.stderr
    assert "failures =" not in result.stdout and "unknown_outputs =" not in result.stdout


def test_broken_front_gives_no_figures(tmp_path):
    front = tmp_path / "front.sv"
    front.write_text("module comet_sar_front (input real vinp\nendmodule\n")
    netlist = tmp_path / "sar_ctrl.v"
    netlist.write_text("module sar_ctrl;\nendmodule\n")
    result = run(tmp_path, "--front", str(front), "--netlist", str(netlist))
    assert result.returncode == 1
    assert "iverilog failed" in result.stderr
    assert "failures =" not in result.stdout
