import pathlib
import re

import numpy as np
import pytest

from model import ideal_loop, params, sim
from model.figures import FigureError, im3_dbc, image_dbc, overload_recovery_clocks, peak_snr, snr_db
from model.loop_deck import RECORD_PATH, DeckTiming, ideal_figure
from model.spectrum import Analysis, power_spectrum

FS = ideal_loop.FS_HZ
COUNT = 4096
TONE_HZ = 1040 * FS / COUNT          # 5.078 MHz, image at 4.922 MHz
HALF_SCALE_V = 0.5 * params.VREF_V   # -6 dBFS


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def vvp(workdir):
    return sim.compile(workdir)


def tone_stimulus(amplitude_v=HALF_SCALE_V, count=COUNT, tone_hz=TONE_HZ, envelope=()):
    return sim.Stimulus(count, 0.0, ideal_loop.PERIOD_S, [(amplitude_v, tone_hz, 0.3, 0.0)], list(envelope))


def run(vvp, workdir, name, states=False, stimulus=None, **changes):
    values = dict(params.IDEAL, **changes)
    return sim.run(vvp, values, stimulus or tone_stimulus(), workdir, name, states=states)


def band_noise(bits, tone_hz=TONE_HZ):
    """Power in 4.9 to 5.1 MHz outside the tone's lobe, without the tone checks of Analysis."""
    power = power_spectrum(bits)
    count = len(bits)
    tone = round(tone_hz * count / FS)
    bins = [k for k in range(int(np.ceil(4.9e6 * count / FS)), int(5.1e6 * count / FS) + 1) if abs(k - tone) > 1]
    return float(power[bins].sum())


# known answers: the ideal loop, bit for bit

def test_deck_stimulus_matches_ideal_loop(vvp, workdir):
    phase = int(re.search(r"^tone_phase_deg = (\d+)$", RECORD_PATH.read_text(), re.M).group(1))
    timing = DeckTiming()
    bits = sim.run(vvp, params.IDEAL, sim.deck_stimulus(timing.dbfs, phase), workdir, "deck")
    times = timing.sample_times(timing.outputs)
    samples = ideal_loop.dbfs_amplitude(timing.dbfs) * np.sin(
        2 * np.pi * timing.tone_hz * (times - timing.release_s) + np.radians(phase))
    d, _, _ = ideal_loop.modulate(samples)
    assert np.array_equal(bits, d)

    record = sim.deck_record(bits)
    assert len(record) == timing.length
    analysis = Analysis(record, FS, timing.tone_hz)
    assert analysis.noise_below_tone_db(4e6, 6e6) == pytest.approx(ideal_figure(phase)[0], abs=1e-9)
    with pytest.raises(sim.SimError, match="320"):
        sim.deck_record(bits[:-1])


def test_long_record_matches_ideal_loop(vvp, workdir):
    bits, states = run(vvp, workdir, "ideal", states=True)
    d, v1, v2 = ideal_loop.modulate(ideal_loop.tone(COUNT, 0.5, TONE_HZ, 0.3))
    assert np.array_equal(bits, d)
    assert np.allclose(states, params.VREF_V * np.column_stack([v1, v2]), atol=1e-9)


def test_equal_lags_match_shifted_samples(vvp, workdir):
    # path a samples 300 ps early and path b 100 ps late
    bits = run(vvp, workdir, "lag", lag_a_s=300e-12, lag_b_s=-100e-12)
    times = np.arange(COUNT) * ideal_loop.PERIOD_S - np.where(np.arange(COUNT) % 2 == 0, 300e-12, -100e-12)
    d, _, _ = ideal_loop.modulate(0.5 * np.sin(2 * np.pi * TONE_HZ * times + 0.3))
    assert np.array_equal(bits, d)
    # the skew's image is pi f dt relative to the tone
    assert image_dbc(bits, FS, TONE_HZ) == pytest.approx(20 * np.log10(np.pi * TONE_HZ * 400e-12), abs=1.0)


# every equation of model/params.py, one period at a time

