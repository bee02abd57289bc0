"""Whole loop at two transient tolerances, side by side.

python3 benches/loop_tolerance.py LOOSE_RUNS TIGHT_RUNS OUT.csv
Each *_RUNS folder holds one folder per corner (tt, slow, fast) with the loop bench's run.log.
"""

import csv
import pathlib
import re
import sys

CORNERS = ("tt", "slow", "fast")
FIGURES = ("tone_dbfs", "noise_below_tone_db", "power_mw", "timepoints_per_period", "cpu_minutes")


class ToleranceError(RuntimeError):
    pass


def figures(run_log):
    path = pathlib.Path(run_log)
    if not path.is_file():
        raise ToleranceError(f"{path}: no such run log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^([a-z0-9_]+) = ([-+0-9.eE]+)\s*$", line.strip())
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ToleranceError(f"{path}: no {', '.join(missing)}")
    return found


def compare(loose_runs, tight_runs):
    rows = []
    for corner in CORNERS:
        loose = figures(pathlib.Path(loose_runs) / corner / "run.log")
        tight = figures(pathlib.Path(tight_runs) / corner / "run.log")
        row = {"corner": corner}
        for name in FIGURES:
            row[f"{name}_loose"] = loose[name]
            row[f"{name}_tight"] = tight[name]
        row["noise_difference_db"] = loose["noise_below_tone_db"] - tight["noise_below_tone_db"]
        row["tone_difference_db"] = loose["tone_dbfs"] - tight["tone_dbfs"]
        rows.append(row)
    return rows


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    rows = compare(sys.argv[1], sys.argv[2])
    with open(sys.argv[3], "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['corner']}: noise {row['noise_below_tone_db_loose']:.2f} against "
              f"{row['noise_below_tone_db_tight']:.2f} dB, tone {row['tone_difference_db']:+.3f} dB, "
              f"{row['timepoints_per_period_loose']:.0f} against {row['timepoints_per_period_tight']:.0f} "
              f"points a period")


if __name__ == "__main__":
    main()
