"""Prints a bench run's CPU minutes, from the analysis time that ngspice's rusage wrote to run.log."""

import os
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)")


def cpu_minutes(log_text):
    found = PATTERN.findall(log_text)
    if not found:
        return None
    return float(found[-1]) / 60


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    minutes = cpu_minutes(log.read_text(errors="replace"))
    if minutes is None:
        print(f"{log} has no analysis time: the deck must end its control block with rusage",
              file=sys.stderr)
        return 1
    print(f"cpu_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
