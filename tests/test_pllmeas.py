import math
from pathlib import Path

import numpy as np
import pytest

from pllmeas import edges, phase, power, wave

CASES = Path(__file__).resolve().parent / "cases"


def trapezoid_wave(t, period, rise, high, fall, delay=0.0, amplitude=1.0):
    phase_time = np.mod(t - delay, period)
    return amplitude * np.interp(phase_time, [0, rise, rise + high, rise + high + fall, period], [0, 1, 1, 0, 0])


def test_read_ngspice_file():
    table = wave.read_table(CASES / "wrdata_single.txt", ["v(a)", "v(b)", "i(v1)"])
    t, va = table["v(a)"]
    _, vb = table["v(b)"]
    _, current = table["i(v1)"]
    assert len(t) == 59 and t[0] == 0 and t[-1] == pytest.approx(1e-9)
    assert va == pytest.approx(np.sin(2 * math.pi * 1e9 * t), abs=1e-6)
    assert current == pytest.approx(-(va - vb) / 1e3, abs=1e-12)
    assert np.all(table["v(b)"][0] == t)


def test_read_subset_of_vectors():
    table = wave.read_table(CASES / "wrdata_single.txt", ["i(v1)"])
    assert list(table) == ["i(v1)"]


def test_read_other_wrdata_formats():
    with pytest.raises(ValueError, match="wr_singlescale"):
        wave.read_table(CASES / "wrdata_pairs.txt", ["v(a)"])
    with pytest.raises(ValueError, match="wr_vecnames"):
        wave.read_table(CASES / "wrdata_noheader.txt", ["v(a)"])


