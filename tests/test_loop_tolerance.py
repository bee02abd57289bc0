import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "loop_tolerance.py"
spec = importlib.util.spec_from_file_location("loop_tolerance", SCRIPT)
loop_tolerance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_tolerance)


def write_runs(root, noise, points):
    for corner in loop_tolerance.CORNERS:
        folder = root / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(
            "some ngspice output\n"
            f"tone_dbfs = -5.900\nnoise_below_tone_db = {noise}\npower_mw = 4.6000\n"
            f"timepoints_per_period = {points}\ncpu_minutes = 20.00\n")


def test_differences_have_the_loose_run_first(tmp_path):
    write_runs(tmp_path / "loose", 15.5, 190.0)
    write_runs(tmp_path / "tight", 13.0, 440.0)
    rows = loop_tolerance.compare(tmp_path / "loose", tmp_path / "tight")
    assert [row["corner"] for row in rows] == ["tt", "slow", "fast"]
    assert rows[0]["noise_difference_db"] == pytest.approx(2.5)
    assert rows[0]["timepoints_per_period_loose"] == 190.0
    assert rows[0]["timepoints_per_period_tight"] == 440.0


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path / "loose", 15.5, 190.0)
    write_runs(tmp_path / "tight", 13.0, 440.0)
    log = tmp_path / "tight" / "slow" / "run.log"
    log.write_text(log.read_text().replace("power_mw = 4.6000\n", ""))
    with pytest.raises(loop_tolerance.ToleranceError, match="power_mw"):
        loop_tolerance.compare(tmp_path / "loose", tmp_path / "tight")


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path / "loose", 15.5, 190.0)
    with pytest.raises(loop_tolerance.ToleranceError, match="no such run log"):
        loop_tolerance.compare(tmp_path / "loose", tmp_path / "tight")
