"""Compiles and runs the SystemVerilog loop model (model/tatra_loop.sv) in Icarus."""

import pathlib
import re
import subprocess
from dataclasses import dataclass, field

import numpy as np

from model import ideal_loop, params
from model.loop_deck import DeckTiming

ROOT = pathlib.Path(__file__).resolve().parent
SOURCES = [ROOT / "tatra_loop.sv", ROOT / "tatra_loop_tb.sv"]
FULL_SCALE_V = params.VREF_V   # differential peak of a 0 dBFS sine


class SimError(RuntimeError):
    pass


@dataclass
class Stimulus:
    """count periods sampled at first_sample_s + m period_s.

    tones holds (differential peak volts, hertz, phase in radians, reference time), each tone being
    amp sin(2 pi f (t - t_ref) + phase). envelope holds (start period, scale) steps in rising
    order; a scale holds from its start period until the next step, and 1 applies before the first.
    """

    count: int
    first_sample_s: float
    period_s: float
    tones: list = field(default_factory=list)
    envelope: list = field(default_factory=list)

    def write(self, path):
        if self.count < 1 or self.period_s <= 0:
            raise SimError(f"stimulus needs at least one period and a positive period, got {self}")
        lines = [
            "# tatra loop stimulus",
            f"periods {int(self.count)}",
            f"first_sample_s {self.first_sample_s:.17g}",
            f"period_s {self.period_s:.17g}",
        ]
        for amplitude, hertz, phase, reference in self.tones:
            lines.append(f"tone {amplitude:.17g} {hertz:.17g} {phase:.17g} {reference:.17g}")
        for start, scale in self.envelope:
            lines.append(f"envelope {int(start)} {scale:.17g}")
        pathlib.Path(path).write_text("\n".join(lines) + "\n")


def compile(workdir):
    """Builds tatra_loop.vvp in workdir; returns its path."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / "tatra_loop.vvp"
    output.unlink(missing_ok=True)
    try:
        result = subprocess.run(
            ["iverilog", "-g2012", "-o", str(output), *map(str, SOURCES)],
            capture_output=True, text=True, timeout=120,
        )
    except FileNotFoundError as error:
        raise SimError("iverilog is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimError("iverilog took more than 120 s") from error
    if result.returncode != 0 or not output.is_file():
        raise SimError(f"iverilog exit {result.returncode}: {(result.stdout + result.stderr).strip()}")
    return output


def read_bits(path, count):
    """The model's bits file as +-1 floats; anything but exactly count lines of 0 or 1 raises."""
    try:
        lines = pathlib.Path(path).read_text().split()
    except OSError as error:
        raise SimError(f"{path}: cannot read ({error.strerror})") from error
    if len(lines) != count:
        raise SimError(f"{path}: expected {count} bits, found {len(lines)}")
    if set(lines) - {"0", "1"}:
        raise SimError(f"{path}: entries other than 0 and 1")
    return np.array([1.0 if line == "1" else -1.0 for line in lines])


def read_states(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimError(f"{path}: cannot read ({error})") from error
    if table.shape != (count, 2) or not np.all(np.isfinite(table)):
        raise SimError(f"{path}: expected {count} finite rows of v1 v2, got shape {table.shape}")
    return table


def run_files(vvp, params_path, stimulus, workdir, name, states=False, timeout_s=600):
    """Runs the model on a parameter file as it stands (the reader's checks are in the testbench)."""
    workdir = pathlib.Path(workdir).resolve()
    vvp = pathlib.Path(vvp).resolve()
    params_path = pathlib.Path(params_path).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    stim_path = workdir / f"{name}.stim"
    bits_path = workdir / f"{name}.bits"
    states_path = workdir / f"{name}.states"
    stimulus.write(stim_path)
    for path in (bits_path, states_path):
        path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(vvp), f"+params={params_path}", f"+stim={stim_path}", f"+bits={bits_path}"]
    if states:
        command.append(f"+states={states_path}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout_s, cwd=workdir)
    except FileNotFoundError as error:
        raise SimError("vvp is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimError(f"{name}: no result within {timeout_s} s") from error
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)|: error\b", log, re.MULTILINE):
        raise SimError(f"{name}: vvp exit {result.returncode}: {log.strip()[-500:]}")
    bits = read_bits(bits_path, stimulus.count)
    if not states:
        return bits
    return bits, read_states(states_path, stimulus.count)


def run(vvp, values, stimulus, workdir, name, states=False, timeout_s=600):
    """Runs the model with parameters `values` (every name of params.IDEAL).

    Returns the bits as +-1 floats, one per period, and with states=True also an array of
    (v1, v2) per period in volts."""
    params_path = pathlib.Path(workdir) / f"{name}.params"
    pathlib.Path(workdir).mkdir(parents=True, exist_ok=True)
    params.write(params_path, values, name)
    return run_files(vvp, params_path, stimulus, workdir, name, states, timeout_s)


def deck_stimulus(amplitude_dbfs, phase_deg, timing=DeckTiming()):
    """The whole-loop deck's tone and sample times, as model/loop_deck.py's ideal_figure has them."""
    times = timing.sample_times(timing.outputs)
    amplitude = FULL_SCALE_V * ideal_loop.dbfs_amplitude(amplitude_dbfs)
    tone = (amplitude, timing.tone_hz, float(np.radians(phase_deg)), timing.release_s)
    return Stimulus(count=timing.outputs, first_sample_s=float(times[0]), period_s=ideal_loop.PERIOD_S,
                    tones=[tone])


def deck_record(bits, timing=DeckTiming()):
    """The 256 outputs of the deck's record; bit k of the model is the deck's d[k]."""
    bits = np.asarray(bits)
    if len(bits) != timing.outputs:
        raise SimError(f"expected the deck's {timing.outputs} outputs, got {len(bits)}")
    return timing.output_record(bits)
