"""Self-checking cases of pll_ctrl around hand-written plants (cocotb test module of the logic bench)."""
import dataclasses
import json
import os
import tomllib
import traceback
from pathlib import Path

import cocotb

import model
from lock_time_cases import parameters_from
from model.cosim import read_plant
from pllbench.harness import Harness, TARGET_COUNT, known
from pllbench.oscillator import WINDOW_MARGIN_V

ROOT = Path(__file__).resolve().parent.parent
PLANTS = ROOT / "tests" / "cases" / "plants"
DIVIDE = 32
SETTLED_PS = 20.0
US = 1e-6
# The widest pd_wide threshold the model bench measured, 555 ps either way at ss_hot with the old input
# inverters (545 ps with the receivers), so that a dead pump hides behind a window no narrower than the PFD's.
WIDEST_WINDOW = model.WideWindow(555e-12, 555e-12)
REFERENCE_ENDS_HZ = (121.875e6, 128.125e6)
# the watchdog's stated worst case from the reference's last edge to lock falling and lol rising (doc/pll_ctrl.rst),
# in reference periods, and its least: 16 fb_half cycles and the synchroniser's 2 after the toggle's last move, less
# the 3.5 clk_ctrl cycles by which that move can come before the last edge
DETECTION_PERIODS = 42
EARLIEST_PERIODS = 28
# pll_ctrl's count window, and the longest wait for its result, in clk_ctrl cycles
COUNT_WINDOW = 256
COUNT_TIMEOUT = 32
SS_HOT_FIT = ROOT / "tests" / "cases" / "fits" / "ss_hot_lock_setup.json"
LOCK_TIME_S = next(row["max"] for row in tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())["spec"]
                   if row["name"] == "lock_time") * US
# the tank's swing back after bias_en rises at ss_hot, after 100 ns off: a 4.5 us run of the restart bench's deck on
# the bias block of commit a6684f8, whose bypass timer was still high
OSCILLATOR_RETURN_LATE_S = 3.59e-6
# the restart row at ss_hot with the timer emptied when bias_en falls (commit 1b1f574), the later of the swing and
# vb_osc settling
OSCILLATOR_RETURN_S = 0.238e-6


class Case:
    def __init__(self, name):
        self.name = name
        self.failures = []

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)


def make_loop(plant, reference_hz=None, window=None):
    parameters, plant_reference = read_plant(PLANTS / f"{plant}.toml")
    if window is not None:
        parameters = dataclasses.replace(parameters, window=window)
    # C1 starts discharged, as at power-up
    loop = model.EdgeLoop(parameters, 8, vctrl=0.0, reference_hz=reference_hz or plant_reference, first_reference_s=4e-9)
    return loop, parameters


def nearest_band(parameters, target_hz):
    bands = parameters.bands
    return min(range(16), key=lambda code: abs(bands.frequency(code, parameters.vdd / 2) - target_hz))


def lock_and_stable(harness, sample):
    return sample.lock_stable == 1


def search_windows(harness):
    """Count windows that ended before the loop was first released."""
    release = harness.first("force", 0)
    return sum(1 for time, _ in harness.counts if release is None or time < release)


def check_locked(case, harness, parameters, expected_band, target_hz):
    release = harness.reset_release_s
    lock_time = harness.first("lock")
    case.check(lock_time is not None, "lock never asserted")
    case.check(harness.ever("lock_stable"), "lock_stable never asserted")
    case.check(not harness.ever("cal_fail"), "cal_fail asserted")
    case.check(not harness.ever("lol"), "lol asserted")
    last = harness.samples[-1]
    case.check(last.band == expected_band, f"band {last.band}, expected {expected_band}")
    case.check(last.force == 0 and last.cp_en == 1 and last.bias_en == 1,
               f"force {last.force}, cp_en {last.cp_en}, bias_en {last.bias_en} after lock")
    if lock_time is not None:
        case.check(lock_time - release < 35 * US, f"lock after {(lock_time - release) / US:.1f} us")
        tail = [error for time, error in harness.phase_errors if time > harness.loop.time - 1 * US]
        worst = max(abs(error) for error in tail) * 1e12 if tail else float("inf")
        case.check(worst < SETTLED_PS, f"phase error {worst:.1f} ps over the last 1 us")
    middle = parameters.vdd / 2
    case.check(abs(harness.loop.vctrl - middle) < 0.45, f"vctrl {harness.loop.vctrl:.3f} V outside the pump window")
    case.check(nearest_band(parameters, target_hz) == expected_band, "the plant's nearest band is not the expected one")


