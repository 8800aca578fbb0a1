"""Run a command and print, once a minute, how far the transient in an ngspice log has come.

The deck's run must print ngspice's "Reference value" lines, which
spicerun.run_deck leaves in the log when asked for progress.
"""

import argparse
import os
import re
import subprocess
import sys
import time

REFERENCE = re.compile(rb"Reference value\s*:\s*(\S+)")
TAIL_BYTES = 4096


def transient_time(path, since):
    """Last reference time in the log, or None before the run has written one."""
    try:
        if os.path.getmtime(path) < since:
            return None
        with open(path, "rb") as log:
            log.seek(max(0, os.path.getsize(path) - TAIL_BYTES))
            found = REFERENCE.findall(log.read())
    except OSError:
        return None
    try:
        return float(found[-1]) if found else None
    except ValueError:
        return None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--log", required=True, help="ngspice log that the command writes")
    parser.add_argument("--stop-us", type=float, required=True, help="end of the transient")
    parser.add_argument("--every", type=float, default=60.0, help="seconds between reports")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- then the command")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")

    start = time.time()
    process = subprocess.Popen(command)
    while True:
        try:
            return process.wait(timeout=args.every)
        except subprocess.TimeoutExpired:
            pass
        now = transient_time(args.log, start)
        minutes = (time.time() - start) / 60
        if now is None:
            print(f"progress: {minutes:.0f} min, transient not started", flush=True)
        else:
            print(f"progress: {minutes:.0f} min, transient at {now * 1e6:.2f} of {args.stop_us:.2f} us "
                  f"({100 * now * 1e6 / args.stop_us:.0f} %)", flush=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
