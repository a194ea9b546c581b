from pathlib import Path

import numpy as np
import pytest

import model
from model import agreement
from pllbench import loop_blocks

ROOT = Path(__file__).resolve().parent.parent

PLANNED = model.FilterValues(r1=14e3, c1=36e-12, c2=0.9e-12, r3=2.66e3, c3=1.88e-12, r4=None, c4=None)
WINDOW = model.WideWindow(350e-12, 350e-12)
STEP = 100e-12
# 100 MHz/V with a slight bend, read 2 MHz high by the tuning run
SHAPE = [(0.85, 3.997e9), (0.90, 4.002e9), (0.95, 4.0072e9)]


def pump(up=320e-6, down=320e-6):
    return model.Pump([(0.45, up), (0.9, up), (1.35, up)], [(0.45, down), (0.9, down), (1.35, down)])


def parameters(up=320e-6, down=320e-6, measured=4.0e9):
    bands = agreement.band_through(7, SHAPE, 0.9, measured)
    return model.LoopParameters(PLANNED, pump(up, down), bands, 100e-12, 1.8, doublet=None, window=WINDOW)


def start(first=STEP):
    return agreement.Start(band=7, vctrl=0.9, reference_hz=125e6, first_error_s=first)


# oscillator table at the lock point

def test_band_is_moved_to_the_measured_frequency_and_keeps_its_slope():
    bands = agreement.band_through(7, SHAPE, 0.9, 4.0e9)
    assert bands.frequency(7, 0.9) == pytest.approx(4.0e9, abs=1.0)
    assert bands.frequency(7, 0.95) - bands.frequency(7, 0.85) == pytest.approx(10.2e6, rel=1e-9)
    assert bands.gain(7, 0.9) == pytest.approx(102e6, rel=1e-6)


def test_lock_point_outside_the_tuning_points_fails():
    with pytest.raises(ValueError, match="outside the tuning points"):
        agreement.band_through(7, SHAPE, 1.0, 4.0e9)


def test_falling_band_fails():
    falling = [(v, 8.004e9 - f) for v, f in SHAPE]
    with pytest.raises(ValueError, match="not positive"):
        agreement.band_through(7, falling, 0.9, 4.0e9)


def test_garbled_measured_frequency_fails():
    for bad in (float("nan"), -4e9, 0.0):
        with pytest.raises(ValueError, match="measured frequency"):
            agreement.band_through(7, SHAPE, 0.9, bad)


# model run from the transistor run's start

def test_model_starts_where_the_transistor_run_starts():
    errors, _ = agreement.step_run(parameters(), start(), 40)
    assert errors.size == 40
    assert errors[0] == pytest.approx(STEP, abs=0.05e-12)
    negative, _ = agreement.step_run(parameters(), start(-STEP), 40)
    assert negative[0] == pytest.approx(-STEP, abs=0.05e-12)


def test_step_response_follows_the_linear_loop():
    errors, offset = agreement.step_run(parameters(), start(), 40)
    linear = model.step_errors(parameters(), 7, 0.9, STEP)
    assert np.max(np.abs(errors - linear)) < 5e-12
    assert abs(offset) < 0.1e-12
    # the tail of the step, about -17 ps over cycles 31 to 40
    assert np.mean(errors[-10:]) == pytest.approx(-18.3e-12, abs=1e-12)


def test_doubled_pump_changes_the_response_beyond_the_row():
    errors, _ = agreement.step_run(parameters(), start(), 40)
    strong, _ = agreement.step_run(parameters(up=640e-6, down=640e-6), start(), 40)
    assert agreement.error_pct(strong, errors, STEP) > 20


def test_pump_mismatch_gives_its_static_offset_with_sign():
    # equal charge each cycle: with fb late, Iup (e + d) = Idn d, so e = d (Idn / Iup - 1);
    # with fb early the roles swap
    _, strong_down = agreement.step_run(parameters(up=320e-6, down=352e-6), start(), 40, settle_cycles=800)
    _, strong_up = agreement.step_run(parameters(up=352e-6, down=320e-6), start(), 40, settle_cycles=800)
    assert strong_down == pytest.approx(10.0e-12, abs=0.3e-12)
    assert strong_up == pytest.approx(-10.0e-12, abs=0.3e-12)


