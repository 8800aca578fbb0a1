"""ngspice runs of the project's decks under a corner header and netlist."""

import glob
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FAILED = re.compile(r"timestep too small|simulation\(s\) aborted|no simulations run|^\s*error\b|"
                    r"could not find|unknown subckt|unable to find definition", re.I | re.M)


class SpiceError(RuntimeError):
    """A deck could not be set up or its run failed, with the reason."""


def kit_folder():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    if not os.path.isdir(os.path.join(kit, "libs.tech", "ngspice", "models")):
        raise SpiceError(f"kit models not found under {kit}")
    return kit


def stdcell_netlist():
    path = os.path.join(kit_folder(), "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.exists(path):
        raise SpiceError(f"{path} is missing")
    return path


def corner_environment():
    """Header, netlist and corner of a command bench, from signoff's environment."""
    values = {}
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "PROCESS"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise SpiceError(f"SIGNOFF_{name} is not set; run this through signoff, or give the paths")
        values[name.lower()] = value
    values["seed"] = os.environ.get("SIGNOFF_SEED", "")
    for name in ("header", "netlist"):
        if not os.path.exists(values[name]):
            raise SpiceError(f"{values[name]} is missing")
    return values


def header_at(header, vdd=None, temp=None):
    """The corner header's text, with its supply and temperature moved where asked."""
    with open(header) as handle:
        text = handle.read()
    if vdd is not None:
        text, found = re.subn(r"^\.param vdd=\S+", f".param vdd={vdd}", text, flags=re.M)
        if found != 1:
            raise SpiceError(f"{header} sets vdd {found} times, not once")
    if temp is not None:
        text, found = re.subn(r"^\.temp \S+", f".temp {temp}", text, flags=re.M)
        if found != 1:
            raise SpiceError(f"{header} sets the temperature {found} times, not once")
    return text


def deck_body(deck, overrides=None):
    """A deck without its title, its defaults of vdd and vref dropped and parameters overridden."""
    overrides = overrides or {}
    with open(os.path.join(ROOT, deck)) as handle:
        body = handle.read().split("\n")[1:]
    lines = []
    for line in body:
        if line.lower().startswith(".param"):
            # the deck's own defaults would override the corner's supply
            line = re.sub(r"\b(vdd|vref)=\S+\s*", "", line)
            for name, value in overrides.items():
                line, _ = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
            if line.strip().lower() == ".param":
                continue
        line = re.sub(r"^(\.include\s+)(\S+)",
                      lambda m: m.group(1) + (m.group(2) if os.path.isabs(m.group(2)) or
                                              not os.path.exists(os.path.join(ROOT, m.group(2)))
                                              else os.path.join(ROOT, m.group(2))),
                      line, flags=re.I)
        lines.append(line)
    return lines


def write_spiceinit(folder, progress=False):
    # the start-up lines that signoff gives its own runs; with progress the log
    # also gets ngspice's "Reference value" lines, the transient's time so far
    kit = kit_folder()
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    if not progress:
        init.insert(2, "set norefvalue")
    osdi = sorted(glob.glob(os.path.join(kit, "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not osdi:
        raise SpiceError("no OSDI models in the kit")
    init += [f"osdi {path}" for path in osdi]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(init) + "\n")


def run_deck(folder, name, title, header_text, includes, body, timeout_s=None, progress=False):
    """Write NAME.sp in the folder, run it, and return its log; raise on any failure."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, progress)
    lines = [title, header_text.rstrip("\n")]
    lines += [f".include {path}" for path in includes]
    lines += body
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    with open(log_path) as handle:
        log = handle.read()
    if result.returncode != 0 or FAILED.search(log):
        match = FAILED.search(log)
        reason = match.group(0) if match else f"exit code {result.returncode}"
        raise SpiceError(f"{deck} failed ({reason}); see {log_path}")
    return log


def read_waves(path, columns):
    """A wrdata file as lists: time, then one list for each named column."""
    if not os.path.exists(path):
        raise SpiceError(f"{path} was not written")
    times, values = [], [[] for _ in range(columns)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
            try:
                row = [float(field) for field in fields]
            except ValueError as error:
                raise SpiceError(f"{path}:{number}: {error}") from None
            times.append(row[0])
            for index in range(columns):
                values[index].append(row[2 * index + 1])
    if len(times) < 10:
        raise SpiceError(f"{path} holds {len(times)} points")
    return times, values