async def lock_case(dut, case, plant, expected_band):
    loop, parameters = make_loop(plant)
    harness = Harness(dut, loop)
    sample = await harness.run(70 * US, stop=lock_and_stable)
    if sample.lock_stable:
        await harness.run(harness.loop.time + 1 * US)
    check_locked(case, harness, parameters, expected_band, DIVIDE / loop.reference_period)
    return harness


async def case_lock_slow(dut, case):
    await lock_case(dut, case, "slow", 8)


async def case_lock_typical(dut, case):
    await lock_case(dut, case, "typical", 8)


async def case_lock_fast(dut, case):
    await lock_case(dut, case, "fast", 9)


async def case_end_code_0(dut, case):
    harness = await lock_case(dut, case, "end_code_0", 0)
    case.check(search_windows(harness) == 5, f"{search_windows(harness)} search windows, not 4 and the recount")


async def case_end_code_15(dut, case):
    harness = await lock_case(dut, case, "end_code_15", 15)
    case.check(search_windows(harness) == 5, f"{search_windows(harness)} search windows, not 4 and the recount")


async def case_neighbour_half_count(dut, case):
    harness = await lock_case(dut, case, "neighbour", 8)
    case.check(search_windows(harness) == 4, f"{search_windows(harness)} search windows, not 4")
    searched = [count for time, count in harness.counts][:4]
    case.check(max(searched) > TARGET_COUNT + 1, f"code 7 was not read fast: {searched}")


async def case_cal_fail_out_of_range(dut, case):
    loop, _ = make_loop("out_of_range")
    harness = Harness(dut, loop)
    await harness.run(50 * US)
    last = harness.samples[-1]
    case.check(harness.first("force", 0) is not None, "the search never ended")
    case.check(last.cal_fail == 1, "cal_fail not set")
    case.check(last.band == 0, f"band {last.band}, expected 0 (every band slow)")
    case.check(not harness.ever("lock"), "lock asserted")
    case.check(not harness.ever("lock_stable"), "lock_stable asserted")


async def search_only(dut, plant):
    loop, parameters = make_loop(plant)
    harness = Harness(dut, loop)
    sample = await harness.run(40 * US, stop=lambda h, s: s.force == 0 and s.cp_en == 1)
    await harness.run(harness.loop.time + 0.5 * US)
    return harness, sample


async def case_cal_fail_interior_gap(dut, case):
    harness, sample = await search_only(dut, "interior_gap")
    case.check(sample.force == 0, "the search never ended")
    case.check(sample.band in (7, 8), f"band {sample.band}, expected 7 or 8")
    case.check(harness.samples[-1].cal_fail == 1, "cal_fail not set 45 MHz from either band")
    case.check(search_windows(harness) == 4, f"{search_windows(harness)} search windows, not 4")


async def case_cal_fail_beyond_band_0(dut, case):
    harness, sample = await search_only(dut, "beyond_band_0")
    case.check(sample.band == 0, f"band {sample.band}, expected 0")
    case.check(harness.samples[-1].cal_fail == 1, "cal_fail not set 40 MHz beyond band 0")
    case.check(search_windows(harness) == 5, f"{search_windows(harness)} search windows, not 4 and the recount")


async def case_inside_band_0(dut, case):
    harness, sample = await search_only(dut, "inside_band_0")
    sample = await harness.run(45 * US, stop=lambda h, s: s.lock == 1)
    case.check(sample.band == 0, f"band {sample.band}, expected 0")
    case.check(not harness.ever("cal_fail"), "cal_fail set 28 MHz from band 0")
    case.check(sample.lock == 1, "no lock 28 MHz below band 0")
    case.check(search_windows(harness) == 5, f"{search_windows(harness)} search windows, not 4 and the recount")


