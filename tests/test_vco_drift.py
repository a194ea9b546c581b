import pytest

from benches import vco_drift
from pllbench import ngspice, oscillator

# two runs of an ngspice 45 log, as the bench's decks print them
LOG = """Circuit: oscillator frequency points
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
point 3 0.9000 4.11058E+09 2.92877 -0.00746329 0.674102
Reset re-loads circuit oscillator frequency points
Circuit: oscillator frequency points
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
point 7 0.9000 3.99151E+09 2.87186 -0.00791652 0.673877
"""
POINTS = [(3, 0.9), (7, 0.9)]
DECK = ".control\nalterparam bit0 = 0\nreset\ntran 2.5p 6n\nalterparam bit0 = 1.8\nreset\ntran 2.5p 6n\n.endc\n"


def test_analysis_temperatures():
    assert ngspice.analysis_temperatures(LOG) == [-40.0, -40.0]
    assert ngspice.analysis_temperatures(LOG.replace("-40.000000", "125.000000", 1)) == [125.0, -40.0]
    assert ngspice.analysis_temperatures("point 3 0.9000 4.1E+09 2.9 -0.007 0.674\n") == []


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


BIAS_LOG = """bias dc vb_osc 0.674529
bias dc xvco.var0_p 0.179717
bias dc xvco.var0_n 0.179717
bias dc xvco.var1_p 0.599794
bias dc xvco.var1_n 0.599794
bias dc xvco.var2_p 1.34976
bias dc xvco.var2_n 1.34976
bias mean vb_osc 0.662362
bias mean xvco.var0_p 0.179034
bias mean xvco.var0_n 0.179072
bias mean xvco.var1_p 0.597199
bias mean xvco.var1_n 0.597234
bias mean xvco.var2_p 1.3381
bias mean xvco.var2_n 1.33813
"""


def test_bias_starts_above_its_operating_point_by_the_pull():
    initial, dc = oscillator.read_bias(BIAS_LOG)
    assert dc == pytest.approx(0.674529)
    assert float(initial["vb_osc"]) == pytest.approx(0.686696)
    assert float(initial["xvco.var2_p"]) == pytest.approx(1.36142)
    assert float(initial["xvco.var0_n"]) == pytest.approx(0.180362)


def test_bias_missing_or_garbled_fails():
    for log in (BIAS_LOG.replace("bias mean vb_osc 0.662362\n", ""), BIAS_LOG.replace("0.597199", "nan"),
                BIAS_LOG.replace("bias dc xvco.var1_n", "bias dc xvco.var9_n")):
        with pytest.raises(SystemExit):
            oscillator.read_bias(log)


def test_steps_from_both_window_ends():
    ends = [(4.10e9, 4.20e9), (4.06e9, 4.17e9), (4.03e9, 4.13e9)]
    assert vco_drift.band_steps(ends) == pytest.approx([35e6, 35e6])
    with pytest.raises(SystemExit, match="band 2 is not below band 1"):
        vco_drift.band_steps([ends[0], ends[2], ends[1]])


def test_margin_takes_the_least_reach_and_the_largest_drift():
    steps = [30e6, 40e6, 36e6]
    residual = 20e6 + 4e9 / 512
    for reaches in ([50e6, 45e6], [45e6, 50e6]):
        for drifts in ([-3e6, -12e6], [-12e6, 5e6]):
            margin, found = vco_drift.drift_margin(steps, reaches, drifts)
            assert found == pytest.approx(residual)
            assert margin == pytest.approx(45e6 - residual - 12e6)
    with pytest.raises(SystemExit):
        vco_drift.drift_margin([], [45e6], [1e6])
