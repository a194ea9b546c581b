"""Self-checking cases of pll_ctrl around hand-written plants (cocotb test module of the logic bench)."""
import json
import os
import traceback
from pathlib import Path

import cocotb

import model
from model.cosim import read_plant
from pllbench.harness import Harness, TARGET_COUNT

ROOT = Path(__file__).resolve().parent.parent
PLANTS = ROOT / "tests" / "cases" / "plants"
DIVIDE = 32
SETTLED_PS = 20.0
US = 1e-6


class Case:
    def __init__(self, name):
        self.name = name
        self.failures = []

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)


def make_loop(plant, reference_hz=None):
    parameters, plant_reference = read_plant(PLANTS / f"{plant}.toml")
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
    loop, parameters = make_loop("centred", reference_hz=(4.0e9 - offset_hz) / DIVIDE)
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


CASES = [
    case_lock_slow, case_lock_typical, case_lock_fast, case_cal_fail_out_of_range,
    case_dead_pump_1mhz_fast, case_dead_pump_1mhz_slow, case_dead_pump_8mhz_fast, case_dead_pump_8mhz_slow,
    case_enable_at_sampling_edge_a, case_enable_at_sampling_edge_b, case_end_code_0, case_end_code_15,
    case_neighbour_half_count, case_cal_fail_interior_gap, case_cal_fail_beyond_band_0, case_inside_band_0,
    case_relock_auto, case_override_and_registers,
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
