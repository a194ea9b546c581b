from pathlib import Path

import pytest

from benches import reset

CASES = Path(__file__).resolve().parent / "cases" / "reset"


def test_clean_log_has_no_unknown_bit():
    outputs = reset.read_outputs((CASES / "clean.log").read_text())
    assert set(outputs) == set(reset.CHECKS)
    assert reset.unknown_bits(outputs) == []


def test_x_and_z_bits_are_found_by_name_and_position():
    outputs = reset.read_outputs((CASES / "unknown.log").read_text())
    assert reset.unknown_bits(outputs) == [("band", 1), ("lol", 0)]


def test_an_output_missing_at_one_check_fails():
    with pytest.raises(ValueError, match="no cp_en at released_620"):
        reset.read_outputs((CASES / "missing.log").read_text())


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="garbled"):
        reset.read_outputs((CASES / "garbled.log").read_text())


def test_empty_log_fails():
    with pytest.raises(ValueError, match="no outputs"):
        reset.read_outputs("")
