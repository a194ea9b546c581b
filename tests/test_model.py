import math
from pathlib import Path

import numpy as np
import pytest

import model
from benches import loop_model
from model.fit import filter_response, fit_filter
from pllbench import loop_blocks

CASES = Path(__file__).resolve().parent / "cases" / "model"

PLANNED = model.FilterValues(r1=14e3, c1=36e-12, c2=0.9e-12, r3=2.66e3, c3=1.88e-12, r4=None, c4=None)
FLAT_PUMP = model.Pump([(0.45, 320e-6), (0.9, 320e-6), (1.35, 320e-6)], [(0.45, 320e-6), (0.9, 320e-6), (1.35, 320e-6)])
# the drawn filter with the wells' feed and load, and a doublet like the measured ones
DRAWN = model.FilterValues(r1=11e3, c1=55e-12, c2=0.5e-12, r3=1.2e3, c3=0.5e-12, r4=1.0e3, c4=2.4e-12)
DOUBLET = model.Doublet(fast_ratio=0.93, slow_s=1.4e-6)
# 100 MHz/V through 4.000 GHz at 0.9 V, as the by-hand loop
LINE_BAND = model.BandTable({7: [(0.45, 3.955e9), (0.9, 4.0e9), (1.35, 4.045e9)]})


def planned_loop(**changes):
    settings = dict(filter=PLANNED, pump=FLAT_PUMP, bands=LINE_BAND, reset_delay_s=100e-12, vdd=1.8, doublet=None,
                    window=model.WideWindow(350e-12, 350e-12))
    settings.update(changes)
    return model.LoopParameters(**settings)


# linear loop

def test_first_order_loop_bandwidth_is_its_crossover():
    crossover = 2 * np.pi * 2.5e6
    gain = lambda s: crossover / s
    assert model.bandwidth_hz(gain) == pytest.approx(2.5e6, rel=1e-6)
    assert model.peaking_db(gain) == pytest.approx(0.0, abs=1e-6)


def test_second_order_loop_against_hand_values():
    # H = (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2) with zeta = 1/sqrt(2): |H|^2 = (1 + 2x)/(1 + x^2),
    # x = (w/wn)^2, so -3 dB at x = 2 + sqrt(5) and the peak at x = (sqrt(5) - 1)/2, of (1 + sqrt(5))/2
    natural = 2 * np.pi * 1e6
    gain = lambda s: natural**2 * (1 + np.sqrt(2) * s / natural) / s**2
    assert model.bandwidth_hz(gain) == pytest.approx(1e6 * math.sqrt(2 + math.sqrt(5)), rel=1e-6)
    assert model.peaking_db(gain) == pytest.approx(10 * math.log10((1 + math.sqrt(5)) / 2), abs=1e-4)


def test_planned_loop_matches_the_by_hand_numbers():
    gain = model.open_loop(planned_loop(), 7, 0.9)
    assert model.bandwidth_hz(gain) / 1e6 == pytest.approx(3.17, abs=0.01)
    assert model.peaking_db(gain) == pytest.approx(1.41, abs=0.01)


def test_bandwidth_grows_with_pump_current():
    strong = model.Pump([(0.45, 640e-6), (0.9, 640e-6), (1.35, 640e-6)], [(0.45, 640e-6), (0.9, 640e-6), (1.35, 640e-6)])
    weak = model.bandwidth_hz(model.open_loop(planned_loop(), 7, 0.9))
    assert model.bandwidth_hz(model.open_loop(planned_loop(pump=strong), 7, 0.9)) > 1.5 * weak


def test_negative_gain_fails():
    falling = model.BandTable({7: [(0.45, 4.045e9), (0.9, 4.0e9), (1.35, 3.955e9)]})
    with pytest.raises(ValueError, match="not positive"):
        model.open_loop(planned_loop(bands=falling), 7, 0.9)


# filter

