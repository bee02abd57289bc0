import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "cpu_post.py"
spec = importlib.util.spec_from_file_location("cpu_post", SCRIPT)
cpu_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_post)

LOG = """Number of lines in the deck = 213963
Netlist loading time = 0.98
Subckt and Param expansion time = 16.09
Netlist parsing time = 9.35
Total analysis time (seconds) = 73.58
Transient analysis time = 69.03
"""


def test_parse_and_analysis_add_up():
    assert cpu_post.cpu_seconds(LOG) == pytest.approx(100.0)


def test_missing_report_names_the_phase():
    with pytest.raises(ValueError, match="Total analysis time"):
        cpu_post.cpu_seconds(LOG.replace("Total analysis", "Some analysis"))


def test_prints_minutes(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setattr("sys.argv", ["cpu_post.py", str(tmp_path)])
    cpu_post.main()
    assert capsys.readouterr().out == "cpu_minutes = 1.67\n"