def write(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (" time v(a)\n", "no data"),
        (" time v(a)\n 0 1\n 1e-9 2 3\n", "row 3: 3 columns"),
        (" time v(a)\n 0 1\n 1e-9\n", "row 3: 1 columns"),
        (" time v(a)\n 0 1\n 1e-9 x2\n", "row 3: not a number"),
        (" time v(a)\n 0 1\n 1e-9 nan\n", "row 3: value not finite"),
        (" time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n", "row 4: time does not increase"),
        (" time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n", "row 4: time does not increase"),
        (" time v(b)\n 0 1\n 1e-9 2\n", "no vector 'v\\(a\\)'"),
    ],
)
def test_read_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        wave.read_table(write(tmp_path, text), ["v(a)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        wave.read_table(tmp_path / "absent.txt", ["v(a)"])


def test_sine_frequency():
    frequency = 123.456e6
    t = np.arange(0, 100e-9, 1e-12)
    v = 0.9 + 0.5 * np.sin(2 * math.pi * frequency * t + 0.3)
    for direction in ("rise", "fall"):
        times = edges.crossings(t, v, 0.9, direction)
        assert len(times) == 12
        assert edges.frequency(times) == pytest.approx(frequency, rel=1e-6)


def test_square_frequency():
    period = 1 / 250e6
    t = np.arange(0, 50e-9, 0.7e-12)
    v = trapezoid_wave(t, period, 30e-12, period / 2 - 30e-12, 30e-12, delay=0.123e-9, amplitude=1.8)
    rises = edges.crossings(t, v, 0.9, "rise")
    assert len(rises) == 13
    assert rises[0] == pytest.approx(0.123e-9 + 15e-12, abs=1e-15)
    assert edges.frequency(rises) == pytest.approx(250e6, rel=1e-6)


def test_rise_and_fall_of_asymmetric_wave():
    t = np.linspace(0, 30e-9, 30001)
    v = trapezoid_wave(t, 10e-9, 1e-9, 2e-9, 2e-9, delay=1e-9)
    rises = edges.crossings(t, v, 0.5, "rise")
    falls = edges.crossings(t, v, 0.5, "fall")
    assert rises == pytest.approx([1.5e-9, 11.5e-9, 21.5e-9], abs=1e-15)
    assert falls == pytest.approx([5e-9, 15e-9, 25e-9], abs=1e-15)


def test_sample_on_level_counts_once():
    t = np.arange(8.0)
    v = [0, 0.5, 1, 0.5, 0, 0.5, 0.5, 1]
    assert list(edges.crossings(t, v, 0.5, "rise")) == [1.0, 5.0]
    assert list(edges.crossings(t, v, 0.5, "fall")) == [3.0]
    assert len(edges.crossings(t[:3], [0, 0.5, 0], 0.5, "rise")) == 0


def test_hysteresis():
    t = np.arange(6.0)
    v = [0, 0.49, 0.51, 0.49, 0.51, 1]
    assert len(edges.crossings(t, v, 0.5, "rise")) == 2
    assert list(edges.crossings(t, v, 0.5, "rise", hysteresis=0.05)) == [3.5]
    assert len(edges.crossings(t, v, 0.5, "fall", hysteresis=0.05)) == 0


def test_edge_errors():
    with pytest.raises(ValueError, match="at least 2"):
        edges.frequency([1e-9])
    with pytest.raises(ValueError, match="at least 2"):
        edges.frequency([])
    with pytest.raises(ValueError, match="direction"):
        edges.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError, match="same length"):
        edges.crossings([0, 1, 2], [0, 1], 0.5, "rise")


def reference_edges():
    return 1e-9 + np.arange(20) * 10e-9


def test_feedback_lagging():
    ref = reference_edges()
    values = phase.errors(ref, ref + 37e-12)
    assert values == pytest.approx(np.full(20, 37e-12), abs=1e-18)
    assert phase.mean_offset(values) == pytest.approx(37e-12, abs=1e-18)
    assert phase.worst(values) == pytest.approx(37e-12, abs=1e-18)


def test_feedback_leading():
    ref = reference_edges()
    values = phase.errors(ref, ref - 37e-12)
    assert values == pytest.approx(np.full(20, -37e-12), abs=1e-18)
    assert phase.mean_offset(values) == pytest.approx(-37e-12, abs=1e-18)


def test_nearest_feedback_edge():
    ref = reference_edges()
    fb = np.concatenate(([ref[0] - 6e-9], ref + np.linspace(-40e-12, 40e-12, 20), [ref[-1] + 4e-9]))
    assert phase.errors(ref, fb) == pytest.approx(np.linspace(-40e-12, 40e-12, 20), abs=1e-18)


def test_unpaired_edges():
    ref = reference_edges()
    with pytest.raises(ValueError, match="no feedback edge"):
        phase.errors(ref, ref[:10] + 37e-12)
    with pytest.raises(ValueError, match="no feedback edge"):
        phase.errors(ref, ref[::2])
    with pytest.raises(ValueError, match="no feedback edge"):
        phase.errors(ref, ref + 5e-9)
    with pytest.raises(ValueError, match="no reference"):
        phase.errors([], ref)
    with pytest.raises(ValueError, match="no feedback"):
        phase.errors(ref, [])
    with pytest.raises(ValueError, match="period"):
        phase.errors(ref[:1], ref[:1])
    assert phase.errors(ref[:1], ref[:1] + 1e-12, period=10e-9) == pytest.approx([1e-12], abs=1e-18)


@pytest.mark.parametrize("values", [[3, -5, 4], [-5, 3, 4], [4, 3, -5]])
def test_worst_keeps_sign(values):
    assert phase.worst(values) == -5


def test_worst_positive_and_empty():
    assert phase.worst([3, 5, -4]) == 5
    assert phase.worst([-1e-12, 2e-12, -3e-12]) == -3e-12
    with pytest.raises(ValueError):
        phase.worst([])
    with pytest.raises(ValueError):
        phase.mean_offset([])
    assert phase.mean_offset([1, 2, -6]) == pytest.approx(-1)


def test_power_dc():
    t = np.linspace(0, 100e-9, 1001)
    v = np.full(t.size, 1.8)
    i = np.full(t.size, -2e-3)
    assert power.average_power(t, v, i, 10.03e-9, 77.7e-9) == pytest.approx(3.6e-3, rel=1e-12)
    assert power.average_power(t, v, -i, 0, 100e-9) == pytest.approx(-3.6e-3, rel=1e-12)


def test_power_sine_product():
    t = np.linspace(0, 100e-9, 100001)
    wave_shape = np.sin(2 * math.pi * 100e6 * t)
    power_w = power.average_power(t, 1.0 * wave_shape, -4e-3 * wave_shape, 20e-9, 70e-9)
    assert power_w == pytest.approx(2e-3, rel=1e-6)


def test_power_window_interpolation():
    t = np.linspace(0, 10e-9, 11)
    ramp = -t * 1e9
    assert power.average_power(t, np.ones(t.size), ramp, 2.25e-9, 7.5e-9) == pytest.approx((2.25 + 7.5) / 2)
    assert power.average_power(t, np.ones(t.size), ramp, 2.25e-9, 2.75e-9) == pytest.approx(2.5)


def test_power_errors():
    t = np.linspace(0, 10e-9, 11)
    ones = np.ones(t.size)
    with pytest.raises(ValueError, match="outside"):
        power.average_power(t, ones, ones, -1e-9, 5e-9)
    with pytest.raises(ValueError, match="outside"):
        power.average_power(t, ones, ones, 5e-9, 11e-9)
    with pytest.raises(ValueError, match="empty window"):
        power.average_power(t, ones, ones, 5e-9, 5e-9)
    with pytest.raises(ValueError, match="empty window"):
        power.average_power(t, ones, ones, 6e-9, 5e-9)
    with pytest.raises(ValueError, match="same length"):
        power.average_power(t, ones[:-1], ones, 1e-9, 5e-9)
    with pytest.raises(ValueError, match="same length"):
        power.average_power(t, ones, ones[:-1], 1e-9, 5e-9)
