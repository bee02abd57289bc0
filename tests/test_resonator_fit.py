import pathlib
import re

import numpy as np
import pytest

from model import resonator_fit
from model.params import VREF_V
from model.resonator_fit import PATTERN, FitError, check_netlist, fit

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model" / "coef.sp"

KNOWN = {
    "r1_in_a": 0.252, "r1_in_b": 0.249, "r1_dac_a": 0.247, "r1_dac_b": 0.2535,
    "r1_dump": 1.004, "r1_off_a": 1.5e-3, "r1_off_b": -0.8e-3, "r1_settle": 0.002,
    "r2_in_a": 0.497, "r2_in_b": 0.503, "r2_dac_a": 0.255, "r2_dac_b": 0.244,
    "r2_dump": 0.996, "r2_off_a": -1.0e-3, "r2_off_b": 2.0e-3, "r2_settle": 0.004,
}
CARRY = {"r1": -0.006, "r2": -0.012}

# phase edges after the rising CLK edge of each period
STROBE_RISE = 1.5e-9
P1E_RISE = 2e-9
P1E_FALL = 24e-9
P1_FALL = 26e-9
P1_RISE = 2.5e-9
RAMP = 0.1e-9
FLAT = 0.3e-9
VDD = 1.8


def model_states(coef, carry):
    """v1 and v2 of the model equations, driven by the deck's pattern."""
    x = np.concatenate(([0.0], PATTERN["x"]))
    d = np.asarray(PATTERN["d"], dtype=float)
    count = len(d)
    v1 = np.zeros(count)
    v2 = np.zeros(count)
    back = lambda values, n: values[n] if n >= 0 else 0.0
    sampled = lambda n: back(v1, n) - coef["r1_settle"] * (back(v1, n) - back(v1, n - 1))
    for n in range(count):
        path = "a" if n % 2 else "b"
        for name, state, drive in (("r1", v1, x[n]), ("r2", v2, sampled(n - 2))):
            state[n] = (-coef[f"{name}_dump"] * back(state, n - 2) - coef[f"{name}_in_{path}"] * drive
                        + coef[f"{name}_dac_{path}"] * VREF_V * d[n] + coef[f"{name}_off_{path}"]
                        + carry[name] * back(state, n - 1))
    return v1, v2


def phase_line(times, highs):
    level = np.zeros_like(times)
    for rise, fall in highs:
        level += np.interp(times, [rise - RAMP, rise + RAMP, fall - RAMP, fall + RAMP], [0, VDD, VDD, 0],
                           left=0, right=0)
    return level


def held_output(times, states, early, late):
    """An output that holds states[n] around the p1e fall of period n + 1, `early` around the
    strobe and `late` around the p1 fall, and moves linearly between them."""
    start = PATTERN["start_s"]
    period = PATTERN["period_s"]
    knots = [0.0]
    values = [0.0]
    for n in range(len(states)):
        begin = start + (n + 1) * period
        for instant, value in ((STROBE_RISE, early[n]), (P1E_FALL, states[n]), (P1_FALL, late[n])):
            knots += [begin + instant - FLAT, begin + instant + FLAT]
            values += [value, value]
    return np.interp(times, knots, values)


