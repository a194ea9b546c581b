import math

import numpy as np
import pytest

from pllmeas import phase_noise as pn

BOLTZMANN_4KT = 4 * 1.380649e-23 * 300.0
QMAX = 3e-12
CHARGE = 20e-15
GRID = 2 * math.pi * np.arange(32) / 32


def sine_isf():
    return pn.isf_from_kicks(GRID, np.sin(GRID) * CHARGE / QMAX, CHARGE, QMAX)


def closed_form(white, gamma_rms, qmax, offset):
    return 10 * math.log10(gamma_rms ** 2 * white / (2 * qmax ** 2 * (2 * math.pi * offset) ** 2))


# ISF from kicks

def test_sine_isf_mean_and_rms():
    isf = sine_isf()
    assert isf.rms == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert isf.dc == pytest.approx(0, abs=1e-9)
    assert isf.gamma[8] == pytest.approx(1.0)


def test_isf_scales_with_charge_and_qmax():
    shifts = np.sin(GRID) * CHARGE / QMAX
    assert pn.isf_from_kicks(GRID, shifts, 2 * CHARGE, QMAX).rms == pytest.approx(1 / (2 * math.sqrt(2)), rel=1e-3)
    assert pn.isf_from_kicks(GRID, shifts, CHARGE, 2 * QMAX).rms == pytest.approx(math.sqrt(2), rel=1e-3)


def test_isf_sorted_and_wrapped():
    phases = np.mod(GRID + 1.0, 2 * math.pi) + np.where(GRID > 3, 2 * math.pi, 0)
    isf = pn.isf_from_kicks(phases, np.cos(phases) * CHARGE / QMAX, CHARGE, QMAX)
    assert np.all(np.diff(isf.theta) > 0) and isf.theta[0] >= 0 and isf.theta[-1] < 2 * math.pi
    assert np.allclose(isf.gamma, np.cos(isf.theta))


def test_isf_dc():
    isf = pn.isf_from_kicks(GRID, (0.3 + np.sin(GRID)) * CHARGE / QMAX, CHARGE, QMAX)
    assert isf.dc == pytest.approx(0.3, rel=1e-6)
    assert isf.rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=1e-3)


@pytest.mark.parametrize("phases, shifts, charge, qmax", [
    (None, np.zeros(32), CHARGE, QMAX),
    ([], [], CHARGE, QMAX),
    (GRID, np.full(32, math.nan), CHARGE, QMAX),
    (GRID, np.zeros(31), CHARGE, QMAX),
    (GRID, np.zeros(32), 0.0, QMAX),
    (GRID, np.zeros(32), CHARGE, -QMAX),
    (GRID, np.zeros(32), CHARGE, math.nan),
    (np.zeros(32), np.zeros(32), CHARGE, QMAX),
    ("garbled", np.zeros(32), CHARGE, QMAX),
])
def test_isf_refuses_bad_input(phases, shifts, charge, qmax):
    with pytest.raises(ValueError):
        pn.isf_from_kicks(phases, shifts, charge, qmax)


# shifts from zero crossings

def crossing_trains(shifts_s, period=250e-12, kick_every=4, count=24, lead=3):
    """A reference run's crossings and a kicked twin whose crossings move by shifts_s after each kick."""
    reference = np.arange(lead + kick_every * count + kick_every + 1) * period * (1 + 1 / (kick_every * count) * 0)
    kicks = (lead + kick_every * np.arange(count)) * period + 0.3 * period
    kicked = reference.copy()
    for time, shift in zip(kicks, shifts_s):
        kicked[reference > time] += shift
    return kicked, reference, kicks


def test_kick_shift_sign_and_size():
    period = 250e-12
    moves = np.linspace(-2e-15, 3e-15, 24)
    kicked, reference, kicks = crossing_trains(moves)
    phases, shifts, found = pn.kick_shifts(kicked, reference, kicks, 1)
    assert found == pytest.approx(period)
    # crossings that come earlier are a phase advance
    assert shifts == pytest.approx(-2 * math.pi * moves / period, rel=1e-6)
    assert np.allclose(phases, 2 * math.pi * 0.3, atol=1e-3)


