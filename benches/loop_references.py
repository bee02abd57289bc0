"""Charge that each reference and supply pin draws per clock in a whole-loop run.

python3 benches/loop_references.py RUN_FOLDER

Reads loop.txt of a `loop` run (see benches/loop_post.py) and prints, for VREFP, VREFN, VCM, VDDA
and VDDD, the mean current and the smallest and largest charge over one clock period, and for
the references the same over CLK low (p2, the dump) alone. Periods from clock 100 to the end
are used, well after the release.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches.loop_post import COLUMNS, crossings, read_wrdata  # noqa: E402
from model.ideal_loop import PERIOD_S  # noqa: E402

PINS = {"VREFP": "i_vrefp", "VREFN": "i_vrefn", "VCM": "i_vcm", "VDDA": "i_vdda", "VDDD": "i_vddd"}
FIRST_CLOCK = 100


def charges(time, current, starts, length):
    values = []
    for start in starts:
        inside = (time >= start) & (time <= start + length)
        values.append(np.trapezoid(current[inside], time[inside]))
    return np.array(values)


def main(folder):
    time, waves = read_wrdata(pathlib.Path(folder) / "loop.txt", COLUMNS)
    vdd = np.max(waves["clk"])
    rising = crossings(time, waves["clk"], vdd / 2, rising=True)
    falling = crossings(time, waves["clk"], vdd / 2, rising=False)
    rising = rising[FIRST_CLOCK:-1]
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    print(f"{len(rising)} clock periods from clock {FIRST_CLOCK}; charge in pC, current in uA")
    for pin, column in PINS.items():
        period = charges(time, waves[column], rising, PERIOD_S)
        line = (f"{pin:6s} mean {period.mean() / PERIOD_S * 1e6:9.2f} uA, per clock "
                f"{period.min() * 1e12:8.4f} to {period.max() * 1e12:8.4f} pC")
        if pin.startswith("VREF") or pin == "VCM":
            dump = charges(time, waves[column], falling, PERIOD_S / 2)
            line += f", in p2 {dump.min() * 1e12:8.4f} to {dump.max() * 1e12:8.4f} pC"
        print(line)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/loop_references.py RUN_FOLDER")
    main(sys.argv[1])
