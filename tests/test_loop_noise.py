import math

import numpy as np
import pytest

import model
from pllbench import loop_noise
from pllmeas.edges import edge_slew

DRAWN = model.FilterValues(r1=11e3, c1=55e-12, c2=0.5e-12, r3=1.2e3, c3=0.5e-12, r4=1.0e3, c4=2.4e-12)


# filter resistors to the wells

def test_resistor_noise_at_low_frequency_divides_over_the_capacitors():
    network = model.LoopFilter(DRAWN)
    s = np.array([2j * math.pi * 10.0])
    total = DRAWN.c1 + DRAWN.c2 + DRAWN.c3 + DRAWN.c4
    # a series source splits over the capacitors on its two sides
    assert abs(network.resistor_to_well(s, "r1")[0]) == pytest.approx(DRAWN.c1 / total, rel=1e-6)
    assert abs(network.resistor_to_well(s, "r3")[0]) == pytest.approx((DRAWN.c1 + DRAWN.c2) / total, rel=1e-6)
    assert abs(network.resistor_to_well(s, "r4")[0]) == pytest.approx((total - DRAWN.c4) / total, rel=1e-6)


def test_resistor_noise_falls_past_the_filter_poles():
    network = model.LoopFilter(DRAWN)
    s = np.array([2j * math.pi * 1e9])
    assert abs(network.resistor_to_well(s, "r1")[0]) < 1e-3


def test_an_unknown_resistor_fails():
    with pytest.raises(ValueError):
        model.LoopFilter(DRAWN).resistor_to_well(np.array([1j]), "r2")


def test_thermal_density_is_4ktr():
    assert loop_noise.thermal_density(1e3, 26.85) == pytest.approx(4 * 1.380649e-23 * 300 * 1e3, rel=1e-9)
    assert loop_noise.thermal_density(1e3, 125) / loop_noise.thermal_density(1e3, -40) == pytest.approx(398.15 / 233.15)
    for ohm, celsius in ((0.0, 27), (-1e3, 27), (float("nan"), 27), (1e3, -300)):
        with pytest.raises(ValueError):
            loop_noise.thermal_density(ohm, celsius)


# slews

def test_slew_of_a_sine_is_two_pi_f_a():
    t = np.arange(0, 4e-9, 0.5e-12)
    v = 0.3 * np.sin(2 * math.pi * 2e9 * t)
    assert edge_slew(t, v, 0.0, 1e-9) == pytest.approx(2 * math.pi * 2e9 * 0.3, rel=1e-3)


def test_slew_is_the_slower_edge_in_either_order():
    # a sawtooth rising in 400 ps and falling in 100 ps, then the same mirrored
    period = np.array([0.0, 400e-12, 500e-12])
    t = np.concatenate([period + k * 500e-12 for k in range(8)])
    t = t + np.arange(t.size) * 1e-15
    v = np.tile([0.0, 1.0, 0.0], 8)
    assert edge_slew(t, v, 0.5, 0.0) == pytest.approx(1.0 / 400e-12, rel=0.01)
    assert edge_slew(t, 1 - v, 0.5, 0.0) == pytest.approx(1.0 / 400e-12, rel=0.01)


def test_slew_without_an_edge_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        edge_slew(t, np.full(t.size, 0.2), 0.9, 0.0)
    with pytest.raises(ValueError):
        edge_slew(t, np.full(t.size, np.nan), 0.9, 0.0)


# readers

def test_levels_need_every_stage_and_fail_on_a_garbled_line():
    good = "\n".join(f"level {stage.name} 0.9" for stage in loop_noise.STAGES)
    assert set(loop_noise.read_levels(good, 1.8)) == {stage.name for stage in loop_noise.STAGES}
    with pytest.raises(SystemExit):
        loop_noise.read_levels(good.rsplit("\n", 1)[0], 1.8)
    with pytest.raises(SystemExit):
        loop_noise.read_levels(good + "\nlevel divider", 1.8)
    with pytest.raises(SystemExit):
        loop_noise.read_levels(good.replace("0.9", "nan", 1), 1.8)


def test_temperature_must_be_the_corner():
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    assert loop_noise.read_temperature(log, 125.0) == 125.0
    with pytest.raises(SystemExit):
        loop_noise.read_temperature(log, 27.0)
    with pytest.raises(SystemExit):
        loop_noise.read_temperature("", 27.0)


def test_a_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(SystemExit):
        loop_noise.read_pump_noise(tmp_path, [0.9])
    (tmp_path / "pump_noise0.txt").write_text(" frequency onoise_spectrum\n 1e3 1e-11\n 1e4 -1e-11\n")
    with pytest.raises(SystemExit):
        loop_noise.read_pump_noise(tmp_path, [0.9])


def test_pump_noise_interpolates_in_log_log_and_refuses_offsets_outside():
    frequency = np.logspace(3, 8, 51)
    noise = loop_noise.PumpNoise(0.9, frequency, 1e-21 * 1e3 / frequency + 1e-22)
    assert noise.at([1e5])[0] == pytest.approx(1e-21 * 1e-2 + 1e-22, rel=1e-3)
    with pytest.raises(ValueError):
        noise.at([1e9])


def test_deck_holds_no_klu_and_runs_single_threaded():
    text = loop_noise.noise_deck("h.spice", "n.spice", 1.8, 1.6, [0.85, 0.9])
    assert ".options sparse" in text and "set num_threads=1" in text and "klu" not in text.lower()
    assert text.count("wrdata pump_noise") == 2
    assert all(f"wrdata noise_{stage.name}.txt" in text for stage in loop_noise.STAGES)
