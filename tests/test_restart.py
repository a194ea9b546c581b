import math

import numpy as np
import pytest

from pllmeas import restart

VDD = 1.8
STEP_S = 10e-12
STOP_S = 800e-9
FALL_S = 5e-9
RISE_S = 105e-9
TANK_HZ = 4e9
SWING_V = 1.2
BIAS_V = 0.67


def waves(swing_on_s=150e-9, swing_tau_s=20e-9, bias_tau_s=30e-9, stop_s=STOP_S, invert_enable=False):
    """A restart with known answers: times are from bias_en's rise."""
    t = np.arange(0.0, stop_s, STEP_S)
    enable = np.where((t > FALL_S) & (t < RISE_S), 0.0, VDD)
    if invert_enable:
        enable = VDD - enable
    since = t - RISE_S - swing_on_s
    amplitude = np.where(since > 0, SWING_V * (1 - np.exp(-np.clip(since, 0, None) / swing_tau_s)), 1e-5)
    amplitude = np.where(t < FALL_S, SWING_V, amplitude)
    swing = amplitude * np.sin(2 * math.pi * TANK_HZ * t)
    after = np.clip(t - RISE_S, 0, None)
    bias = np.where(t < RISE_S, 0.0, BIAS_V * (1 - np.exp(-after / bias_tau_s)))
    bias = bias + 0.03 * np.sin(2 * math.pi * 2 * TANK_HZ * t) * (amplitude / SWING_V)
    return t, swing, bias, enable


def run(*args, **keywords):
    return restart.restart(*waves(*args, **keywords), VDD)


def expected_swing(swing_on_s=150e-9, swing_tau_s=20e-9):
    return swing_on_s + swing_tau_s * math.log(1 / restart.SWING_BAND)


def test_swing_and_bias_known_answers():
    result = run()
    assert result["swing_s"] == pytest.approx(expected_swing(), abs=1.5e-9)
    assert result["vb_osc_s"] == pytest.approx(30e-9 * math.log(1 / restart.BIAS_BAND), abs=1.5e-9)
    assert result["span_s"] == pytest.approx(STOP_S - STEP_S - RISE_S, abs=0.1e-9)


def test_slower_growth_doubles_its_part():
    fast = run(swing_on_s=0.0, swing_tau_s=20e-9)
    slow = run(swing_on_s=0.0, swing_tau_s=40e-9)
    assert slow["swing_s"] / fast["swing_s"] == pytest.approx(2.0, rel=0.05)


def test_latest_part_is_kept_in_either_order():
    swing_last = run(swing_on_s=250e-9, bias_tau_s=30e-9)
    assert swing_last["restart_s"] == pytest.approx(expected_swing(250e-9), abs=1.5e-9)
    bias_last = run(swing_on_s=20e-9, bias_tau_s=80e-9)
    assert bias_last["restart_s"] == pytest.approx(80e-9 * math.log(1 / restart.BIAS_BAND), abs=1.5e-9)


def test_times_count_from_the_rise_not_the_fall():
    result = run()
    assert result["restart_s"] < expected_swing() + 20e-9
    with pytest.raises(ValueError, match="does not fall before"):
        run(invert_enable=True)


def test_unsettled_growth_reads_none():
    result = run(swing_on_s=560e-9, swing_tau_s=20e-9)
    assert result["swing_s"] is None
    assert result["restart_s"] is None


def test_swing_settled_too_near_the_end_reads_none():
    # within 10% at 620 ns after the rise, 75 ns before the run ends
    result = run(swing_on_s=574e-9, swing_tau_s=20e-9)
    assert result["swing_s"] is None


def test_dead_tank_is_not_back():
    t, swing, bias, enable = waves()
    result = restart.restart(t, swing * 0.01, bias, enable, VDD)
    assert result["swing_s"] is None and result["restart_s"] is None
    assert result["vb_osc_s"] == pytest.approx(30e-9 * math.log(1 / restart.BIAS_BAND), abs=1.5e-9)


def test_missing_rise_fails():
    t, swing, bias, enable = waves()
    with pytest.raises(ValueError, match="never rises"):
        restart.restart(t, swing, bias, np.zeros_like(enable), VDD)


def test_garbled_inputs_fail():
    t, swing, bias, enable = waves()
    broken = bias.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        restart.restart(t, swing, broken, enable, VDD)
    with pytest.raises(ValueError, match="one value for each"):
        restart.restart(t, swing[:-1], bias, enable, VDD)
    with pytest.raises(ValueError, match="increasing"):
        restart.restart(t[::-1], swing, bias, enable, VDD)
    with pytest.raises(ValueError, match="too soon"):
        run(stop_s=RISE_S + 50e-9)


def test_window_means_cancel_ripple():
    t = np.arange(0.0, 10e-9, 1e-12)
    v = 0.5 + 0.1 * np.sin(2 * math.pi * 8e9 * t)
    ends, means = restart.window_means(t, v, 1e-9)
    assert ends.size == 9
    assert np.allclose(means, 0.5, atol=1e-4)


def test_settle_time_picks_the_last_excursion():
    times = np.arange(10.0)
    values = np.array([0, 5, 9.5, 12, 9.8, 10.2, 10, 10, 10, 10])
    assert restart.settle_time(times, values, 10.0, 0.05) == 4.0
    assert restart.settle_time(times, values[::-1] * 0 + 10, 10.0, 0.05) == 0.0
    assert restart.settle_time(times, np.append(values[:-1], 20), 10.0, 0.05) is None
