#!/usr/bin/env python3
"""Run the sar_ctrl testbench in Icarus on the RTL and on the synthesized gate netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_VERILOG = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
BENCH = ROOT / "model" / "sar_ctrl_tb.sv"
SHOWN = 40
SUMMARY = re.compile(r"summary (\w+) failures (\d+) unknown_outputs (\d+) conversions (\d+)")


class RunError(Exception):
    pass


def kit_cells(work):
    # Icarus stops at the kit's ifnone paths on edge-sensitive arcs. They carry
    # only zero delays, so a copy without them is compiled instead.
    source = KIT_VERILOG / "sg13g2_stdcell.v"
    try:
        text = source.read_text()
    except OSError as error:
        raise RunError(f"cannot read {source}: {error.strerror}")
    copy = work / "sg13g2_stdcell.v"
    copy.write_text(re.sub(r"\bifnone\s*\([^;]*;", "", text))
    return [copy, KIT_VERILOG / "sg13g2_udp.v"]


def run_view(view, sources, work):
    image = work / f"{view}.vvp"
    command = ["iverilog", "-g2012", "-s", "sar_ctrl_tb", "-o", str(image)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / f"{view}_compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise RunError(f"{view}: iverilog failed\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        print(result.stderr.strip(), file=sys.stderr)

    result = subprocess.run(["vvp", "-n", str(image), f"+view={view}"], capture_output=True, text=True, cwd=work)
    (work / f"{view}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{view}: vvp exited with {result.returncode}\n{result.stderr}")

    summaries, misses = [], 0
    for line in result.stdout.splitlines():
        match = SUMMARY.fullmatch(line.strip())
        if match:
            summaries.append(match)
        elif line.startswith(view + " "):
            misses += 1
            if misses <= SHOWN:
                print(line)
    if misses > SHOWN:
        print(f"{view}: {misses - SHOWN} more lines in {work / (view + '.log')}")
    if len(summaries) != 1 or summaries[0].group(1) != view:
        raise RunError(f"{view}: the bench printed no summary, see {work / (view + '.log')}")
    print(f"{view}: {summaries[0].group(4)} conversions, {summaries[0].group(2)} failures, "
          f"{summaries[0].group(3)} unknown output bits")
    return int(summaries[0].group(2)), int(summaries[0].group(3))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--front", default=str(ROOT / "model" / "comet_sar_model.sv"),
                        help="file with the comet_sar_front module")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "sar_ctrl.sv"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "synth" / "sar_ctrl.v"))
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        views = {
            "rtl": [BENCH, args.front, args.rtl],
            "gates": [BENCH, args.front, args.netlist] + kit_cells(work),
        }
        missing = sorted({str(source) for sources in views.values() for source in sources if not Path(source).is_file()})
        if missing:
            raise RunError(f"missing {', '.join(missing)}")
        totals = [run_view(view, sources, work) for view, sources in views.items()]
    except (RunError, OSError) as error:
        print(f"run_logic: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {sum(total[0] for total in totals)}")
    print(f"unknown_outputs = {sum(total[1] for total in totals)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