ROUGH = dict(
    r1_in_a=0.26, r1_in_b=0.24, r1_dac_a=0.255, r1_dac_b=0.245, r1_dump=0.98, r1_off_a=1e-3, r1_off_b=-2e-3,
    r1_carry=-0.02, r1_settle=0.01, r1_clip_v=0.45, r1_a0_db=60.0, r1_a_edge_db=40.0, r1_edge_v=0.6,
    r2_in_a=0.52, r2_in_b=0.49, r2_dac_a=0.26, r2_dac_b=0.24, r2_dump=0.99, r2_off_a=-1e-3, r2_off_b=3e-3,
    r2_carry=-0.012, r2_settle=0.02, r2_clip_v=0.3, r2_beta=0.35, r2_a0_db=55.0, r2_a_edge_db=45.0, r2_edge_v=0.5,
    comp_offset_v=2e-3, comp_hyst_v=6e-3,
)


def bend(v_lin, values, stage):
    inv_a0 = 10 ** (-values[f"r{stage}_a0_db"] / 20)
    inv_edge = 10 ** (-values[f"r{stage}_a_edge_db"] / 20)
    beta = values[f"r{stage}_beta"]
    v = v_lin
    for _ in range(3):
        inv_a = inv_a0 + (inv_edge - inv_a0) * (v / values[f"r{stage}_edge_v"]) ** 2
        v = v_lin * (1 + inv_a0 / beta) / (1 + inv_a / beta)
    clip = values[f"r{stage}_clip_v"]
    return np.clip(v, -clip, clip)


def one_step(values, x, bits, states):
    """Each period's v1, v2 and comparator input from the model's own previous periods."""
    v1, v2 = states[:, 0], states[:, 1]
    count = len(bits)
    seen1 = v1 - values["r1_settle"] * np.diff(v1, prepend=0.0)
    seen2 = v2 - values["r2_settle"] * np.diff(v2, prepend=0.0)
    # latch b is cleared; latch a first holds the strobe of the reset state
    first = 1.0 if values["comp_offset_v"] - values["comp_hyst_v"] / 2 > 0 else -1.0
    d = np.concatenate(([-1.0, first], bits))
    vref = params.VREF_V
    predicted = np.zeros((count, 2))
    for n in range(count):
        path = "a" if n % 2 else "b"
        older1 = v1[n - 2] if n >= 2 else 0.0
        older2 = v2[n - 2] if n >= 2 else 0.0
        last1 = v1[n - 1] if n >= 1 else 0.0
        last2 = v2[n - 1] if n >= 1 else 0.0
        sample = x[n - 1] if n >= 1 else 0.0
        held = seen1[n - 2] if n >= 2 else 0.0
        predicted[n, 0] = bend(-values["r1_dump"] * older1 - values[f"r1_in_{path}"] * sample
                               + values[f"r1_dac_{path}"] * vref * d[n] + values[f"r1_off_{path}"]
                               + values["r1_carry"] * last1, values, 1)
        predicted[n, 1] = bend(-values["r2_dump"] * older2 - values[f"r2_in_{path}"] * held
                               + values[f"r2_dac_{path}"] * vref * d[n] + values[f"r2_off_{path}"]
                               + values["r2_carry"] * last2, values, 2)
    decision = seen2 + values["comp_offset_v"] + values["comp_hyst_v"] * d[1:-1] / 2
    return predicted, decision


def test_every_period_follows_the_equations(vvp, workdir):
    values = dict(params.IDEAL, **ROUGH)
    bits, states = run(vvp, workdir, "equations", states=True, **ROUGH)
    x = HALF_SCALE_V * np.sin(2 * np.pi * TONE_HZ * np.arange(COUNT) * ideal_loop.PERIOD_S + 0.3)
    predicted, decision = one_step(values, x, bits, states)
    assert np.max(np.abs(states - predicted)) < 1e-9
    assert np.max(np.abs(states[:, 0])) == pytest.approx(0.45)
    clear = np.abs(decision) > 1e-9
    assert np.array_equal(np.sign(decision[clear]), bits[clear])
    assert Analysis(bits, FS, TONE_HZ).snr_db(4.9e6, 5.1e6) > 30