async def dead_pump_case(dut, case, offset_hz):
    # the oscillator offset_hz above the target with code 8 at vdd/2
    loop, parameters = make_loop("centred", reference_hz=(4.0e9 - offset_hz) / DIVIDE, window=WIDEST_WINDOW)
    harness = Harness(dut, loop, pump_dead=True)
    await harness.run(65 * US)
    last = harness.samples[-1]
    release = harness.first("force", 0)
    case.check(release is not None, "the search never ended")
    case.check(last.band == 8, f"band {last.band}, expected 8")
    case.check(not harness.ever("lock_stable"), "lock_stable asserted with a dead pump")
    case.check(last.lol == 1, "lol not set at the end")
    case.check(last.lock == 0 or not harness.ever("lol"), "lock held at the end")
    if release is not None:
        case.check(last.time - release > 38 * US, f"only {(last.time - release) / US:.1f} us with the pump dead")


async def case_dead_pump_1mhz_fast(dut, case):
    await dead_pump_case(dut, case, 1e6)


async def case_dead_pump_1mhz_slow(dut, case):
    await dead_pump_case(dut, case, -1e6)


async def case_dead_pump_8mhz_fast(dut, case):
    await dead_pump_case(dut, case, 8e6)


async def case_dead_pump_8mhz_slow(dut, case):
    await dead_pump_case(dut, case, -8e6)


async def sampling_edge_case(dut, case, reference_periods):
    loop, parameters = make_loop("centred")
    harness = Harness(dut, loop)
    sample = await harness.run(45 * US, stop=lambda h, s: s.lock == 1)
    case.check(sample.lock == 1, "lock never asserted")
    if sample.lock != 1:
        return
    # fb_half edges fall mid-period in lock, so this many periods more puts them on clk_ctrl's edges;
    # only from lock on, because during the search two snapped edges can meet
    snapped = harness.loop.time
    harness.snap_fb_half(reference_periods * loop.reference_period)
    sample = await harness.run(70 * US, stop=lock_and_stable)
    case.check(sample.lock_stable == 1, "lock_stable never asserted")
    await harness.run(harness.loop.time + 9 * US)
    counted = [count for time, count in harness.counts if time > snapped + 4.5 * US]
    case.check(len(counted) >= 4, f"only {len(counted)} count windows in lock")
    case.check(all(abs(count - TARGET_COUNT) <= 1 for count in counted), f"counts in lock {counted}")
    case.check(not harness.ever("lol"), "lol asserted")
    case.check(harness.pins_coincident > 100, f"only {harness.pins_coincident} fb_half edges on clk_ctrl's rising edge")


async def case_enable_at_sampling_edge_a(dut, case):
    await sampling_edge_case(dut, case, 0.5)


async def case_enable_at_sampling_edge_b(dut, case):
    await sampling_edge_case(dut, case, 1.5)


async def case_relock_auto(dut, case):
    loop, parameters = make_loop("centred")
    harness = Harness(dut, loop)
    harness.write("CTRL", 0b011)
    sample = await harness.run(45 * US, stop=lambda h, s: s.lock == 1)
    case.check(sample.lock == 1 and sample.band == 8, f"first lock {sample.lock} on band {sample.band}")
    await harness.run(harness.loop.time + 2 * US)
    # the reference moves 100 MHz at the oscillator, beyond the fine range
    loop.set_reference(128.125e6)
    jump = loop.time
    sample = await harness.run(jump + 5 * US, stop=lambda h, s: s.lol == 1)
    case.check(sample.lol == 1, "lol not set after the reference moved")
    sample = await harness.run(jump + 45 * US, stop=lambda h, s: s.lock == 1 and s.time > jump)
    case.check(sample.lock == 1, "no lock after the relock")
    case.check(sample.band == 5, f"relocked on band {sample.band}, expected 5")
    case.check(sample.lol == 1, "lol did not stay set through the relock")
    case.check(harness.ever("force", 1, after_s=jump), "the search did not restart")
    harness.write("STATUS", 0b100)
    harness.read("STATUS", "status")
    await harness.settle_operations(harness.loop.time + 1 * US)
    status = harness.reads["status"][-1]
    case.check(status & 0b100 == 0, f"lol not cleared by the write (STATUS {status:#04x})")
    case.check(status & 0b001 == 1, f"lock lost after lol was cleared (STATUS {status:#04x})")