def test_kick_shift_ignores_the_settling_crossings():
    period = 250e-12
    moves = np.full(24, 1e-15)
    kicked, reference, kicks = crossing_trains(moves)
    # the first crossing after each kick still rings
    for time in kicks:
        kicked[np.nonzero(reference > time)[0][0]] += 5e-15
    _, shifts, _ = pn.kick_shifts(kicked, reference, kicks, 1)
    assert shifts == pytest.approx(np.full(24, -2 * math.pi * 1e-15 / period), rel=1e-6)
    _, unskipped, _ = pn.kick_shifts(kicked, reference, kicks, 0)
    assert not np.allclose(unskipped, shifts)


def test_kick_shift_from_one_crossing_a_window():
    # 3 cycles a kick with 2 left out reads the third crossing alone; the two that still ring are ignored
    period = 250e-12
    moves = np.linspace(3e-15, -1e-15, 32)
    kicked, reference, kicks = crossing_trains(moves, kick_every=3, count=32)
    for time in kicks:
        after = np.nonzero(reference > time)[0]
        kicked[after[0]] += 30e-15
        kicked[after[1]] += 6e-15
    _, shifts, _ = pn.kick_shifts(kicked, reference, kicks, 2)
    assert shifts == pytest.approx(-2 * math.pi * moves / period, rel=1e-6)
    with pytest.raises(ValueError):
        pn.kick_shifts(kicked, reference, kicks, 3)


@pytest.mark.parametrize("change", ["short", "nan", "strayed", "no_lead", "order"])
def test_kick_shifts_refuse_bad_input(change):
    kicked, reference, kicks = crossing_trains(np.zeros(24))
    if change == "short":
        kicks = np.append(kicks, kicks[-1] + 1e-12)
    elif change == "nan":
        kicked[5] = math.nan
    elif change == "strayed":
        kicked[10:] += 100e-12
    elif change == "no_lead":
        kicks = kicks - kicks[0] + 1e-12
    elif change == "order":
        kicks = kicks[::-1]
    with pytest.raises(ValueError):
        pn.kick_shifts(kicked, reference, kicks, 1)


def test_rising_crossings():
    time = np.linspace(0, 1e-9, 4001)
    found = pn.rising_crossings(time, np.sin(2 * math.pi * 4e9 * time - 0.5))
    expected = (0.5 / (2 * math.pi) + np.arange(4)) / 4e9
    assert found == pytest.approx(expected, abs=1e-15)
    # falling edges are not rising ones
    assert pn.rising_crossings(time, -np.sin(2 * math.pi * 4e9 * time - 0.5))[0] == pytest.approx(expected[0] + 125e-12, abs=1e-15)
    with pytest.raises(ValueError):
        pn.rising_crossings(time, np.zeros(10))
    with pytest.raises(ValueError):
        pn.rising_crossings(time[::-1], np.zeros(time.size))


# phase noise

def test_white_closed_form():
    isf = sine_isf()
    white = BOLTZMANN_4KT / 100.0
    source = pn.EffectiveSource("r", white, isf.rms)
    level = pn.white_dbc_per_hz([source], QMAX, 1e6)
    assert level == pytest.approx(closed_form(white, 1 / math.sqrt(2), QMAX, 1e6), abs=0.1)
    # 20 dB a decade
    assert pn.white_dbc_per_hz([source], QMAX, 1e7) == pytest.approx(level - 20, abs=1e-9)


def test_factor_of_two_moves_six_db():
    isf = sine_isf()
    white = 1e-22
    base = pn.white_dbc_per_hz([pn.EffectiveSource("r", white, isf.rms)], QMAX, 1e6)
    assert pn.white_dbc_per_hz([pn.EffectiveSource("r", white, isf.rms)], 2 * QMAX, 1e6) == pytest.approx(base - 6.02, abs=0.01)
    doubled = pn.isf_from_kicks(GRID, np.sin(GRID) * CHARGE / QMAX, 2 * CHARGE, QMAX)
    assert pn.white_dbc_per_hz([pn.EffectiveSource("r", white, doubled.rms)], QMAX, 1e6) == pytest.approx(base - 6.02, abs=0.01)


