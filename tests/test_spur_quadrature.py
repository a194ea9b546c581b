import math

import numpy as np
import pytest

from pllmeas import quadrature, spur

FREF = 125e6
PERIOD = 1 / FREF


def uneven_time(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(2e-12, 18e-12, int(stop / 5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def ripple(t, amplitude):
    # a drift and a second harmonic that the amplitude at fref must not see
    return 0.9 + 2e3 * t + amplitude * np.sin(2 * math.pi * FREF * t + 0.7) + 3 * amplitude * np.cos(4 * math.pi * FREF * t)


def test_ripple_amplitude_known():
    t = uneven_time(80e-9)
    assert spur.ripple_amplitude(t, ripple(t, 250e-6), FREF, 32e-9) == pytest.approx(250e-6, rel=2e-3)


def test_spur_known():
    # 100 MHz/V with 250 uV at 125 MHz: index 2e-4, sideband 1e-4, -80 dBc
    t = uneven_time(80e-9)
    amplitude = spur.ripple_amplitude(t, ripple(t, 250e-6), FREF, 32e-9)
    assert spur.spur_dbc(100e6, amplitude, FREF) == pytest.approx(-80.0, abs=0.02)
    # a factor of 2 in amplitude or gain is 6 dB
    assert spur.spur_dbc(200e6, amplitude, FREF) == pytest.approx(-73.98, abs=0.02)
    assert spur.spur_dbc(100e6, 2 * amplitude, FREF) == pytest.approx(-73.98, abs=0.02)


def test_window_counts_whole_periods_only():
    t = uneven_time(79e-9)
    assert spur.ripple_amplitude(t, ripple(t, 250e-6), FREF, 32e-9) == pytest.approx(250e-6, rel=2e-3)


@pytest.mark.parametrize(
    "t, v, start, message",
    [
        ([], [], 0, "at least 2"),
        ([0.0, 1e-9], [0.0], 0, "same length"),
        ([0.0, 1e-9, 1e-9], [0.0, 1.0, 2.0], 0, "increase"),
        ([0.0, 1e-9, 2e-9], [0.0, np.nan, 2.0], 0, "finite"),
        (np.linspace(0, 12e-9, 1201), np.zeros(1201), 0, "2 whole periods"),
        (np.linspace(0, 80e-9, 41), np.zeros(41), 0, "8 a period"),
        (np.linspace(0, 80e-9, 8001), np.zeros(8001), 90e-9, "outside"),
    ],
)
def test_ripple_bad_input(t, v, start, message):
    with pytest.raises(ValueError, match=message):
        spur.ripple_amplitude(t, v, FREF, start)


def test_ripple_non_numeric():
    with pytest.raises(ValueError):
        spur.ripple_amplitude(["0", "x"], [0, 1], FREF, 0)


@pytest.mark.parametrize("gain, amplitude, frequency", [(0, 1e-4, FREF), (1e8, 0, FREF), (1e8, 1e-4, -FREF), (1e8, math.nan, FREF)])
def test_spur_bad_input(gain, amplitude, frequency):
    with pytest.raises(ValueError, match="positive"):
        spur.spur_dbc(gain, amplitude, frequency)


TOUT = 1 / 2.05e9


def phase_rises(skews=(0, 0, 0, 0), periods=12, start=0.3e-9):
    return [start + index * TOUT / 4 + skew + TOUT * np.arange(periods) for index, skew in enumerate(skews)]


def test_even_phases():
    degrees, error = quadrature.spacings(phase_rises(), 0.1e-9, 8)
    assert degrees == pytest.approx([90, 90, 90, 90], abs=1e-9)
    assert error == pytest.approx(0, abs=1e-9)


def test_one_skew():
    # ph90 3 degrees late
    late = 3 / 360 * TOUT
    degrees, error = quadrature.spacings(phase_rises((0, late, 0, 0)), 0.1e-9, 8)
    assert degrees == pytest.approx([93, 87, 90, 90], abs=1e-6)
    assert error == pytest.approx(3, abs=1e-6)
    early, _ = quadrature.spacings(phase_rises((0, -late, 0, 0)), 0.1e-9, 8)
    assert early == pytest.approx([87, 93, 90, 90], abs=1e-6)


def test_worst_in_both_orders():
    one = 2 / 360 * TOUT
    other = 4 / 360 * TOUT
    degrees, error = quadrature.spacings(phase_rises((0, one, 0, -other)), 0.1e-9, 8)
    assert degrees == pytest.approx([92, 88, 86, 94], abs=1e-6)
    assert error == pytest.approx(4, abs=1e-6)
    degrees, error = quadrature.spacings(phase_rises((0, other, 0, -one)), 0.1e-9, 8)
    assert degrees == pytest.approx([94, 86, 88, 92], abs=1e-6)
    assert error == pytest.approx(4, abs=1e-6)
    degrees, error = quadrature.spacings(phase_rises((0, -one, other, 0)), 0.1e-9, 8)
    assert degrees == pytest.approx([88, 96, 86, 90], abs=1e-6)
    assert error == pytest.approx(6, abs=1e-6)


def test_swapped_phases():
    rises = phase_rises(periods=40)
    with pytest.raises(ValueError, match="out of order"):
        quadrature.spacings([rises[0], rises[3], rises[2], rises[1]], 0.1e-9, 8)
    with pytest.raises(ValueError, match="out of order"):
        quadrature.spacings([rises[0], rises[2], rises[1], rises[3]], 0.1e-9, 8)


def test_falling_edge_for_rising():
    rises = phase_rises(periods=40)
    falls = [times + TOUT / 2 for times in rises]
    with pytest.raises(ValueError, match="out of order"):
        quadrature.spacings([rises[0], falls[1], rises[2], rises[3]], 0.1e-9, 8)
    with pytest.raises(ValueError, match="out of order"):
        quadrature.spacings([falls[0], rises[1], rises[2], rises[3]], 0.1e-9, 8)


def test_duty():
    rises = TOUT * np.arange(12)
    assert quadrature.duty_error(rises, rises + 0.53 * TOUT, -1e-12, 8, "ph0") == pytest.approx(3, abs=1e-6)
    assert quadrature.duty_error(rises, rises + 0.47 * TOUT, -1e-12, 8, "ph0") == pytest.approx(3, abs=1e-6)
    falls = rises + 0.5 * TOUT
    falls[3] += 0.01 * TOUT
    falls[5] -= 0.02 * TOUT
    assert quadrature.duty_error(rises, falls, -1e-12, 8, "ph0") == pytest.approx(2, abs=1e-6)
    falls[3] += 0.02 * TOUT
    assert quadrature.duty_error(rises, falls, -1e-12, 8, "ph0") == pytest.approx(3, abs=1e-6)


@pytest.mark.parametrize(
    "rises, message",
    [
        ([[], [1e-9], [2e-9], [3e-9]], "no ph0 rising"),
        ([[1e-9, 2e-9], [1e-9, 1e-9], [2e-9], [3e-9]], "ph90 rising edge times must increase"),
        ([[1e-9], [1.2e-9], [1.5e-9], [1.7e-9]], "no ph0 rising edge after"),
        ([[1e-9, 2e-9], [1.2e-9], [1.5e-9]], "got 3 sets"),
        ([[1e-9, np.nan], [1.2e-9], [1.5e-9], [1.7e-9]], "finite"),
    ],
)
def test_quadrature_bad_input(rises, message):
    with pytest.raises(ValueError, match=message):
        quadrature.spacings(rises, 0, 1)


def test_quadrature_non_numeric():
    with pytest.raises(ValueError):
        quadrature.spacings([["a"], [1e-9], [2e-9], [3e-9]], 0, 1)