def test_noise_per_integration(vvp, workdir):
    noisy = dict(params.IDEAL, r1_noise_v=1e-3, r2_noise_v=3e-3, seed=7.0)
    residuals = []
    for seed in (7.0, 7.0, 8.0):
        values = dict(noisy, seed=seed)
        bits, states = sim.run(vvp, values, tone_stimulus(), workdir, f"noise{seed:g}", states=True)
        x = HALF_SCALE_V * np.sin(2 * np.pi * TONE_HZ * np.arange(COUNT) * ideal_loop.PERIOD_S + 0.3)
        predicted, _ = one_step(values, x, bits, states)
        residuals.append(states - predicted)
    assert np.std(residuals[0], axis=0) == pytest.approx([1e-3, 3e-3], rel=0.05)
    assert np.abs(np.mean(residuals[0], axis=0)).max() < 2e-4
    assert abs(np.corrcoef(residuals[0][:, 0], residuals[0][:, 1])[0, 1]) < 0.1
    assert np.array_equal(residuals[0], residuals[1])
    assert abs(np.corrcoef(residuals[0][:, 0], residuals[2][:, 0])[0, 1]) < 0.1


def lagged_samples(lag, steps):
    """Each side at t = t_m - lag(v_side(t)), by fixed-point steps from the lag at VCM."""
    n = np.arange(COUNT)
    t_m = n * ideal_loop.PERIOD_S
    lag_vcm = np.where(n % 2 == 0, lag["lag_a_s"], lag["lag_b_s"])
    sides = []
    for sign in (1.0, -1.0):
        t = t_m - lag_vcm
        for _ in range(steps):
            offset = sign * HALF_SCALE_V * np.sin(2 * np.pi * TONE_HZ * t + 0.3) / 2
            t = t_m - (lag_vcm + lag["lag_slope_s_per_v"] * offset + lag["lag_curve_s_per_v2"] * offset ** 2)
        sides.append(sign * HALF_SCALE_V * np.sin(2 * np.pi * TONE_HZ * t + 0.3) / 2)
    return sides[0] - sides[1]


def test_signal_dependent_lag_matches_its_equation(vvp, workdir):
    lag = dict(lag_a_s=120e-12, lag_b_s=90e-12, lag_slope_s_per_v=1e-9, lag_curve_s_per_v2=-2e-9)
    bits = run(vvp, workdir, "lag_curve", **lag)
    # the model takes two steps; at these lags that is within 1 uV of the converged instant
    samples = lagged_samples(lag, 2)
    assert np.max(np.abs(samples - lagged_samples(lag, 20))) < 1e-6
    d, _, _ = ideal_loop.modulate(samples / params.VREF_V)
    assert np.array_equal(bits, d)


# scaling and signs

def test_halved_input_weights_halve_the_tone(vvp, workdir):
    full = Analysis(run(vvp, workdir, "ideal"), FS, TONE_HZ).tone_dbfs()
    half = Analysis(run(vvp, workdir, "half_in", r1_in_a=0.125, r1_in_b=0.125), FS, TONE_HZ).tone_dbfs()
    assert half - full == pytest.approx(-6.02, abs=0.5)


def test_envelope_scales_from_its_start_period(vvp, workdir):
    stimulus = tone_stimulus(envelope=[(0, 1.5), (100, 0.5)])
    tone = Analysis(sim.run(vvp, params.IDEAL, stimulus, workdir, "envelope")[200:200 + 2048], FS, TONE_HZ)
    assert tone.tone_dbfs() == pytest.approx(-12.04, abs=0.5)


def test_swapped_path_b_dac_breaks_the_loop(vvp, workdir):
    good = band_noise(run(vvp, workdir, "ideal"))
    bad = band_noise(run(vvp, workdir, "dac_b_swapped", r1_dac_b=-0.25))
    assert 10 * np.log10(bad / good) > 30


def test_path_mismatch_gives_its_image(vvp, workdir):
    error = 0.01
    bits = run(vvp, workdir, "mismatch", r1_in_a=0.25 * (1 + error))
    assert image_dbc(bits, FS, TONE_HZ) == pytest.approx(20 * np.log10(error / 2), abs=3.0)
    assert image_dbc(run(vvp, workdir, "ideal"), FS, TONE_HZ) < -60


