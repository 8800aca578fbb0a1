"""Fit the eight DC conversions of the convert bench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from comet_sar.fit import FitError, fit_log


def main(argv):
    log = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(log, encoding="utf-8", errors="replace") as handle:
            _, error, report = fit_log(handle)
    except (OSError, FitError) as problem:
        print(f"convert_post: no fit: {problem}")
        return 1
    print("\n".join(report))
    print(f"fit_error_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
