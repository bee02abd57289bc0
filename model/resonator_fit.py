"""Resonator coefficients of the loop model, fitted to the transistor waveforms of benches/model/coef.sp."""

import pathlib
import re

import numpy as np

from model import ideal_loop, spice
from model.params import VREF_V

DECK = "coef.sp"
WAVE_FILE = "coef_wave.txt"
COLUMNS = ("time", "v1", "v2", "cm1", "cm2", "x", "p1e", "p1", "strb", "da", "db")

# stimulus of the deck, in model signs
# x[k] is sampled in p1 of period k, d[n] is the bit of the path dumped in p2 of period n. The
# levels and bits are the best-conditioned of many random draws whose ideal states all stay
# within 0.45 V.
def make_pattern(dumps, seed=7):
    """Input levels and DAC bits for `dumps` dumps, drawn once with a fixed seed.

    The inputs are random levels of +-0.2 and +-0.4 V differential, and the bits are the ones
    that the ideal loop decides for them, so that the states stay in their normal range (random
    bits let them grow into the OTA's bend). Each path's input weight, DAC weight and offset,
    and each stage's dump and carry, still come out of the least squares apart, because the
    inputs are random."""
    rng = np.random.default_rng(seed)
    levels = rng.choice([-0.4, -0.2, 0.2, 0.4], dumps - 1)
    decisions, _, _ = ideal_loop.modulate(levels / VREF_V)
    bits = np.concatenate(([-1.0, -1.0], decisions[:dumps - 2]))
    return {
        "start_s": 55e-9,       # rising CLK edge that opens period 0
        "period_s": 50e-9,
        "x": [float(value) for value in levels],
        "d": [int(value) for value in bits],
    }


PATTERN = make_pattern(32)


def pattern_include(pattern):
    """PWL sources of the input and both DAC latches' bits, and the run's end, for coef.sp."""
    x, d = pattern["x"], pattern["d"]

    def pwl(name, node, levels):
        """levels: (period whose p2 starts the level, value); the first one holds from t = 0."""
        points = [f"0 {levels[0][1]}"]
        for (_, before), (start, after) in zip(levels, levels[1:]):
            time = f"t0+{start}*tper+30n"
            points.append(f"{{{time}}} {before} {{{time}+tr}} {after}")
        return f"{name} {node} 0 pwl(" + "\n+ ".join(points) + ")"

    # level k holds from the p2 of period k - 1 on
    inputs = [(k - 1, x[k]) for k in range(len(x))]
    lines = [f".param tend={{t0+{len(d)}*tper+35n}}"]
    lines.append(pwl("Vip", "vip_s", [(k, f"{0.9 + value / 2:.6g}") for k, value in inputs]))
    lines.append(pwl("Vin", "vin_s", [(k, f"{0.9 - value / 2:.6g}") for k, value in inputs]))
    for path, first in (("a", 1), ("b", 0)):
        bits = [(k - 1, d[k]) for k in range(first, len(d), 2)]
        lines.append(pwl(f"Vd{path}", f"d{path}_s", [(k, f"{{vdd*{(1 + bit) // 2}}}") for k, bit in bits]))
        lines.append(pwl(f"Vd{path}b", f"d{path}b_s", [(k, f"{{vdd*{(1 - bit) // 2}}}") for k, bit in bits]))
    return "\n".join(lines) + "\n"


# circuit to model signs, from the circuit as designed
# The networks integrate without inversion, so the model's v1 is v(o1n) - v(o1p), which is what
# res2 sees through its crossed inputs.
V1_SIGN = -1
# tatra_top crosses the comparator's inputs, so d = +1 (DA high) when v(o2p) < v(o2n).
V2_SIGN = -1

# Periods 0 and 1 dump charges from the reset state, not sampled ones, so the fit starts at 2.
FIRST_DUMP = 2

# checks of the waveform against the pattern
INPUT_TOLERANCE_V = 5e-3
BIT_MARGIN = 0.2
CM_DRIFT_WARN_V = 20e-3

# internal nets that the deck holds at start-up
START_NETS = {"res1": "xota_cmfb", "ota": "cmfb"}

COEFFICIENTS = ("in_a", "in_b", "dac_a", "dac_b", "dump", "off_a", "off_b")