def test_transimpedance_against_closed_form():
    r1, c1, c2, r3, c3 = 14e3, 36e-12, 0.9e-12, 2.66e3, 1.88e-12
    s = 2j * np.pi * np.array([1e4, 1e6, 3e7, 1e9])
    shunt = c2 * (1 + s * r1 * c1) * (1 + s * r3 * c3) + c1 * (1 + s * r3 * c3) + c3 * (1 + s * r1 * c1)
    expected = (1 + s * r1 * c1) / (s * shunt)
    assert np.allclose(model.LoopFilter(PLANNED).transimpedance(s), expected, rtol=1e-9)


def test_constant_current_against_closed_form():
    # R3 so large that C3 is cut off: vcp(t) = I t/Ct + I R1 (C1/Ct)^2 (1 - exp(-t/tau)), tau = R1 C1 C2/Ct
    values = model.FilterValues(r1=10e3, c1=20e-12, c2=2e-12, r3=1e18, c3=1e-12, r4=None, c4=None)
    total = values.c1 + values.c2
    tau = values.r1 * values.c1 * values.c2 / total
    current = 300e-6
    times = np.array([1e-12, 50e-12, 2e-9, 40e-9])
    expected = current * times / total + current * values.r1 * (values.c1 / total) ** 2 * (1 - np.exp(-times / tau))
    states = model.LoopFilter(values).advance(np.zeros(3), times, current)
    assert np.allclose(states[:, 1], expected, rtol=1e-7)


def test_charge_shared_without_current():
    values = model.FilterValues(r1=10e3, c1=20e-12, c2=2e-12, r3=1e18, c3=1e-12, r4=None, c4=None)
    tau = values.r1 * values.c1 * values.c2 / (values.c1 + values.c2)
    final = values.c2 / (values.c1 + values.c2)
    state = model.LoopFilter(values).advance(np.array([0.0, 1.0, 0.0]), [tau], 0.0)[0]
    assert state[1] == pytest.approx(final + (1 - final) * math.exp(-1), rel=1e-9)


def test_two_half_steps_equal_one_step():
    loop_filter = model.LoopFilter(PLANNED, force_ohm=10e3)
    start = np.array([0.7, 1.1, 0.95])
    whole = loop_filter.advance(start, [3e-9], 250e-6, 0.9)[0]
    half = loop_filter.advance(start, [1.5e-9], 250e-6, 0.9)[0]
    assert np.allclose(loop_filter.advance(half, [1.5e-9], 250e-6, 0.9)[0], whole, rtol=1e-12)


def test_force_settles_every_node_on_its_voltage():
    state = model.LoopFilter(PLANNED, force_ohm=10e3).advance(np.array([0.2, 1.5, 1.6]), [200e-6], 0.0, 0.9)[0]
    assert np.allclose(state, 0.9, atol=1e-9)


# the drawn start: 10.5 kohm and 65 pF, forced from 0 V through 3.1 kohm with 0.2 kohm across R1
START = model.FilterValues(r1=10.5e3, c1=65e-12, c2=0.4e-12, r3=1e3, c3=0.5e-12, r4=None, c4=None)


@pytest.mark.parametrize("bypass_ohm, path_ohm", [(0.2e3, 3.1e3 + 1 / (1 / 10.5e3 + 1 / 0.2e3)), (None, 3.1e3 + 10.5e3)])
def test_force_charges_c1_through_the_bypass(bypass_ohm, path_ohm):
    tau = path_ohm * (START.c1 + START.c2 + START.c3)
    loop_filter = model.LoopFilter(START, force_ohm=3.1e3, bypass_ohm=bypass_ohm)
    times = np.array([0.5, 1.0, 3.0]) * tau
    states = loop_filter.advance(np.zeros(3), times, 0.0, 0.9)
    assert np.allclose(states[:, 0], 0.9 * (1 - np.exp(-times / tau)), rtol=1e-2)


def test_edge_loop_forces_through_the_bypass_and_frees_it():
    loop = model.EdgeLoop(planned_loop(filter=START, force_ohm=3.1e3, bypass_ohm=0.2e3), 7, vctrl=0.0)
    loop.set_cp_enable(False)
    loop.set_force(True)
    loop.advance(1e-6)
    tau = (3.1e3 + 1 / (1 / 10.5e3 + 1 / 0.2e3)) * (START.c1 + START.c2 + START.c3)
    assert loop.state[0] == pytest.approx(0.9 * (1 - math.exp(-1e-6 / tau)), rel=1e-3)
    loop.set_force(False)
    held = loop.state[0]
    loop.advance(2e-6)
    assert loop.state[0] == pytest.approx(held, abs=1e-4)