def test_frequency_offset_at_the_start_moves_the_tail():
    centred, _ = agreement.step_run(parameters(), start(), 40)
    fast, _ = agreement.step_run(parameters(measured=4.001e9), start(), 40)
    # 1 MHz fast pulls the feedback early, by 16 to 26 ps over the last cycles in this loop
    assert 10e-12 < np.mean(centred[-10:] - fast[-10:]) < 30e-12


def test_garbled_start_fails():
    with pytest.raises(ValueError, match="not finite"):
        agreement.Start(band=7, vctrl=float("nan"), reference_hz=125e6, first_error_s=STEP)
    with pytest.raises(ValueError, match="half a reference period"):
        agreement.Start(band=7, vctrl=0.9, reference_hz=125e6, first_error_s=4.1e-9)
    with pytest.raises(ValueError, match="settled"):
        agreement.step_run(parameters(), start(), 40, settle_cycles=45)


# comparison

def test_error_pct_known_answer_in_both_orders():
    base = np.linspace(100e-12, -20e-12, 40)
    other = base.copy()
    other[5] += 12e-12
    other[30] -= 20e-12
    assert agreement.error_pct(base, other, STEP) == pytest.approx(20.0)
    assert agreement.error_pct(other, base, STEP) == pytest.approx(20.0)
    assert agreement.error_pct(base, other, 2 * STEP) == pytest.approx(10.0)
    swapped = base.copy()
    swapped[30] += 20e-12
    assert agreement.error_pct(base, swapped, STEP) == pytest.approx(20.0)


def test_error_pct_garbled_inputs_fail():
    base = np.linspace(100e-12, -20e-12, 40)
    with pytest.raises(ValueError, match="cycles"):
        agreement.error_pct(base, base[:-1], STEP)
    garbled = base.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        agreement.error_pct(base, garbled, STEP)
    with pytest.raises(ValueError, match="no model"):
        agreement.error_pct(base, [], STEP)
    with pytest.raises(ValueError, match="step"):
        agreement.error_pct(base, base, -STEP)


def test_static_offset_removes_the_step_tail_with_its_sign():
    modelled, offset = agreement.step_run(parameters(up=320e-6, down=352e-6), start(), 40, settle_cycles=800)
    late = modelled - offset - 8e-12
    early = modelled - offset + 8e-12
    assert agreement.static_offset(late, modelled, offset, 10) == pytest.approx(-8e-12, abs=1e-15)
    assert agreement.static_offset(early, modelled, offset, 10) == pytest.approx(8e-12, abs=1e-15)
    # the old figure, the mean of the last 10 cycles, holds the tail
    assert np.mean(late[-10:]) < -20e-12


def test_static_offset_garbled_inputs_fail():
    base = np.linspace(100e-12, -20e-12, 40)
    with pytest.raises(ValueError, match="tail"):
        agreement.static_offset(base, base, 0.0, 41)
    with pytest.raises(ValueError, match="not finite"):
        agreement.static_offset(base, base, float("nan"), 10)
    with pytest.raises(ValueError, match="cycles"):
        agreement.static_offset(base, base[1:], 0.0, 10)


# charge at zero phase error

CASES = ROOT / "tests" / "cases" / "model"


def test_pump_charge_read_from_a_run_log():
    charge, up, down = agreement.pump_charge((CASES / "pump_charge_tt.log").read_text())
    assert charge == pytest.approx(1.94801e-15)
    assert (up, down) == (pytest.approx(347.112e-12), pytest.approx(346.436e-12))


