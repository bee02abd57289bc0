"""Spectrum plot of a loop bitstream: python3 benches/plot_spectrum.py LOOP.bits OUT.png [title]."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import bitstream  # noqa: E402
from model.loop_deck import DeckTiming  # noqa: E402
from model.spectrum import Analysis, power_spectrum, record  # noqa: E402

DECK = DeckTiming()


def main():
    bits, fs = bitstream.read(sys.argv[1])
    title = sys.argv[3] if len(sys.argv) > 3 else "Whole loop, transistors, typical corner"
    samples = record(bits, DECK.dropped, DECK.length)
    analysis = Analysis(samples, fs, DECK.tone_hz)
    power = power_spectrum(samples)
    freq = np.arange(len(power)) * fs / DECK.length / 1e6

    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(freq, 10 * np.log10(np.maximum(power / 0.5, 1e-12)), lw=0.8, color="tab:blue")
    axis.axvspan(4, 6, color="tab:green", alpha=0.1, label="4 to 6 MHz noise span")
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Power per bin (dBFS)")
    axis.set_xlim(0, fs / 2e6)
    axis.set_ylim(-80, 5)
    axis.grid(alpha=0.3)
    axis.set_title(
        f"{title}\ntone {analysis.tone_dbfs():.2f} dBFS, noise "
        f"{analysis.noise_below_tone_db(4e6, 6e6):.1f} dB below it (256 points, Hann)",
        fontsize=9,
    )
    axis.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