def write_wave(path, coef=KNOWN, carry=CARRY, circuit_v1_sign=-1, drop=(), garble=None):
    """A wrdata file as the deck writes it, from model coefficients and the circuit's polarity.

    The networks do not invert, so v(o1p) - v(o1n) is -v1, and the crossed comparator inputs
    make v(o2p) - v(o2n) equal to -v2."""
    start = PATTERN["start_s"]
    period = PATTERN["period_s"]
    count = len(PATTERN["d"])
    v1, v2 = model_states(coef, carry)
    previous1 = np.concatenate(([0.0], v1[:-1]))
    previous2 = np.concatenate(([0.0], v2[:-1]))
    v1_sampled = v1 - coef["r1_settle"] * (v1 - previous1)
    v2_early = v2 - coef["r2_settle"] * (v2 - previous2)

    # time grid with every knot and edge
    end = start + (count + 1) * period - 5e-9
    grid = [np.linspace(0, end, 4001)]
    for k in range(-1, count + 1):
        begin = start + k * period
        for instant in (STROBE_RISE, P1E_RISE, P1_RISE, P1E_FALL, P1_FALL):
            grid.append(begin + instant + np.array([-FLAT, -RAMP, 0, RAMP, FLAT]))
    times = np.unique(np.round(np.concatenate(grid), 14))
    times = times[(times >= 0) & (times <= end)]

    columns = {"time": times}
    columns["v1"] = circuit_v1_sign * held_output(times, v1_sampled, v1_sampled, v1)
    columns["v2"] = -held_output(times, v2, v2_early, v2)
    columns["cm1"] = np.full_like(times, 0.925)
    columns["cm2"] = np.full_like(times, 0.907)

    # input changes 30 ns into the period before its sample, bits 30 ns into the period before their dump
    x_knots = [0.0]
    x_values = [PATTERN["x"][0]]
    for k in range(1, len(PATTERN["x"])):
        change = start + (k - 1) * period + 30e-9
        x_knots += [change, change + 0.2e-9]
        x_values += [PATTERN["x"][k - 1], PATTERN["x"][k]]
    columns["x"] = np.interp(times, x_knots, x_values)
    highs = [(start + k * period + P1E_RISE, start + k * period + P1E_FALL) for k in range(-1, count + 1)]
    columns["p1e"] = phase_line(times, highs)
    highs = [(start + k * period + P1_RISE, start + k * period + P1_FALL) for k in range(-1, count + 1)]
    columns["p1"] = phase_line(times, highs)
    highs = [(start + k * period + STROBE_RISE, start + k * period + P1E_FALL - 0.2e-9) for k in range(1, count + 1)]
    columns["strb"] = phase_line(times, highs)
    for line, parity in (("da", 1), ("db", 0)):
        dumps = [n for n in range(count) if n % 2 == parity]
        knots = [0.0]
        levels = [PATTERN["d"][dumps[0]]]
        for n in dumps[1:]:
            change = start + (n - 1) * period + 30e-9
            knots += [change, change + 0.2e-9]
            levels += [levels[-1], PATTERN["d"][n]]
        columns[line] = VDD * (1 + np.interp(times, knots, levels)) / 2

    names = [name for name in resonator_fit.COLUMNS if name not in drop]
    lines = [" ".join(f"{name:<16}" for name in names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" ".join(f"{value: .9e}" for value in row))
    if garble is not None:
        garble(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


# known answers

def test_known_coefficients_come_back(tmp_path, capsys):
    result = fit(write_wave(tmp_path / "wave.txt"))
    assert set(result) == set(KNOWN) | {"r1_carry", "r2_carry"}
    for name, value in KNOWN.items():
        assert result[name] == pytest.approx(value, rel=1e-4), name
    for name, value in CARRY.items():
        assert result[f"{name}_carry"] == pytest.approx(value, rel=1e-4), name
    printed = capsys.readouterr().out
    assert "r1 rms residual 0.000 mV" in printed and "r2 rms residual 0.000 mV" in printed
    assert "carry of the other path's state -0.60%" in printed
    assert "carry of the other path's state -1.20%" in printed


def test_fit_keys_are_model_parameters(tmp_path):
    from model.params import IDEAL
    result = fit(write_wave(tmp_path / "wave.txt"))
    assert set(result) <= set(IDEAL)


def test_doubled_dac_weight_is_seen(tmp_path):
    coef = dict(KNOWN, r1_dac_b=2 * KNOWN["r1_dac_b"])
    result = fit(write_wave(tmp_path / "wave.txt", coef=coef))
    assert result["r1_dac_b"] == pytest.approx(2 * KNOWN["r1_dac_b"], rel=1e-4)
    assert result["r1_dac_a"] == pytest.approx(KNOWN["r1_dac_a"], rel=1e-4)


def test_reversed_path_dac_gives_negative_weight(tmp_path):
    coef = dict(KNOWN, r2_dac_b=-KNOWN["r2_dac_b"])
    result = fit(write_wave(tmp_path / "wave.txt", coef=coef))
    assert result["r2_dac_b"] == pytest.approx(-KNOWN["r2_dac_b"], rel=1e-4)
    assert result["r2_dac_a"] == pytest.approx(KNOWN["r2_dac_a"], rel=1e-4)


def test_uncrossed_stage_one_reverses_its_weights(tmp_path):
    result = fit(write_wave(tmp_path / "wave.txt", circuit_v1_sign=1))
    assert result["r1_in_a"] == pytest.approx(-KNOWN["r1_in_a"], rel=1e-4)
    assert result["r1_dac_b"] == pytest.approx(-KNOWN["r1_dac_b"], rel=1e-4)


def test_poor_fit_still_gives_figures(tmp_path, capsys):
    coef = dict(KNOWN, r2_dac_b=0.0)
    path = write_wave(tmp_path / "wave.txt", coef=coef)
    text = path.read_text().splitlines()
    names = text[0].split()
    column = names.index("v2")
    rows = [line.split() for line in text[1:]]
    for index, row in enumerate(rows):
        row[column] = f"{float(row[column]) + 0.02 * np.sin(index * 0.37):.9e}"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    result = fit(path)
    assert abs(result["r2_dac_b"]) < 0.1
    assert "r2 rms residual 0.000 mV" not in capsys.readouterr().out


def test_stuck_second_stage_still_gives_figures(tmp_path, capsys):
    def stick(lines):
        column = lines[0].split().index("v2")
        for index in range(1, len(lines)):
            fields = lines[index].split()
            fields[column] = f"{0.0: .9e}"
            lines[index] = " ".join(fields)
    result = fit(write_wave(tmp_path / "wave.txt", garble=stick))
    assert result["r1_dac_a"] == pytest.approx(KNOWN["r1_dac_a"], rel=1e-4)
    assert result["r2_dac_a"] == pytest.approx(0.0, abs=1e-9)
    assert np.isnan(result["r2_settle"])
    assert "r2 coefficients are not separable" in capsys.readouterr().out


# broken inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        fit(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("")
    with pytest.raises(FitError, match="empty"):
        fit(tmp_path / "wave.txt")


def test_missing_column_fails(tmp_path):
    with pytest.raises(FitError, match="columns"):
        fit(write_wave(tmp_path / "wave.txt", drop=("strb",)))


def test_garbled_number_fails(tmp_path):
    def garble(lines):
        lines[500] = lines[500].replace("e", "x", 1)
    with pytest.raises(FitError, match=":501:"):
        fit(write_wave(tmp_path / "wave.txt", garble=garble))


def test_short_line_fails(tmp_path):
    def garble(lines):
        lines[800] = " ".join(lines[800].split()[:-1])
    with pytest.raises(FitError, match="fields"):
        fit(write_wave(tmp_path / "wave.txt", garble=garble))


def test_truncated_file_fails(tmp_path):
    def garble(lines):
        del lines[len(lines) * 2 // 3:]
    with pytest.raises(FitError, match="edges in period"):
        fit(write_wave(tmp_path / "wave.txt", garble=garble))


def test_input_other_than_pattern_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt")
    pattern = dict(PATTERN, x=list(PATTERN["x"]))
    pattern["x"][5] = -pattern["x"][5]
    with pytest.raises(FitError, match="input differs"):
        fit(path, pattern)


def test_bit_other_than_pattern_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt")
    pattern = dict(PATTERN, d=list(PATTERN["d"]))
    pattern["d"][7] = -pattern["d"][7]
    with pytest.raises(FitError, match="DAC bit of period 7"):
        fit(path, pattern)


# deck and netlist

def test_deck_uses_every_pattern_value():
    text = DECK.read_text()
    assert ".include coef_pattern.inc" in text
    assert "wrdata " + resonator_fit.WAVE_FILE + " " + " ".join(resonator_fit.COLUMNS[1:]) in text
    include = resonator_fit.pattern_include(PATTERN)

    def levels(name):
        body = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)$", include, re.MULTILINE | re.DOTALL).group(1)
        values = re.findall(r"(?:^0|\}) (\{vdd\*[01]\}|[-0-9.e]+)", body.replace("\n+", ""))
        # initial value, then the value after each transition
        return [values[0]] + values[2::2]

    assert [float(v) for v in levels("Vip")] == pytest.approx([0.9 + x / 2 for x in PATTERN["x"]])
    assert [float(v) for v in levels("Vin")] == pytest.approx([0.9 - x / 2 for x in PATTERN["x"]])
    bits_a = [f"{{vdd*{(1 + bit) // 2}}}" for bit in PATTERN["d"][1::2]]
    bits_b = [f"{{vdd*{(1 + bit) // 2}}}" for bit in PATTERN["d"][0::2]]
    assert levels("Vda") == bits_a and levels("Vdb") == bits_b
    assert f"tend={{t0+{len(PATTERN['d'])}*tper+35n}}" in include


def test_netlist_without_start_nets_fails(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(".subckt res1 A B\nX62 xota_cmfb VOUTP cap\n.ends res1\n"
                    ".subckt ota A B\nXcore A B cmfb ota_core\n.ends ota\n")
    check_netlist(good)
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt res1 A B\nX62 xota_cm VOUTP cap\n.ends res1\n"
                   ".subckt ota A B\nXcore A B cmfb ota_core\n.ends ota\n")
    with pytest.raises(FitError, match="xota_cmfb"):
        check_netlist(bad)
    with pytest.raises(FitError, match="cannot read"):
        check_netlist(tmp_path / "absent.spice")


def test_repeated_time_fails_unless_allowed(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time a\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n1.5e-9 5\n")
    with pytest.raises(FitError, match="does not increase"):
        resonator_fit.read_wave(path, ("time", "a"))
    with pytest.raises(FitError, match="does not increase"):
        resonator_fit.read_wave(path, ("time", "a"), repeated_times=True)
    path.write_text("time a\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    wave = resonator_fit.read_wave(path, ("time", "a"), repeated_times=True)
    assert list(wave["a"]) == [1, 2, 4]
