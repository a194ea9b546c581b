import math

import numpy as np
import pytest

from pllmeas import jitter

CARRIER_HZ = 4e9
LOW, HIGH = jitter.BAND_LOW_HZ, jitter.BAND_HIGH_HZ


# integration

def test_flat_phase_noise_gives_the_closed_form():
    level = 1e-12  # -120 dBc/Hz
    expected = math.sqrt(2 * level * (HIGH - LOW)) / (2 * math.pi * CARRIER_HZ)
    found = jitter.band_jitter_s(lambda f: np.full(f.shape, level), CARRIER_HZ)
    assert found == pytest.approx(expected, rel=1e-5)
    assert found == pytest.approx(0.3977e-12, rel=1e-3)


def test_one_over_f_squared_gives_the_closed_form():
    # L = A/f^2 integrates to A (1/f1 - 1/f2); -100 dBc/Hz at 1 MHz
    a = 1e-10 * 1e12
    expected = math.sqrt(2 * a * (1 / LOW - 1 / HIGH)) / (2 * math.pi * CARRIER_HZ)
    found = jitter.band_jitter_s(lambda f: a / f**2, CARRIER_HZ)
    assert found == pytest.approx(expected, rel=1e-5)


def test_a_factor_of_two_in_the_carrier_or_in_l_is_caught():
    flat = lambda f: np.full(f.shape, 1e-12)
    base = jitter.band_jitter_s(flat, CARRIER_HZ)
    assert jitter.band_jitter_s(flat, 2 * CARRIER_HZ) == pytest.approx(base / 2, rel=1e-9)
    assert jitter.band_jitter_s(lambda f: 2 * flat(f), CARRIER_HZ) == pytest.approx(base * math.sqrt(2), rel=1e-9)
    assert jitter.band_jitter_s(flat, 2 * CARRIER_HZ) != pytest.approx(base, rel=0.1, abs=0)


def test_a_divided_phase_keeps_the_jitter_in_seconds():
    oscillator = lambda f: 1e-10 * (1e6 / f) ** 2 + 1e-14
    phase = lambda f: jitter.divided(oscillator(f), 2)
    assert jitter.band_jitter_s(phase, CARRIER_HZ / 2) == pytest.approx(jitter.band_jitter_s(oscillator, CARRIER_HZ), rel=1e-9)
    grid = jitter.offsets()
    assert jitter.to_dbc(phase(grid))[0] - jitter.to_dbc(oscillator(grid))[0] == pytest.approx(-6.0206, abs=1e-3)


def test_phase_and_time_densities():
    assert jitter.ssb_from_phase([2e-12])[0] == pytest.approx(1e-12)
    # 1 fs^2/Hz at 4 GHz is (2 pi 4e9 1e-15)^2 rad^2/Hz
    assert jitter.phase_from_time([1e-30], CARRIER_HZ)[0] == pytest.approx((2 * math.pi * 4e9 * 1e-15) ** 2, rel=1e-12)
    assert jitter.from_dbc([-120.0])[0] == pytest.approx(1e-12)


def test_integration_on_a_short_grid_is_the_trapezoid_in_ln_f():
    # density 1/f integrates to ln(f2/f1) exactly, since f density is constant in ln f
    assert jitter.integrate([1e3, 1e4, 1e6], [1e-3, 1e-4, 1e-6]) == pytest.approx(math.log(1e3), rel=1e-12)


# transfer functions

def first_order(crossover_hz):
    return lambda s: 2 * math.pi * crossover_hz / s


def test_oscillator_noise_is_high_passed_with_the_right_sign():
    grid = np.array([1e4, 1e9])
    loop = jitter.loop_gain(first_order(1e6), grid)
    transfer = jitter.oscillator_to_output(loop)
    # 1/(1+G) = s/(s + wc) = j f/(fc + j f): j f/fc well below, 1 well above
    assert transfer[0] == pytest.approx(1j * 1e4 / (1e6 + 1j * 1e4), rel=1e-9)
    assert transfer[0].imag > 0
    assert abs(transfer[1]) == pytest.approx(1.0, abs=1e-3)
    assert abs(jitter.reference_to_output(loop)[0]) == pytest.approx(1.0, abs=1e-3)


def test_pump_noise_in_band_is_two_pi_n_over_icp():
    loop = jitter.loop_gain(first_order(1e6), np.array([1e3]))
    transfer = jitter.pump_to_output(loop, 320e-6, 32)
    assert abs(transfer[0]) == pytest.approx(2 * math.pi * 32 / 320e-6, rel=1e-5)
    assert abs(jitter.pump_to_output(loop, 640e-6, 32)[0]) == pytest.approx(abs(transfer[0]) / 2, rel=1e-9)


def test_resistor_noise_on_an_open_loop_is_k_over_j_f():
    grid = np.array([1e5, 1e6])
    loop = np.zeros(2, dtype=complex)
    transfer = jitter.resistor_to_output(loop, np.ones(2), 100e6, grid)
    # a 1 V/sqrt(Hz) source at 100 MHz/V and 1 MHz moves the phase by 100 rad/sqrt(Hz), lagging
    assert transfer[1] == pytest.approx(-100j, rel=1e-12)
    assert transfer[0] == pytest.approx(-1000j, rel=1e-12)
    density = jitter.phase_density([4e-18, 4e-18], transfer)
    assert density[1] == pytest.approx(4e-14, rel=1e-12)