async def case_override_and_registers(dut, case):
    loop, parameters = make_loop("centred")
    harness = Harness(dut, loop)
    for register in ("CTRL", "BAND", "STATUS", "COUNT", "COUNT"):
        harness.read(register, f"reset_{register}")
    harness.write("CTRL", 0b000)
    harness.read("STATUS", "off_status")
    harness.write("BAND", 0x08)
    harness.read("BAND", "band_written")
    harness.write("CTRL", 0b101)
    harness.read("CTRL", "ctrl_override")
    await harness.settle_operations(2 * US)
    reads = {key: values[-1] for key, values in harness.reads.items()}
    case.check(reads.get("reset_CTRL") == 0x01, f"CTRL after reset {reads.get('reset_CTRL')}")
    case.check(reads.get("reset_BAND") == 0x08, f"BAND after reset {reads.get('reset_BAND')}")
    case.check(reads.get("reset_STATUS") == 0x10, f"STATUS after reset {reads.get('reset_STATUS')}")
    case.check(reads.get("reset_COUNT") == 0x00, f"COUNT after reset {reads.get('reset_COUNT')}")
    case.check(reads.get("off_status") == 0x00, f"STATUS when disabled {reads.get('off_status')}")
    case.check(harness.ever("bias_en", 0), "bias_en stayed on when disabled")
    case.check((reads.get("band_written", 0) >> 4) == 0x8, f"BAND override code read {reads.get('band_written')}")
    case.check(reads.get("ctrl_override") == 0x05, f"CTRL read {reads.get('ctrl_override')}")
    restart = harness.loop.time

    sample = await harness.run(45 * US, stop=lock_and_stable)
    case.check(sample.lock_stable == 1, "no lock_stable with the band overridden")
    case.check(sample.band == 8 and sample.cal_fail == 0, f"band {sample.band}, cal_fail {sample.cal_fail}")
    case.check(not any(s.state == 2 for s in harness.samples if s.time > restart), "a search ran with the band overridden")
    case.check(harness.first("force", 0, after_s=restart) - restart < 4 * US, "force held past the start-up wait")

    # COUNT over two reads, and the override followed while tracking
    harness.read("COUNT", "count_low")
    harness.read("COUNT", "count_high")
    harness.write("CTRL", 0b111)
    harness.read("CTRL", "ctrl_auto")
    harness.write("BAND", 0x07)
    harness.read("STATUS", "status_tracking")
    harness.read("BAND", "band_tracking")
    await harness.settle_operations(harness.loop.time + 1 * US)
    reads = {key: values[-1] for key, values in harness.reads.items()}
    count = reads.get("count_low", 0) + 256 * reads.get("count_high", 0)
    case.check(abs(count - TARGET_COUNT) <= 1, f"COUNT read {count} in lock")
    case.check(reads.get("count_high") in (1, 2), f"COUNT high read {reads.get('count_high')}")
    case.check(harness.samples[-1].band == 7, f"band {harness.samples[-1].band} after the override code changed")
    case.check(reads.get("ctrl_auto") == 0x07, f"CTRL read {reads.get('ctrl_auto')}")
    case.check(reads.get("band_tracking") == 0x77, f"BAND read {reads.get('band_tracking')}")
    status = reads.get("status_tracking", 0)
    case.check(status >> 4 == 4 and status & 0b1000 == 0, f"STATUS while tracking {status:#04x}")


async def stop_after_move(harness):
    """Stops the reference just after a clk_ctrl rising edge that moved the watchdog's toggle, its worst case."""
    await harness.run(harness.loop.time + 1 * US, stop=lambda h, s: known(h.dut.watchdog.divider) % 4 == 0)
    harness.loop.stop_reference()
    return harness.loop.time


def gone(sample):
    return sample.lock == 0 or sample.lock_stable == 0 or sample.lol == 1


