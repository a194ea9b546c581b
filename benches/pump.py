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

from benches.loop import PRESETS  # noqa: E402
from pllbench.oscillator import frequency_deck, read_points  # noqa: E402
from pllbench.pfd_drive import FAST_RISE_S, SLOW_RISE_S, feedback, reference_pwl  # noqa: E402
from pllmeas import edges, oscillator, phase, spur, wave  # noqa: E402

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

# ref ahead of fb by offset at the pins, ref from the stated source and fb from the divider's output stage
DETECTOR = SUPPLY + """
.param fref={fref}
.param tref={1/fref}
.param align=0
{reference}
{feedback}
xpfd vdd 0 ref fb up upb dn dnb clk_ctrl pd_wide pfd
xcp vdd 0 up upb dn dnb tie_high tie_low nb_cp vcp cp
"""

# vcp held at vdd/2, the window's low end and its high end in turn, three cycles each
HOLD = DETECTOR + """
.param offset=0
vhold hold 0 pwl(0 {half} {3*tref} {half} {3*tref+1n} {low} {7*tref} {low} {7*tref+1n} {high})
rhold hold vcp 1
"""

# the filter in place of the hold, with a 0.4 pF stand-in for the oscillator's varactors on vctrl
LOCKED = DETECTOR + """
.param offset={offset}
xfilter 0 tie_low vcp vctrl loop_filter
xvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ic v(vcp)={half} v(xfilter.vc1)={half} v(vctrl)={half}
"""

# The filter at the loop's lock point, fed through a meter, for the static error that the loop sees. A held vcp
# misses the pump's own ripple on vcp (about 30 mV at ss_hot), which the dump buffer follows late, and at ss_hot
# the filter moved the zero from -5.6 to -15.6 ps (hand runs of this circuit at 1.100 V, schematic).
LOCK = DETECTOR.replace("nb_cp vcp cp", "nb_cp vcpout cp") + """
.param offset=0
vmeter vcpout vcp 0
cw_vcp vcp 0 3f
xfilter 0 tie_low vcp vctrl loop_filter
xvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ic v(vcp)={lock} v(xfilter.vc1)={lock} v(vctrl)={lock}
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

# Each hold of vcp (vdd/2, the window's low end, its high end) settles, then reads one cycle with the slow stated
# ref edge and one with the fast. The first cycle after a step of vcp reads up to 9 ps off at the high end (ss_hot)
# and the second 0.25 ps, so the low and high holds settle for two cycles and vdd/2, which starts from the operating
# point, for one. The net charge of a read cycle and the pins' offset in it are taken with ref and fb close to
# aligned, and again for the vdd/2 hold at an offset 40 ps beyond the one that the pump current predicts. The slope
# of that pair, which moves under 1% across the window with the pump current, puts the zero of each hold. A step of
# a few ps moves the charge by 1 to 2 fC, which is near the integral's accuracy, and one sample read 0.4 of its
# slope so. Both edges run in one session, so that a mismatch sample sees one draw.
EDGES = {"slow": SLOW_RISE_S, "fast": FAST_RISE_S}
HOLDS = ("mid", "low", "high")
HOLD_STARTS = {"mid": 0, "low": 3, "high": 7}
SETTLE_CYCLES = {"mid": 1, "low": 2, "high": 2}
READ_CYCLES = {(edge, hold): HOLD_STARTS[hold] + SETTLE_CYCLES[hold] + step for hold in HOLDS
               for step, edge in enumerate(EDGES)}
HOLD_CYCLES = 11
EDGE_S = 2e-9


def cycle_measures(run, holds, tref, half):
    lines = []
    for (edge, hold), cycle in READ_CYCLES.items():
        if hold not in holds:
            continue
        name = f"{edge}_{hold}"
        lines += [f"meas tran q_{name} integ i(vhold) from={cycle * tref:.6e} to={(cycle + 1) * tref:.6e}",
                  f"meas tran r_{name} when v(ref)={half:.4f} rise=1 td={cycle * tref:.6e}",
                  f"meas tran f_{name} when v(fb)={half:.4f} rise=1 td={cycle * tref:.6e}",
                  f"let p_{name} = f_{name} - r_{name}",
                  f'echo "charge {edge} {hold} {run} $&p_{name} $&q_{name}"']
    return lines


def alignment(half):
    """A run to the first edges that moves fb's source until its pin meets ref's, then a reset."""
    return [f"tran 10p {EDGE_S + 0.6e-9:.6e}", f"meas tran align_ref when v(ref)={half:.4f} rise=1",
            f"meas tran align_fb when v(fb)={half:.4f} rise=1", "let align = align_fb - align_ref",
            'set align = "$&align"', "alterparam align = $align", "reset"]


def hold_control(tref, half, icp):
    lines = [*alignment(half), f"tran 10p {HOLD_CYCLES * tref:.6e}", *cycle_measures(1, HOLDS, tref, half),
             f"let guess = -(q_slow_mid + q_fast_mid)/(2*{icp:.6e})",
             "if guess lt 0", "  let guess = guess - 40e-12", "else", "  let guess = guess + 40e-12", "end",
             'set guess = "$&guess"', "alterparam offset = $guess", "reset",
             f"tran 10p {3 * tref:.6e}", *cycle_measures(2, ("mid",), tref, half)]
    return "\n".join(lines)


def read_charges(log):
    """(pin offset, net charge) of each read cycle, from the lines 'charge EDGE HOLD RUN OFFSET CHARGE'."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["charge"]:
            continue
        if len(fields) != 6 or fields[1] not in EDGES or fields[2] not in HOLDS or fields[3] not in ("1", "2"):
            fail(f"garbled charge line: {line.strip()!r}")
        key = (fields[1], fields[2], int(fields[3]))
        if key in found:
            fail(f"charge of {' '.join(fields[1:4])} printed twice")
        found[key] = (number(fields[4], f"pin offset in {line.strip()!r}"), number(fields[5], f"charge in {line.strip()!r}"))
    wanted = [(edge, hold, 1) for edge in EDGES for hold in HOLDS] + [(edge, "mid", 2) for edge in EDGES]
    missing = [key for key in wanted if key not in found]
    if missing:
        fail(f"no charge for the {missing[0][0]} edge at the {missing[0][1]} hold, run {missing[0][2]}")
    return found


