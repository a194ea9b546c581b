import numpy as np
import pytest

from pllmeas import edges

PERIOD = 500e-12


def trapezoid(rises, falls, high=1.8, step=1e-12):
    """A clock of 500 ps periods whose n-th rise and fall take rises[n] and falls[n] from 0 to high."""
    t = np.arange(0, len(rises) * PERIOD, step)
    v = np.zeros_like(t)
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        begin = index * PERIOD + 50e-12
        top = begin + rise
        drop = index * PERIOD + 300e-12
        ramp_up = (t >= begin) & (t < top)
        v[ramp_up] = high * (t[ramp_up] - begin) / rise
        v[(t >= top) & (t < drop)] = high
        ramp_down = (t >= drop) & (t < drop + fall)
        v[ramp_down] = high * (1 - (t[ramp_down] - drop) / fall)
    return t, v


def test_known_rise_and_fall():
    # 0 to 100% in 100 ps and 60 ps: 20 to 80% takes 60 ps and 36 ps
    t, v = trapezoid([100e-12] * 6, [60e-12] * 6)
    assert edges.transition_time(t, v, 0.36, 1.44, 0.0, 4, "rise") == pytest.approx(60e-12, abs=0.5e-12)
    assert edges.transition_time(t, v, 0.36, 1.44, 0.0, 4, "fall") == pytest.approx(36e-12, abs=0.5e-12)


def test_worst_in_both_orders():
    slow_first = trapezoid([150e-12, 100e-12, 100e-12, 100e-12, 100e-12], [60e-12] * 5)
    slow_last = trapezoid([100e-12, 100e-12, 100e-12, 150e-12, 100e-12], [60e-12] * 5)
    for t, v in (slow_first, slow_last):
        assert edges.transition_time(t, v, 0.36, 1.44, 0.0, 4, "rise") == pytest.approx(90e-12, abs=0.5e-12)
    slow_fall_first = trapezoid([100e-12] * 5, [90e-12, 60e-12, 60e-12, 60e-12, 60e-12])
    slow_fall_last = trapezoid([100e-12] * 5, [60e-12, 60e-12, 60e-12, 90e-12, 60e-12])
    for t, v in (slow_fall_first, slow_fall_last):
        assert edges.transition_time(t, v, 0.36, 1.44, 0.0, 4, "fall") == pytest.approx(54e-12, abs=0.5e-12)


def test_start_skips_early_edges():
    t, v = trapezoid([150e-12, 100e-12, 100e-12, 100e-12, 100e-12, 100e-12], [60e-12] * 6)
    assert edges.transition_time(t, v, 0.36, 1.44, PERIOD, 4, "rise") == pytest.approx(60e-12, abs=0.5e-12)


def test_edge_that_stops_short():
    t, v = trapezoid([100e-12] * 5, [60e-12] * 5)
    v = np.minimum(v, 1.2)
    with pytest.raises(ValueError, match="never reaches"):
        edges.transition_time(t, v, 0.36, 1.44, 0.0, 3, "rise")


@pytest.mark.parametrize("low, high, count, direction, message", [
    (1.44, 0.36, 3, "rise", "must lie below"),
    (0.36, 1.44, 0, "rise", "at least 1 edge"),
    (0.36, 1.44, 3, "up", "direction"),
    (0.36, 1.44, 8, "rise", "need 9 rise edges"),
])
def test_bad_arguments(low, high, count, direction, message):
    t, v = trapezoid([100e-12] * 5, [60e-12] * 5)
    with pytest.raises(ValueError, match=message):
        edges.transition_time(t, v, low, high, 0.0, count, direction)


def test_garbled_waveform():
    t, v = trapezoid([100e-12] * 5, [60e-12] * 5)
    v[700] = np.nan
    with pytest.raises(ValueError, match="finite"):
        edges.transition_time(t, v, 0.36, 1.44, 0.0, 3, "rise")
    t, v = trapezoid([100e-12] * 5, [60e-12] * 5)
    with pytest.raises(ValueError, match="same length"):
        edges.transition_time(t[:-1], v, 0.36, 1.44, 0.0, 3, "rise")
    with pytest.raises(ValueError, match="could not convert"):
        edges.transition_time(t, ["high"] * t.size, 0.36, 1.44, 0.0, 3, "rise")
