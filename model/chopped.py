"""First-resonator path weights from the chopped deck; `python3 -m model.chopped` runs it under signoff."""

import pathlib

import numpy as np

from model import resonator_fit, spice
from model.params import VREF_V
from model.resonator_fit import FitError, V1_SIGN, edge_per_period

DECK = "chopped.sp"
WAVE_FILE = "chopped_wave.txt"
COLUMNS = ("time", "v1", "x", "p1e", "p1", "da", "db")

# 40 growth dumps resolve the path ratio to about 0.07% with a 1 mV read error, 56 to 0.04% and
# 82 to 0.02%. Each dump costs a CI run of twenty mismatch samples about two CPU minutes, so the
# deck takes the fewest that keep the fit's own image (near -69 dBc) well under the limit.
GROWTH_DUMPS = 40
FIRST_DUMP = 2
GROWTH_START = 4

# Tail after the growth: per path a flipped bit then a flipped input, four matched dumps, and the
# same in the other order. Offsets from the first dump of the tail; even ones dump path b.
TAIL = {0: "bit", 1: "bit", 2: "input", 3: "input", 8: "input", 9: "input", 10: "bit", 11: "bit"}
TAIL_DUMPS = 14

READ_BEFORE_S = 2e-9

# three feedback capacitors times two paths
CYCLE = 6

# search range of the dump share around the equation-error estimate
DUMP_SPAN = 0.03


def chop_sign(k, growth=GROWTH_DUMPS):
    """Sign of the input sample k: +, +, -, - repeating, turned over halfway through the growth."""
    sign = 1.0 if k % 4 in (0, 1) else -1.0
    return -sign if k >= (GROWTH_START + growth) // 2 - 1 else sign


def make_pattern(growth=GROWTH_DUMPS):
    """Input levels and DAC bits, with what each dump does (matched, bit flipped, input flipped)."""
    if growth % 2:
        raise ValueError("the growth must be an even number of dumps")
    count = growth + TAIL_DUMPS
    kinds = ["matched"] * count
    for offset, kind in TAIL.items():
        kinds[growth + offset] = kind
    # Path b's first dump takes no sampled input, and its bit leaves 0.2 V on the state, so its
    # second dump gets no input and the same bit, which brings the state back near zero.
    kinds[2] = "empty"
    x = []
    d = [1]
    for n in range(1, count):
        sign = chop_sign(n - 1, growth)
        level = {"input": -1.0, "empty": 0.0}.get(kinds[n], 1.0)
        x.append(VREF_V * sign * level)
        d.append(int(sign * (-1.0 if kinds[n] == "bit" else 1.0)))
    return {"start_s": 55e-9, "period_s": 50e-9, "x": x, "d": d, "kinds": kinds, "growth": growth}


PATTERN = make_pattern()


def read_wave(path):
    return resonator_fit.read_wave(path, COLUMNS)


def states(wave, pattern=PATTERN):
    """v1[n] in model signs 2 ns before the fall of p1e in period n + 1, after the stimulus is checked.

    The output is flat there to a few microvolts. At the phase edges themselves the switches
    kick it by up to 0.3 mV, by an amount that depends on the feedback capacitor in use."""
    time = wave["time"]
    count = len(pattern["d"])
    p1e_fall = edge_per_period(time, wave["p1e"], False, pattern, range(count + 1), "p1e falling")
    resonator_fit.check_stimulus(wave, pattern, p1e_fall)
    return V1_SIGN * np.interp(p1e_fall[1:] - READ_BEFORE_S, time, wave["v1"])


def recursion_rows(v, pattern):
    """Equation-error rows of v[n] = -dump v[n-2] + carry v[n-1] - in_p x + dac_p VREF d + off_p."""
    x = np.concatenate(([0.0], pattern["x"]))
    d = np.asarray(pattern["d"], dtype=float)
    rows = []
    for n in range(FIRST_DUMP, len(v)):
        a = n % 2 == 1
        rows.append([-x[n] if a else 0.0, 0.0 if a else -x[n],
                     VREF_V * d[n] if a else 0.0, 0.0 if a else VREF_V * d[n],
                     -v[n - 2], v[n - 1], 1.0 if a else 0.0, 0.0 if a else 1.0])
    return np.array(rows), v[FIRST_DUMP:]


def segments(pattern):
    """The two halves of the growth as (first recursion dump, end), each from its own start states.

    Where the chop turns over, the input line holds one level for three periods instead of two,
    and the next two dumps of each path differ from the rest by up to a millivolt, so the second
    half starts after them."""
    growth = pattern["growth"]
    turn = (GROWTH_START + growth) // 2
    return [(GROWTH_START, turn), (turn + 4, growth)]


def growth_responses(dump, carry, pattern):
    """Responses of the growth states to each (path, capacitor) share g of the input-minus-DAC
    charge, each (path, capacitor) offset and the start states of each half.

    The charge of a dump depends on which of the three feedback capacitors integrates it, by
    about a millivolt at tt, so g and the offset are taken per dump modulo 6. The model keeps
    one weight a path, the mean over its three capacitors."""
    x = np.concatenate(([0.0], pattern["x"]))
    sign = np.sign(x)
    parts = segments(pattern)
    rows = []
    for first, end in parts:
        rows.extend(range(first - 2, end))
    columns = 2 * CYCLE + 2 * len(parts)
    responses = np.zeros((len(rows), columns))
    for column in range(columns):
        trace = []
        for index, (first, end) in enumerate(parts):
            v = {}
            v[first - 2] = 1.0 if column == 2 * CYCLE + 2 * index else 0.0
            v[first - 1] = 1.0 if column == 2 * CYCLE + 2 * index + 1 else 0.0
            for n in range(first, end):
                drive = 0.0
                if column == n % CYCLE:
                    drive = sign[n]
                elif column == CYCLE + n % CYCLE:
                    drive = 1.0
                v[n] = -dump * v[n - 2] + carry * v[n - 1] + drive
            trace.extend(v[n] for n in range(first - 2, end))
        responses[:, column] = trace
    return responses, rows


