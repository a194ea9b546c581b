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

def test_levels_need_every_stage_with_an_operating_point_and_fail_on_a_garbled_line():
    printed = [stage.name for stage in loop_noise.STAGES if stage.method != "held"]
    good = "\n".join(f"level {name} 0.9" for name in printed)
    assert set(loop_noise.read_levels(good, 1.8)) == set(printed)
    with pytest.raises(SystemExit):
        loop_noise.read_levels(good.rsplit("\n", 1)[0], 1.8)
    with pytest.raises(SystemExit):
        loop_noise.read_levels(good + "\nlevel divider", 1.8)
    with pytest.raises(SystemExit):
        loop_noise.read_levels(good.replace("0.9", "nan", 1), 1.8)
    # a held stage sits at its hold and prints no level
    with pytest.raises(SystemExit):
        loop_noise.read_levels(good + "\nlevel tspc_q1 0.9", 1.8)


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


def anchors(volts=0.9):
    return {stage.name: {node: volts for node in loop_noise.ANCHORS} for stage in loop_noise.STAGES
            if stage.method != "free"}


def test_deck_holds_no_klu_and_runs_single_threaded():
    text = loop_noise.noise_deck("h.spice", "n.spice", 1.8, 1.6, [0.85, 0.9], anchors())
    assert ".options sparse" in text and "set num_threads=1" in text and "klu" not in text.lower()
    assert text.count("wrdata pump_noise") == 2
    assert all(f"wrdata noise_{stage.name}.txt {stage.spectrum}" in text for stage in loop_noise.STAGES)


def test_deck_fails_without_every_anchor():
    partial = anchors()
    del partial["tspc_q1"]["xdiv.y1"]
    with pytest.raises(ValueError):
        loop_noise.noise_deck("h.spice", "n.spice", 1.8, 1.6, [0.9], partial)
    with pytest.raises(ValueError):
        loop_noise.noise_deck("h.spice", "n.spice", 1.8, 1.6, [0.9], {})


def test_a_held_stage_reads_its_input_referred_noise_through_its_own_hold():
    stage = next(stage for stage in loop_noise.STAGES if stage.name == "tspc_q1")
    assert stage.method == "held" and stage.spectrum == "inoise_spectrum"
    assert stage.input_source == "vforce_xdiv_q1" and stage.noise_output == "v(force_xdiv_q1,xdiv.q1)"
    text = loop_noise.noise_deck("h.spice", "n.spice", 1.8, 1.6, [0.9], anchors())
    assert "rforce_xdiv_q1 force_xdiv_q1 xdiv.q1 1e+12 noisy=0" in text
    assert "noise v(force_xdiv_q1,xdiv.q1) vforce_xdiv_q1" in text
    free = next(stage for stage in loop_noise.STAGES if stage.name == "buffer_first")
    assert free.spectrum == "onoise_spectrum"


# stages and their edges

INVERTING = ("buffer_drive", "buffer_output", "tap", "tspc_q1", "tspc_ck2", "tspc_q2", "tspc_ck3", "tspc_q3",
             "tspc_ck4", "tspc_y4", "tspc_q4", "fb_inverter", "fb_driver")


def test_each_edge_to_fb_inverts_the_one_before_and_fb_rises():
    by_name = {stage.name: stage for stage in loop_noise.STAGES}
    chain = ["buffer_drive", "tap", "tspc_q1", "tspc_ck2", "tspc_q2", "tspc_ck3", "tspc_q3", "tspc_ck4", "tspc_y4",
             "tspc_q4", "fb_inverter", "fb_driver"]
    for before, after in zip(chain, chain[1:]):
        assert {by_name[before].edge, by_name[after].edge} == {"rise", "fall"}, (before, after)
    assert by_name["fb_driver"].edge == "rise" and by_name["fb_driver"].output == "fb"
    assert by_name["buffer_output"].edge == by_name["tap"].edge == "rise"


def test_stages_sit_on_their_paths():
    paths = {stage.name: stage.path for stage in loop_noise.STAGES}
    assert paths["buffer_output"] == "output"
    assert all(paths[name] == "shared" for name in ("divider", "buffer_pair", "buffer_first", "buffer_drive"))
    assert all(paths[name] == "feedback" for name in INVERTING[2:])
    for stage in loop_noise.STAGES:
        assert stage.method in loop_noise.METHODS and stage.edge in loop_noise.EDGES
        if stage.method != "free":
            assert stage.edge != "either" and stage.output in loop_noise.ANCHORS


# anchors from the divider deck's transient

def write_slews(folder, vdd=1.8, period=500e-12, lag=0.0):
    """slews.txt with every vector a triangle wave; fb's and ph0's edges at their own lag."""
    t = np.arange(0, 4e-9, 1e-12)
    phase = np.mod(t / period, 1.0)
    wave = vdd * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)
    columns = {name: wave for name in loop_noise.SLEW_VECTORS}
    columns["divided"] = wave - vdd / 2
    late = np.mod((t - lag) / period, 1.0)
    columns["v(fb)"] = vdd * np.where(late < 0.5, 2 * late, 2 - 2 * late)
    names = list(loop_noise.SLEW_VECTORS)
    rows = [" ".join(["time", *names])]
    rows += [" ".join(f"{value:.12e}" for value in (t[i], *(columns[name][i] for name in names))) for i in range(t.size)]
    (folder / "slews.txt").write_text("\n".join(rows) + "\n")
    return t, period


