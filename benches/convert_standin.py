"""Run the convert deck with gate-to-channel current off inside the standard cells only.

On the kit's PSP103 cards (OSDI) a long transient of the synthesized logic
stops after a NaN Newton iterate that needs the gate-to-channel current of
the flip-flop cells. This script builds, outside the repository, a copy of the
two low-voltage MOS subcircuits with swigate = 0, renamed, and a copy of the
standard-cell netlists whose devices use them. Every analog block keeps the
kit's full cards, and the array is the extracted cdac_half. It writes the deck for one corner (and mismatch sample),
runs ngspice and prints the deck's figures as stand-in figures.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import clock_gate  # noqa: E402
from comet_sar.fit import FitError, check_conversions, fit_error_lsb, read_conversions, read_figures  # noqa: E402
from comet_sar.spicerun import SpiceError, deck_body, kit_folder, write_spiceinit  # noqa: E402

CELLS = ["sample_switch", "comparator", "plate_driver", "trim_driver", "trim_reset"]
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = "_nogate"
SWIGATE = re.compile(r"(swigate\s*=\s*)1\.0")
FAILED = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error", re.I | re.M)
CELL_SETS = {
    "stdcells": lambda name: True,
    "flipflops": lambda name: name.startswith("sg13g2_df"),
}
LABEL = {
    "stdcells": "gate-to-channel current off in every standard cell",
    "flipflops": "gate-to-channel current off in the flip-flop cells",
}


class StandInError(RuntimeError):
    """The stand-in cannot be set up or judged, with the reason."""


def device_copy(models, mismatch, folder):
    """The two MOS subcircuits, renamed, reading a parameter copy with swigate = 0."""
    with open(os.path.join(models, "sg13g2_moslv_parm.lib")) as handle:
        cards, count = SWIGATE.subn(r"\g<1>0.0", handle.read())
    if count == 0:
        raise StandInError("no swigate = 1.0 in the kit's sg13g2_moslv_parm.lib")
    parm = os.path.join(folder, "moslv_parm_nogate.lib")
    with open(parm, "w") as handle:
        handle.write(cards)

    source = "sg13g2_moslv_mod_mismatch.lib" if mismatch else "sg13g2_moslv_mod.lib"
    with open(os.path.join(models, source)) as handle:
        text = handle.read()
    blocks = []
    for device in DEVICES:
        match = re.search(rf"^\.subckt {device} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise StandInError(f"no subcircuit {device} in the kit's {source}")
        block = match.group(0).replace(f".subckt {device} ", f".subckt {device}{SUFFIX} ", 1)
        block, found = re.subn(r"^(\s*\.include\s+)sg13g2_moslv_parm\.lib", rf"\g<1>{parm}", block, flags=re.M)
        if found == 0:
            raise StandInError(f"{device} in {source} includes no sg13g2_moslv_parm.lib")
        blocks.append(block)
    path = os.path.join(folder, "moslv_nogate.lib")
    with open(path, "w") as handle:
        handle.write("\n\n".join(blocks) + "\n")
    return path, count


def stdcell_copy(kit, chosen, folder):
    """The kit's standard-cell netlists, the chosen cells' devices on the renamed subcircuits."""
    with open(os.path.join(kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")) as handle:
        text = handle.read()
    moved = []

    def rename(match):
        name = match.group(1)
        if not CELL_SETS[chosen](name):
            return match.group(0)
        moved.append(name)
        block = match.group(0)
        for device in DEVICES:
            block = re.sub(rf"\b{device}\b", device + SUFFIX, block)
        return block

    text = re.sub(r"^\.subckt\s+(\S+).*?^\.ends", rename, text, flags=re.M | re.S | re.I)
    if not moved:
        raise StandInError(f"no standard cell matches the set {chosen}")
    path = os.path.join(folder, "stdcells_nogate.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path, moved


def read_limits():
    with open(os.path.join(ROOT, "signoff", "comet_sar.limits.toml"), "rb") as handle:
        return tomllib.load(handle)


def corner_settings(limits, name):
    with open(os.path.join(ROOT, "signoff", "comet_sar.toml"), "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options", "")
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner, options
    known = ", ".join(corner["name"] for corner in limits["corner"])
    raise StandInError(f"no corner {name}; the corners are {known}")


def model_lines(models, corner, mismatch):
    """The kit's model sections, as signoff loads them for a corner and sample."""
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    return lines + [f".include {models}/sg13g2_bondpad.lib"]


