"""Datasheet plots of the settle and wake benches' waveforms.

python3 benches/plot_waves.py settle|wake RUN_FOLDER OUT.png
RUN_FOLDER holds the bench's settle_wave.txt or wake_wave.txt (wrdata with one time column).
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read(path, columns):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != columns + 1:
        raise SystemExit(f"{path}: expected {columns + 1} columns, got {table.shape}")
    return table[:, 0], [table[:, k + 1] for k in range(columns)]


def settle(folder, out):
    time, (v1, p1e, p2) = read(folder / "settle_wave.txt", 3)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time * 1e9, v1, lw=0.9, color="tab:blue")
    top.set_ylabel("v(o1p) - v(o1n) (V)")
    top.grid(alpha=0.3)
    top.set_title(f"First resonator, extracted, tt 27 C: full-scale steps to +-0.6 V differential ({folder.name})",
                  fontsize=9)
    bottom.plot(time * 1e9, p2, lw=0.8, color="tab:green", label="p2 (integrate)")
    bottom.plot(time * 1e9, p1e, lw=0.8, color="tab:orange", label="p1e (next stage samples)")
    bottom.set_xlabel("Time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)


def wake(folder, out):
    time, (pd, dvalid, current, vbn) = read(folder / "wake_wave.txt", 4)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    top.plot(time * 1e6, pd, lw=0.9, label="PD")
    top.plot(time * 1e6, dvalid, lw=0.9, label="DVALID")
    top.plot(time * 1e6, vbn, lw=0.9, label="VBN")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="center right")
    top.grid(alpha=0.3)
    top.set_title(f"Wake-up at tt 27 C, res1 extracted ({folder.name})", fontsize=9)
    bottom.plot(time * 1e6, current * 1e3, lw=0.6, color="tab:red")
    bottom.set_ylabel("VDDA current (mA)")
    bottom.set_xlabel("Time (us)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    kind, folder, out = sys.argv[1], pathlib.Path(sys.argv[2]), sys.argv[3]
    {"settle": settle, "wake": wake}[kind](folder, out)
