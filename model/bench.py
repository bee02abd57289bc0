"""The model benches: block simulations at signoff's corner, then the loop model on them.

python3 -m model.bench corner     figures of the `model` bench
python3 -m model.bench mismatch   figures of the `model_mm` bench (one mismatch sample)
"""

import os
import sys

import numpy as np

from model import block_figures, chopped, params, resonator_fit, sim, spice
from model.figures import im3_dbc, image_dbc, overload_recovery_clocks, snr_db
from model.ideal_loop import FS_HZ
from model.loop_deck import DeckTiming
from model.spectrum import Analysis

DECK = DeckTiming()
TONE_PHASE_DEG = 281           # model/tone_phase.txt, the whole-loop deck's phase
LONG = 2 ** 16                 # points of the long records
PEAK_LEVELS_DBFS = [-12, -10, -8, -7, -6, -5, -4, -3.5, -3, -2.5, -2, -1.5, -1]
SPREAD_PHASES_DEG = range(0, 360, 10)


class Figures:
    """Prints each figure as `name = value` and keeps them in figures.txt of the run folder."""

    def __init__(self, workdir):
        self.path = workdir / "figures.txt"
        self.path.write_text("")

    def __call__(self, name, value, digits=3):
        line = f"{name} = {value:.{digits}f}"
        print(line)
        with open(self.path, "a") as out:
            out.write(line + "\n")


def cpu_minutes():
    """CPU time of this process and every simulator it has waited for."""
    times = os.times()
    return (times.user + times.system + times.children_user + times.children_system) / 60


def bin_tone(freq_hz, count):
    """The bin centre nearest freq_hz for a record of count points."""
    return round(freq_hz * count / FS_HZ) * FS_HZ / count


class BenchError(RuntimeError):
    pass


def model_values(measured, seed):
    """The model's parameters from the block figures; one that no deck measured raises."""
    missing = [name for name in params.IDEAL if name != "seed" and name not in measured]
    if missing:
        raise BenchError(f"no block deck measured {', '.join(missing)}")
    values = {name: measured[name] for name in params.IDEAL if name != "seed"}
    values["seed"] = float(seed)
    extras = {name: value for name, value in measured.items() if name not in params.IDEAL}
    return values, extras


def block_parameters(workdir, header, netlist, mismatch=False):
    """Every model parameter from the block decks at this corner or sample.

    On a mismatch sample the first resonator's path weights come from the chopped deck, which
    resolves them about ten times finer than the coefficient fit, and thermal noise is off."""
    started = cpu_minutes()
    measured = {}
    measured.update(resonator_fit.measure(workdir, header, netlist))
    if mismatch:
        chop = chopped.measure(workdir, header, netlist)
        for name in ("in_a", "in_b", "dac_a", "dac_b"):
            measured[f"coef_r1_{name}"] = measured[f"r1_{name}"]
            measured[f"r1_{name}"] = chop[name]
        measured.update({f"chop_{name}": value for name, value in chop.items()})
    divider = block_figures.divider(workdir, header, netlist)
    measured.update(block_figures.ota(workdir, header, netlist, divider))
    measured.update(block_figures.comparator(workdir, header, netlist))
    measured.update(block_figures.sampler(workdir, header, netlist))

    # Thermal noise puts no tone at the image frequency, so a mismatch sample runs the model
    # without it and skips the two noise decks.
    if mismatch:
        measured.update({"r1_noise_v": 0.0, "r2_noise_v": 0.0})
    else:
        measured.update(block_figures.noise(workdir, header, netlist, divider))
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    values, extras = model_values(measured, int(seed))
    params.write(workdir / "params.txt", values, f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}")
    print("model parameters (params.txt in the run folder)")
    for name, value in values.items():
        print(f"  {name:24s} {value:.6g}")
    for name, value in extras.items():
        print(f"  {name:24s} {value:.6g}  (block figure, not a model parameter)")
    print(f"block simulations: {cpu_minutes() - started:.2f} CPU minutes")
    return values


def tone_stimulus(count, dbfs, freq_hz, phase_rad=0.3, envelope=()):
    amplitude = params.VREF_V * 10 ** (dbfs / 20)
    return sim.Stimulus(count=count, first_sample_s=0.0, period_s=1 / FS_HZ,
                        tones=[(amplitude, freq_hz, phase_rad, 0.0)], envelope=list(envelope))


def deck_figures(vvp, values, workdir):
    """Noise below the tone for the whole-loop deck's stimulus, and its spread over tone phases.

    ngspice's transient has no device noise, so the model runs this record without its thermal
    noise too, which keeps it comparable bit for bit with the transistor run."""
    quiet = dict(values, r1_noise_v=0.0, r2_noise_v=0.0)

    def figure(phase_deg, name):
        bits = sim.run(vvp, quiet, sim.deck_stimulus(DECK.dbfs, phase_deg), workdir, name)
        analysis = Analysis(DECK.output_record(bits), FS_HZ, DECK.tone_hz)
        return analysis.noise_below_tone_db(4e6, 6e6), analysis.tone_dbfs()

    noise, tone = figure(TONE_PHASE_DEG, "deck")
    spread = np.array([figure(phase, f"phase{phase}")[0] for phase in SPREAD_PHASES_DEG])
    return noise, tone, spread


