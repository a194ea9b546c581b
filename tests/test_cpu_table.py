from pathlib import Path

import pytest

from tools import cpu_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cpu_table"


def test_last_value_of_a_run_wins():
    # the deck prints 90 s and its post script 12 s; the post script's line is the run's total
    assert cpu_table.run_cpu(CASES / "run" / "spec" / "pump" / "tt") == 12


def test_runs_grouped_by_part_and_bench():
    table = cpu_table.collect(CASES / "run")
    assert sorted(table) == [("faults/fault_a", "pfd"), ("main", "loop"), ("main", "model"), ("main", "pump")]
    # a command bench's figures are in command.log
    assert table[("main", "model")] == [("tt", 264.7)]
    assert sorted(table[("main", "pump")]) == [("ss_hot", 150.0), ("ss_hot/sample_1", 40.5), ("tt", 12.0)]
    assert table[("main", "loop")] == [("tt", None)]


def test_sum_worst_and_share():
    lines = cpu_table.report(CASES / "run", CASES / "pll.toml").splitlines()
    pump = next(line for line in lines if " pump " in line).split()
    # runs, sum, worst, time-out, share of the worst against 6 minutes
    assert pump[2:7] == ["3", "202", "150", "360", "0.42"]
    assert "over a third of its time-out" in lines[[" pump " in line for line in lines].index(True)]
    pfd = next(line for line in lines if " pfd " in line).split()
    assert pfd[4:6] == ["2", "1800"]
    assert "1 runs print no cpu_s" in next(line for line in lines if " loop " in line)
    assert lines[-1].startswith("sum of the runs' cpu_s: 7.8 CPU-minutes")


def test_worst_in_either_order(tmp_path):
    for order, values in (("up", (7, 70)), ("down", (70, 7))):
        for corner, value in zip(("tt", "ss_hot"), values):
            folder = tmp_path / order / "spec" / "pump" / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"cpu_s = {value}\n")
        line = next(l for l in cpu_table.report(tmp_path / order, CASES / "pll.toml").splitlines() if " pump " in l)
        assert line.split()[4] == "70"


def test_garbled_value_fails():
    with pytest.raises(SystemExit, match="unreadable cpu_s"):
        cpu_table.report(CASES / "garbled", CASES / "pll.toml")


def test_bench_missing_from_configuration_fails():
    with pytest.raises(SystemExit, match="not in"):
        cpu_table.report(CASES / "unknown", CASES / "pll.toml")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no bench runs"):
        cpu_table.report(tmp_path, CASES / "pll.toml")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_table.report(CASES / "run", tmp_path / "none.toml")


def test_whole_sum_over_configurations(tmp_path):
    # the case folder holds 469.7 s of runs with a cpu_s; a second folder adds 60 s
    assert cpu_table.cpu_sum(CASES / "run") == pytest.approx(469.7)
    folder = tmp_path / "spec" / "quad" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("cpu_s = 60\n")
    assert cpu_table.cpu_sum(CASES / "run") + cpu_table.cpu_sum(tmp_path) == pytest.approx(529.7)
