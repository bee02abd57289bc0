"""Spectrum, tone level and band noise of a 1-bit bitstream (Hann window, bin-centred tones)."""

import numpy as np

FULL_SCALE_POWER = 0.5  # a sine of amplitude 1 (the DAC level) is 0 dBFS


class SpectrumError(ValueError):
    pass


def power_spectrum(samples):
    """One-sided power in each bin, scaled so that a sine of amplitude A sums to A^2/2 over its lobe."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise SpectrumError(f"need a 1-D record of at least 64 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds NaN or infinite samples")
    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft(samples * window)
    power = 2 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    power[0] /= 2
    return power


def _db(power):
    return 10 * np.log10(max(power, 1e-30))


class Analysis:
    """Tone and noise figures of one record.

    tone_hz must sit on a bin centre. The strongest bin of the signal span (band_hz, 4 to 6 MHz
    unless given) must be the tone, so that a tone in the wrong band, or a record with no tone,
    fails instead of giving a figure. The search stays inside that span because outside it the
    shaped noise of a 1-bit loop can reach the tone's level in a single bin of a short record.
    """

    lobe = 1  # Hann main lobe of a bin-centred tone: k0 - 1 .. k0 + 1

    def __init__(self, samples, fs_hz, tone_hz, band_hz=(4e6, 6e6)):
        self.power = power_spectrum(samples)
        self.count = len(samples)
        self.fs_hz = float(fs_hz)
        exact = tone_hz * self.count / self.fs_hz
        self.tone_bin = int(round(exact))
        if abs(exact - self.tone_bin) > 1e-6:
            raise SpectrumError(f"tone {tone_hz:.6g} Hz is not on a bin centre (bin {exact:.4f})")
        if not 2 * self.lobe < self.tone_bin < len(self.power) - 1 - self.lobe:
            raise SpectrumError(f"tone bin {self.tone_bin} is outside the spectrum")
        first, last = self._bin_range(*band_hz)
        strongest = first + int(np.argmax(self.power[first : last + 1]))
        if abs(strongest - self.tone_bin) > self.lobe:
            raise SpectrumError(
                f"strongest line of {band_hz[0] / 1e6:g} to {band_hz[1] / 1e6:g} MHz is at "
                f"{strongest * self.fs_hz / self.count / 1e6:.4f} MHz, not at the expected tone "
                f"{tone_hz / 1e6:.4f} MHz"
            )
        self.image_bin = self.count // 2 - self.tone_bin

    def _bin_range(self, low_hz, high_hz):
        """First and last bin whose centres lie in [low_hz, high_hz]."""
        if not 0 <= low_hz < high_hz <= self.fs_hz / 2:
            raise SpectrumError(f"band {low_hz:.6g} to {high_hz:.6g} Hz is not inside 0 to fs/2")
        first = int(np.ceil(low_hz * self.count / self.fs_hz - 1e-9))
        last = int(np.floor(high_hz * self.count / self.fs_hz + 1e-9))
        return first, last

    def bin_hz(self, index):
        return index * self.fs_hz / self.count

    def _lobe_bins(self, centre):
        return set(range(centre - self.lobe, centre + self.lobe + 1))

    def tone_power(self):
        return float(sum(self.power[k] for k in self._lobe_bins(self.tone_bin)))

    def tone_dbfs(self):
        return _db(self.tone_power() / FULL_SCALE_POWER)

    def noise_power(self, low_hz, high_hz, exclude_image=False):
        """Power of the bins whose centres lie in [low_hz, high_hz], tone bins (and image bins) left out."""
        excluded = self._lobe_bins(self.tone_bin)
        if exclude_image:
            excluded |= self._lobe_bins(self.image_bin)
        first, last = self._bin_range(low_hz, high_hz)
        if self.tone_bin < first or self.tone_bin > last:
            raise SpectrumError("tone lies outside the noise band")
        bins = [k for k in range(first, last + 1) if k not in excluded]
        if not bins:
            raise SpectrumError("no noise bins left in the band")
        return float(np.sum(self.power[bins]))

    def noise_below_tone_db(self, low_hz, high_hz, exclude_image=False):
        return _db(self.tone_power()) - _db(self.noise_power(low_hz, high_hz, exclude_image))

    def snr_db(self, low_hz, high_hz):
        """SNR in a band, with the path image left out."""
        return self.noise_below_tone_db(low_hz, high_hz, exclude_image=True)

    def image_dbc(self):
        return _db(float(sum(self.power[k] for k in self._lobe_bins(self.image_bin)))) - _db(self.tone_power())


def record(bits, drop, length):
    """The last `length` of the first `drop + length` outputs; a short record fails."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) < drop + length:
        raise SpectrumError(f"record has {len(bits)} outputs, needs {drop + length}")
    return bits[drop : drop + length]
