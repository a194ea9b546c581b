import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("cpu_time", ROOT / "benches" / "cpu_time.py")
cpu_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_time)


def test_last_analysis_time_wins():
    text = (CASES / "rusage_two_runs.log").read_text()
    assert cpu_time.cpu_seconds(text) == pytest.approx(0.00668513, rel=1e-9)


def test_two_lines_in_either_order():
    first = "Total analysis time (seconds) = 12.5\n"
    second = "Total analysis time (seconds) = 3.25\n"
    assert cpu_time.cpu_seconds("x\n" + first + "y\n" + second) == pytest.approx(3.25)
    assert cpu_time.cpu_seconds(second + first) == pytest.approx(12.5)


def test_no_analysis_time():
    with pytest.raises(ValueError, match="rusage time"):
        cpu_time.cpu_seconds("No. of Data Rows : 208\nNote: Simulation executed from .control section\n")
    with pytest.raises(ValueError):
        cpu_time.cpu_seconds("")
