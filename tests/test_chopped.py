import pathlib

import numpy as np
import pytest

from model import chopped, resonator_fit
from model.chopped import PATTERN, FitError, fit, fit_states
from model.params import VREF_V

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model" / "chopped.sp"

# about 0.55% between input and DAC weight in each path, 1.25% between the paths' ratios
KNOWN = {"in_a": 0.2512, "in_b": 0.2490, "dac_a": 0.2498, "dac_b": 0.2507,
         "dump": 0.996, "carry": -0.015, "off_a": 2e-4, "off_b": -1e-4}


def path_ratio_pct(weights):
    return 100 * ((weights["in_a"] / weights["dac_a"]) / (weights["in_b"] / weights["dac_b"]) - 1)


def model_states(coef=KNOWN, pattern=PATTERN):
    x = np.concatenate(([0.0], pattern["x"]))
    d = np.asarray(pattern["d"], dtype=float)
    v = np.zeros(len(d))
    for n in range(len(d)):
        path = "a" if n % 2 else "b"
        older = v[n - 2] if n >= 2 else 0.0
        last = v[n - 1] if n >= 1 else 0.0
        v[n] = (-coef["dump"] * older + coef["carry"] * last - coef[f"in_{path}"] * x[n]
                + coef[f"dac_{path}"] * VREF_V * d[n] + coef[f"off_{path}"])
    return v


# pattern

def test_pattern_is_chopped_and_matched():
    x = np.asarray(PATTERN["x"])
    d = np.asarray(PATTERN["d"], dtype=float)
    kinds = PATTERN["kinds"]
    assert np.all(np.isin(np.abs(x), [0.0, VREF_V]))
    matched = [n for n in range(chopped.GROWTH_START, len(d)) if kinds[n] == "matched"]
    assert len(matched) >= chopped.GROWTH_DUMPS
    assert all(np.sign(x[n - 1]) == d[n] for n in matched)
    # each path's sign alternates, except once where the growth turns over
    for first in (chopped.GROWTH_START, chopped.GROWTH_START + 1):
        signs = np.sign(x[first - 1:PATTERN["growth"] - 1:2])
        assert np.count_nonzero(signs[1:] == signs[:-1]) == 1
    assert sum(kind == "bit" for kind in kinds) == sum(kind == "input" for kind in kinds) == 4


def test_states_stay_small_in_the_growth():
    v = model_states()
    assert np.max(np.abs(v[chopped.GROWTH_START - 2:PATTERN["growth"]])) < 40e-3
    assert abs(v[-1]) < 30e-3


def test_deck_includes_the_pattern_and_writes_its_columns():
    text = DECK.read_text()
    assert ".include chopped_pattern.inc" in text
    assert "wrdata chopped_wave.txt " + " ".join(chopped.COLUMNS[1:]) in text
    include = resonator_fit.pattern_include(PATTERN)
    assert include.count("Vip") == 1 and include.count("Vdab") == 1


# known answers

def test_known_weights_come_back():
    result = fit_states(model_states())
    for name, value in KNOWN.items():
        assert result[name] == pytest.approx(value, rel=1e-4, abs=1e-7), name
    assert result["path_ratio_pct"] == pytest.approx(path_ratio_pct(KNOWN), abs=1e-4)
    assert result["path_in_pct"] == pytest.approx(100 * (KNOWN["in_a"] / KNOWN["in_b"] - 1), abs=1e-4)


def ratio_errors(pattern, draws=100):
    rng = np.random.default_rng(3)
    clean = model_states(pattern=pattern)
    return np.array([fit_states(clean + rng.normal(0, 1e-3, len(clean)), pattern)["path_ratio_pct"]
                     for _ in range(draws)]) - path_ratio_pct(KNOWN)


def test_read_error_of_1_mv_resolves_the_path_ratio():
    # 82 growth dumps: 400 draws give 0.022% rms and no bias beyond 0.001%
    errors = ratio_errors(chopped.make_pattern(82))
    assert np.std(errors) < 0.025
    assert abs(np.mean(errors)) < 0.006


def test_read_error_of_1_mv_on_the_deck_pattern():
    # the deck's 40 growth dumps: 0.073% rms on these 100 draws
    errors = ratio_errors(PATTERN)
    assert np.std(errors) < 0.085
    assert abs(np.mean(errors)) < 0.015


def test_swapped_path_weights_swap_the_sign():
    coef = dict(KNOWN, in_a=KNOWN["in_b"], in_b=KNOWN["in_a"], dac_a=KNOWN["dac_b"], dac_b=KNOWN["dac_a"])
    result = fit_states(model_states(coef))
    assert result["path_ratio_pct"] == pytest.approx(-path_ratio_pct(KNOWN), rel=0.02)


def test_doubled_input_mismatch_doubles_the_ratio():
    coef = dict(KNOWN, in_a=KNOWN["dac_a"] + 2 * (KNOWN["in_a"] - KNOWN["dac_a"]))
    single = fit_states(model_states())
    double = fit_states(model_states(coef))
    assert double["growth_a_v"] == pytest.approx(2 * single["growth_a_v"], rel=1e-3)


def test_reversed_dac_fails():
    coef = dict(KNOWN, dac_a=-KNOWN["dac_a"])
    with pytest.raises(FitError, match="not positive"):
        fit_states(model_states(coef))


# garbled inputs

def test_wrong_number_of_states_fails():
    with pytest.raises(FitError, match="states"):
        fit_states(model_states()[:-1])


def test_state_that_is_not_finite_fails():
    v = model_states()
    v[20] = np.nan
    with pytest.raises(FitError):
        fit_states(v)


def test_pattern_without_tail_fails():
    pattern = chopped.make_pattern()
    pattern = dict(pattern, x=[abs(value) * np.sign(value) if kind != "input" else -value
                               for value, kind in zip(pattern["x"], pattern["kinds"][1:])],
                   d=[bit if kind != "bit" else -bit for bit, kind in zip(pattern["d"], pattern["kinds"])])
    with pytest.raises(FitError, match="rank"):
        fit_states(model_states(pattern=pattern), pattern)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        fit(tmp_path / "none.txt")


def test_wave_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v1 x p1e p1 da\n0 0 0 0 0 0\n1e-9 0 0 0 0 0\n")
    with pytest.raises(FitError, match="columns"):
        fit(path)
