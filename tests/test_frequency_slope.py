import numpy as np
import pytest

from pllmeas.oscillator import frequency_slope

F0 = 125e6
START = 60e-9
STOP = 200e-9


def chirp(slope_hz_per_s, stop=300e-9):
    """Rising edges of a clock at F0 whose frequency moves by slope_hz_per_s."""
    t = np.linspace(0, stop, 300001)
    phase = F0 * t + slope_hz_per_s * t ** 2 / 2
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_known_chirp():
    # -1.21 kHz/ns at the oscillator is -37.8 Hz/ns at fb
    assert frequency_slope(chirp(-37.8e9), 4, START, STOP) == pytest.approx(-37.8e9, rel=0.01)


def test_sign_and_factor_of_two():
    rising = frequency_slope(chirp(20e9), 4, START, STOP)
    assert rising == pytest.approx(20e9, rel=0.01)
    assert frequency_slope(chirp(40e9), 4, START, STOP) / rising == pytest.approx(2.0, rel=0.01)
    assert frequency_slope(chirp(-20e9), 4, START, STOP) == pytest.approx(-rising, rel=0.01)


def test_steady_clock_reads_zero():
    edges = np.arange(1, 40) / F0
    assert abs(frequency_slope(edges, 4, START, STOP)) < 1e3


def test_only_the_span_counts():
    # a clock that settles before START and then holds reads flat over the span
    t = np.linspace(0, 300e-9, 300001)
    frequency = F0 + np.where(t < 50e-9, 1e6 * (50e-9 - t) / 50e-9, 0.0)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, t)
    assert abs(frequency_slope(edges, 4, START, STOP)) < 1e6
    assert frequency_slope(edges, 4, 0.0, STOP) < -1e12


def test_too_few_edges_fail():
    edges = chirp(20e9)
    with pytest.raises(ValueError, match="at least 3"):
        frequency_slope(edges, 4, START, START + 80e-9)
    with pytest.raises(ValueError, match="at least 3"):
        frequency_slope(edges[:5], 4, 0.0, STOP)


@pytest.mark.parametrize("change", ["nan", "order", "shape", "span", "cycles"])
def test_garbled_input_fails(change):
    edges, cycles, start, stop = chirp(20e9), 4, START, STOP
    if change == "nan":
        edges[10] = np.nan
    elif change == "order":
        edges = edges[::-1]
    elif change == "shape":
        edges = edges.reshape(-1, 1)
    elif change == "span":
        start, stop = stop, start
    elif change == "cycles":
        cycles = 0
    with pytest.raises(ValueError):
        frequency_slope(edges, cycles, start, stop)
