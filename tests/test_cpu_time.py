from pathlib import Path

import pytest

from pllbench import cpu_time

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# /proc/PID/stat lines typed in the kernel's layout: utime and stime are fields 14 and 15
NGSPICE = "7048 (ngspice) R 7001 7048 7001 0 -1 4194304 900 0 0 0 371 200 0 0 20 0 1 0 55 1 1 18446744073709551615"
SHELL = "7050 (sh) S 7048 7048 7001 0 -1 4194304 90 0 0 0 1 2 0 0 20 0 1 0 60 1 1 18446744073709551615"
PYTHON = "7051 (python3) R 7050 7048 7001 0 -1 4194304 90 0 0 0 7 3 0 0 20 0 1 0 61 1 1 18446744073709551615"
ODD_NAME = "7052 (a) b (c) S 7050 7048 7001 0 -1 4194304 90 0 0 0 5 5 0 0 20 0 1 0 61 1 1 18446744073709551615"


def test_stat_fields():
    # 371 user and 200 system ticks at 100 a second; user alone or a swapped field would read 3.71 or 2.00
    assert cpu_time.parse_stat(NGSPICE, 100) == ("ngspice", 7001, pytest.approx(5.71))
    assert cpu_time.parse_stat(ODD_NAME, 100) == ("a) b (c", 7050, pytest.approx(0.10))


def test_walks_up_to_ngspice():
    table = {7048: NGSPICE, 7050: SHELL, 7051: PYTHON}
    assert cpu_time.ngspice_seconds(table.__getitem__, 7051, 100) == pytest.approx(5.71)
    assert cpu_time.ngspice_seconds(table.__getitem__, 7048, 100) == pytest.approx(5.71)


def test_no_ngspice_above_fails():
    init = "1 (init) S 0 1 1 0 -1 4194560 0 0 0 0 10 10 0 0 20 0 1 0 1 1 1 1"
    table = {1: init, 7050: SHELL.replace(" 7048 7048 ", " 1 7048 ")}
    with pytest.raises(ValueError, match="no ngspice"):
        cpu_time.ngspice_seconds(table.__getitem__, 7050, 100)


def test_garbled_stat_fails():
    with pytest.raises(ValueError, match="garbled"):
        cpu_time.parse_stat("7048 (ngspice) R 7001", 100)
    with pytest.raises(ValueError, match="garbled"):
        cpu_time.parse_stat("", 100)


def test_record():
    assert cpu_time.read_record("cpu_s = 12.340\n") == pytest.approx(12.34)
    for text in ("", "cpu_s = \n", "cpu_s = 1.0\ncpu_s = 2.0\n", "cpu_s = -1\n", "cpu = 3\n"):
        with pytest.raises(ValueError):
            cpu_time.read_record(text)


def test_ngspice_log_analysis_time_is_last_analysis():
    text = (CASES / "rusage_two_runs.log").read_text()
    assert cpu_time.analysis_seconds(text) == pytest.approx(0.00668513, rel=1e-9)
    first = "Total analysis time (seconds) = 12.5\n"
    second = "Total analysis time (seconds) = 3.25\n"
    assert cpu_time.analysis_seconds("x\n" + first + "y\n" + second) == pytest.approx(3.25)
    assert cpu_time.analysis_seconds(second + first) == pytest.approx(12.5)
    with pytest.raises(ValueError, match="rusage time"):
        cpu_time.analysis_seconds("No. of Data Rows : 208\n")


def test_post_without_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="record"):
        cpu_time.main([])
    (tmp_path / cpu_time.RECORD).write_text("cpu_s = 4.500\n")
    cpu_time.main([])
