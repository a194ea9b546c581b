import numpy as np
import pytest

from pllmeas.ripple import tone_peak_to_peak

TONE_HZ = 8e9
REFERENCE_HZ = 125e6


def uneven_times(stop, step=5e-12, seed=3):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.4, 1.0, int(stop / step * 1.6))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(times[times < stop], stop)


def control_line(t, swing_pp, phase=0.3):
    """vctrl near 0.9 V with a slow drift, pump ripple at the reference and its harmonic, and a tone at 2f."""
    return (0.9 + 2e6 * t + 3e-3 * np.sin(2 * np.pi * REFERENCE_HZ * t) + 2e-3 * np.sin(2 * np.pi * 2 * TONE_HZ * t)
            + swing_pp / 2 * np.cos(2 * np.pi * TONE_HZ * t + phase))


def test_tone_at_2f_read_from_uneven_steps():
    t = uneven_times(90e-9)
    value = tone_peak_to_peak(t, control_line(t, 12e-3), TONE_HZ, 10e-9, 90e-9)
    assert value == pytest.approx(12e-3, rel=0.01)


def test_factor_of_two_and_other_tones():
    t = uneven_times(90e-9)
    small, large = (tone_peak_to_peak(t, control_line(t, swing), TONE_HZ, 10e-9, 90e-9) for swing in (5e-3, 10e-3))
    assert large / small == pytest.approx(2.0, rel=0.01)
    # the tone at the oscillator's own frequency or at 4f is not the one asked for
    assert tone_peak_to_peak(t, control_line(t, 0.0), TONE_HZ, 10e-9, 90e-9) < 0.2e-3
    assert tone_peak_to_peak(t, control_line(t, 12e-3), TONE_HZ / 2, 10e-9, 90e-9) < 0.2e-3


def test_phase_does_not_matter():
    t = uneven_times(50e-9)
    values = [tone_peak_to_peak(t, control_line(t, 8e-3, phase), TONE_HZ, 5e-9, 45e-9) for phase in (0.0, 1.3, -2.5)]
    assert values == pytest.approx([8e-3] * 3, rel=0.01)


def test_window_only():
    t = uneven_times(60e-9)
    values = control_line(t, 4e-3) + np.where(t < 20e-9, 50e-3 * np.cos(2 * np.pi * TONE_HZ * t), 0.0)
    assert tone_peak_to_peak(t, values, TONE_HZ, 25e-9, 60e-9) == pytest.approx(4e-3, rel=0.02)
    # before 20 ns the two tones add with the control line's 0.3 rad between them
    assert tone_peak_to_peak(t, values, TONE_HZ, 2e-9, 18e-9) == pytest.approx(2 * abs(50e-3 + 2e-3 * np.exp(0.3j)), rel=0.01)


@pytest.mark.parametrize("change", ["nan", "short", "order", "length", "window", "beyond", "sparse", "frequency"])
def test_garbled_input_fails(change):
    t = uneven_times(40e-9)
    v = control_line(t, 6e-3)
    start, stop, frequency = 5e-9, 35e-9, TONE_HZ
    if change == "nan":
        v[100] = np.nan
    elif change == "short":
        start, stop = 5e-9, 6e-9
    elif change == "order":
        t = t[::-1]
    elif change == "length":
        v = v[:-1]
    elif change == "window":
        start, stop = stop, start
    elif change == "beyond":
        stop = 60e-9
    elif change == "sparse":
        t, v = t[::12], v[::12]
    elif change == "frequency":
        frequency = -TONE_HZ
    with pytest.raises(ValueError):
        tone_peak_to_peak(t, v, frequency, start, stop)