def peak_snr(vvp, values, workdir):
    freq = bin_tone(5.08e6, LONG)
    curve = []
    swing = None
    for level in PEAK_LEVELS_DBFS:
        stimulus = tone_stimulus(LONG, level, freq)
        if level == -3:
            bits, states = sim.run(vvp, values, stimulus, workdir, f"level{level:+g}", states=True)
            swing = (np.max(np.abs(states[:, 0])), np.max(np.abs(states[:, 1])),
                     np.max(np.abs(np.diff(states[:, 0]))))
        else:
            bits = sim.run(vvp, values, stimulus, workdir, f"level{level:+g}")
        curve.append((level, snr_db(bits, FS_HZ, freq)))
    with open(workdir / "snr_curve.csv", "w") as out:
        out.write("level_dbfs,snr_db\n")
        out.writelines(f"{level},{snr:.3f}\n" for level, snr in curve)
    return max(snr for _, snr in curve), curve, swing


def two_tone(vvp, values, workdir):
    # Both products (4.905 and 5.055 MHz) in the band, and neither on a tone's folded third
    # harmonic (20 MHz - 3 f) or image (10 MHz - f). The record is four times the long one
    # because on 2^16 points the noise in a product's bins is only a few dB under -72 dBc.
    count = 4 * LONG
    low = bin_tone(4.955e6, count)
    high = low + bin_tone(50e3, count)
    amplitude = params.VREF_V * 10 ** (-12 / 20)
    stimulus = sim.Stimulus(count=count, first_sample_s=0.0, period_s=1 / FS_HZ,
                            tones=[(amplitude, low, 0.3, 0.0), (amplitude, high, 1.1, 0.0)], envelope=[])
    bits = sim.run(vvp, values, stimulus, workdir, "two_tone")
    return im3_dbc(bits, FS_HZ, low, high)


def overload(vvp, values, workdir):
    """+3 dBFS for 200 clocks, then -6 dBFS; clocks until both stages are back in their range."""
    freq = bin_tone(5.08e6, 4096)
    scale = 10 ** (-9 / 20)
    burst = tone_stimulus(4096, 3.0, freq, envelope=[(0, scale), (1000, 1.0), (1200, scale)])
    reference = tone_stimulus(4096, -6.0, freq)
    _, burst_states = sim.run(vvp, values, burst, workdir, "overload", states=True)
    _, reference_states = sim.run(vvp, values, reference, workdir, "overload_reference", states=True)
    return overload_recovery_clocks(burst_states, reference_states, burst_end=1200)


def corner():
    header, netlist, workdir = spice.corner_files()
    values = block_parameters(workdir, header, netlist)
    started = cpu_minutes()
    vvp = sim.compile(workdir)

    noise, tone, spread = deck_figures(vvp, values, workdir)
    best, curve, swing = peak_snr(vvp, values, workdir)
    im3 = two_tone(vvp, values, workdir)
    recovery = overload(vvp, values, workdir)
    freq = bin_tone(5.08e6, LONG)
    image = image_dbc(sim.run(vvp, values, tone_stimulus(LONG, -6.0, freq), workdir, "image"), FS_HZ, freq)

    for level, snr in curve:
        print(f"snr at {level:+g} dBFS: {snr:.2f} dB")
    figure = Figures(workdir)
    figure("peak_snr_db", best)
    figure("im3_dbc", im3, 2)
    figure("noise_below_tone_db", noise)
    figure("deck_tone_dbfs", tone)
    figure("noise_phase_mean_db", spread.mean())
    figure("noise_phase_std_db", spread.std())
    figure("image_nominal_dbc", image, 2)
    figure("overload_recovery_clocks", recovery, 0)
    figure("peak_v1_m3dbfs_v", swing[0], 4)
    figure("peak_v2_m3dbfs_v", swing[1], 4)
    figure("largest_v1_step_m3dbfs_v", swing[2], 4)
    print(f"model runs: {cpu_minutes() - started:.2f} CPU minutes")
    figure("cpu_minutes", cpu_minutes(), 2)


def mismatch():
    header, netlist, workdir = spice.corner_files()
    values = block_parameters(workdir, header, netlist, mismatch=True)
    vvp = sim.compile(workdir)
    freq = bin_tone(5.08e6, LONG)
    bits = sim.run(vvp, values, tone_stimulus(LONG, -6.0, freq), workdir, "image")
    figure = Figures(workdir)
    figure("image_dbc", image_dbc(bits, FS_HZ, freq), 2)
    figure("path_ratio_pct", 100 * ((values["r1_in_a"] / values["r1_dac_a"]) / (values["r1_in_b"] / values["r1_dac_b"]) - 1), 4)
    figure("path_in_ratio_pct", 100 * (values["r1_in_a"] / values["r1_in_b"] - 1), 4)
    figure("path_dac_ratio_pct", 100 * (values["r1_dac_a"] / values["r1_dac_b"] - 1), 4)
    figure("cpu_minutes", cpu_minutes(), 2)


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("corner", "mismatch"):
        sys.exit("usage: python3 -m model.bench corner|mismatch")
    corner() if mode == "corner" else mismatch()