def test_sources_add_in_power():
    one = pn.EffectiveSource("a", 1e-22, 0.5)
    level = pn.white_dbc_per_hz([one], QMAX, 1e6)
    assert pn.white_dbc_per_hz([one, pn.EffectiveSource("b", 3e-22, 0.5)], QMAX, 1e6) == pytest.approx(level + 6.02, abs=0.01)


def test_effective_isf_of_a_gated_source():
    isf = sine_isf()
    # on for the half cycle where the ISF is positive: mean 1/pi, rms 1/2
    density = np.where(np.sin(GRID) > 0, 4e-22, 0.0)
    gamma, dc, rms, peak = pn.effective_isf(isf, GRID, density)
    assert peak == pytest.approx(4e-22)
    assert dc == pytest.approx(1 / math.pi, rel=0.02)
    assert rms == pytest.approx(0.5, rel=0.01)
    # a constant source keeps the ISF as it is
    _, dc, rms, _ = pn.effective_isf(isf, GRID, np.full(32, 1e-22))
    assert dc == pytest.approx(0, abs=1e-9) and rms == pytest.approx(isf.rms)
    # the other half cycle turns the mean's sign
    _, dc, _, _ = pn.effective_isf(isf, GRID, np.where(np.sin(GRID) < 0, 4e-22, 0.0))
    assert dc == pytest.approx(-1 / math.pi, rel=0.02)


@pytest.mark.parametrize("theta, density", [
    (GRID, np.zeros(32)),
    (GRID, np.full(32, -1e-22)),
    (GRID, np.full(31, 1e-22)),
    (GRID[::-1], np.full(32, 1e-22)),
    (GRID, np.full(32, math.nan)),
    ([], []),
])
def test_effective_isf_refuses_bad_input(theta, density):
    with pytest.raises(ValueError):
        pn.effective_isf(sine_isf(), theta, density)


def test_flicker_corner():
    assert pn.flicker_corner_hz(400e3, 0.2, 0.5) == pytest.approx(64e3)
    assert pn.flicker_corner_hz(400e3, -0.2, 0.5) == pytest.approx(64e3)
    # one source: the corner where both parts meet is the formula's
    source = pn.EffectiveSource("m", 1e-21, 0.5, 1e-21 * 400e3, 0.2)
    corner = pn.upconverted_corner_hz([source])
    assert corner == pytest.approx(64e3)
    white = pn.white_dbc_per_hz([source], QMAX, corner)
    assert pn.flicker_dbc_per_hz([source], QMAX, corner) == pytest.approx(white)
    assert pn.flicker_dbc_per_hz([source], QMAX, corner / 10) == pytest.approx(white + 30)
    with pytest.raises(ValueError):
        pn.flicker_corner_hz(400e3, 0.2, 0)
    with pytest.raises(ValueError):
        pn.flicker_corner_hz(math.nan, 0.2, 0.5)


def test_figure_of_merit():
    # -120 dBc/Hz at 1 MHz from 4 GHz with 2 mW
    assert pn.figure_of_merit_db(-120, 4e9, 1e6, 2e-3) == pytest.approx(-120 - 72.04 + 3.01, abs=0.01)
    with pytest.raises(ValueError):
        pn.figure_of_merit_db(-120, 4e9, 1e6, 0)
    with pytest.raises(ValueError):
        pn.figure_of_merit_db(math.nan, 4e9, 1e6, 2e-3)


def test_worst_in_both_orders():
    assert pn.worst({"band 3": -185.0, "band 7": -190.0}) == ("band 3", -185.0)
    assert pn.worst({"band 7": -190.0, "band 3": -185.0}) == ("band 3", -185.0)
    with pytest.raises(ValueError):
        pn.worst({})
    with pytest.raises(ValueError):
        pn.worst({"band 3": math.nan})


