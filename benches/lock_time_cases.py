"""Lock from reset on the fitted model (cocotb test module of the model bench)."""
import json
import os
from pathlib import Path

import cocotb

import model
from model.cosim import settling_time
from pllbench.harness import Harness

SETTLED_S = 20e-12
US = 1e-6
LOCK_LIMIT_S = 60 * US
# the phase error must stay within its limit this long before the run ends
QUIET_S = 2 * US
AFTER_LOCK_S = 15 * US
# the IP's off state: c1, vcp, vctrl and the wells at 0 V, the varactor gates on their taps, which the slow state
# at the wells' voltage stands for
OFF_V = 0.0


def parameters_from(setup):
    bands = model.BandTable({int(code): [tuple(point) for point in curve] for code, curve in setup["bands"].items()})
    pump = model.Pump([tuple(point) for point in setup["pump_up"]], [tuple(point) for point in setup["pump_down"]])
    return model.LoopParameters(filter=model.FilterValues(**setup["filter"]), pump=pump, bands=bands,
                                reset_delay_s=setup["reset_delay_s"], vdd=setup["vdd"], doublet=model.Doublet(**setup["doublet"]),
                                window=model.WideWindow(**setup["window"]), divider_delay_s=setup["divider_delay_s"])


async def lock_run(dut, parameters, reference_hz):
    loop = model.EdgeLoop(parameters, 8, vctrl=OFF_V, reference_hz=reference_hz, first_reference_s=4e-9)
    harness = Harness(dut, loop)
    sample = await harness.run(LOCK_LIMIT_S, stop=lambda h, s: s.lock == 1)
    if sample.lock != 1:
        return {"reference_hz": reference_hz, "error": f"no lock within {LOCK_LIMIT_S / US:.0f} us", "band": sample.band}
    lock_s = sample.time
    # settling is judged about the loop's own static error, the mean of its last microsecond
    while True:
        await harness.run(harness.loop.time + 1 * US)
        recent = [error for time, error in harness.phase_errors if time > harness.loop.time - 1 * US]
        static = sum(recent) / len(recent)
        loud = [time for time, error in harness.phase_errors if abs(error - static) > SETTLED_S]
        if not loud or harness.loop.time - loud[-1] >= QUIET_S:
            break
        if harness.loop.time > lock_s + AFTER_LOCK_S:
            return {"reference_hz": reference_hz, "error": "the phase error does not settle after lock", "band": sample.band}
    release = harness.reset_release_s
    settled = settling_time(harness.phase_errors, SETTLED_S, start_s=release, centre_s=static)
    last = harness.samples[-1]
    return {"reference_hz": reference_hz, "band": last.band, "cal_fail": last.cal_fail, "lol": last.lol,
            "lock_us": (lock_s - release) / US, "settled_us": (settled - release) / US,
            "lock_time_us": (max(lock_s, settled) - release) / US, "vctrl": harness.loop.vctrl,
            "static_ps": static * 1e12}


@cocotb.test()
async def lock_times(dut):
    setup = json.loads(Path(os.environ["LOCK_SETUP"]).read_text())
    parameters = parameters_from(setup)
    results = []
    for reference_hz in setup["references_hz"]:
        result = await lock_run(dut, parameters, reference_hz)
        dut._log.info(f"{result}")
        results.append(result)
    Path(os.environ["LOCK_RESULTS"]).write_text(json.dumps(results, indent=1))
