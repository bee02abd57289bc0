import pytest

from model import params, path_compare


def make_runs(tmp_path, bench_weights, chopped_weights, image=-55.0):
    weight_runs = tmp_path / "path_weight"
    model_runs = tmp_path / "model_mm"
    for number in (1, 2):
        folder = weight_runs / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        folder.joinpath("run.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in bench_weights.items()) + "path_ratio_err_pct = 1\n")
        folder = model_runs / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        values = dict(params.IDEAL, **{f"r1_{name}": value for name, value in chopped_weights.items()})
        params.write(folder / "params.txt", values)
        folder.joinpath("figures.txt").write_text(f"image_dbc = {image}\n")
    return weight_runs, model_runs


def test_known_ratios(tmp_path):
    # path a's input 1% over its DAC weight, path b's equal: +1%; input a/b 1%
    weights = {"in_a": 0.2525, "dac_a": 0.25, "in_b": 0.25, "dac_b": 0.25}
    swapped = {"in_a": 0.25, "dac_a": 0.25, "in_b": 0.2525, "dac_b": 0.25}
    rows = path_compare.compare(*make_runs(tmp_path, weights, swapped))
    assert [row[0] for row in rows] == [1, 2]
    number, bench_ratio, bench_in, chop_ratio, chop_in, image = rows[0]
    assert bench_ratio == pytest.approx(1.0) and bench_in == pytest.approx(1.0)
    assert chop_ratio == pytest.approx(-100 / 101) and chop_in == pytest.approx(-100 / 101)
    assert image == -55.0


def test_missing_weight_fails(tmp_path):
    weight_runs, model_runs = make_runs(tmp_path, {"in_a": 0.25, "dac_a": 0.25, "in_b": 0.25}, {})
    with pytest.raises(path_compare.CompareError, match="dac_b"):
        path_compare.compare(weight_runs, model_runs)


def test_no_common_sample_fails(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    with pytest.raises(path_compare.CompareError, match="no sample"):
        path_compare.compare(tmp_path / "a", tmp_path / "b")