def write_run(folder, copies, kit, corner, options, args, overrides):
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    mismatch = args.seed is not None
    devices, count = device_copy(models, mismatch, copies)
    stdcells, moved = stdcell_copy(kit, args.cells, copies)

    title = f"comet_sar stand-in, {LABEL[args.cells]}, {corner['name']}"
    if args.analog_cells:
        title += ", also in " + " ".join(args.analog_cells)
    lines = [title + (f", mismatch seed {args.seed}" if mismatch else "")]
    lines += model_lines(models, corner, mismatch)
    lines += [f".include {devices}", f".include {stdcells}",
              f".option seed={args.seed or 1} {options}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    for cell in CELLS:
        netlist = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
        if not os.path.exists(netlist):
            raise StandInError(f"{netlist} is missing; run make netlists")
        if cell in args.analog_cells:
            with open(netlist) as handle:
                text = handle.read()
            for device in DEVICES:
                text = re.sub(rf"\b{device}\b", device + SUFFIX, text)
            netlist = os.path.join(copies, f"{cell}_nogate.spice")
            with open(netlist, "w") as handle:
                handle.write(text)
        lines.append(f".include {netlist}")
    # the drawn array as signoff extracts it
    array = os.path.join(ROOT, "build", "extracted", "cdac_half.spice")
    if not os.path.exists(array):
        raise StandInError(f"{array} is missing; run make build/extracted/cdac_half.spice")
    lines.append(f".include {array}")
    lines += clock_gate.name_enable(deck_body(args.deck, overrides),
                                    os.path.join(ROOT, "build", "synth", "sar_ctrl.spice"))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    write_spiceinit(folder)
    return count, moved


def judge_convert(log, conversions, where, limits, corner_name):
    """Codes, power and fit of a convert run, printed as stand-in figures."""
    figures = read_figures(log.splitlines())
    inputs, codes = read_conversions(figures, conversions)
    for vin, code in sorted(zip(inputs, codes)):
        print(f"# {vin:+.3f} V -> {int(code)}")
    for name in ("power_uw", "vdd_power_uw", "vddd_power_uw", "vref_power_uw"):
        if name not in figures:
            raise FitError(f"{name} was not printed")
        print(f"{name} = {figures[name]:.4f}")

    if conversions < 8:
        check_conversions(inputs, codes, conversions)
        print(f"stand-in smoke run ({where}): {conversions} conversions in order, slope within "
              "20 % of the ideal; no row is judged on it")
        return
    error = fit_error_lsb(inputs, codes)
    print(f"fit_error_lsb = {error:.4f}")
    figures["fit_error_lsb"] = error
    for row in limits.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench != "convert" or figure not in figures or "max" not in row:
            continue
        corners = row.get("corners", [corner["name"] for corner in limits["corner"]])
        if corner_name not in corners:
            continue
        runs = ", ".join(corners) + (f" with {row['samples']} mismatch samples" if row.get("samples") else "")
        side = "within" if figures[figure] <= row["max"] else "beyond"
        print(f"stand-in figure for row {row['name']} ({where}; the row runs at {runs}): "
              f"{figure} = {figures[figure]:.4f}, {side} the limit of {row['max']}; not a sign-off")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="mismatch sample on the kit's mismatch sections")
    parser.add_argument("--conversions", type=int, default=8, choices=range(2, 9), metavar="2..8")
    parser.add_argument("--cells", choices=sorted(CELL_SETS), default="stdcells",
                        help="standard cells whose devices lose their gate-to-channel current")
    parser.add_argument("--analog-cells", nargs="+", choices=CELLS, default=[], metavar="CELL",
                        help="analog cells whose devices lose their gate-to-channel current too")
    parser.add_argument("--inputs", type=float, nargs=8, metavar="V",
                        help="differential inputs of the eight conversions, in order")
    parser.add_argument("--deck", default="benches/convert.sp")
    parser.add_argument("--folder", help="run folder (default build/standin/CORNER[_seedN])")
    parser.add_argument("--reuse", action="store_true", help="judge the folder's last run.log again")
    args = parser.parse_args(argv)

    where = f"corner {args.corner}" + (f", mismatch seed {args.seed}" if args.seed is not None else ", nominal devices")
    name = args.corner + (f"_seed{args.seed}" if args.seed is not None else "")
    folder = os.path.abspath(args.folder or os.path.join(ROOT, "build", "standin", name))
    overrides = {"conversions": args.conversions}
    if args.inputs:
        overrides.update({f"d{index}": value for index, value in enumerate(args.inputs, 1)})
    try:
        limits = read_limits()
        corner, options = corner_settings(limits, args.corner)
        os.makedirs(folder, exist_ok=True)
        if args.reuse:
            if not os.path.exists(os.path.join(folder, "run.log")):
                raise StandInError(f"no run.log in {folder} to judge again")
            returncode = 0
            print(f"{where}: judging the earlier run in {folder} again")
        else:
            kit = kit_folder()
            copies = tempfile.mkdtemp(prefix="comet_sar_standin_")
            try:
                count, moved = write_run(folder, copies, kit, corner, options, args, overrides)
                with open(os.path.join(folder, "run.log"), "w") as log:
                    returncode = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                                stderr=subprocess.STDOUT,
                                                env=dict(os.environ, SPICE_USERINIT_DIR=folder)).returncode
            finally:
                shutil.rmtree(copies, ignore_errors=True)
            used = resource.getrusage(resource.RUSAGE_CHILDREN)
            also = f" and in {', '.join(args.analog_cells)}" if args.analog_cells else ""
            print(f"stand-in, {LABEL[args.cells]}{also} ({len(moved)} cells, swigate = 0 in {count} cards), "
                  f"{where}; run in {folder}, {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes")
    except (StandInError, SpiceError) as problem:
        print(f"convert_standin: {problem}")
        return 1

    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        log = handle.read()
    failure = FAILED.search(log)
    if returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"ngspice exit {returncode}"
        stopped = re.findall(r"^\s*time\s*=\s*(\S+)", log, re.M | re.I)
        print(f"convert_standin: the simulation failed ({where}): {reason}"
              + (f", last time point reported {stopped[-1]} s" if stopped else ""))
        return 1
    if os.path.basename(args.deck) != "convert.sp":
        figures = read_figures(log.splitlines())
        for key in sorted(figures):
            print(f"{key} = {figures[key]:.6g}")
        return 0
    try:
        judge_convert(log, args.conversions, where, limits, args.corner)
    except FitError as problem:
        print(f"convert_standin: the converter did not convert ({where}): {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
