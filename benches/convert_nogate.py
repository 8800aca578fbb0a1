"""Run the convert bench with the kit's MOS models less their gate-to-channel current.

The kit's PSP103 cards, compiled for ngspice through OSDI, return NaN in the
gate-to-channel current branch at some Newton iterates of the synthesized
logic, and the transient then stops with "timestep too small". With swigate
set to 0 in a private copy of the cards the same benches run through. This
script makes that copy outside the repository, writes the convert deck for one
corner around it, runs ngspice and prints the deck's figures and the fit.
"""

import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from comet_sar.fit import FitError, fit_log  # noqa: E402

CELLS = ["sample_switch", "comparator", "plate_driver", "trim_driver", "trim_reset"]
SWIGATE = re.compile(r"(swigate\s*=\s*)1\.0")
FAILED = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error", re.I | re.M)


def kit_models():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(models):
        sys.exit(f"convert_nogate: kit models not found under {models}")
    return models


def nogate_copy(models, folder):
    """cornerMOSlv.lib and the two files it includes, with swigate = 0."""
    kit = os.path.join(models, "models")
    with open(os.path.join(kit, "sg13g2_moslv_parm.lib")) as handle:
        cards, count = SWIGATE.subn(r"\g<1>0.0", handle.read())
    if count == 0:
        sys.exit("convert_nogate: no swigate = 1.0 in the kit's sg13g2_moslv_parm.lib")
    with open(os.path.join(folder, "sg13g2_moslv_parm.lib"), "w") as handle:
        handle.write(cards)

    def relink(name, own):
        with open(os.path.join(kit, name)) as handle:
            text = handle.read()

        # includes of the copied files point at the copies, the rest at the kit
        def target(match):
            included = match.group(2)
            base = folder if included in own else kit
            return f"{match.group(1)}{os.path.join(base, included)}"
        text = re.sub(r"^(\s*\.include\s+)(\S+)", target, text, flags=re.M | re.I)
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)

    relink("sg13g2_moslv_mod.lib", {"sg13g2_moslv_parm.lib"})
    relink("cornerMOSlv.lib", {"sg13g2_moslv_mod.lib"})
    return count


def read_limits():
    with open(os.path.join(ROOT, "signoff", "comet_sar.limits.toml"), "rb") as handle:
        return tomllib.load(handle)


def binding_rows(limits, corner):
    """Binding rows on the convert bench's own figures at this corner."""
    rows = []
    for row in limits.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench != "convert" or row.get("stretch") or "max" not in row:
            continue
        if corner in row.get("corners", [corner]) and figure in ("fit_error_lsb", "power_uw"):
            rows.append((row["name"], figure, row["max"]))
    return rows


def corner_settings(limits, name):
    with open(os.path.join(ROOT, "signoff", "comet_sar.toml"), "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options", "")
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner, options
    known = ", ".join(corner["name"] for corner in limits["corner"])
    sys.exit(f"convert_nogate: no corner {name}; the corners are {known}")


def write_deck(folder, copies, models, corner, options):
    kit = os.path.join(models, "models")
    process = corner["process"]
    passive = {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
               "hbt": corner.get("hbt", "typ")}
    params = dict(corner.get("params", {}))
    lines = [
        f"comet_sar converting eight DC inputs, gate-to-channel current off, {corner['name']}",
        f".lib {os.path.join(copies, 'cornerMOSlv.lib')} mos_{process}",
        f".lib {os.path.join(kit, 'cornerMOShv.lib')} mos_{process}",
        f".lib {os.path.join(kit, 'cornerRES.lib')} res_{passive['res']}",
        f".lib {os.path.join(kit, 'cornerCAP.lib')} cap_{passive['cap']}",
        f".lib {os.path.join(kit, 'cornerHBT.lib')} hbt_{passive['hbt']}",
        f".lib {os.path.join(kit, 'cornerDIO.lib')} dio_{process}",
        f".option seed=1 {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    stdcells = os.path.join(os.path.dirname(models), "..", "libs.ref", "sg13g2_stdcell", "spice",
                            "sg13g2_stdcell.spice")
    lines.append(f".include {os.path.normpath(stdcells)}")
    for cell in CELLS:
        netlist = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
        if not os.path.exists(netlist):
            sys.exit(f"convert_nogate: {netlist} is missing; run make netlists")
        lines.append(f".include {netlist}")
    lines.append(f".include {os.path.join(ROOT, 'spice', 'cdac_half.spice')}")

    with open(os.path.join(ROOT, "benches", "convert.sp")) as handle:
        body = handle.read().split("\n")[1:]
    for line in body:
        # the deck's own defaults would override the corner's supply
        if line.lower().startswith(".param"):
            line = re.sub(r"\b(vdd|vref)=\S+\s*", "", line)
            if line.strip().lower() == ".param":
                continue
        line = re.sub(r"^(\.include\s+)(\S+)", lambda m: m.group(1) + os.path.join(ROOT, m.group(2)),
                      line, flags=re.I)
        lines.append(line)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    init = ["set num_threads=1"]
    init += [f"osdi {path}" for path in sorted(glob.glob(os.path.join(models, "osdi", "*.osdi")))]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(init) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/nogate/CORNER)")
    parser.add_argument("--reuse", action="store_true", help="judge the folder's last run.log again")
    args = parser.parse_args(argv)

    limits = read_limits()
    corner, options = corner_settings(limits, args.corner)
    folder = os.path.abspath(args.folder or os.path.join(ROOT, "build", "nogate", args.corner))
    os.makedirs(folder, exist_ok=True)
    if args.reuse:
        if not os.path.exists(os.path.join(folder, "run.log")):
            sys.exit(f"convert_nogate: no run.log in {folder} to judge again")
        returncode = 0
        print(f"corner {args.corner}: judging the earlier run in {folder} again")
    else:
        models = kit_models()
        copies = tempfile.mkdtemp(prefix="comet_sar_nogate_")
        try:
            count = nogate_copy(models, copies)
            write_deck(folder, copies, models, corner, options)
            with open(os.path.join(folder, "run.log"), "w") as log:
                returncode = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT,
                                            env=dict(os.environ, SPICE_USERINIT_DIR=folder)).returncode
        finally:
            shutil.rmtree(copies, ignore_errors=True)
        print(f"corner {args.corner}: swigate set to 0 in {count} model cards; run in {folder}")

    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        log = handle.read()
    failure = FAILED.search(log)
    if returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"ngspice exit {returncode}"
        print(f"convert_nogate: the simulation failed: {reason}")
        return 1
    try:
        figures, error, report = fit_log(log.splitlines())
    except FitError as problem:
        print(f"convert_nogate: no fit: {problem}")
        return 1
    print("\n".join(report))
    for name in ("power_uw", "vdd_power_uw", "vref_power_uw"):
        if name not in figures:
            print(f"convert_nogate: {name} was not printed")
            return 1
        print(f"{name} = {figures[name]:.4f}")
    print(f"fit_error_lsb = {error:.4f}")

    # one nominal run; rows with mismatch samples are held to it only as a stand-in
    figures["fit_error_lsb"] = error
    missed = 0
    for name, figure, limit in binding_rows(limits, args.corner):
        verdict = "met" if figures[figure] <= limit else "missed"
        missed += verdict == "missed"
        print(f"stand-in for row {name}: {figure} {figures[figure]:.4f} against at most {limit}, {verdict}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