def test_sources_refuse_bad_input():
    with pytest.raises(ValueError):
        pn.white_dbc_per_hz([], QMAX, 1e6)
    with pytest.raises(ValueError):
        pn.white_dbc_per_hz([pn.EffectiveSource("a", math.nan, 0.5)], QMAX, 1e6)
    with pytest.raises(ValueError):
        pn.white_dbc_per_hz([pn.EffectiveSource("a", -1e-22, 0.5)], QMAX, 1e6)
    with pytest.raises(ValueError):
        pn.white_dbc_per_hz([pn.EffectiveSource("a", 1e-22, 0.5)], QMAX, 0)


# slow nodes

def flat_node(name="node", gain=100e6, thermal=1e-16, flicker=0.0, offsets=(1e2, 1e4, 1e6, 1e8)):
    offsets = np.array(offsets)
    return pn.NodeSource(name, gain, tuple(offsets), tuple(np.full(offsets.size, thermal)),
                         tuple(flicker / offsets if flicker else np.zeros(offsets.size)))


def test_node_phase_noise_closed_form():
    # 100 MHz/V on 1e-16 V^2/Hz at 1 MHz: S_phi = 1e16 * 1e-16 / 1e12, L = half of it
    assert 10 * math.log10(pn.node_phase_density(100e6, 1e-16, 1e6)) == pytest.approx(-123.01, abs=0.01)
    # twice the gain is 6 dB, twice the density 3 dB, the gain's sign nothing, a decade down 20 dB
    base = pn.node_phase_density(100e6, 1e-16, 1e6)
    assert pn.node_phase_density(200e6, 1e-16, 1e6) == pytest.approx(4 * base)
    assert pn.node_phase_density(100e6, 2e-16, 1e6) == pytest.approx(2 * base)
    assert pn.node_phase_density(-100e6, 1e-16, 1e6) == pytest.approx(base)
    assert pn.node_phase_density(100e6, 1e-16, 1e5) == pytest.approx(100 * base)


@pytest.mark.parametrize("gain, density, offset", [
    (math.nan, 1e-16, 1e6), ("fast", 1e-16, 1e6), (100e6, -1e-16, 1e6), (100e6, math.nan, 1e6), (100e6, 1e-16, 0.0),
    (100e6, 1e-16, -1e6),
])
def test_node_phase_noise_refuses_bad_input(gain, density, offset):
    with pytest.raises(ValueError):
        pn.node_phase_density(gain, density, offset)


def test_node_densities_between_and_beyond_the_points():
    # a 1/f flicker and a first-order roll-off above 1 MHz, read on and between the points and past both ends
    offsets = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    thermal = 1e-16 / (1 + (offsets / 1e6) ** 2)
    node = pn.NodeSource("n", 1e6, tuple(offsets), tuple(thermal), tuple(1e-12 / offsets))
    between_thermal, between_flicker = pn.node_densities(node, [3.1623e3, 1e2, 1e8])
    assert between_flicker == pytest.approx(1e-12 / np.array([3.1623e3, 1e2, 1e8]), rel=1e-4)
    assert between_thermal[0] == pytest.approx(1e-16, rel=1e-4)
    assert between_thermal[1] == pytest.approx(1e-16, rel=1e-4)
    # past the last point the last slope, about -20 dB a decade, carries on
    assert between_thermal[2] == pytest.approx(thermal[-1] * (thermal[-1] / thermal[-2]), rel=1e-9)


@pytest.mark.parametrize("change", ["short", "unsorted", "negative", "nan", "partly_zero_flicker", "zero_thermal"])
def test_node_densities_refuse_bad_tables(change):
    offsets, thermal, flicker = [1e3, 1e4, 1e5], [1e-16, 1e-16, 1e-16], [1e-15, 1e-16, 1e-17]
    if change == "short":
        thermal = thermal[:2]
    elif change == "unsorted":
        offsets = [1e4, 1e3, 1e5]
    elif change == "negative":
        flicker = [1e-15, -1e-16, 1e-17]
    elif change == "nan":
        thermal = [1e-16, math.nan, 1e-16]
    elif change == "partly_zero_flicker":
        flicker = [1e-15, 0.0, 1e-17]
    elif change == "zero_thermal":
        thermal = [0.0, 0.0, 0.0]
    with pytest.raises(ValueError):
        pn.node_densities(pn.NodeSource("n", 1e6, tuple(offsets), tuple(thermal), tuple(flicker)), [1e4])


