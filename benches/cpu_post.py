"""CPU minutes of one deck run, from the `rusage all` report in its run.log."""

import os
import pathlib
import re
import sys

# ngspice times these with getrusage, so they are CPU seconds, not wall-clock
PHASES = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time",
          "Total analysis time (seconds)")


def cpu_seconds(log_text):
    total = 0.0
    for phase in PHASES:
        found = re.findall(re.escape(phase) + r"\s*=\s*([\d.eE+-]+)", log_text)
        if not found:
            raise ValueError(f"run.log has no '{phase}'; the deck must end with 'rusage all'")
        total += float(found[-1])
    return total


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    seconds = cpu_seconds((folder / "run.log").read_text(errors="replace"))
    print(f"cpu_minutes = {seconds / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"cpu_post: {error}", file=sys.stderr)
        sys.exit(1)
