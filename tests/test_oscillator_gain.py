import math

import pytest

from pllmeas import oscillator


def test_gain_known():
    # 100 MHz/V: 10 MHz over 0.1 V about vdd/2
    assert oscillator.gain((0.85, 3.995e9), (0.95, 4.005e9)) == pytest.approx(100e6, rel=1e-9)
    # twice the step in frequency is twice the gain
    assert oscillator.gain((0.85, 3.99e9), (0.95, 4.01e9)) == pytest.approx(200e6, rel=1e-9)
    # twice the step in vctrl is half
    assert oscillator.gain((0.8, 3.995e9), (1.0, 4.005e9)) == pytest.approx(50e6, rel=1e-9)


def test_gain_swapped_points():
    with pytest.raises(ValueError, match="must rise"):
        oscillator.gain((0.95, 4.005e9), (0.85, 3.995e9))


def test_gain_falling_frequency():
    with pytest.raises(ValueError, match="does not rise"):
        oscillator.gain((0.85, 4.005e9), (0.95, 3.995e9))
    with pytest.raises(ValueError, match="does not rise"):
        oscillator.gain((0.85, 4e9), (0.95, 4e9))


@pytest.mark.parametrize(
    "low, high, message",
    [
        ((0.85, 4e9), (0.85, 4.01e9), "must rise"),
        ((0.85, math.nan), (0.95, 4e9), "finite"),
        ((0.85, 4e9), (math.inf, 4.01e9), "finite"),
        ((0.85, -4e9), (0.95, 4e9), "positive"),
        ((0.85,), (0.95, 4e9), "pairs"),
        (("x", 4e9), (0.95, 4e9), "pairs"),
        (None, (0.95, 4e9), "pairs"),
    ],
)
def test_gain_bad_input(low, high, message):
    with pytest.raises(ValueError, match=message):
        oscillator.gain(low, high)


def test_nearest_band_either_side():
    # band 5 is 3 MHz above, band 6 is 7 MHz below the target, and the other way round
    assert oscillator.nearest_band({4: 4.04e9, 5: 4.003e9, 6: 3.993e9, 7: 3.96e9}, 4e9) == 5
    assert oscillator.nearest_band({4: 4.04e9, 5: 4.007e9, 6: 3.997e9, 7: 3.96e9}, 4e9) == 6


def test_nearest_band_at_the_ends():
    assert oscillator.nearest_band({0: 3.95e9, 15: 3.7e9}, 4e9) == 0
    assert oscillator.nearest_band({0: 4.3e9, 15: 4.05e9}, 4e9) == 15


@pytest.mark.parametrize(
    "frequencies, target, message",
    [
        ({}, 4e9, "no band"),
        ({3: 4e9}, 0, "target"),
        ({3: 4e9}, math.nan, "target"),
        ({3: math.nan}, 4e9, "band 3"),
        ({3: -4e9, 4: 3.9e9}, 4e9, "band 3"),
    ],
)
def test_nearest_band_bad_input(frequencies, target, message):
    with pytest.raises(ValueError, match=message):
        oscillator.nearest_band(frequencies, target)