# One cycle settles the pump and the filter's start (the next cycles moved by under 0.02 fC, 0.1 ps, at ss_hot),
# and the second is read, once near zero and once 10 ps beyond the zero that the pump current predicts. Into the
# filter the charge bends with the offset (215 uA of slope over 0 to -20 ps at ss_hot, 205 uA over 0 to -54 ps),
# so a second point 40 ps beyond read the zero 1 ps earlier there (-17.6 against -16.6 ps).
LOCK_CYCLES = 2
LOCK_BEYOND_S = 10e-12


def lock_control(tref, half, icp):
    read = LOCK_CYCLES - 1
    lines = [*alignment(half)]
    for run in (1, 2):
        if run == 2:
            lines += [f"let guess = p_1 - q_1/{icp:.6e}", "if guess lt p_1", f"  let guess = guess - {LOCK_BEYOND_S:g}", "else",
                      f"  let guess = guess + {LOCK_BEYOND_S:g}", "end", 'set guess = "$&guess"', "alterparam offset = $guess", "reset"]
        lines += [f"tran 10p {LOCK_CYCLES * tref:.6e}",
                  f"meas tran q_{run} integ i(vmeter) from={read * tref:.6e} to={LOCK_CYCLES * tref:.6e}",
                  f"meas tran r_{run} when v(ref)={half:.4f} rise=1 td={read * tref:.6e}",
                  f"meas tran f_{run} when v(fb)={half:.4f} rise=1 td={read * tref:.6e}",
                  f"let p_{run} = f_{run} - r_{run}", f'echo "lock {run} $&p_{run} $&q_{run}"']
    return "\n".join(lines)


