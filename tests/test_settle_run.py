import numpy as np
import pytest

from tools import settle_run


def rising_edges(stop, frequency):
    """Rising edges of an oscillator whose frequency in Hz is a function of time."""
    t = np.arange(0, stop, 1e-12)
    f = frequency(t)
    phase = np.concatenate([[0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))])
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_bench_reading_takes_the_window_after_its_start():
    edges = rising_edges(20e-9, lambda t: np.where(t < 5e-9, 4.1e9, 4.0e9))
    assert settle_run.bench_reading(edges, 5.2e-9) == pytest.approx(4.0e9, rel=1e-6)
    assert settle_run.bench_reading(edges, 0.1e-9, cycles=12) == pytest.approx(4.1e9, rel=1e-6)


def test_bench_reading_needs_a_whole_window():
    edges = rising_edges(8e-9, lambda t: np.full_like(t, 4e9))
    with pytest.raises(ValueError, match="rising edges"):
        settle_run.bench_reading(edges, 5e-9, cycles=12)


def test_settling_reads_the_tail():
    drift = 2e6
    edges = rising_edges(1e-6, lambda t: 4e9 + drift * np.exp(-t / 100e-9))
    _, frequencies, settled, spread = settle_run.settling(edges)
    assert settled == pytest.approx(4e9 + drift * np.exp(-0.95e-6 / 100e-9), abs=2e3)
    assert spread < 2e3
    assert frequencies[0] - settled == pytest.approx(drift, rel=0.1)


def test_settling_sees_a_rise_and_a_fall_alike():
    rise = settle_run.settling(rising_edges(0.4e-6, lambda t: 4e9 + 1e6 * t / 0.4e-6))
    fall = settle_run.settling(rising_edges(0.4e-6, lambda t: 4e9 - 1e6 * t / 0.4e-6))
    # the tail's windows centre over its last 95 ns
    assert rise[3] == pytest.approx(0.2375e6, abs=0.02e6)
    assert fall[3] == pytest.approx(0.2375e6, abs=0.02e6)
    assert rise[2] - 4e9 == pytest.approx(4e9 - fall[2], rel=1e-3)
    assert rise[2] > 4e9 > fall[2]


def test_settling_needs_a_tail():
    with pytest.raises(ValueError, match="twice"):
        settle_run.settling(rising_edges(150e-9, lambda t: np.full_like(t, 4e9)))


def test_window_means_weigh_uneven_steps_by_time():
    time = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 2e-9, 10)])
    values = np.column_stack([time * 1e9, np.ones_like(time)])
    means = settle_run.window_means(time, values, [1e-9], 1e-9)
    assert means[0] == pytest.approx([1.0, 1.0], rel=1e-3)


def test_window_means_empty_window_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="no samples"):
        settle_run.window_means(time, time[:, None], [5e-9], 0.1e-9)


def test_table_with_the_wrong_columns_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(ValueError, match="does not hold"):
        settle_run.load_table(path, 3)
    assert settle_run.load_table(path, 2).shape == (2, 3)


def test_hand_runs_start_ngspice_as_signoff_does():
    # the kit's models read the oscillator about 3 MHz apart without the HSPICE compatibility mode
    assert "set ngbehavior=hsa" in settle_run.SPICE_INIT.splitlines()
    assert "set num_threads=1" in settle_run.SPICE_INIT.splitlines()
