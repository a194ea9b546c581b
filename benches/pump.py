#!/usr/bin/env python3
"""Pump bench: static phase error, pump currents, and the reference spur at the oscillator's own gain."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench.oscillator import frequency_deck, read_points  # noqa: E402
from pllmeas import edges, oscillator, spur, wave  # noqa: E402

REFERENCE_HZ = 125e6
TARGET_HZ = 4e9
WINDOW_MARGIN_V = 0.45
GAIN_STEP_V = 0.05
BANDS = 16
# the filter settles in the first four reference cycles of the locked run
SETTLE_S = 32e-9
# ngspice stalls on source corners a picosecond or two apart, so a locked offset under this is taken as 0
SMALLEST_OFFSET_S = 3e-12
SPUR_WAVEFORM = "pump_spur.txt"
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|Unable to open input file|^Too (few|many) parameters", re.M)

SUPPLY = """
vsupply vdd 0 {vdd}
xbias vdd 0 vdd vb_osc nb_cml nb_buf nb_cp bias
xtie 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1
"""

# up or dn held on through the pump's own input inverters
CURRENTS = SUPPLY + """
vupcontrol upcontrol 0 {vdd}
vdncontrol dncontrol 0 {vdd}
xupinv upcontrol 0 0 vdd vdd upstatic sky130_fd_sc_hd__inv_1
xupbinv upstatic 0 0 vdd vdd upbstatic sky130_fd_sc_hd__inv_1
xdninv dncontrol 0 0 vdd vdd dnstatic sky130_fd_sc_hd__inv_1
xdnbinv dnstatic 0 0 vdd vdd dnbstatic sky130_fd_sc_hd__inv_1
xcpstatic vdd 0 upstatic upbstatic dnstatic dnbstatic tie_high tie_low nb_cp vcpstatic cp
vstatic vcpstatic 0 {half}
"""

# ref ahead of fb by offset, both through kit inverters as from the divider
DETECTOR = SUPPLY + """
.param fref={fref}
.param tref={1/fref}
vrefsource refsource 0 pulse(0 {vdd} {2n-offset/2} 40p 40p {tref/2-40p} {tref})
vfbsource fbsource 0 pulse(0 {vdd} {2n+offset/2} 40p 40p {tref/2-40p} {tref})
xrefinv1 refsource 0 0 vdd vdd refn sky130_fd_sc_hd__inv_1
xrefinv2 refn 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
xfbinv1 fbsource 0 0 vdd vdd fbn sky130_fd_sc_hd__inv_1
xfbinv2 fbn 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4
xpfd vdd 0 ref fb up upb dn dnb clk_ctrl pd_wide pfd
xcp vdd 0 up upb dn dnb tie_high tie_low nb_cp vcp cp
"""

# vcp held at vdd/2, the window's low end and its high end in turn, three cycles each
HOLD = DETECTOR + """
.param offset=0
vhold hold 0 pwl(0 {half} {3*tref} {half} {3*tref+1n} {low} {6*tref} {low} {6*tref+1n} {high})
rhold hold vcp 1
"""

# the filter in place of the hold, with a 0.4 pF stand-in for the oscillator's varactors on vctrl
LOCKED = DETECTOR + """
.param offset={offset}
xfilter 0 tie_low vcp vctrl loop_filter
xvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ic v(vcp)={half} v(xfilter.vc1)={half} v(vctrl)={half}
"""


def fail(message):
    sys.exit(f"pump: {message}")


def setting(name, empty=False):
    value = os.environ.get(name)
    if value is None or (not value and not empty):
        fail(f"{name} is not set")
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"garbled {what}: {text!r}")
    if not np.isfinite(value):
        fail(f"{what} is not finite: {text!r}")
    return value


def run_deck(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        fail(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    found = FAILURE.search(log)
    if found:
        fail(f"{name}.sp: {found.group(0).strip()}, see {name}.log")
    return log


def deck(title, header, netlist, circuit, control, values):
    text = "\n".join([title, f".include {header}", f".include {netlist}", circuit, ".control", "set num_threads=1",
                      control, ".endc", ".end", ""])
    for name, value in values.items():
        text = text.replace("{" + name + "}", f"{value:.6g}")
    return text


def read_echoes(log, names):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in names:
            if fields[0] in found:
                fail(f"{fields[0]} printed twice")
            found[fields[0]] = number(fields[2], fields[0])
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"no {missing[0]} in the log")
    return found


CURRENTS_CONTROL = """
alter vupcontrol dc = 0
dc vstatic 0.45 {high} {step}
let current = i(vstatic)*1e6
let iup_low_ua = current[0]
let iup_mid_ua = current[1]
let iup_high_ua = current[2]
echo "iup_low_ua = $&iup_low_ua"
echo "iup_mid_ua = $&iup_mid_ua"
echo "iup_high_ua = $&iup_high_ua"
alter vupcontrol dc = {vdd}
alter vdncontrol dc = 0
dc vstatic 0.45 {high} {step}
let current = -i(vstatic)*1e6
let idn_low_ua = current[0]
let idn_mid_ua = current[1]
let idn_high_ua = current[2]
echo "idn_low_ua = $&idn_low_ua"
echo "idn_mid_ua = $&idn_mid_ua"
echo "idn_high_ua = $&idn_high_ua"
"""

# Net charge in the last cycle of each hold with ref and fb aligned, and at vdd/2 again at an
# offset 40 ps beyond the one that the pump current predicts. The slope of that pair, which moves
# under 1% across the window with the pump current, puts the zero of each hold.
# A step of a few ps moves the charge by 1 to 2 fC, which is near the integral's accuracy, and
# one sample read 0.4 of its slope so.
HOLD_CONTROL = """
tran 10p {stop}
meas tran qmid0 integ i(vhold) from={mid_from} to={mid_to}
meas tran qlow0 integ i(vhold) from={low_from} to={low_to}
meas tran qhigh0 integ i(vhold) from={high_from} to={high_to}
let guess = -qmid0/{icp}
if guess lt 0
  let guess = guess - 40e-12
