#!/usr/bin/env python3
"""Run each block's shortest bench at the corner crossings and write one table."""

import argparse
import csv
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

CROSSINGS = Path("benches/crossings.toml")
CONVERTER = Path("signoff/comet_sar.toml")
LIMITS = Path("signoff/comet_sar.limits.toml")
OUT = Path("build/crossings")

BENCHES = ["sample_switch", "compare", "array_gain", "trim_weight"]

# block targets that have no row of their own
SETTLE_MAX_LSB = 0.25
TRIM_CODE8_MAX_LSB = 0.05
TRIM_RANGE_LSB = 0.6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def check_same_cells():
    """The crossings must simulate the converter's own cells and decks."""
    ours, theirs = read_toml(CROSSINGS), read_toml(CONVERTER)
    cells = lambda config: {cell["name"]: cell for cell in config.get("cell", [])}
    decks = lambda config: {bench["name"]: bench.get("deck") for bench in config.get("bench", [])}
    if cells(ours) != cells(theirs):
        sys.exit(f"{CROSSINGS} lists other cells than {CONVERTER}")
    if ours.get("spice") != theirs.get("spice"):
        sys.exit(f"{CROSSINGS} has other [spice] settings than {CONVERTER}")
    for bench in BENCHES:
        if decks(ours).get(bench) != decks(theirs).get(bench):
            sys.exit(f"{CROSSINGS} runs another deck for {bench} than {CONVERTER}")


def decision_row():
    return next(row for row in read_toml(LIMITS)["spec"] if row["name"] == "decision")


def simulate(bench, corners, extra, cores):
    out = OUT / "runs" / bench
    command = ["signoff", "sim", str(CROSSINGS), bench, "--corner", ",".join(corners),
               "-j", str(cores), "--out", str(out), *extra]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (OUT / f"{bench}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return out / "spec" / bench, cpu


def figures(log):
    """Last value printed under each name; a run that never finished gives nothing."""
    values = {}
    if not log.exists():
        return values
    text = log.read_text(errors="replace")
    if "Simulation executed from .control section" not in text and "Data Rows" not in text:
        return values
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1]] = float(match[2])
    return values


def judge_sample_switch(values):
    settle = values.get("settle_error_lsb")
    injection = [values.get(f"injection{level}_mv") for level in (45, 50, 55)]
    if settle is None or None in injection:
        return [("settle_error_lsb", None, f"<= {SETTLE_MAX_LSB}", "no figure")]
    spread = max(injection) - min(injection)
    return [("settle_error_lsb", settle, f"<= {SETTLE_MAX_LSB}", "ok" if settle <= SETTLE_MAX_LSB else "MISSED"),
            ("injection_spread_mv", spread, "", "")]


def judge_compare(values, limit):
    decision = values.get("decision_ns")
    if decision is None:
        return [("decision_ns", None, f"<= {limit}", "FAILED (wrong, late or missing decision)")]
    return [("decision_ns", decision, f"<= {limit}", "ok" if decision <= limit else "MISSED")]


def judge_array_gain(values, limit):
    gain = values.get("gain_error_pct")
    if gain is None:
        return [("gain_error_pct", None, f"<= {limit}", "no figure")]
    return [("gain_error_pct", gain, f"<= {limit}", "ok" if gain <= limit else "MISSED")]


def judge_trim_weight(values):
    errors = {code: [values.get(f"error_c{bit}_k{code}") for bit in (8, 7, 6, 5)] for code in (0, 8, 15)}
    if any(None in group for group in errors.values()):
        return [("trim_error_k8_lsb", None, f"|x| <= {TRIM_CODE8_MAX_LSB}", "no figure")]
    code8 = max(errors[8], key=abs)
    low, high = max(errors[0]), min(errors[15])
    return [("trim_error_k8_lsb", code8, f"|x| <= {TRIM_CODE8_MAX_LSB}",
             "ok" if abs(code8) <= TRIM_CODE8_MAX_LSB else "MISSED"),
            ("trim_error_k0_lsb", low, f"<= -{TRIM_RANGE_LSB}", "ok" if low <= -TRIM_RANGE_LSB else "MISSED"),
            ("trim_error_k15_lsb", high, f">= {TRIM_RANGE_LSB}", "ok" if high >= TRIM_RANGE_LSB else "MISSED")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("benches", nargs="*", default=BENCHES)
    args = parser.parse_args()

    check_same_cells()
    OUT.mkdir(parents=True, exist_ok=True)
    corners = {corner["name"]: corner for corner in read_toml(CROSSINGS)["corner"]}
    decision = decision_row()
    gain_limit = next(row["max"] for row in read_toml(LIMITS)["spec"] if row["name"] == "gain_error")

    table, cpu_times = [], {}
    for bench in args.benches:
        extra = []
        if bench == "compare":
            extra = ["--at", ",".join(f"{name}={','.join(map(str, values))}"
                                      for name, values in decision["at"].items())]
        folder, cpu_times[bench] = simulate(bench, list(corners), extra, args.cores)

        for name, corner in corners.items():
            points = sorted(folder.glob(f"{name}*")) or [folder / name]
            for point in points:
                condition = point.name[len(name):].lstrip("_").replace("_", "=", 1)
                values = figures(point / "run.log")
                if bench == "sample_switch":
                    judged = judge_sample_switch(values)
                elif bench == "compare":
                    judged = judge_compare(values, decision["max"])
                elif bench == "array_gain":
                    judged = judge_array_gain(values, gain_limit)
                else:
                    judged = judge_trim_weight(values)
                for figure, value, limit, verdict in judged:
                    table.append({
                        "bench": bench, "corner": name, "process": corner["process"],
                        "vdd": corner["vdd"], "temp": corner["temp"], "passives": corner["res"],
                        "condition": condition, "figure": figure,
                        "value": "" if value is None else f"{value:.4g}", "limit": limit, "verdict": verdict})

    fields = ["bench", "corner", "process", "vdd", "temp", "passives", "condition", "figure", "value", "limit", "verdict"]
    with open(OUT / "crossings.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(table)

    lines = ["| " + " | ".join(fields) + " |", "|" + "---|" * len(fields)]
    lines += ["| " + " | ".join(str(row[field]) for field in fields) + " |" for row in table]
    lines += ["", "| bench | CPU s, all crossings |", "|---|---|"]
    lines += [f"| {bench} | {seconds:.0f} |" for bench, seconds in cpu_times.items()]
    (OUT / "crossings.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    bad = [row for row in table if row["verdict"] not in ("ok", "")]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