def test_bad_force_path_fails():
    with pytest.raises(ValueError, match="only with force"):
        model.LoopFilter(START, bypass_ohm=0.2e3)
    for value in (0.0, -3e3, float("nan")):
        with pytest.raises(ValueError, match="bypass resistance"):
            model.LoopFilter(START, force_ohm=3.1e3, bypass_ohm=value)
        with pytest.raises(ValueError, match="force resistance"):
            model.LoopFilter(START, force_ohm=value)


def test_bad_doublet_or_window_or_half_a_fourth_section_fails():
    with pytest.raises(ValueError, match="r4 and c4"):
        model.FilterValues(r1=11e3, c1=55e-12, c2=0.5e-12, r3=1e3, c3=0.5e-12, r4=800, c4=None)
    with pytest.raises(ValueError, match="c4"):
        model.FilterValues(r1=11e3, c1=55e-12, c2=0.5e-12, r3=1e3, c3=0.5e-12, r4=800, c4=-1e-12)
    for fast in (0.0, 1.2, float("nan")):
        with pytest.raises(ValueError, match="fast ratio"):
            model.Doublet(fast, 1e-6)
    with pytest.raises(ValueError, match="time constant"):
        model.Doublet(0.9, -1e-6)
    with pytest.raises(ValueError, match="early_s"):
        model.WideWindow(400e-12, float("nan"))
    with pytest.raises(ValueError, match="WideWindow"):
        planned_loop(window=(400e-12, 400e-12))


def test_loop_without_thresholds_reads_no_pd_wide_and_the_controller_refuses_it():
    from model.cosim import ControllerPins
    loop = model.locked_loop(planned_loop(window=None), 7)
    loop.shift_reference(600e-12)
    events = loop.advance(loop.time + 1 / 125e6)
    assert [wide for _, wide in events.pd_wide] == [None]
    with pytest.raises(ValueError, match="no measured pd_wide thresholds"):
        ControllerPins().push(events, 8e-9)


def test_bad_filter_value_fails():
    with pytest.raises(ValueError, match="r3"):
        model.FilterValues(r1=14e3, c1=36e-12, c2=0.9e-12, r3=0.0, c3=1e-12, r4=None, c4=None)
    with pytest.raises(ValueError, match="c1"):
        model.FilterValues(r1=14e3, c1=float("nan"), c2=0.9e-12, r3=1e3, c3=1e-12, r4=None, c4=None)


def test_filter_fit_recovers_values():
    frequencies = np.logspace(3, 8.5, 56)
    guess = model.FilterValues(8e3, 70e-12, 0.8e-12, 2e3, 0.3e-12, 700, 1.5e-12)
    found, miss = fit_filter(frequencies, *filter_response(DRAWN, frequencies), guess)
    assert miss < 1e-6
    for name in ("r1", "c1", "c2", "r3", "c3", "r4", "c4"):
        assert getattr(found, name) == pytest.approx(getattr(DRAWN, name), rel=1e-4)


def test_filter_fit_refuses_a_poor_fit():
    frequencies = np.logspace(3, 8.5, 56)
    admittance, ratio1, ratio3, ratio4 = filter_response(DRAWN, frequencies)
    with pytest.raises(ValueError, match="does not fit"):
        fit_filter(frequencies, admittance, ratio1, ratio3, ratio4 * (1 + 0.3j), DRAWN)
    # the wells' probe taken for vctrl's
    with pytest.raises(ValueError, match="does not fit"):
        fit_filter(frequencies, admittance, ratio1, ratio4, ratio3, DRAWN)
    with pytest.raises(ValueError, match="not finite"):
        fit_filter(frequencies, admittance * np.nan, ratio1, ratio3, ratio4, DRAWN)
    with pytest.raises(ValueError, match="at least 10"):
        fit_filter(frequencies[:5], admittance[:5], ratio1[:5], ratio3[:5], ratio4[:5], DRAWN)
    with pytest.raises(ValueError, match="r4 and c4"):
        fit_filter(frequencies, admittance, ratio1, ratio3, ratio4, PLANNED)