async def case_reference_stops(dut, case):
    # the slow end of the range, where the detection takes longest in ns
    loop, parameters = make_loop("centred", reference_hz=REFERENCE_ENDS_HZ[0])
    harness = Harness(dut, loop)
    sample = await harness.run(70 * US, stop=lock_and_stable)
    case.check(sample.lock_stable == 1, "lock_stable never asserted")
    if sample.lock_stable != 1:
        return
    await harness.run(harness.loop.time + 1 * US)
    before = harness.samples[-1]
    case.check(before.lock == 1 and before.lol == 0 and before.band == 11, f"before the stop {before}")
    period = loop.reference_period
    frequency = loop.frequency()
    harness.watch_outputs()
    last_edge = await stop_after_move(harness)
    rises, edges = harness.rises, harness.fb_half_edges
    sample = await harness.run(last_edge + 3 * DETECTION_PERIODS * period, stop=lambda h, s: s.time > last_edge and gone(s))
    detection = sample.time - last_edge
    dut._log.info(f"reference_stops: outputs moved {detection * 1e9:.1f} ns ({detection / period:.1f} reference periods) "
                  f"after the last reference edge, oscillator {loop.frequency() / frequency - 1:+.2%}")
    case.check(sample.lock == 0 and sample.lock_stable == 0 and sample.lol == 1 and sample.ref_stopped == 1,
               f"lock {sample.lock}, lock_stable {sample.lock_stable}, lol {sample.lol} at the first change")
    case.check(detection <= DETECTION_PERIODS * period,
               f"detected after {detection / period:.1f} reference periods, beyond {DETECTION_PERIODS}")
    case.check(detection >= EARLIEST_PERIODS * period, f"detected after only {detection / period:.1f} reference periods")
    await harness.run(last_edge + 2 * US)
    held = [s for s in harness.samples if s.time >= sample.time]
    case.check(all(s.lock == 0 and s.lock_stable == 0 and s.lol == 1 for s in held), "the outputs did not hold")
    case.check(harness.rises == rises, "clk_ctrl rose with the reference stopped")
    stopped_s = harness.loop.time - last_edge
    case.check(harness.fb_half_edges - edges > 0.9 * stopped_s / period, "fb_half did not run on")
    case.check(loop.frequency() < 0.985 * frequency, "the oscillator did not fall with the pump sinking")
    last = harness.samples[-1]
    case.check(last.band == 11 and last.cp_en == 1 and last.force == 0 and last.state == 4,
               f"band {last.band}, cp_en {last.cp_en}, force {last.force}, state {last.state} changed without clk_ctrl")
    # each output moved once, all three together
    changes = [(name, value) for time, name, value in harness.changes]
    case.check(sorted(changes) == [("lock", 0), ("lock_stable", 0), ("lol", 1)], f"output changes {harness.changes}")
    case.check(all(abs(time - sample.time) < 2e-12 for time, _, _ in harness.changes), "the outputs did not move together")

    # without auto_relock the loop stays in tracking when the reference returns: lol holds, and lock comes
    # back no sooner than the detector's 64 clean cycles after the flag has fallen
    loop.start_reference(loop.time + 0.61 * period)
    back, count = loop.time, len(harness.changes)
    sample = await harness.run(back + 12 * US, stop=lambda h, s: s.lock == 1)
    harness.close()
    after = harness.changes[count:]
    cleared = next((s.time for s in harness.samples if s.time > back and s.ref_stopped == 0), None)
    case.check(cleared is not None, "the watchdog's flag did not fall after the return")
    case.check(all(name == "lock" and value == 1 for _, name, value in after) and len(after) <= 1,
               f"output changes after the return {after}")
    if cleared is not None and after:
        case.check(after[0][0] - cleared > 64 * 2 * period, f"lock back {(after[0][0] - cleared) / period:.0f} reference "
                                                          "periods after the flag fell")
    case.check(all(s.state == 4 for s in harness.samples if s.time > back), "left tracking without auto_relock")
    case.check(harness.samples[-1].lol == 1, "lol not held after the return")
    if cleared is not None:
        relocked = f"back {(sample.time - back) / US:.1f} us after it" if sample.lock else "not back"
        dut._log.info(f"reference_stops: flag cleared {(cleared - back) * 1e9:.1f} ns after the return, lock {relocked}")


