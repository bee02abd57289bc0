import importlib.util
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "cpu_post.py"
spec = importlib.util.spec_from_file_location("cpu_post", SCRIPT)
cpu_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_post)


def test_last_analysis_time_is_taken():
    log = ("Total analysis time (seconds) = 1.5\n"
           "settle_ns = 12.3\n"
           "Total analysis time (seconds) = 150\n")
    assert cpu_post.cpu_minutes(log) == pytest.approx(2.5)


def test_log_without_rusage_fails(tmp_path):
    (tmp_path / "run.log").write_text("settle_ns = 12.3\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "rusage" in result.stderr


def test_figure_is_printed(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 90\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.stdout == "cpu_minutes = 1.50\n"