def test_anchors_sit_at_each_stage_s_own_crossing(tmp_path):
    vdd = 1.8
    # every wave a 500 ps triangle, fb 50 ps late
    write_slews(tmp_path, vdd, lag=50e-12)
    found = loop_noise.anchor_values(tmp_path, vdd)
    assert set(found) == {stage.name for stage in loop_noise.STAGES if stage.method != "free"}
    # the tap rises through vdd/2 a quarter period in, where fb is 0.15 of a period in and at 0.3 vdd
    assert found["tap"]["fbclk"] == pytest.approx(vdd / 2, abs=1e-3)
    assert found["tap"]["fb"] == pytest.approx(0.3 * vdd, abs=2e-3)
    # q1 falls through vdd/2 three quarters in, where fb is still falling at 0.7 vdd
    assert found["tspc_q1"]["fb"] == pytest.approx(0.7 * vdd, abs=2e-3)
    # fb's own rise comes 50 ps after the others', which then stand at 0.7 vdd
    assert found["fb_driver"]["fb"] == pytest.approx(vdd / 2, abs=1e-3)
    assert found["fb_driver"]["xdiv.q4"] == pytest.approx(0.7 * vdd, abs=2e-3)


def test_slews_take_the_stage_s_own_direction(tmp_path):
    vdd = 1.8
    t = np.arange(0, 4e-9, 1e-12)
    # a sawtooth rising over 400 ps and falling over 100 ps
    phase = np.mod(t / 500e-12, 1.0)
    wave = vdd * np.where(phase < 0.8, phase / 0.8, (1 - phase) / 0.2)
    names = list(loop_noise.SLEW_VECTORS)
    columns = [wave - vdd / 2 if name == "divided" else wave for name in names]
    rows = [" ".join(["time", *names])]
    rows += [" ".join(f"{value:.12e}" for value in (t[i], *(column[i] for column in columns))) for i in range(t.size)]
    (tmp_path / "slews.txt").write_text("\n".join(rows) + "\n")
    slews = loop_noise.read_slews(tmp_path, vdd)
    assert slews["tap"] == pytest.approx(vdd / 400e-12, rel=0.01)
    assert slews["tspc_q1"] == pytest.approx(vdd / 100e-12, rel=0.01)
    assert slews["buffer_first"] == pytest.approx(vdd / 400e-12, rel=0.01)


def test_a_missing_anchor_vector_fails(tmp_path):
    write_slews(tmp_path)
    text = (tmp_path / "slews.txt").read_text().replace("v(xdiv.y4)", "v(xdiv.z4)", 1)
    (tmp_path / "slews.txt").write_text(text)
    with pytest.raises(SystemExit):
        loop_noise.anchor_values(tmp_path, 1.8)


def test_a_held_stage_without_its_input_referred_spectrum_fails(tmp_path):
    write_slews(tmp_path)
    frequency = np.logspace(3, 11, 41)
    for stage in loop_noise.STAGES:
        vector = "onoise_spectrum"
        rows = [f"frequency {vector}"] + [f"{f:.6e} 1e-8" for f in frequency]
        (tmp_path / f"noise_{stage.name}.txt").write_text("\n".join(rows) + "\n")
    log = "\n".join(f"level {stage.name} 0.9" for stage in loop_noise.STAGES if stage.method != "held")
    with pytest.raises(SystemExit):
        loop_noise.read_switching_noise(tmp_path, log, 1.8)
    for stage in loop_noise.STAGES:
        rows = [f"frequency {stage.spectrum}"] + [f"{f:.6e} 1e-8" for f in frequency]
        (tmp_path / f"noise_{stage.name}.txt").write_text("\n".join(rows) + "\n")
    found = loop_noise.read_switching_noise(tmp_path, log, 1.8)
    assert [point.stage.name for point in found] == [stage.name for stage in loop_noise.STAGES]
    assert found[0].density[0] == pytest.approx(1e-16)


def test_stages_before_fbb_hold_the_flip_flop_s_clock_low():
    text = loop_noise.noise_deck("h.spice", "n.spice", 1.8, 1.6, [0.9], anchors(0.9))
    blocks = text.split("noise v(")
    order = [stage for stage in loop_noise.STAGES]
    found = {}
    for stage in order:
        head = next(index for index, block in enumerate(blocks) if block.startswith(stage.noise_output[2:]))
        found[stage.name] = "alter vforce_xdiv_fbb dc = 0.000000" in blocks[head - 1]
    assert found["tspc_q4"] and found["tspc_q1"] and found["tap"]
    assert not found["fb_inverter"] and not found["fb_driver"]