async def case_reference_restarts(dut, case):
    loop, parameters = make_loop("centred", reference_hz=REFERENCE_ENDS_HZ[1])
    harness = Harness(dut, loop)
    harness.write("CTRL", 0b011)
    sample = await harness.run(45 * US, stop=lambda h, s: s.lock == 1)
    case.check(sample.lock == 1 and sample.band == 5, f"first lock {sample.lock} on band {sample.band}")
    if sample.lock != 1:
        return
    await harness.run(harness.loop.time + 2 * US)
    period = loop.reference_period
    harness.watch_outputs()
    loop.stop_reference()
    last_edge = loop.time
    sample = await harness.run(last_edge + 1 * US, stop=lambda h, s: s.time > last_edge and s.lol == 1)
    detected = sample.time
    case.check(sample.lol == 1 and sample.lock == 0, "lol not set with the reference stopped")
    case.check(detected - last_edge <= DETECTION_PERIODS * period,
               f"detected after {(detected - last_edge) / period:.1f} reference periods")
    await harness.run(last_edge + 1.5 * US)
    # back at another phase, with the pump's sinking to undo
    loop.start_reference(loop.time + 0.37 * period)
    back = loop.time
    sample = await harness.run(back + 50 * US, stop=lambda h, s: s.lock == 1 and s.time > back)
    case.check(sample.lock == 1, "no lock after the reference returned")
    case.check(sample.band == 5, f"relocked on band {sample.band}, expected 5")
    case.check(sample.lol == 1, "lol did not stay set through the relock")
    case.check(sample.ref_stopped == 0, "the watchdog's flag still set at the relock")
    after = [s for s in harness.samples if s.time > back]
    case.check(harness.ever("force", 1, after_s=back), "the sequence did not restart")
    case.check(any(s.state == 2 for s in after), "no search after the return")
    searched = [count for time, count in harness.counts if time > back]
    case.check(len(searched) >= 4, f"only {len(searched)} count windows after the return")
    cleared = next((s.time for s in after if s.ref_stopped == 0), None)
    restarted = harness.first("state", 1, after_s=back)
    case.check(cleared is not None and restarted is not None and restarted < cleared,
               "the watchdog's flag fell before the sequence restarted")
    early = [s.time for s in harness.samples if detected <= s.time < sample.time and (s.lock or s.lock_stable or not s.lol)]
    case.check(not early, f"lock, lock_stable or lol moved between the detection and the relock at {early[:1]}")
    # lock fell and lol rose once at the detection, and nothing moved again until the relock
    harness.close()
    changes = [(name, value) for time, name, value in harness.changes]
    case.check(changes[:2] in ([("lock", 0), ("lol", 1)], [("lol", 1), ("lock", 0)]) and changes[2:] == [("lock", 1)],
               f"output changes {harness.changes}")
    if cleared is not None and restarted is not None:
        dut._log.info(f"reference_restarts: detected {(detected - last_edge) * 1e9:.1f} ns after the last edge, flag cleared "
                      f"{(cleared - back) * 1e9:.1f} ns and the sequence restarted {(restarted - back) * 1e9:.1f} ns after "
                      f"the return, relock {(sample.time - back) / US:.1f} us after it")