def test_pump_charge_garbled_or_missing_lines_fail():
    text = (CASES / "pump_charge_tt.log").read_text()
    with pytest.raises(ValueError, match="no 'pump_charge'"):
        agreement.pump_charge(text.replace("pump_charge", "pump_charges"))
    with pytest.raises(ValueError, match="no 'widths'"):
        agreement.pump_charge(text.replace("widths", "width"))
    with pytest.raises(ValueError, match="garbled"):
        agreement.pump_charge(text.replace("pump_charge 1.94801E-15", "pump_charge 1.94801E-15x"))
    with pytest.raises(ValueError, match="repeated"):
        agreement.pump_charge(text + "pump_charge 2e-15\n")
    with pytest.raises(ValueError, match="not finite"):
        agreement.pump_charge(text.replace("pump_charge 1.94801E-15", "pump_charge nan"))


def test_extra_charge_removes_the_mismatch_of_the_pulses():
    # 320 uA up for 350 ps against 330 uA dn for 340 ps: 112.0 - 112.2 fC
    assert agreement.extra_charge(2.0e-15, 320e-6, 330e-6, 350e-12, 340e-12) == pytest.approx(2.2e-15, abs=1e-20)
    assert agreement.extra_charge(2.0e-15, 330e-6, 320e-6, 340e-12, 350e-12) == pytest.approx(1.8e-15, abs=1e-20)
    with pytest.raises(ValueError, match="positive"):
        agreement.extra_charge(2.0e-15, -320e-6, 330e-6, 350e-12, 340e-12)
    with pytest.raises(ValueError, match="not finite"):
        agreement.extra_charge(float("nan"), 320e-6, 330e-6, 350e-12, 340e-12)


def test_reset_charge_sets_the_static_offset_with_its_sign():
    # Q up at every reset is cancelled by fb leading by Q / Idn
    _, early = agreement.step_run(parameters(), start(), 40, settle_cycles=800, reset_charge_c=3.2e-15)
    _, late = agreement.step_run(parameters(), start(), 40, settle_cycles=800, reset_charge_c=-3.2e-15)
    _, doubled = agreement.step_run(parameters(), start(), 40, settle_cycles=800, reset_charge_c=6.4e-15)
    assert early == pytest.approx(-10e-12, abs=0.2e-12)
    assert late == pytest.approx(10e-12, abs=0.2e-12)
    assert doubled == pytest.approx(-20e-12, abs=0.4e-12)
    with pytest.raises(ValueError, match="not finite"):
        agreement.step_run(parameters(), start(), 40, reset_charge_c=float("inf"))


def test_model_reset_charge_keeps_the_measured_charge_at_zero_error():
    # 3.2 fC at zero error with up on for 110 ps at 320 uA and dn for 90 ps at 330 uA. The model's pulses both last
    # the 100 ps mean, so it adds 3.2 + 1.0 fC at each reset, and fb then settles 3.2 fC / 330 uA early.
    log = "pump_charge 3.2e-15\nwidths 110e-12 90e-12\n"
    extra = loop_blocks.model_reset_charge(log, pump(320e-6, 330e-6), 0.9)
    assert extra == pytest.approx(4.2e-15, abs=1e-20)
    assert loop_blocks.model_reset_charge("pump_charge 3.2e-15\nwidths 90e-12 110e-12\n", pump(320e-6, 330e-6), 0.9) == extra
    assert loop_blocks.model_reset_charge(log, pump(330e-6, 320e-6), 0.9) == pytest.approx(2.2e-15, abs=1e-20)
    _, offset = agreement.step_run(parameters(320e-6, 330e-6), start(), 40, settle_cycles=800, reset_charge_c=extra)
    assert offset == pytest.approx(-3.2e-15 / 330e-6, abs=0.3e-12)


def test_model_reset_charge_needs_the_run_lines():
    with pytest.raises(SystemExit, match="no 'widths'"):
        loop_blocks.model_reset_charge("pump_charge 3.2e-15\n", pump(), 0.9)
    with pytest.raises(SystemExit, match="garbled"):
        loop_blocks.model_reset_charge("pump_charge 3.2e-15x\nwidths 110e-12 90e-12\n", pump(), 0.9)