def test_node_with_no_flicker_reads_zero():
    thermal, flicker = pn.node_parts(flat_node(), [1e3, 1e5])
    assert np.all(flicker == 0)
    assert thermal == pytest.approx(pn.node_phase_density(100e6, 1e-16, np.array([1e3, 1e5])))


def test_whole_corner_of_a_node_alone():
    # S_v = s + c/f on a node gives L_flicker / L_thermal = c / (s f), so the corner is c / s
    node = flat_node(thermal=1e-16, flicker=1e-16 * 20e3)
    corner = pn.whole_corner_hz(lambda offsets: pn.node_parts(node, offsets))
    assert corner == pytest.approx(20e3, rel=1e-6)


def test_whole_corner_of_device_and_node():
    # device: W / f^2 with a 10 kHz corner; node: thermal K^2 s / 2f^2 and flicker K^2 c / 2f^3
    white, device_corner = 1e-13 * 1e12, 10e3
    node = flat_node(gain=100e6, thermal=1e-17, flicker=1e-17 * 50e3)
    def parts(offsets):
        thermal, flicker = pn.node_parts(node, offsets)
        return white / offsets ** 2 + thermal, white * device_corner / offsets ** 3 + flicker
    node_white = 100e6 ** 2 * 1e-17 / 2
    expected = (white * device_corner + node_white * 50e3) / (white + node_white)
    assert pn.whole_corner_hz(parts) == pytest.approx(expected, rel=1e-6)
    # a node with more flicker moves the corner up, never down
    louder = flat_node(gain=100e6, thermal=1e-17, flicker=1e-17 * 500e3)
    def louder_parts(offsets):
        thermal, flicker = pn.node_parts(louder, offsets)
        return white / offsets ** 2 + thermal, white * device_corner / offsets ** 3 + flicker
    assert pn.whole_corner_hz(louder_parts) > expected


def test_whole_corner_refuses_what_it_cannot_read():
    with pytest.raises(ValueError):
        pn.whole_corner_hz(lambda offsets: (offsets ** -2, 0 * offsets))
    with pytest.raises(ValueError):
        pn.whole_corner_hz(lambda offsets: (offsets ** -2, 1e12 * offsets ** -2))
    with pytest.raises(ValueError):
        pn.whole_corner_hz(lambda offsets: (math.nan * offsets, offsets ** -3))


# the flicker ISF's mean from a source that turns on sharply

def switching_source(points):
    """An ISF whose two lobes nearly cancel over a source that conducts for 0.4 of a cycle and turns on and off
    within about 1/32 of a cycle, loudest at its edges, as a pair device's flicker density is."""
    theta = 2 * math.pi * np.arange(points) / points
    centred = theta - 3.7
    gamma = np.sin(centred) + 0.1 * np.sin(2 * centred) + 0.2 * np.cos(theta)
    width = 2 * math.pi / 32 / 3.4
    on = 1 / (1 + np.exp(-(np.cos(centred) - math.cos(1.3)) / width))
    return theta, gamma, on * (0.05 + 4 * (1 - np.cos(centred)) ** 2)


def weighted_isf_mean(points, start=0, step=1):
    """Mean of Gamma times the root of the density, from every step-th of the points."""
    theta, gamma, density = switching_source(points)
    _, dc, _, peak = pn.effective_isf(pn.Isf(theta, gamma, 0.0, 1.0), theta[start::step], density[start::step])
    return dc * math.sqrt(peak)


def test_flicker_mean_converges_with_the_bias_points():
    # against 8192 points, 128 points and both their halves read the mean within 1%, 32 points' halves miss by 15%
    exact = weighted_isf_mean(8192)
    assert weighted_isf_mean(128) == pytest.approx(exact, rel=0.01)
    for start in (0, 1):
        assert weighted_isf_mean(128, start, 2) == pytest.approx(exact, rel=0.01)
    assert max(abs(weighted_isf_mean(32, start, 2) / exact - 1) for start in (0, 1)) > 0.15