else
  let guess = guess + 40e-12
end
set qmid0 = "$&qmid0"
set qlow0 = "$&qlow0"
set qhigh0 = "$&qhigh0"
set guess = "$&guess"
alterparam offset = $guess
reset
tran 10p {mid_to}
meas tran qmid1 integ i(vhold) from={mid_from} to={mid_to}
let guess = $guess
let slope = (qmid1-($qmid0))/guess
if slope lt 0.5*{icp}
  echo "Error: net charge does not follow the offset"
end
let error_mid_ps = -($qmid0)/slope*1e12
let error_low_ps = -($qlow0)/slope*1e12
let error_high_ps = -($qhigh0)/slope*1e12
echo "error_mid_ps = $&error_mid_ps"
echo "error_low_ps = $&error_low_ps"
echo "error_high_ps = $&error_high_ps"
"""

LOCKED_CONTROL = """
tran 10p 80n
set wr_singlescale
set wr_vecnames
wrdata {waveform} v(vctrl) v(ref)
"""


def static_error(header, netlist, folder, vdd, icp):
    tref = 1 / REFERENCE_HZ
    values = {"vdd": vdd, "half": vdd / 2, "low": WINDOW_MARGIN_V, "high": vdd - WINDOW_MARGIN_V, "fref": REFERENCE_HZ,
              "icp": icp, "stop": 9 * tref}
    for index, name in enumerate(("mid", "low", "high")):
        values[f"{name}_from"] = (3 * index + 2) * tref
        values[f"{name}_to"] = (3 * index + 3) * tref
    log = run_deck(folder, "static_error", deck("pump static error", header, netlist, HOLD, HOLD_CONTROL, values))
    found = read_echoes(log, ("error_mid_ps", "error_low_ps", "error_high_ps"))
    return {name: found[f"error_{name}_ps"] * 1e-12 for name in ("mid", "low", "high")}


def currents(header, netlist, folder, vdd):
    values = {"vdd": vdd, "half": vdd / 2, "high": vdd - WINDOW_MARGIN_V, "step": vdd / 2 - WINDOW_MARGIN_V}
    log = run_deck(folder, "currents", deck("pump currents", header, netlist, CURRENTS, CURRENTS_CONTROL, values))
    names = [f"{direction}_{point}_ua" for direction in ("iup", "idn") for point in ("low", "mid", "high")]
    found = read_echoes(log, names)
    for name, value in found.items():
        if not 100 < value < 1000:
            fail(f"{name} = {value:.4g} uA, the pump is not running")
    return found


def ripple(header, netlist, folder, vdd, offset):
    values = {"vdd": vdd, "half": vdd / 2, "fref": REFERENCE_HZ, "offset": offset}
    control = LOCKED_CONTROL.replace("{waveform}", SPUR_WAVEFORM)
    run_deck(folder, "locked", deck("pump locked on the filter", header, netlist, LOCKED, control, values))
    try:
        table = wave.read_table(os.path.join(folder, SPUR_WAVEFORM), ["v(vctrl)", "v(ref)"])
        t, vctrl = table["v(vctrl)"]
        _, ref = table["v(ref)"]
        level = (ref.max() + ref.min()) / 2
        rises = edges.crossings(t, ref, level, "rise")
        frequency = edges.frequency(rises[rises >= SETTLE_S])
        amplitude = spur.ripple_amplitude(t, vctrl, frequency, SETTLE_S)
    except ValueError as error:
        fail(str(error))
    if amplitude < 1e-9:
        fail(f"no ripple on vctrl ({amplitude:.3g} V)")
    return amplitude, frequency


def oscillator_gain(header, netlist, folder, vdd):
    """Band nearest TARGET_HZ at vdd/2, found by bisection, and its gain about vdd/2."""
    half = round(vdd / 2, 4)
    measured = {}
    runs = []

    def measure(points):
        points = [point for point in points if point not in measured]
        if points:
            runs.append(points)
            log = run_deck(folder, f"oscillator{len(runs)}", frequency_deck(header, netlist, vdd, points))
            for (band, vctrl), (frequency, *_) in read_points(log, points).items():
                measured[(band, vctrl)] = frequency

    def at_half(band):
        measure([(band, half)])
        return measured[(band, half)]

    # frequency falls as the band rises
    low, high = 0, BANDS - 1
    if at_half(low) > TARGET_HZ and at_half(high) < TARGET_HZ:
        while high - low > 1:
            middle = (low + high) // 2
            if at_half(middle) >= TARGET_HZ:
                low = middle
            else:
                high = middle
    band = oscillator.nearest_band({b: measured[(b, half)] for b in (low, high)}, TARGET_HZ)

    below, above = round(half - GAIN_STEP_V, 4), round(half + GAIN_STEP_V, 4)
    measure([(band, below), (band, above)])
    try:
        gain = oscillator.gain((below, measured[(band, below)]), (above, measured[(band, above)]))
    except ValueError as error:
        fail(f"band {band}: {error}")
    return band, measured[(band, half)], gain


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    # a mismatch sample carries its seed; the nominal run has it empty
    seed = setting("SIGNOFF_SEED", empty=True)
    sample = bool(seed.strip())

    pump = currents(header, netlist, folder, vdd)
    icp = (pump["iup_mid_ua"] + pump["idn_mid_ua"]) * 0.5e-6
    errors = static_error(header, netlist, folder, vdd, icp)
    worst = max(errors.values(), key=abs)
    figures = [("phase_error_ps", abs(worst) * 1e12), ("phase_error_signed_ps", worst * 1e12)]
    figures += [(f"phase_error_{name}_ps", errors[name] * 1e12) for name in ("mid", "low", "high")]

    if not sample:
        figures += list(pump.items())
        pairs = [(pump[f"iup_{point}_ua"], pump[f"idn_{point}_ua"]) for point in ("low", "mid", "high")]
        figures.append(("mismatch_pct", 200 * max(abs(up - dn) / (up + dn) for up, dn in pairs)))
        offset = errors["mid"] if abs(errors["mid"]) >= SMALLEST_OFFSET_S else 0.0
        amplitude, frequency = ripple(header, netlist, folder, vdd, offset)
        band, frequency_half, gain = oscillator_gain(header, netlist, folder, vdd)
        figures += [("ripple_uv", amplitude * 1e6), ("band_4000", band), ("f_half_ghz", frequency_half / 1e9),
                    ("kvco_mhz_per_v", gain / 1e6), ("spur_dbc", spur.spur_dbc(gain, amplitude, frequency))]

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("cpu_s", cpu.ru_utime + cpu.ru_stime))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