def test_lag_curvature_gives_known_im3(vvp, workdir):
    # Each side carries lag_curve (x/2)^2, so the differential sample loses lag_curve x^2 x' / 4,
    # whose product at 2 f2 - f1 has amplitude lag_curve a^3 w / 16. The slope term cancels.
    count = 1 << 14
    low, high = 4063 * FS / count, 4104 * FS / count
    amplitude = 0.25 * params.VREF_V
    stimulus = sim.Stimulus(count, 0.0, ideal_loop.PERIOD_S,
                            [(amplitude, low, 0.3, 0.0), (amplitude, high, 1.1, 0.0)])
    curve = 4e-8
    bits = run(vvp, workdir, "im3", stimulus=stimulus, lag_curve_s_per_v2=curve, lag_slope_s_per_v=2e-10)
    expected = 20 * np.log10(curve * amplitude ** 2 * 2 * np.pi * (2 * high - low) / 16)
    assert im3_dbc(bits, FS, low, high) == pytest.approx(expected, abs=1.0)


def test_clipping_bounds_the_states(vvp, workdir):
    bits, states = run(vvp, workdir, "clip", states=True, stimulus=tone_stimulus(0.9 * params.VREF_V),
                       r1_clip_v=0.3, r2_clip_v=0.2)
    assert np.max(np.abs(states[:, 0])) == pytest.approx(0.3, abs=1e-9)
    assert np.max(np.abs(states[:, 1])) == pytest.approx(0.2, abs=1e-9)


# the model's inputs and outputs

def write_params(path, drop=None, add=None, replace=None):
    lines = [f"{name} = {value!r}" for name, value in params.IDEAL.items() if name != drop]
    if add:
        lines.append(add)
    text = "\n".join(lines) + "\n"
    if replace:
        text = text.replace(*replace)
    path.write_text(text)
    return path


@pytest.mark.parametrize("case, kwargs, message", [
    ("missing", {"drop": "r2_dump"}, "missing parameter r2_dump"),
    ("unknown", {"add": "r3_dump = 1"}, "unknown parameter r3_dump"),
    ("text", {"replace": ("r1_beta = 0.4", "r1_beta = high")}, "bad value"),
    ("trailing", {"replace": ("r1_beta = 0.4", "r1_beta = 0.4 0.5")}, "bad value"),
    ("no_equals", {"replace": ("r1_beta = 0.4", "r1_beta 0.4")}, "expected name = value"),
    ("twice", {"add": "seed = 2"}, "seed given twice"),
])
def test_garbled_params_fail(vvp, workdir, case, kwargs, message):
    path = write_params(workdir / f"garbled_{case}.params", **kwargs)
    with pytest.raises(sim.SimError, match=message):
        sim.run_files(vvp, path, tone_stimulus(count=64), workdir, f"garbled_{case}")


def test_params_with_comments_are_read(vvp, workdir):
    path = write_params(workdir / "commented.params", replace=("r1_beta = 0.4", "# a note\nr1_beta = 0.4  # feedback"))
    bits = sim.run_files(vvp, path, tone_stimulus(count=256), workdir, "commented")
    assert len(bits) == 256


def test_garbled_stimulus_fails(vvp, workdir, monkeypatch):
    stimulus = tone_stimulus(count=64, envelope=[(10, 1.0), (5, 0.5)])
    with pytest.raises(sim.SimError, match="does not follow"):
        sim.run(vvp, params.IDEAL, stimulus, workdir, "envelope_order")

    def garbled(self, path):
        pathlib.Path(path).write_text("periods 64\nfirst_sample_s 0\nperiod_s 5e-8\ntone 0.1 5e6\n")
    monkeypatch.setattr(sim.Stimulus, "write", garbled)
    with pytest.raises(sim.SimError, match="bad line"):
        sim.run(vvp, params.IDEAL, stimulus, workdir, "short_tone")


def test_truncated_and_garbled_bits_fail(tmp_path):
    path = tmp_path / "x.bits"
    path.write_text("1\n0\n" * 50)
    assert len(sim.read_bits(path, 100)) == 100
    with pytest.raises(sim.SimError, match="expected 101 bits, found 100"):
        sim.read_bits(path, 101)
    path.write_text("1\n0\n2\n")
    with pytest.raises(sim.SimError, match="other than 0 and 1"):
        sim.read_bits(path, 3)
    with pytest.raises(sim.SimError, match="cannot read"):
        sim.read_bits(tmp_path / "absent.bits", 3)


def test_missing_simulation_file_fails(workdir):
    with pytest.raises(sim.SimError):
        sim.run(workdir / "absent.vvp", params.IDEAL, tone_stimulus(count=64), workdir, "absent")


