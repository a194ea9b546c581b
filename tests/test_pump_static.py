import re

import numpy as np
import pytest

from benches import pump
from pllbench import loop_blocks, pfd_drive
from pllmeas import phase

ICP = 318e-6


def charge(offset, zero, slope=ICP):
    return slope * (offset - zero)


# zero-charge offset

@pytest.mark.parametrize("zero", [12e-12, -7e-12])
def test_zero_offset_is_found_from_two_points(zero):
    first, second = (0.3e-12, charge(0.3e-12, zero)), (-42e-12, charge(-42e-12, zero))
    slope = phase.charge_slope(first, second)
    assert slope == pytest.approx(ICP, rel=1e-9)
    assert phase.zero_offset(*first, slope) == pytest.approx(zero, abs=1e-16)


def test_zero_offset_in_either_order():
    first, second = (1e-12, charge(1e-12, 5e-12)), (45e-12, charge(45e-12, 5e-12, 2 * ICP))
    assert phase.charge_slope(first, second) == phase.charge_slope(second, first)


def test_zero_offset_of_another_hold_uses_its_own_point():
    slope = phase.charge_slope((0.0, charge(0.0, 3e-12)), (40e-12, charge(40e-12, 3e-12)))
    assert phase.zero_offset(0.2e-12, charge(0.2e-12, -10e-12), slope) == pytest.approx(-10e-12, abs=1e-16)


def test_zero_offset_refuses_bad_points():
    with pytest.raises(ValueError, match="under 1 ps apart"):
        phase.charge_slope((1e-12, 1e-15), (1.5e-12, 2e-15))
    with pytest.raises(ValueError, match="finite"):
        phase.charge_slope((np.nan, 1e-15), (40e-12, 2e-15))
    with pytest.raises(ValueError, match="swapped"):
        phase.zero_offset(0.0, 1e-15, -ICP)
    with pytest.raises(ValueError, match="finite"):
        phase.zero_offset(0.0, np.inf, ICP)


# the bench's charge lines

def charge_log(zeros, second_offset=-40e-12):
    lines = ["Circuit: pump static error"]
    for edge in pump.EDGES:
        for hold in pump.HOLDS:
            lines.append(f"charge {edge} {hold} 1 3E-13 {charge(0.3e-12, zeros[edge][hold]):.6E}")
    for edge in pump.EDGES:
        lines.append(f"charge {edge} mid 2 {second_offset:.6E} {charge(second_offset, zeros[edge]['mid']):.6E}")
    return "\n".join(lines) + "\n"


ZEROS = {"slow": {"mid": 2e-12, "low": -9e-12, "high": 4e-12}, "fast": {"mid": -3e-12, "low": -12e-12, "high": -1e-12}}


def test_charges_give_each_hold_its_zero():
    found = pump.read_charges(charge_log(ZEROS))
    for edge in pump.EDGES:
        slope = phase.charge_slope(found[(edge, "mid", 1)], found[(edge, "mid", 2)])
        for hold in pump.HOLDS:
            assert phase.zero_offset(*found[(edge, hold, 1)], slope) == pytest.approx(ZEROS[edge][hold], abs=1e-15)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("charge fast low 1", "charge fast lo 1"), "garbled charge line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("charge slow high 1")), "slow edge at the high hold"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("charge fast mid 2")), "fast edge at the mid hold, run 2"),
    (lambda text: text + "charge slow mid 1 0 1E-15\n", "printed twice"),
    (lambda text: text.replace("charge slow low 1 3E-13", "charge slow low 1 3E-13x"), "garbled pin offset"),
    (lambda text: "", "no charge"),
])
def test_bad_charge_logs_fail(edit, message):
    with pytest.raises(SystemExit, match=message):
        pump.read_charges(edit(charge_log(ZEROS)))


@pytest.mark.parametrize("slow, fast", [(-7e-12, -12e-12), (12e-12, 7e-12)])
def test_worse_edge_in_either_order(slow, fast):
    assert phase.worst([slow, fast]) == (fast if abs(fast) > abs(slow) else slow)
    assert phase.worst([fast, slow]) == phase.worst([slow, fast])


def test_each_edge_is_read_in_its_own_cycle():
    text = pump.hold_circuit(1.8)
    points = re.search(r"vrefsource refsource 0 pwl\((.*)\)", text)[1].split()
    times = [float(re.match(r"\{([-+.0-9e]+)-offset/2\}", token)[1]) for token in points[2::2]]
    levels = [float(token) for token in points[3::2]]
    period = 1 / pump.REFERENCE_HZ
    for (edge, hold), cycle in pump.READ_CYCLES.items():
        start, end = times[4 * cycle], times[4 * cycle + 1]
        assert (levels[4 * cycle], levels[4 * cycle + 1]) == (0, 1.8)
        assert (start + end) / 2 == pytest.approx(pump.EDGE_S + cycle * period, abs=1e-14)
        assert 0.6 * (end - start) == pytest.approx(pump.EDGES[edge], rel=1e-5)
    assert pump.EDGES["slow"] == 4 * pump.EDGES["fast"]


# stated source and fb's fixture

def test_ramp_of_a_stated_rise():
    assert pfd_drive.ramp_s(100e-12) == pytest.approx(166.667e-12, rel=1e-5)
    assert pfd_drive.ramp_s(400e-12) == pytest.approx(4 * pfd_drive.ramp_s(100e-12))
    with pytest.raises(ValueError, match="not positive"):
        pfd_drive.ramp_s(0.0)