class FitError(ValueError):
    pass


def read_wave(path, columns=COLUMNS, repeated_times=False):
    """The deck's wrdata file as a dict of columns; a missing column or a garbled line raises.

    repeated_times lets a row repeat the time of the one before (ngspice writes both sides of a
    breakpoint), and such rows are dropped."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise FitError(f"{path}: empty")
    names = lines[0].split()
    if tuple(names) != tuple(columns):
        raise FitError(f"{path}: columns {names}, expected {list(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(columns):
            raise FitError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise FitError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: too few points or a value that is not finite")
    if repeated_times:
        data = data[np.concatenate(([True], np.diff(data[:, 0]) != 0))]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(columns)}


def crossings(time, signal, rising):
    """Times at which signal crosses the middle of its swing in one direction, interpolated."""
    level = (signal.max() + signal.min()) / 2
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def edge_per_period(time, signal, rising, pattern, periods, name):
    """Exactly one crossing in each of the given periods, or a FitError."""
    start = pattern["start_s"]
    period = pattern["period_s"]
    edges = crossings(time, signal, rising)
    result = []
    for k in periods:
        inside = edges[(edges >= start + k * period) & (edges < start + (k + 1) * period)]
        if len(inside) != 1:
            raise FitError(f"{len(inside)} {name} edges in period {k}, expected 1")
        result.append(inside[0])
    return np.array(result)


def check_stimulus(wave, pattern, p1e_fall):
    """The input and the DAC bits in the waveform must be those of the pattern."""
    time = wave["time"]

    # input in the middle of p1
    x = np.asarray(pattern["x"], dtype=float)
    seen = np.interp(p1e_fall[:len(x)] - 10e-9, time, wave["x"])
    worst = np.max(np.abs(seen - x))
    if worst > INPUT_TOLERANCE_V:
        raise FitError(f"input differs from the pattern by {worst * 1e3:.1f} mV")

    # each path's bit in the middle of its dump
    supply = max(wave["da"].max(), wave["db"].max())
    if supply <= 0:
        raise FitError("the DAC bit lines never go high")
    for n, bit in enumerate(pattern["d"]):
        line = wave["da"] if n % 2 else wave["db"]
        level = np.interp(p1e_fall[n] + 12e-9, time, line) / supply
        expected = 1.0 if bit > 0 else 0.0
        if abs(level - expected) > BIT_MARGIN:
            raise FitError(f"DAC bit of period {n} is at {level:.2f} of the supply, expected {expected:.0f}")


def stage_fit(state, drive, d, name):
    """Least squares of one stage over the dumps from FIRST_DUMP on.

        v[n] = -dump v[n-2] - in_p u[n] + dac_p VREF d[n] + off_p + carry v[n-1]

    u[n] is the stage input dumped in period n, and p is a for odd n and b for even n. The
    circuit carries about -1% of the other path's state into each integration, and leaving that
    term out moves the path weights by a pattern-dependent amount, so it is fitted and the model
    has it as r?_carry. Returns the coefficients, the rms residual and carry."""
    rows = []
    targets = []
    for n in range(FIRST_DUMP, len(state)):
        a = n % 2 == 1
        rows.append([
            -drive[n] if a else 0.0,
            0.0 if a else -drive[n],
            VREF_V * d[n] if a else 0.0,
            0.0 if a else VREF_V * d[n],
            -state[n - 2],
            1.0 if a else 0.0,
            0.0 if a else 1.0,
            state[n - 1],
        ])
        targets.append(state[n])
    matrix = np.array(rows)
    targets = np.array(targets)
    # A stuck stage makes its state columns constant. That is a circuit fault, not a bench
    # failure, so it gets the minimum-norm solution and a note instead of an exception.
    solution, _, rank, _ = np.linalg.lstsq(matrix, targets, rcond=None)
    if rank < matrix.shape[1]:
        print(f"resonator fit: {name} coefficients are not separable (rank {rank} of {matrix.shape[1]}), "
              "minimum-norm values")
    residual = targets - matrix @ solution
    rms = float(np.sqrt(np.mean(residual ** 2)))
    values = {f"{name}_{key}": float(value) for key, value in zip(COEFFICIENTS, solution)}
    return values, rms, float(solution[-1])


def settle_share(final, early, state):
    """Share of each step state[n] - state[n-1] that is still missing at `early`, by least squares."""
    step = np.diff(state)
    missing = (final - early)[1:]
    if not np.any(step):
        print("resonator fit: the output never steps, so its settling share is undefined")
        return float("nan")
    return float(np.sum(missing * step) / np.sum(step * step))


def fit(wrdata_path, pattern=PATTERN):
    """Model coefficients of both resonators from the deck's waveform file.

    States are taken in period n + 1 and in model signs. A poor fit
    does not raise: its rms residual is printed, so that a faulty circuit still yields figures."""
    wave = read_wave(wrdata_path)
    time = wave["time"]
    count = len(pattern["d"])
    if len(pattern["x"]) != count - 1:
        raise FitError(f"pattern has {len(pattern['x'])} inputs for {count} dumps")

    # sampling instants, p1e of period 0 ending the reset
    p1e_fall = edge_per_period(time, wave["p1e"], False, pattern, range(count + 1), "p1e falling")
    p1_fall = edge_per_period(time, wave["p1"], False, pattern, range(1, count + 1), "p1 falling")
    strobe = edge_per_period(time, wave["strb"], True, pattern, range(1, count + 1), "strb rising")
    check_stimulus(wave, pattern, p1e_fall)

    # The first stage's state is its settled output at the fall of p1, and the model's r1_settle
    # gives what res2 samples at the fall of p1e. The second stage's state is taken where res2
    # holds it, at the fall of p1e, and r2_settle gives what the comparator strobes.
    v1 = V1_SIGN * np.interp(p1_fall, time, wave["v1"])
    v1_sampled = V1_SIGN * np.interp(p1e_fall[1:], time, wave["v1"])
    v2 = V2_SIGN * np.interp(p1e_fall[1:], time, wave["v2"])
    v2_strobe = V2_SIGN * np.interp(strobe, time, wave["v2"])

    # stage inputs by the period of their dump
    d = np.asarray(pattern["d"], dtype=float)
    x_dumped = np.concatenate(([0.0], pattern["x"]))
    v1_dumped = np.concatenate(([0.0, 0.0], v1_sampled[:-2]))

    result = {}
    for name, state, drive in (("r1", v1, x_dumped), ("r2", v2, v1_dumped)):
        values, rms, carry = stage_fit(state, drive, d, name)
        result.update(values)
        result[f"{name}_carry"] = carry
        common = np.interp(p1e_fall, time, wave[f"cm{name[1]}"])
        drift = float(np.max(common) - np.min(common))
        print(f"resonator fit: {name} rms residual {rms * 1e3:.3f} mV over {count - FIRST_DUMP} dumps, "
              f"carry of the other path's state {carry * 100:+.2f}%")
        if drift > CM_DRIFT_WARN_V:
            print(f"resonator fit: {name} output common mode moves {drift * 1e3:.0f} mV during the record")
    result["r1_settle"] = settle_share(v1, v1_sampled, v1)
    result["r2_settle"] = settle_share(v2, v2_strobe, v2)
    return result


def check_netlist(netlist):
    """The nets that the deck holds at start-up must exist in the netlist, or the hold is lost silently."""
    try:
        text = pathlib.Path(netlist).read_text().lower()
    except OSError as error:
        raise FitError(f"{netlist}: cannot read ({error.strerror})") from error
    for cell, net in START_NETS.items():
        block = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
        if not block or not re.search(rf"(?<!\S){net}(?!\S)", block.group(1)):
            raise FitError(f"{netlist}: no net {net} in subcircuit {cell}")


def measure(workdir, header, netlist):
    """Runs the deck at the corner of header and netlist in workdir and fits its waveform."""
    header = pathlib.Path(header).resolve()
    netlist = pathlib.Path(netlist).resolve()
    check_netlist(netlist)
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    wave = workdir / WAVE_FILE
    wave.unlink(missing_ok=True)
    (workdir / "coef_pattern.inc").write_text(pattern_include(PATTERN))
    spice.run(DECK, "coef", workdir, header, netlist)
    if not wave.is_file():
        raise FitError(f"{wave}: the deck wrote no waveform")
    return fit(wave, PATTERN)