async def case_watchdog_quiet_in_lock(dut, case):
    for reference_hz in REFERENCE_ENDS_HZ:
        label = f"{reference_hz / 1e6:.3f} MHz"
        loop, parameters = make_loop("centred", reference_hz=reference_hz)
        harness = Harness(dut, loop)
        harness.watch_watchdog()
        sample = await harness.run(45 * US, stop=lambda h, s: s.lock == 1)
        case.check(sample.lock == 1, f"{label}: lock never asserted")
        if sample.lock != 1:
            continue
        locked, search_quiet = sample.time, harness.quiet_max
        harness.watch_watchdog()
        harness.watch_outputs()
        period = loop.reference_period
        # fb_half moved round clk_ctrl's period in eighths, then its edges put on clk_ctrl's rising and falling
        # edges. Each phase is held for longer than a count window, so that no window sees more than one move.
        # Held 0.6 us each, the moves slipped fb_half by 2 counts within one window when lock came a little later.
        hold = 2 * (COUNT_WINDOW + 24) * period
        for step in range(1, 9):
            harness.shift_fb_half(step * period / 4)
            await harness.run(harness.loop.time + hold)
        for snap in (2.5, 3.5):
            harness.snap_fb_half(snap * period)
            await harness.run(harness.loop.time + hold)
        harness.close()
        dut._log.info(f"watchdog_quiet_in_lock {label}: at most {search_quiet} fb_half cycles without a move "
                      f"before lock, {harness.quiet_max} in lock, {harness.pins_coincident} coincident edges")
        held = [s for s in harness.samples if s.time >= locked]
        # lock_stable comes 1024 cycles after lock, inside the held phases, and is the one change expected
        changes = [change for change in harness.changes if change[1:] != ("lock_stable", 1)]
        rises = len(harness.changes) - len(changes)
        case.check(all(s.lock == 1 for s in held) and not changes and rises <= 1, f"{label}: lock fell {harness.changes[:2]}")
        case.check(not harness.ever("lol"), f"{label}: lol asserted")
        case.check(not harness.ever("ref_stopped"), f"{label}: the watchdog tripped")
        case.check(search_quiet <= 5, f"{label}: {search_quiet} fb_half cycles without a move before lock")
        case.check(harness.quiet_max <= 4, f"{label}: {harness.quiet_max} fb_half cycles without a move in lock")
        case.check(harness.pins_coincident > 100, f"{label}: only {harness.pins_coincident} fb_half edges on clk_ctrl's")

    # fb_half well away from clk_ctrl's frequency, as in a search: band 0 held with the reference at the range's
    # low end starts 10.4% fast, and the pump brings it down to 8% as vctrl falls
    loop, parameters = make_loop("centred", reference_hz=REFERENCE_ENDS_HZ[0])
    harness = Harness(dut, loop)
    harness.write("BAND", 0x00)
    harness.write("CTRL", 0b101)
    await harness.run(3.5 * US, stop=lambda h, s: s.state == 4)
    harness.watch_watchdog()
    start, released = loop.frequency(), loop.time
    await harness.run(released + 3 * US)
    ratio = start / (DIVIDE * REFERENCE_ENDS_HZ[0])
    dut._log.info(f"watchdog_quiet_in_lock band 0: fb_half {ratio - 1:+.1%} to {loop.frequency() / start * ratio - 1:+.1%} "
                  f"from clk_ctrl's frequency, at most {harness.quiet_max} fb_half cycles without a move")
    case.check(harness.samples[-1].band == 0 and ratio > 1.09, f"band {harness.samples[-1].band}, fb_half {ratio - 1:+.1%}")
    case.check(not harness.ever("ref_stopped"), "band 0: the watchdog tripped")
    case.check(harness.quiet_max <= 5, f"band 0: {harness.quiet_max} fb_half cycles without a move")


async def restart(harness, off_s):
    """Writes CTRL enable 0 and then 1, off_s apart (0 for successive writes); returns the time the second landed."""
    harness.write("CTRL", 0b000)
    if off_s:
        await harness.settle_operations(harness.loop.time + 1 * US)
        await harness.run(harness.loop.time + off_s)
    harness.write("CTRL", 0b001)
    await harness.settle_operations(harness.loop.time + 1 * US)
    stopped = max(s.time for s in harness.samples if s.bias_en == 0)
    return harness.first("bias_en", 1, after_s=stopped)


async def first_count(harness, after_s):
    """The first count after after_s and the most that a full window of the oscillator could give over its span."""
    frequencies = []

    def counted(h, s):
        frequencies.append((s.time, h.loop.frequency()))
        return any(time > after_s for time, _ in h.counts)

    await harness.run(after_s + LOCK_TIME_S, stop=counted)
    done = [(time, count) for time, count in harness.counts if time > after_s]
    if not done:
        return None, None
    time, count = done[0]
    span = 2 * (COUNT_WINDOW + COUNT_TIMEOUT) * harness.loop.reference_period
    fastest = max(frequency for moment, frequency in frequencies if moment > time - span)
    # both edges of fb_half, at fastest / DIVIDE / 2, over the window's 2 COUNT_WINDOW reference periods
    return count, 2 * COUNT_WINDOW * fastest * harness.loop.reference_period / DIVIDE