def test_fourth_section_against_closed_form():
    frequencies = np.array([1e4, 1e6, 3e7, 8e7, 1e9])
    s = 2j * np.pi * frequencies
    admittance, _, _, ratio4 = filter_response(DRAWN, frequencies)
    # with the wells' load, Z_well is v_well/v_cp over the admittance at vcp
    assert np.allclose(model.LoopFilter(DRAWN).well_transimpedance(s), ratio4 / admittance, rtol=1e-9)
    # R4 C4 puts the fourth pole at 1/(2 pi 2.4 ns), 66 MHz: 3 dB below vctrl there
    _, _, ratio3, ratio4 = filter_response(DRAWN, [1 / (2 * np.pi * DRAWN.r4 * DRAWN.c4)])
    assert abs(ratio4[0] / ratio3[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


def test_steering_transimpedance_is_the_wells_times_the_doublet():
    s = 2j * np.pi * np.logspace(3, 9, 25)
    loop_filter = model.LoopFilter(DRAWN, DOUBLET)
    expected = model.LoopFilter(DRAWN).well_transimpedance(s) * (1 + s * 0.93 * 1.4e-6) / (1 + s * 1.4e-6)
    assert np.allclose(loop_filter.transimpedance(s), expected, rtol=1e-9)
    assert np.allclose(loop_filter.well_transimpedance(s), model.LoopFilter(DRAWN).well_transimpedance(s), rtol=1e-12)


def test_doublet_step_against_closed_form():
    # the network held at 1 V and the slow state at 0: the oscillator sees a + (1 - a)(1 - exp(-t/tau))
    loop_filter = model.LoopFilter(DRAWN, DOUBLET)
    start = np.array([1.0, 1.0, 1.0, 1.0, 0.0])
    times = np.array([0.0, 1e-9, 0.3e-6, 1.4e-6, 5e-6])
    states = loop_filter.advance(start, times, 0.0)
    assert np.allclose(states[:, :4], 1.0, atol=1e-12)
    assert np.allclose(loop_filter.steer(states), 0.93 + 0.07 * (1 - np.exp(-times / 1.4e-6)), rtol=1e-12)
    assert loop_filter.steer(states[3]) == pytest.approx(1 - 0.07 / math.e, rel=1e-12)


@pytest.mark.parametrize("force_ohm", [None, 10e3])
@pytest.mark.parametrize("slow", ["measured", "a mode's own", "near a mode"])
def test_advance_matches_the_matrix_exponential(slow, force_ohm):
    from scipy.linalg import expm
    rates = model.LoopFilter(DRAWN, None, force_ohm).rates
    mode = -1 / rates[np.argsort(np.abs(rates))[1]]
    slow_s = {"measured": 1.4e-6, "a mode's own": mode, "near a mode": mode * (1 + 1e-5)}[slow]
    loop_filter = model.LoopFilter(DRAWN, model.Doublet(0.9, slow_s), force_ohm)
    assert loop_filter.meeting.any() == (slow == "a mode's own")
    start = np.array([0.7, 1.1, 0.95, 0.9, 0.8])
    drive = loop_filter.b @ np.array([250e-6, 0.9])
    for time in (1e-13, 5e-12, 8e-9, 3e-6):
        augmented = np.zeros((6, 6))
        augmented[:5, :5] = loop_filter.a * time
        augmented[:5, 5] = drive * time
        expected = (expm(augmented) @ np.append(start, 1.0))[:5]
        assert np.allclose(loop_filter.advance(start, [time], 250e-6, 0.9)[0], expected, rtol=1e-9, atol=1e-12)


# oscillator and pump

def test_band_table():
    bands = model.BandTable({3: [(0.45, 4.0e9), (0.9, 4.1e9), (1.35, 4.15e9)], 4: [(0.45, 3.9e9), (0.9, 3.97e9), (1.35, 4.02e9)]})
    assert bands.frequency(3, 0.9) == pytest.approx(4.1e9)
    # slope of the quadratic through the three points at the middle one: (4.15 - 4.0) GHz / 0.9 V
    assert bands.gain(3, 0.9) == pytest.approx(0.15e9 / 0.9, rel=1e-9)
    assert bands.frequency(4, bands.control_for(4, 3.95e9)) == pytest.approx(3.95e9)
    assert bands.pick_band(4.01e9)[0] == 4
    assert bands.pick_band(4.05e9)[0] == 3
    assert bands.control_for(3, 3.9e9) is None
    with pytest.raises(ValueError, match="band 5"):
        bands.frequency(5, 0.9)
    with pytest.raises(ValueError, match="no band reaches"):
        bands.pick_band(4.5e9)


def test_quadratic_needs_three_distinct_points():
    with pytest.raises(ValueError, match="three points"):
        model.quadratic_through([(0.45, 1.0), (0.9, 2.0)])
    with pytest.raises(ValueError, match="distinct"):
        model.quadratic_through([(0.45, 1.0), (0.45, 2.0), (0.9, 3.0)])
    with pytest.raises(ValueError, match="not finite"):
        model.quadratic_through([(0.45, 1.0), (0.9, float("nan")), (1.35, 3.0)])


def test_pump_refuses_a_reversed_current():
    with pytest.raises(ValueError, match="dn"):
        model.Pump([(0.45, 3e-4), (0.9, 3e-4), (1.35, 3e-4)], [(0.45, 3e-4), (0.9, -3e-4), (1.35, 3e-4)])


# edge model

def test_small_step_agrees_with_the_linear_loop():
    edge = model.phase_step_response(planned_loop(), 7, 10e-12)
    linear = model.step_errors(planned_loop(), 7, 0.9, 10e-12)
    assert edge[0] == pytest.approx(10e-12, abs=0.05e-12)
    assert np.max(np.abs(edge - linear)) < 0.06 * 10e-12
    # the loop overshoots past zero near cycle 20 and comes back, as the linear loop does
    assert edge[30] < -1e-12 and linear[30] < -1e-12


def test_locked_loop_holds_its_edges():
    loop = model.locked_loop(planned_loop(), 7)
    events = loop.advance(100 / 125e6)
    errors = np.array([error for _, error in events.phase_errors])
    assert len(events.feedback) == 100 and len(events.reference) == 100
    assert np.max(np.abs(errors)) < 0.01e-12
    assert np.allclose(np.diff(events.feedback), 8e-9, atol=1e-15)
    assert len(events.fb_half) == 100 and events.fb_half[0][1] and not events.fb_half[1][1]
    assert np.allclose(np.diff([time for time, _ in events.fb_half][::2]), 16e-9, atol=1e-15)


@pytest.mark.parametrize("step, sign", [(600e-12, 1), (-600e-12, -1)])
def test_phase_error_sign_and_pd_wide(step, sign):
    loop = model.locked_loop(planned_loop(), 7)
    loop.advance(10 / 125e6)
    loop.shift_reference(step)
    events = loop.advance(loop.time + 1 / 125e6)
    (_, error), = events.phase_errors
    assert error == pytest.approx(step, abs=1e-12)
    assert np.sign(error) == sign
    assert events.pd_wide == [(events.phase_errors[0][0], True)]


@pytest.mark.parametrize("late, early", [(400e-12, 600e-12), (600e-12, 400e-12)])
@pytest.mark.parametrize("step", [500e-12, -500e-12])
def test_pd_wide_takes_each_sign_from_its_own_threshold(late, early, step):
    loop = model.locked_loop(planned_loop(window=model.WideWindow(late, early)), 7)
    loop.advance(10 / 125e6)
    loop.shift_reference(step)
    (_, wide), = loop.advance(loop.time + 1 / 125e6).pd_wide
    assert wide == (step > late if step > 0 else -step > early)


def test_oscillator_follows_the_wells_through_the_doublet():
    # the pump off and the network moved 20 mV up at once: K a 20 mV at once, the rest with tau
    loop = model.locked_loop(planned_loop(filter=DRAWN, doublet=DOUBLET), 7)
    start = loop.frequency()
    loop.set_cp_enable(False)
    loop.state[:4] += 0.02
    assert loop.frequency() - start == pytest.approx(100e6 * 0.02 * 0.93, rel=1e-9)
    loop.advance(1.4e-6)
    assert loop.frequency() - start == pytest.approx(100e6 * 0.02 * (1 - 0.07 / math.e), rel=1e-6)
    assert loop.steering == pytest.approx(loop.vctrl - 0.02 * 0.07 / math.e, abs=1e-9)


def test_narrow_error_is_not_wide():
    loop = model.locked_loop(planned_loop(), 7)
    loop.shift_reference(300e-12)
    events = loop.advance(loop.time + 1 / 125e6)
    assert [wide for _, wide in events.pd_wide] == [False]


def test_pump_disabled_leaves_vctrl():
    loop = model.locked_loop(planned_loop(), 7)
    loop.set_cp_enable(False)
    loop.shift_reference(2e-9)
    loop.advance(20 / 125e6)
    assert loop.vctrl == pytest.approx(LINE_BAND.control_for(7, 4e9), abs=1e-12)


def test_reference_ahead_raises_vctrl():
    loop = model.locked_loop(planned_loop(), 7)
    start = loop.vctrl
    loop.shift_reference(1e-9)
    loop.advance(5 / 125e6)
    assert loop.vctrl > start + 1e-3


def test_bad_controls_fail():
    loop = model.locked_loop(planned_loop(), 7)
    with pytest.raises(ValueError, match="band 9"):
        loop.set_band(9)
    with pytest.raises(ValueError, match="reference frequency"):
        loop.set_reference(0.0)
    with pytest.raises(ValueError, match="reset delay"):
        planned_loop(reset_delay_s=-1e-12)


@pytest.mark.parametrize("fourth_order", [False, True])
def test_stopped_reference_leaves_dn_on_and_the_oscillator_falls(fourth_order):
    loop = model.locked_loop(planned_loop(**({"filter": DRAWN, "doublet": DOUBLET} if fourth_order else {})), 7)
    loop.advance(10 / 125e6)
    start = loop.vctrl
    loop.stop_reference()
    assert not loop.reference_running
    events = loop.advance(loop.time + 40 / 125e6)
    assert events.reference == [] and events.phase_errors == [] and events.pd_wide == []
    # the divider keeps running, slower as the pump sinks without end
    assert 30 <= len(events.feedback) < 40 and abs(len(events.fb_half) - len(events.feedback)) <= 1
    intervals = np.diff(events.feedback)
    assert intervals[-1] > intervals[0] > 7.99e-9
    assert loop.down and not loop.up
    # the flat pump's 320 uA into 39 to 59 pF for 320 ns takes vctrl down by volts (this pump has no rail)
    assert loop.vctrl < start - 1.0
    assert loop.frequency() < 4.0e9 - 100e6


@pytest.mark.parametrize("fourth_order", [False, True])
def test_restarted_reference_compares_again(fourth_order):
    loop = model.locked_loop(planned_loop(**({"filter": DRAWN, "doublet": DOUBLET} if fourth_order else {})), 7)
    loop.advance(10 / 125e6)
    loop.stop_reference()
    loop.advance(loop.time + 5 / 125e6)
    restart = loop.time + 3.3e-9
    loop.start_reference(restart)
    assert loop.reference_running
    events = loop.advance(loop.time + 3 / 125e6)
    assert np.allclose(events.reference, [restart, restart + 8e-9, restart + 16e-9], rtol=0, atol=1e-15)
    # dn has been on since the first fb edge of the stop, so the first comparison is wide, with fb ahead
    (first_time, first_error), *_ = events.phase_errors
    assert first_time == pytest.approx(restart + 100e-12, abs=1e-15)
    assert first_error < -5 / 125e6
    assert events.pd_wide[0] == (first_time, True)


def test_restart_defaults_to_one_period_and_refuses_a_running_or_past_edge():
    loop = model.locked_loop(planned_loop(), 7)
    with pytest.raises(ValueError, match="already running"):
        loop.start_reference()
    loop.advance(3 / 125e6)
    loop.stop_reference()
    loop.advance(loop.time + 2e-9)
    with pytest.raises(ValueError, match="at or after now"):
        loop.start_reference(loop.time - 1e-12)
    loop.start_reference()
    assert loop.next_reference == pytest.approx(loop.time + 8e-9, abs=1e-18)


# bench readers

def test_bench_reads_pump_and_reset_delay():
    log = (CASES / "pump_pfd.log").read_text()
    pump = loop_blocks.read_pump(log, 1.8)
    assert pump.up_a(0.45) == pytest.approx(331.2e-6)
    assert pump.down_a(1.35) == pytest.approx(329.9e-6)
    assert pump.average_a(0.9) == pytest.approx(319.9e-6)
    assert loop_blocks.read_reset_delay(log) == pytest.approx(110.2e-12)


@pytest.mark.parametrize("case, message", [
    ("pump_pfd_garbled.log", "garbled"),
    ("pump_pfd_missing.log", "no pump dn current"),
])
def test_bench_refuses_a_bad_pump_log(case, message, capsys):
    with pytest.raises(SystemExit, match=message):
        loop_blocks.read_pump((CASES / case).read_text(), 1.8)


def test_bench_refuses_missing_widths():
    with pytest.raises(SystemExit, match="no pfd pulse widths"):
        loop_blocks.read_reset_delay((CASES / "pump_pfd_no_widths.log").read_text())


def test_bench_refuses_a_missing_filter_table(tmp_path):
    with pytest.raises(SystemExit, match="filter0.txt"):
        loop_blocks.read_filter(tmp_path, 0, PLANNED)


@pytest.mark.parametrize("values", [[2.1, 4.7, 3.0], [4.7, 2.1, 3.0], [3.0, 4.7, 2.1]])
def test_extremes_in_any_order(values):
    (least, least_at), (greatest, greatest_at) = loop_model.extremes(values)
    assert (least, greatest) == (2.1, 4.7)
    assert values[least_at] == 2.1 and values[greatest_at] == 4.7


def test_a_band_measured_at_vdd_half_alone_borrows_the_nearest_shape():
    import numpy as np
    # band 4 is measured at three points (f = 4.0 GHz + 100 MHz/V (v - 0.9) + 20 MHz/V^2 (v - 0.9)^2), band 6 at 0.9 V alone
    curve = [(v, 4.0e9 + 100e6 * (v - 0.9) + 20e6 * (v - 0.9) ** 2) for v in (0.45, 0.9, 1.35)]
    bands = model.BandTable({4: curve, 6: [(0.9, 3.92e9)], 9: [(0.9, 3.80e9)], 12: curve})
    assert bands.borrowed == {6: 4, 9: 12}
    assert bands.frequency(6, 0.9) == pytest.approx(3.92e9, rel=1e-12)
    assert bands.gain(6, 0.9) == pytest.approx(100e6, rel=1e-9)
    assert bands.gain(6, 1.35) == pytest.approx(100e6 + 2 * 20e6 * 0.45, rel=1e-9)
    assert bands.frequency(6, 1.0) - bands.frequency(6, 0.9) == pytest.approx(100e6 * 0.1 + 20e6 * 0.01, rel=1e-6)
    # pick_band never lands in a band known at one point, even at that very point
    at_point = model.BandTable({4: curve, 6: [(0.9, 4.0e9)]})
    assert at_point.pick_band(4.0e9) == (4, pytest.approx(0.9))
    assert np.isfinite(bands.frequency(9, 0.5))


@pytest.mark.parametrize("points", [
    {6: [(0.9, 3.92e9)]},
    {4: [(0.45, 3.9e9), (0.9, 4.0e9)]},
    {4: [(0.45, 3.9e9), (0.9, 4.0e9), (1.35, 4.1e9)], 6: [(0.9, float("nan"))]},
])
def test_a_table_without_a_full_band_or_with_a_garbled_point_fails(points):
    with pytest.raises(ValueError):
        model.BandTable(points)