def test_resistor_noise_is_suppressed_in_band():
    grid = np.array([1e4])
    loop = jitter.loop_gain(first_order(1e6), grid)
    transfer = jitter.resistor_to_output(loop, np.ones(1), 100e6, grid)
    # K/(j f) 1/(1+G) -> K/fc well inside the loop
    assert abs(transfer[0]) == pytest.approx(100e6 / 1e6, rel=1e-3)


# switching points

def test_aliases_count_the_images_inside_the_table():
    table = np.logspace(3, 9, 61)
    flat = np.full(table.size, 1e-16)
    # at 1 MHz with edges at 100 MHz the images m 100 MHz - 1 MHz (m = 1 to 10) and + 1 MHz (m = 1 to 9) lie below 1 GHz
    assert jitter.aliases([1e6], table, flat, 100e6)[0] == pytest.approx(19e-16, rel=1e-9)


def test_folded_white_noise_keeps_its_variance():
    table = np.logspace(3, 11, 801)
    top = 10e9
    density = np.where(table <= top, 1e-18, 1e-30)
    rate = 2e9
    grid = np.logspace(3, math.log10(rate / 2), 4001)
    folded = jitter.baseband(grid, table, density) + jitter.aliases(grid, table, density, rate)
    # a white band of 10 GHz sampled at 2 GHz lies flat on 0 to 1 GHz at 10 times the density
    assert np.median(folded) == pytest.approx(1e-17, rel=0.02)


def switching(path, loop, slew=1e9):
    table = np.logspace(3, 11, 81)
    density = np.where(table < 1e9, 1e-16, 1e-40)
    return jitter.switching_point([1e6], table, density, slew, path, loop, 2e9, 125e6)


def test_switching_points_on_each_path():
    open_loop, tight = np.array([0j]), np.array([1e9 + 0j])
    base = 1e-16 / 1e18
    # output side: the node's own edges at 2 GHz fold nothing below 1 GHz of table
    assert switching("output", open_loop)[0] == pytest.approx(base, rel=1e-6)
    # feedback side: nothing through an open loop, everything with its 125 MHz images inside the loop
    assert switching("feedback", open_loop)[0] == pytest.approx(0.0, abs=1e-40)
    fed = switching("feedback", tight)[0]
    assert fed == pytest.approx(base * 15, rel=1e-6)
    # shared: in band its own baseband cancels and the feedback images remain
    assert switching("shared", tight)[0] == pytest.approx(base * 14, rel=1e-6)
    assert switching("shared", open_loop)[0] == pytest.approx(base, rel=1e-6)
    assert switching("output", open_loop, slew=2e9)[0] == pytest.approx(base / 4, rel=1e-6)


def test_a_bad_path_or_slew_fails():
    with pytest.raises(ValueError):
        switching("input", np.array([0j]))
    with pytest.raises(ValueError):
        switching("output", np.array([0j]), slew=0.0)
    with pytest.raises(ValueError):
        switching("output", np.array([0j]), slew=-1e9)


def test_offsets_at_or_beyond_the_edge_rate_fail():
    table = np.logspace(3, 11, 81)
    with pytest.raises(ValueError):
        jitter.aliases([130e6], table, np.ones(table.size), 125e6)


def test_aliases_are_even_about_half_the_edge_rate():
    table = np.logspace(3, 11, 81)
    density = 1e-16 * (1e6 / table)
    below = jitter.baseband([50e6], table, density) + jitter.aliases([50e6], table, density, 120e6)
    above = jitter.baseband([70e6], table, density) + jitter.aliases([70e6], table, density, 120e6)
    assert below[0] == pytest.approx(above[0], rel=1e-9)


# worst over lock points

def test_worst_is_picked_in_either_order():
    assert jitter.worst([0.61, 0.71, 0.53]) == (0.71, 1)
    assert jitter.worst([0.71, 0.61, 0.53]) == (0.71, 0)
    assert jitter.worst([0.53, 0.61, 0.71]) == (0.71, 2)


# garbled input

@pytest.mark.parametrize("values", [None, [], [1e-12, float("nan")], [1e-12, -1e-13]])
def test_missing_empty_nan_or_negative_densities_fail(values):
    with pytest.raises(ValueError):
        jitter.rms_jitter_s([1e4, 1e5], values, CARRIER_HZ)


@pytest.mark.parametrize("values", [None, [], [0.5, float("nan")], [0.5, -0.1]])
def test_missing_empty_nan_or_negative_worst_cases_fail(values):
    with pytest.raises(ValueError):
        jitter.worst(values)


def test_bad_offsets_or_carrier_fail():
    with pytest.raises(ValueError):
        jitter.rms_jitter_s([1e5, 1e4], [1e-12, 1e-12], CARRIER_HZ)
    with pytest.raises(ValueError):
        jitter.rms_jitter_s([1e4, 1e5], [1e-12, 1e-12], 0.0)
    with pytest.raises(ValueError):
        jitter.rms_jitter_s([1e4, 1e5], [1e-12], CARRIER_HZ)
    with pytest.raises(ValueError):
        jitter.band_jitter_s(lambda f: np.full(f.shape, float("nan")), CARRIER_HZ)
