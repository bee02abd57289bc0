"""Figures of the loop model's bitstreams and states: SNR, path image, IM3 and overload recovery."""

import numpy as np

from model.spectrum import Analysis, power_spectrum

BAND_HZ = (4.9e6, 5.1e6)


class FigureError(ValueError):
    pass


def snr_db(bits, fs_hz, tone_hz, band_hz=BAND_HZ):
    """SNR in the signal band with the path image left out (Hann, bin-centred tone)."""
    return Analysis(bits, fs_hz, tone_hz).snr_db(*band_hz)


def peak_snr(records, fs_hz, tone_hz, band_hz=BAND_HZ):
    """records: (level in dBFS, bits) pairs. Returns the best SNR and the curve [(level, snr)]."""
    curve = [(level, snr_db(bits, fs_hz, tone_hz, band_hz)) for level, bits in records]
    if not curve:
        raise FigureError("no records to take a peak SNR from")
    return max(snr for _, snr in curve), curve


def image_dbc(bits, fs_hz, tone_hz):
    """Path image at fs/2 - f relative to the tone."""
    return Analysis(bits, fs_hz, tone_hz).image_dbc()


def _bin(freq_hz, count, fs_hz):
    exact = freq_hz * count / fs_hz
    index = int(round(exact))
    if abs(exact - index) > 1e-6:
        raise FigureError(f"{freq_hz:.6g} Hz is not on a bin centre (bin {exact:.4f})")
    return index


def im3_dbc(bits, fs_hz, f1_hz, f2_hz, band_hz=BAND_HZ):
    """The larger third-order product (2 f1 - f2 or 2 f2 - f1) relative to the mean tone power.

    Hann window and bin-centred tones. Both tones and both products must lie in band_hz, the tones
    must be within 3 dB of each other (a lone tone fails), and every line's main lobe must be
    clear of the others. Note that two tones placed symmetrically about fs/4 put their aliased
    third harmonics exactly on the products, so the figure is then IM3 and HD3 together.
    """
    power = power_spectrum(bits)
    count = len(bits)
    low, high = sorted((_bin(f1_hz, count, fs_hz), _bin(f2_hz, count, fs_hz)))
    spacing = high - low
    if spacing < 3:
        raise FigureError(f"tones are {spacing} bins apart, need 3 for clear lobes")
    lines = {"tone 1": low, "tone 2": high, "lower product": 2 * low - high, "upper product": 2 * high - low}
    first = int(np.ceil(band_hz[0] * count / fs_hz - 1e-9))
    last = int(np.floor(band_hz[1] * count / fs_hz + 1e-9))
    for name, index in lines.items():
        if not first + 1 <= index <= last - 1:
            raise FigureError(f"{name} at {index * fs_hz / count / 1e6:.4f} MHz is outside "
                              f"{band_hz[0] / 1e6:g} to {band_hz[1] / 1e6:g} MHz")
    lobe = {name: float(power[index - 1 : index + 2].sum()) for name, index in lines.items()}
    balance_db = 10 * np.log10(lobe["tone 1"] / lobe["tone 2"])
    if abs(balance_db) > 3:
        raise FigureError(f"the two tones differ by {balance_db:.1f} dB, so one is missing or off its level")
    tone = (lobe["tone 1"] + lobe["tone 2"]) / 2
    product = max(lobe["lower product"], lobe["upper product"])
    return 10 * np.log10(max(product, 1e-30) / tone)


def overload_recovery_clocks(states, reference, burst_end, margin=1.2, hold=500):
    """Clocks from the end of an overload burst until both resonators are back in range for good.

    states and reference are (v1, v2) per period, the first from the run with the burst and the
    second from a run with the same record at the after-burst level and no burst. A stage's range
    is margin times its peak |v| in the reference from burst_end to the end of the record. The
    recovery is the first clock k >= burst_end from which |v1| and |v2| both stay inside their
    ranges to the end, and the figure is k - burst_end. A run still out of range at its last clock,
    or one that leaves fewer than `hold` clocks after the recovery to show it, raises. Note that a
    stage clipped below its range can never be out of it, so then the other stage alone decides.
    """
    states = np.asarray(states, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if states.ndim != 2 or states.shape[1] != 2 or states.shape != reference.shape:
        raise FigureError(f"need two (periods, 2) arrays of one shape, got {states.shape} and {reference.shape}")
    if not (np.all(np.isfinite(states)) and np.all(np.isfinite(reference))):
        raise FigureError("states hold NaN or infinite values")
    if not 0 <= burst_end < len(states):
        raise FigureError(f"burst end {burst_end} is outside the record of {len(states)}")
    limits = margin * np.max(np.abs(reference[burst_end:]), axis=0)
    if np.any(limits <= 0):
        raise FigureError("the reference run never leaves zero")
    outside = np.any(np.abs(states[burst_end:]) > limits, axis=1)
    if outside[-1]:
        raise FigureError(f"no recovery: still out of range at the last of {len(states)} clocks")
    violations = np.flatnonzero(outside)
    clocks = int(violations[-1]) + 1 if len(violations) else 0
    if len(states) - burst_end - clocks < hold:
        raise FigureError(f"no lasting recovery: out of range until {clocks} clocks after the burst, "
                          f"and fewer than {hold} clocks of record follow")
    return clocks

