import numpy as np
import pytest

from pllmeas.oscillator import step_response, windowed_frequencies

F0 = 4e9
STEP_S = 250e-9


def edges(stop, step_hz=0.0, immediate=1.0, tau=1e-6, seed_drift=True):
    """Rising edges of an oscillator that settles from start-up and steps by step_hz at STEP_S, immediate of it at once."""
    t = np.arange(0, stop, 2e-12)
    frequency = F0 - (2e6 * np.exp(-t / 300e-9) if seed_drift else 0.0)
    after = np.clip(t - STEP_S, 0, None)
    frequency = frequency + np.where(t >= STEP_S, step_hz * (1 - (1 - immediate) * np.exp(-after / tau)), 0.0)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))])
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, t)


@pytest.fixture(scope="module")
def flat():
    return edges(3e-6)


def test_known_doublet(flat):
    total, immediate, tau, _ = step_response(flat, edges(3e-6, 2.6e6, 0.94, 0.9e-6), STEP_S)
    assert total == pytest.approx(2.6e6, rel=0.01)
    assert immediate / total == pytest.approx(0.94, abs=0.003)
    assert tau == pytest.approx(0.9e-6, rel=0.05)


def test_time_constant_and_size_told_apart(flat):
    short = step_response(flat, edges(3e-6, 2.6e6, 0.9, 0.4e-6), STEP_S)
    long = step_response(flat, edges(3e-6, 2.6e6, 0.9, 0.8e-6), STEP_S)
    assert long[2] / short[2] == pytest.approx(2.0, rel=0.05)
    half = step_response(flat, edges(3e-6, 1.3e6, 0.9, 0.8e-6), STEP_S)
    assert long[0] / half[0] == pytest.approx(2.0, rel=0.01)


def test_swapped_runs_fail(flat):
    with pytest.raises(ValueError, match="swapped"):
        step_response(edges(3e-6, 2.6e6, 0.94, 0.9e-6), flat, STEP_S)


@pytest.mark.parametrize("change", ["short", "order", "other", "nan"])
def test_garbled_edges_fail(flat, change):
    stepped = edges(3e-6, 2.6e6, 0.94, 0.9e-6)
    if change == "short":
        stepped = stepped[:30]
    elif change == "order":
        stepped = stepped[::-1]
    elif change == "other":
        stepped = stepped * 1.01
    elif change == "nan":
        stepped = stepped.copy()
        stepped[5] = np.nan
    with pytest.raises(ValueError):
        step_response(flat, stepped, STEP_S)


def test_windows_read_a_known_frequency():
    centres, frequencies = windowed_frequencies(np.arange(1, 201) / 4e9, 20)
    assert frequencies == pytest.approx(4e9)
    assert centres[0] == pytest.approx(11 / 4e9)