def test_reference_pwl_needs_a_rise_for_every_edge():
    with pytest.raises(ValueError, match="one rise time"):
        pfd_drive.reference_pwl(1.8, [2e-9, 10e-9], [100e-12], 8e-9)
    with pytest.raises(ValueError, match="one rise time"):
        pfd_drive.reference_pwl(1.8, [], [], 8e-9)


def test_reference_pulse_is_centred_on_its_middle():
    line = pfd_drive.reference_pulse(1.8, 1e-9, 100e-12, 8e-9).splitlines()[0]
    fields = re.search(r"pulse\((.*)\)", line)[1].split()
    start, rise = float(fields[2]), float(fields[3])
    assert start + rise / 2 == pytest.approx(1e-9, abs=1e-16)
    assert 0.6 * rise == pytest.approx(100e-12, rel=1e-5)


def test_feedback_shift_moves_the_source():
    text, start = pfd_drive.feedback(1.8, 2e-9, 8e-9, shift="+offset/2-align")
    assert f"{{{start:.6e}+offset/2-align}}" in text
    assert start == pytest.approx(2e-9 - pfd_drive.FEEDBACK_LEAD_S - 20e-12)


def test_model_decks_line_the_pins_up_first():
    pump_text = loop_blocks.pump_and_pfd_deck("h.spice", "n.spice", 1.8)
    assert pump_text.index("alter @vfbsource[pulse]") < pump_text.index("tran 1p 11n 0 5p") < pump_text.index("misaligned")
    assert pump_text.count("tran 1p 11n 0 5p") == 1
    wide_text = loop_blocks.wide_deck("h.spice", "n.spice", 1.8)
    assert wide_text.index('set align_start') < wide_text.index("while step lt")
    assert "let start = $align_start + (1)*probe" in wide_text


def test_reads_follow_the_settling_cycles_of_their_hold():
    ends = dict(zip(pump.HOLDS, [pump.HOLD_STARTS[hold] for hold in pump.HOLDS[1:]] + [pump.HOLD_CYCLES]))
    for (edge, hold), cycle in pump.READ_CYCLES.items():
        assert pump.HOLD_STARTS[hold] + pump.SETTLE_CYCLES[hold] <= cycle < ends[hold]
        if hold != "mid":
            assert pump.SETTLE_CYCLES[hold] >= 2
            assert f"{{{pump.HOLD_STARTS[hold]}*tref+1n}} {{{hold}}}" in pump.HOLD
    assert sorted(pump.READ_CYCLES.values()) == sorted(set(pump.READ_CYCLES.values()))


# static error with the pump into the filter at the loop's lock point

def test_lock_read_runs_twice_and_reads_its_last_cycle():
    control = pump.lock_control(8e-9, 0.9, ICP)
    assert control.count("tran 10p 1.600000e-08") == 2
    assert control.count("meas tran q_1 integ i(vmeter) from=8.000000e-09 to=1.600000e-08") == 1
    assert control.count("meas tran q_2 integ i(vmeter) from=8.000000e-09 to=1.600000e-08") == 1
    assert control.index("alterparam align") < control.index("q_1") < control.index("alterparam offset") < control.index("q_2")
    assert "nb_cp vcpout cp" in pump.LOCK and "vmeter vcpout vcp 0" in pump.LOCK
    assert "v(vcp)={lock} v(xfilter.vc1)={lock} v(vctrl)={lock}" in pump.LOCK


@pytest.mark.parametrize("zero", [-15.6e-12, 6e-12])
def test_lock_read_finds_its_zero_from_either_order(zero):
    near, far = (0.4e-12, charge(0.4e-12, zero, 215e-6)), (zero - 40e-12, charge(zero - 40e-12, zero, 215e-6))
    for first, second in ((near, far), (far, near)):
        log = f"lock 1 {first[0]:.6e} {first[1]:.6e}\nlock 2 {second[0]:.6e} {second[1]:.6e}\n"
        one, two = pump.read_lock(log)
        slope = phase.charge_slope(one, two)
        assert slope == pytest.approx(215e-6, rel=1e-6)
        assert phase.zero_offset(*one, slope) == pytest.approx(zero, abs=1e-15)


def test_lock_read_with_a_missing_or_garbled_line_fails():
    log = "lock 1 4.0e-13 3.0e-15\nlock 2 -4.0e-11 -5.6e-15\n"
    assert pump.read_lock(log) == ((4.0e-13, 3.0e-15), (-4.0e-11, -5.6e-15))
    with pytest.raises(SystemExit, match="no charge for run 2"):
        pump.read_lock(log.splitlines()[0] + "\n")
    with pytest.raises(SystemExit, match="garbled"):
        pump.read_lock(log.replace("-5.6e-15", "-5.6e-15 x"))
    with pytest.raises(SystemExit, match="garbled charge"):
        pump.read_lock(log.replace("3.0e-15", "3.0e-15q"))
    with pytest.raises(SystemExit, match="repeated"):
        pump.read_lock(log + "lock 2 -4.0e-11 -5.6e-15\n")


def test_lock_points_are_the_loop_benchs_presets():
    from benches import loop
    assert pump.PRESETS is loop.PRESETS
    assert set(pump.PRESETS) == {"tt", "ss_hot", "ff_cold"}


def test_model_pump_deck_holds_its_load_where_asked():
    assert "vload vcpload 0 0.9000" in loop_blocks.pump_and_pfd_deck("h.spice", "n.spice", 1.8)
    assert "vload vcpload 0 1.1001" in loop_blocks.pump_and_pfd_deck("h.spice", "n.spice", 1.8, 1.1001)
    with pytest.raises(SystemExit, match="outside the window"):
        loop_blocks.pump_and_pfd_deck("h.spice", "n.spice", 1.8, 1.4)
