import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco_drift

# two runs of an ngspice 45 log, as the bench's decks print them
LOG = """Circuit: oscillator frequency points
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
point 3 0.9000 4.11058E+09 2.92877 -0.00746329
Reset re-loads circuit oscillator frequency points
Circuit: oscillator frequency points
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
point 7 0.9000 3.99151E+09 2.87186 -0.00791652
"""
POINTS = [(3, 0.9), (7, 0.9)]
DECK = ".control\nalterparam bit0 = 0\nreset\ntran 2.5p 6n\nalterparam bit0 = 1.8\nreset\ntran 2.5p 6n\n.endc\n"


def test_analysis_temperatures():
    assert vco_drift.analysis_temperatures(LOG) == [-40.0, -40.0]
    assert vco_drift.analysis_temperatures(LOG.replace("-40.000000", "125.000000", 1)) == [125.0, -40.0]
    assert vco_drift.analysis_temperatures("point 3 0.9000 4.1E+09 2.9 -0.007\n") == []


def test_temperature_set_after_every_reset(monkeypatch):
    decks = []
    monkeypatch.setattr(vco_drift, "run_deck", lambda folder, name, text: decks.append(text) or LOG)
    table = vco_drift.simulate("unused", "drift_cold", DECK, POINTS, -40.0)
    assert table[(7, 0.9)][0] == pytest.approx(3.99151e9)
    lines = decks[0].splitlines()
    assert [lines[i + 1] for i, line in enumerate(lines) if line == "reset"] == ["option temp=-40"] * 2


def test_wrong_or_missing_temperature_fails(monkeypatch):
    for log in (LOG.replace("-40.000000", "27.000000", 1), LOG.replace("Doing analysis at TEMP = -40.000000 and", "", 1)):
        monkeypatch.setattr(vco_drift, "run_deck", lambda folder, name, text: log)
        with pytest.raises(SystemExit, match="2 analyses at -40 C"):
            vco_drift.simulate("unused", "drift_cold", DECK, POINTS, -40.0)
