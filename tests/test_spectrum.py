import pathlib

import numpy as np
import pytest

from model import bitstream, ideal_loop
from model.spectrum import Analysis, SpectrumError, power_spectrum, record

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FS = 20e6


def sine(count, tone_bin, amplitude, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / count + phase)


# known answers from the ideal loop

def test_ideal_bitstream_known_answer():
    bits, fs = bitstream.read(CASES / "ideal_m3dbfs_65536.bits")
    assert len(bits) == 65536 and fs == FS
    analysis = Analysis(bits, fs, 16646 * FS / 65536)
    assert analysis.tone_dbfs() == pytest.approx(-3.0, abs=0.1)
    # the design review ("Peak SNR of 68 dB is out of reach"): about 66 dB near -3 dBFS in 200 kHz
    assert 65.0 < analysis.snr_db(4.9e6, 5.1e6) < 67.0


def test_short_record_known_answer():
    bits, fs = bitstream.read(CASES / "ideal_m6dbfs_256.bits")
    analysis = Analysis(bits, fs, 65 * FS / 256)
    assert analysis.tone_dbfs() == pytest.approx(-6.0, abs=1.0)
    assert analysis.noise_below_tone_db(4e6, 6e6) > 8


def test_wrong_band_fails():
    bits, fs = bitstream.read(CASES / "wrong_band_4096.bits")
    with pytest.raises(SpectrumError, match="strongest line"):
        Analysis(bits, fs, 1040 * FS / 4096)


def test_truncated_file_fails():
    with pytest.raises(bitstream.BitstreamError, match="header says 4096"):
        bitstream.read(CASES / "truncated_4096.bits")


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.bits"
    garbled.write_text("# tatra bitstream bits=4 fs_hz=2e7\n01x1\n")
    with pytest.raises(bitstream.BitstreamError, match="characters"):
        bitstream.read(garbled)
    headless = tmp_path / "headless.bits"
    headless.write_text("0101\n")
    with pytest.raises(bitstream.BitstreamError, match="header"):
        bitstream.read(headless)
    with pytest.raises(bitstream.BitstreamError, match="cannot read"):
        bitstream.read(tmp_path / "absent.bits")


def test_round_trip(tmp_path):
    bits = np.array([1, 0, 0, 1, 1, 1, 0] * 20)
    bitstream.write(tmp_path / "x.bits", bits, FS)
    back, fs = bitstream.read(tmp_path / "x.bits")
    assert fs == FS
    assert np.array_equal(back, 2.0 * bits - 1)


# scaling, tight enough for a factor of 2 in amplitude or power

@pytest.mark.parametrize("amplitude", [1.0, 0.5, 0.1])
def test_tone_level_scale(amplitude):
    analysis = Analysis(sine(256, 65, amplitude), FS, 65 * FS / 256)
    assert analysis.tone_dbfs() == pytest.approx(20 * np.log10(amplitude), abs=0.01)


def test_white_noise_level():
    rng = np.random.default_rng(7)
    count = 1 << 16
    sigma = 0.01
    samples = sine(count, 16646, 0.5) + rng.normal(0, sigma, count)
    analysis = Analysis(samples, FS, 16646 * FS / count)
    band = 2e6
    expected = sigma ** 2 * band / (FS / 2)
    measured = analysis.noise_power(4e6, 6e6)
    assert measured == pytest.approx(expected, rel=0.05)


def test_image_is_excluded_from_snr_but_not_from_noise():
    count = 4096
    tone_bin = 1040
    image_bin = count // 2 - tone_bin
    samples = sine(count, tone_bin, 0.5) + sine(count, image_bin, 0.05, 1.1)
    samples += np.random.default_rng(3).normal(0, 1e-4, count)
    analysis = Analysis(samples, FS, tone_bin * FS / count)
    assert analysis.image_dbc() == pytest.approx(-20.0, abs=0.05)
    assert analysis.noise_below_tone_db(4e6, 6e6) == pytest.approx(20.0, abs=0.1)
    assert analysis.snr_db(4.9e6, 5.2e6) > 50


def test_tone_against_spur_in_both_orders():
    count = 1024
    tone_bin, spur_bin = 260, 300
    bigger_tone = sine(count, tone_bin, 0.5) + sine(count, spur_bin, 0.2)
    assert Analysis(bigger_tone, FS, tone_bin * FS / count).tone_dbfs() == pytest.approx(-6.02, abs=0.05)
    bigger_spur = sine(count, tone_bin, 0.2) + sine(count, spur_bin, 0.5)
    with pytest.raises(SpectrumError, match="strongest line"):
        Analysis(bigger_spur, FS, tone_bin * FS / count)


def test_band_edges_and_bad_inputs():
    analysis = Analysis(sine(256, 65, 0.5), FS, 65 * FS / 256)
    with pytest.raises(SpectrumError):
        analysis.noise_power(6e6, 4e6)
    with pytest.raises(SpectrumError, match="outside the noise band"):
        analysis.noise_power(1e6, 2e6)
    with pytest.raises(SpectrumError, match="bin centre"):
        Analysis(sine(256, 65, 0.5), FS, 5.08e6)
    with pytest.raises(SpectrumError):
        power_spectrum(np.array([1.0, np.nan] * 64))
    with pytest.raises(SpectrumError, match="needs 320"):
        record(np.ones(300), 64, 256)


def test_ideal_loop_sign_and_notch():
    # a -6 dBFS tone comes out in phase and at its level; the notch sits at fs/4
    count = 8192
    tone_bin = 2080
    tone_hz = tone_bin * FS / count
    d, _, _ = ideal_loop.modulate(ideal_loop.tone(count + 500, 0.5, tone_hz, 0.0))
    analysis = Analysis(d[500:], FS, tone_hz)
    assert analysis.tone_dbfs() == pytest.approx(-6.02, abs=0.2)
    spectrum = np.fft.rfft(d[500:])
    # STF = z^-4 on x, and s[m] = x[m - 1], so d[n] follows s[n - 3]
    reference = np.fft.rfft(ideal_loop.tone(count + 500, 0.5, tone_hz, 0.0)[500 - 3 : -3])
    assert abs(np.angle(spectrum[tone_bin] / reference[tone_bin])) < 0.1
    power = power_spectrum(d[500:])
    notch = power[2048 - 8 : 2048 + 8].sum() - power[2076:2085].sum()
    edge = power[1500:1516].sum()
    assert notch < edge / 100


def test_shaped_noise_outside_the_span_does_not_count_as_the_tone():
    # a short 1-bit record can put one bin of shaped noise above the tone near 7.6 MHz
    count = 256
    samples = sine(count, 65, 0.5) + sine(count, 97, 0.7)
    analysis = Analysis(samples, FS, 65 * FS / count)
    assert analysis.tone_dbfs() == pytest.approx(-6.02, abs=0.05)
    with pytest.raises(SpectrumError, match="strongest line"):
        Analysis(samples, FS, 65 * FS / count, band_hz=(4e6, 8e6))