def growth_fit(v, dump, carry, pattern):
    """Output-error fit of the growth dumps for a given dump share; returns parameters and rms."""
    matrix, rows = growth_responses(dump, carry, pattern)
    measured = v[rows]
    solution, _, rank, _ = np.linalg.lstsq(matrix, measured, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"growth fit has rank {rank} of {matrix.shape[1]}")
    residual = measured - matrix @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def golden_minimum(function, low, high, steps=60):
    ratio = (np.sqrt(5) - 1) / 2
    left = high - ratio * (high - low)
    right = low + ratio * (high - low)
    f_left, f_right = function(left), function(right)
    for _ in range(steps):
        if f_left < f_right:
            high, right, f_right = right, left, f_left
            left = high - ratio * (high - low)
            f_left = function(left)
        else:
            low, left, f_left = left, right, f_right
            right = low + ratio * (high - low)
            f_right = function(right)
    return (low + high) / 2


def fit_states(v, pattern=PATTERN):
    """Path weights, offsets, dump share and carry of res1 from its states in model signs."""
    v = np.asarray(v, dtype=float)
    if len(v) != len(pattern["d"]) or not np.all(np.isfinite(v)):
        raise FitError(f"{len(v)} states for {len(pattern['d'])} dumps, or a state that is not finite")

    # whole record by equation error: the sums in_p + dac_p, the dump share and the carry
    matrix, target = recursion_rows(v, pattern)
    coarse, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"chopped fit has rank {rank} of {matrix.shape[1]}: the tail is missing")
    in_a, in_b, dac_a, dac_b, dump, carry, _, _ = coarse
    total = {"a": VREF_V * (in_a + dac_a), "b": VREF_V * (in_b + dac_b)}

    # growth dumps by output error, with the dump share that fits them best
    dump = golden_minimum(lambda value: growth_fit(v, value, carry, pattern)[1], dump - DUMP_SPAN, dump + DUMP_SPAN)
    solution, rms = growth_fit(v, dump, carry, pattern)
    growth = {"a": np.mean(solution[1:CYCLE:2]), "b": np.mean(solution[0:CYCLE:2])}
    result = {"dump": float(dump), "carry": float(carry), "off_a": float(np.mean(solution[CYCLE + 1:2 * CYCLE:2])),
              "off_b": float(np.mean(solution[CYCLE:2 * CYCLE:2])), "growth_rms_v": rms,
              "growth_spread_v": float(np.ptp(solution[:CYCLE]))}
    for path in "ab":
        result[f"in_{path}"] = float((total[path] - growth[path]) / (2 * VREF_V))
        result[f"dac_{path}"] = float((total[path] + growth[path]) / (2 * VREF_V))
        result[f"growth_{path}_v"] = float(growth[path])
    if min(result["in_a"], result["in_b"], result["dac_a"], result["dac_b"]) <= 0:
        raise FitError("a path weight is not positive: the input or the DAC is reversed")
    result["path_ratio_pct"] = 100 * ((result["in_a"] / result["dac_a"]) / (result["in_b"] / result["dac_b"]) - 1)
    result["path_in_pct"] = 100 * (result["in_a"] / result["in_b"] - 1)
    result["peak_growth_v"] = float(np.max(np.abs(v[GROWTH_START - 2:pattern["growth"]])))
    return result


def fit(wrdata_path, pattern=PATTERN):
    return fit_states(states(read_wave(wrdata_path), pattern), pattern)


def measure(workdir, header, netlist):
    """Runs the deck in workdir and returns r1_in_a, r1_in_b, r1_dac_a, r1_dac_b and the fit's figures."""
    header = pathlib.Path(header).resolve()
    netlist = pathlib.Path(netlist).resolve()
    resonator_fit.check_netlist(netlist)
    workdir = pathlib.Path(workdir)
    wave = workdir / WAVE_FILE
    wave.unlink(missing_ok=True)
    (workdir / "chopped_pattern.inc").write_text(resonator_fit.pattern_include(PATTERN))
    spice.run(DECK, "chopped", workdir, header, netlist)
    if not wave.is_file():
        raise FitError(f"{wave}: the deck wrote no waveform")
    result = fit(wave)
    print(f"chopped fit: growth rms residual {result['growth_rms_v'] * 1e3:.3f} mV, "
          f"peak state {result['peak_growth_v'] * 1e3:.1f} mV over {PATTERN['growth']} dumps")
    return result


def main():
    header, netlist, workdir = spice.corner_files()
    result = measure(workdir, header, netlist)
    for name in ("in_a", "in_b", "dac_a", "dac_b", "dump", "carry", "off_a", "off_b"):
        print(f"chop_{name} = {result[name]:.6g}")
    print(f"chop_growth_rms_mv = {result['growth_rms_v'] * 1e3:.4f}")
    print(f"chop_peak_state_mv = {result['peak_growth_v'] * 1e3:.3f}")
    print(f"path_ratio_err_pct = {abs(result['path_ratio_pct']):.4f}")
    print(f"path_in_err_pct = {abs(result['path_in_pct']):.4f}")
    print(f"path_ratio_pct = {result['path_ratio_pct']:.4f}")
    print(f"path_in_pct = {result['path_in_pct']:.4f}")


if __name__ == "__main__":
    main()