async def restart_case(dut, case, return_s, runs):
    """Locks from reset at each reference, then restarts off_s apart for each off_s listed, relocking each time."""
    parameters = parameters_from(json.loads(SS_HOT_FIT.read_text()))
    for reference_hz, offs in runs:
        label = f"{reference_hz / 1e6:.3f} MHz"
        loop = model.EdgeLoop(parameters, 8, vctrl=0.0, reference_hz=reference_hz, first_reference_s=4e-9)
        harness = Harness(dut, loop, return_s=return_s)
        sample = await harness.run(LOCK_TIME_S, stop=lambda h, s: s.lock == 1)
        case.check(sample.lock == 1, f"{label}: no lock from reset")
        if sample.lock != 1:
            continue
        fresh = sample.band

        # lock comes at least 64 cycles into tracking, whose windows run back to back, so the stop cuts one short
        for off_s in offs:
            name = f"{label}, {off_s / US:.0f} us off"
            written = await restart(harness, off_s)
            count, full = await first_count(harness, written)
            sample = await harness.run(written + LOCK_TIME_S, stop=lambda h, s: s.lock == 1 and s.time > written)
            vctrl = harness.loop.vctrl
            dut._log.info(f"restart {name}: oscillator back {return_s / US:.2f} us after bias_en, first count {count} "
                          f"against a full window of {full or 0:.1f}, band {sample.band} (fresh lock {fresh}), lock "
                          f"{(sample.time - written) / US:.1f} us after the write at vctrl {vctrl:.3f} V")
            case.check(count is not None and count <= full + 1, f"{name}: first count {count}, a full window {full or 0:.1f}")
            case.check(sample.lock == 1, f"{name}: no lock within {LOCK_TIME_S / US:.0f} us of the write")
            case.check(sample.band == fresh, f"{name}: relocked on band {sample.band}, the fresh lock on {fresh}")
            case.check(not harness.ever("cal_fail", after_s=written), f"{name}: cal_fail set")
            # the fit runs on past the rails, so a band that cannot reach the target still locks in the model
            case.check(WINDOW_MARGIN_V <= vctrl <= parameters.vdd - WINDOW_MARGIN_V,
                       f"{name}: vctrl {vctrl:.3f} V outside the pump window at lock")
            if sample.lock != 1:
                break


async def case_restart_late_oscillator(dut, case):
    # The first window opens 3.12 to 3.28 us after the write, before the oscillator is back, and reads low. Code 8
    # runs below every lock band of the fit, so the search still finds the fresh lock's band.
    await restart_case(dut, case, OSCILLATOR_RETURN_LATE_S, [(125e6, (0.0, 1 * US)), (128.125e6, (0.0, 1 * US))])


async def case_restart(dut, case):
    # the reference of the slowest lock only, for the bench's CPU time
    await restart_case(dut, case, OSCILLATOR_RETURN_S, [(128.125e6, (0.0,))])


CASES = [
    case_lock_slow, case_lock_typical, case_lock_fast, case_cal_fail_out_of_range,
    case_dead_pump_1mhz_fast, case_dead_pump_1mhz_slow, case_dead_pump_8mhz_fast, case_dead_pump_8mhz_slow,
    case_enable_at_sampling_edge_a, case_enable_at_sampling_edge_b, case_end_code_0, case_end_code_15,
    case_neighbour_half_count, case_cal_fail_interior_gap, case_cal_fail_beyond_band_0, case_inside_band_0,
    case_relock_auto, case_override_and_registers, case_reference_stops, case_reference_restarts,
    case_watchdog_quiet_in_lock, case_restart_late_oscillator, case_restart,
]


@cocotb.test()
async def logic_cases(dut):
    selected = os.environ.get("LOGIC_CASES")
    results = []
    for function in CASES:
        name = function.__name__.removeprefix("case_")
        if selected and name not in selected.split(","):
            continue
        case = Case(name)
        try:
            await function(dut, case)
        except Exception:
            case.failures.append("crashed: " + traceback.format_exc(limit=3).strip().splitlines()[-1])
        results.append({"name": name, "failures": case.failures})
        dut._log.info(f"{name}: {len(case.failures)} failures {case.failures}")
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(results, indent=1))