def read_lock(log):
    """(pin offset, net charge) of the lock read's two runs, from the lines 'lock RUN OFFSET CHARGE'."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["lock"]:
            continue
        if len(fields) != 4 or fields[1] not in ("1", "2") or fields[1] in found:
            fail(f"garbled or repeated lock line: {line.strip()!r}")
        found[fields[1]] = (number(fields[2], f"pin offset in {line.strip()!r}"), number(fields[3], f"charge in {line.strip()!r}"))
    missing = [run for run in ("1", "2") if run not in found]
    if missing:
        fail(f"no charge for run {missing[0]} of the lock read")
    return found["1"], found["2"]


def lock_error(header, netlist, folder, vdd, icp, lock_v):
    """Zero-charge offset of the pins (fb late positive) with the fast edge and the pump into the filter at lock_v."""
    low, high = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V
    if not low <= lock_v <= high:
        fail(f"lock point {lock_v:.4f} V lies outside the window {low:.4f} to {high:.4f} V")
    tref = 1 / REFERENCE_HZ
    middles = [EDGE_S + cycle * tref for cycle in range(LOCK_CYCLES)]
    circuit = detector(vdd, reference_pwl(vdd, middles, [FAST_RISE_S] * LOCK_CYCLES, tref, shift="-offset/2"), LOCK)
    values = {"vdd": vdd, "half": vdd / 2, "lock": lock_v, "fref": REFERENCE_HZ}
    log = run_deck(folder, "lock_error", deck("pump into the filter at the lock point", header, netlist, circuit,
                                              lock_control(tref, vdd / 2, icp), values))
    first, second = read_lock(log)
    try:
        slope = phase.charge_slope(first, second)
        if slope < 0.5 * icp:
            fail(f"net charge into the filter does not follow the offset ({slope * 1e6:.1f} uA against {icp * 1e6:.1f})")
        return phase.zero_offset(*first, slope)
    except ValueError as error:
        fail(f"lock read: {error}")


LOCKED_CYCLES = 11
LOCKED_CONTROL = """
tran 10p 80n
set wr_singlescale
set wr_vecnames
wrdata {waveform} v(vctrl) v(ref)
"""


def hold_circuit(vdd):
    tref = 1 / REFERENCE_HZ
    middles = [EDGE_S + cycle * tref for cycle in range(HOLD_CYCLES)]
    fast = {READ_CYCLES[(edge, hold)] for edge, hold in READ_CYCLES if edge == "fast"}
    rises = [FAST_RISE_S if cycle in fast else SLOW_RISE_S for cycle in range(HOLD_CYCLES)]
    if any(rises[READ_CYCLES[(edge, hold)]] != EDGES[edge] for edge, hold in READ_CYCLES):
        fail("a read cycle of the hold has the wrong edge")
    return detector(vdd, reference_pwl(vdd, middles, rises, tref, shift="-offset/2"), HOLD)


def detector(vdd, reference, circuit):
    fixture, _ = feedback(vdd, EDGE_S, 1 / REFERENCE_HZ, shift="+offset/2-align")
    return circuit.replace("{reference}", reference).replace("{feedback}", fixture)


def static_error(header, netlist, folder, vdd, icp):
    """Zero-charge offset of the pins (fb late positive) at each hold, for the slow and the fast stated ref edge."""
    tref = 1 / REFERENCE_HZ
    values = {"vdd": vdd, "half": vdd / 2, "low": WINDOW_MARGIN_V, "high": vdd - WINDOW_MARGIN_V, "fref": REFERENCE_HZ}
    control = hold_control(tref, vdd / 2, icp)
    log = run_deck(folder, "static_error", deck("pump static error", header, netlist, hold_circuit(vdd), control, values))
    charges = read_charges(log)
    errors = {}
    for edge in EDGES:
        try:
            slope = phase.charge_slope(charges[(edge, "mid", 1)], charges[(edge, "mid", 2)])
            if slope < 0.5 * icp:
                fail(f"net charge does not follow the offset with the {edge} edge ({slope * 1e6:.1f} uA against {icp * 1e6:.1f})")
            errors[edge] = {hold: phase.zero_offset(*charges[(edge, hold, 1)], slope) for hold in HOLDS}
        except ValueError as error:
            fail(f"{edge} edge: {error}")
    return errors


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
    control = "\n".join(alignment(vdd / 2)) + LOCKED_CONTROL.replace("{waveform}", SPUR_WAVEFORM)
    tref = 1 / REFERENCE_HZ
    middles = [EDGE_S + cycle * tref for cycle in range(LOCKED_CYCLES)]
    reference = reference_pwl(vdd, middles, [FAST_RISE_S] * LOCKED_CYCLES, tref, shift="-offset/2")
    circuit = detector(vdd, reference, LOCKED)
    run_deck(folder, "locked", deck("pump locked on the filter", header, netlist, circuit, control, values))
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
    corner = setting("SIGNOFF_CORNER")
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    # a mismatch sample carries its seed; the nominal run has it empty
    seed = setting("SIGNOFF_SEED", empty=True)
    sample = bool(seed.strip())

    pump = currents(header, netlist, folder, vdd)
    icp = (pump["iup_mid_ua"] + pump["idn_mid_ua"]) * 0.5e-6
    errors = static_error(header, netlist, folder, vdd, icp)
    worst = {edge: phase.worst([errors[edge][hold] for hold in HOLDS]) for edge in EDGES}
    overall = phase.worst([worst["slow"], worst["fast"]])
    # both static-error rows read the worse edge
    figures = [("phase_error_ps", abs(overall) * 1e12), ("phase_error_signed_ps", overall * 1e12),
               ("static_error_slow_edge_ps", worst["slow"] * 1e12), ("static_error_fast_edge_ps", worst["fast"] * 1e12)]
    # the holds' own figures are for the fast edge, the one that the loop bench and the model see
    figures += [(f"phase_error_{hold}_ps", errors["fast"][hold] * 1e12) for hold in HOLDS]

    if not sample:
        # the loop bench's static offset is compared with this one
        if corner not in PRESETS:
            fail(f"no loop lock point for corner {corner!r}; known corners: {', '.join(PRESETS)}")
        lock_v = PRESETS[corner].vctrl
        figures += [("lock_vctrl_v", lock_v), ("phase_error_lock_ps", lock_error(header, netlist, folder, vdd, icp, lock_v) * 1e12)]
        figures += list(pump.items())
        pairs = [(pump[f"iup_{point}_ua"], pump[f"idn_{point}_ua"]) for point in ("low", "mid", "high")]
        figures.append(("mismatch_pct", 200 * max(abs(up - dn) / (up + dn) for up, dn in pairs)))
        offset = errors["fast"]["mid"] if abs(errors["fast"]["mid"]) >= SMALLEST_OFFSET_S else 0.0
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
