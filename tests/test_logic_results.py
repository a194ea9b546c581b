from pathlib import Path

import pytest

from benches import logic

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def test_failures_are_summed_and_missed_cases_listed():
    results, failures, missed = logic.read_results(CASES / "two_cases.json", ["dead_pump_1mhz_fast", "lock_typical"])
    assert len(results) == 2
    assert failures == 2
    assert missed == ["dead_pump_1mhz_fast"]


def test_a_case_missing_from_the_results_fails():
    with pytest.raises(ValueError, match="differ"):
        logic.read_results(CASES / "two_cases.json", ["lock_typical", "dead_pump_1mhz_fast", "relock_auto"])


@pytest.mark.parametrize("name, message", [
    ("repeated", "twice"),
    ("no_failures_list", "garbled"),
    ("truncated", "no readable results"),
    ("nowhere", "no readable results"),
])
def test_bad_results_fail(name, message):
    with pytest.raises(ValueError, match=message):
        logic.read_results(CASES / f"{name}.json")