# figures on synthetic records

def two_tones(count, low_bin, high_bin, amplitude, cubic):
    n = np.arange(count)
    x = amplitude * (np.sin(2 * np.pi * low_bin * n / count + 0.2) + np.sin(2 * np.pi * high_bin * n / count + 1.3))
    return x + cubic * x ** 3 + np.random.default_rng(5).normal(0, 1e-6, count)


def test_im3_of_a_cubic_term():
    count = 1 << 14
    low, high = 4063, 4104
    amplitude, cubic = 0.25, 0.1
    # products 3/4 k a^3, tones a (1 + 9/4 k a^2)
    expected = 20 * np.log10(0.75 * cubic * amplitude ** 2 / (1 + 2.25 * cubic * amplitude ** 2))
    samples = two_tones(count, low, high, amplitude, cubic)
    assert im3_dbc(samples, FS, low * FS / count, high * FS / count) == pytest.approx(expected, abs=1.0)
    assert im3_dbc(samples, FS, high * FS / count, low * FS / count) == pytest.approx(expected, abs=1.0)


def test_im3_needs_two_tones_in_band():
    count = 1 << 14
    lone = two_tones(count, 4063, 4104, 0.25, 0.0) - 0.25 * np.sin(2 * np.pi * 4104 * np.arange(count) / count + 1.3)
    with pytest.raises(FigureError, match="missing"):
        im3_dbc(lone, FS, 4063 * FS / count, 4104 * FS / count)
    with pytest.raises(FigureError, match="outside"):
        im3_dbc(two_tones(count, 4063, 4204, 0.25, 0.0), FS, 4063 * FS / count, 4204 * FS / count)
    with pytest.raises(FigureError, match="bin centre"):
        im3_dbc(lone, FS, 4.96e6, 5.01e6 + 1)


def test_peak_snr_picks_the_best_level():
    count = 1 << 14
    tone_hz = 4160 * FS / count
    rng = np.random.default_rng(2)
    n = np.arange(count)
    records = [(level, 10 ** (level / 20) * np.sin(2 * np.pi * 4160 * n / count) + rng.normal(0, sigma, count))
               for level, sigma in [(-12, 1e-4), (-6, 1e-4), (-3, 1e-3)]]
    best, curve = peak_snr(records, FS, tone_hz)
    # white noise: sigma^2 over fs/2, 200 kHz of it (less 6 excluded bins) against a^2/2
    expected = 10 * np.log10(0.5 * 10 ** (-6 / 10) / (1e-8 * 0.2e6 / 10e6))
    assert best == pytest.approx(expected, abs=0.5)
    assert [level for level, _ in curve] == [-12, -6, -3]
    assert max(curve, key=lambda item: item[1])[0] == -6
    assert snr_db(records[1][1], FS, tone_hz) == best


def reference_states(count):
    n = np.arange(count)
    return np.column_stack([0.5 * np.sin(0.8 * n), 0.3 * np.cos(0.8 * n)])


def test_overload_recovery_known_answer():
    count, burst_end = 3000, 1000
    reference = reference_states(count)
    states = reference.copy()
    states[:burst_end + 37, 1] = 0.9                   # v2 out of range 37 clocks after the burst
    states[burst_end + 20, 0] = 1.19 * 0.5 * 0.9999    # v1 just inside 1.2 times its peak
    assert overload_recovery_clocks(states, reference, burst_end) == 37
    states[burst_end + 50, 0] = 1.21 * 0.5
    assert overload_recovery_clocks(states, reference, burst_end) == 51
    assert overload_recovery_clocks(reference, reference, burst_end) == 0


def test_overload_without_recovery_fails():
    count, burst_end = 3000, 1000
    reference = reference_states(count)
    states = reference.copy()
    states[-1, 0] = 2.0
    with pytest.raises(FigureError, match="no recovery"):
        overload_recovery_clocks(states, reference, burst_end)
    states[-1, 0] = 0.0
    states[-10, 1] = 2.0
    with pytest.raises(FigureError, match="no lasting recovery"):
        overload_recovery_clocks(states, reference, burst_end)
    with pytest.raises(FigureError, match="shape"):
        overload_recovery_clocks(states[:, :1], reference, burst_end)
