from pathlib import Path

import model
from model import agreement
from model.fit import fit_filter
from pllmeas.edges import chain_delay, crossings
from pllmeas.wave import read_table

from .failure import fail
from .loop_noise import SLEW_VECTORS
from .ngspice import deck_header
from .oscillator import CIRCUIT, SLICES, WINDOW_MARGIN_V
from .pfd_drive import FAST_RISE_S, feedback, reference_pulse
from .settings import number

# the drawn filter and the wells' feed and load, a start for the fit only
FILTER_GUESS = model.FilterValues(r1=11e3, c1=55e-12, c2=0.5e-12, r3=1e3, c3=0.5e-12, r4=800, c4=2.4e-12)
FILTER_PARTS = ("y", "c1", "ctrl", "well")
VARACTOR_PARTS = tuple(f"var{index}" for index in range(SLICES))
FILTER_VECTORS = tuple(f"{name}_{part}" for name in FILTER_PARTS + VARACTOR_PARTS for part in ("re", "im"))

# pd_wide's threshold of each sign, by bisection of the phase error between these ends
WIDE_LOW_S = 100e-12
WIDE_HIGH_S = 740e-12
WIDE_STEPS = 6
WIDE_SIGNS = {"late": 1, "early": -1}
# the first edges come at 1.5 ns, and pd_wide is read once both samplers have taken them
WIDE_EDGE_S = 1.5e-9
WIDE_READ_S = 5.4e-9
WIDE_STOP_S = 5.5e-9
# at 20 ps steps the threshold at tt moved by one bisection step
WIDE_TRAN = f"tran 1p {WIDE_STOP_S:g} 0 10p"

DIVIDER_HZ = 4e9
# 100 ohm a side stands for the tank's drive, and the delay at tt moved by under 0.1 ps between 50 and 200 ohm
DIVIDER_SOURCE_OHM = 100
DIVIDER_STOP_S = 6.5e-9
DIVIDER_SETTLE_S = 2e-9
# the oscillator's edge, each divider stage's clock and fb, each edge caused by its predecessor's rising edge
DIVIDER_CHAIN = ("source", "divided", "v(fbclk)", "v(xdiv.ck2)", "v(xdiv.ck3)", "v(xdiv.ck4)", "v(fb)")

PERIOD_S = 8e-9
# ref and fb at the pins after the alignment run
ALIGN_S = 0.5e-12

PUMP_AND_PFD = """
vsupply vdd 0 {vdd}
xbias vdd 0 vdd vb_osc nb_cml nb_buf nb_cp bias
xtie 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1

* pump with up or dn held on
vupcontrol upcontrol 0 {vdd}
vdncontrol dncontrol 0 {vdd}
xupinv upcontrol 0 0 vdd vdd upstatic sky130_fd_sc_hd__inv_1
xupbinv upstatic 0 0 vdd vdd upbstatic sky130_fd_sc_hd__inv_1
xdninv dncontrol 0 0 vdd vdd dnstatic sky130_fd_sc_hd__inv_1
xdnbinv dnstatic 0 0 vdd vdd dnbstatic sky130_fd_sc_hd__inv_1
xcpstatic vdd 0 upstatic upbstatic dnstatic dnbstatic tie_high tie_low nb_cp vcpstatic cp
vstatic vcpstatic 0 {half}

* ref from the fast stated edge and fb from the divider's output stage, as in the loop, lined up at the pins by a
* first run; pfd driving a pump held at vdd/2
{reference}
{feedback}
xpfd vdd 0 ref fb up upb dn dnb clk_ctrl pd_wide pfd
xcpload vdd 0 up upb dn dnb tie_high tie_low nb_cp vcpload cp
vload vcpload 0 {load}
"""


def frequency_points(vdd):
    controls = (WINDOW_MARGIN_V, vdd / 2, vdd - WINDOW_MARGIN_V)
    return [(band, round(v, 4)) for band in range(16) for v in controls]


def aligned_feedback(vdd, pin_s, stop_s, edge):
    """fb's fixture and the control lines of a first run that moves its source until fb's pin meets ref's at edge."""
    text, start = feedback(vdd, pin_s, PERIOD_S)
    half = f"{vdd / 2:.4f}"
    lines = [f"tran 1p {stop_s:g} 0 5p",
             f"meas tran align_ref when v(ref)={half} rise={edge}", f"meas tran align_fb when v(fb)={half} rise={edge}",
             f"let align_start = {start:.6e} - (align_fb - align_ref)",
             f"alter @vfbsource[pulse] = [ {vdd:.4f} 0 $&align_start 40p 40p {PERIOD_S / 2 - 40e-12:.6e} {PERIOD_S:.6e} ]",
             'set align_start = "$&align_start"', "destroy all"]
    return text, lines


def alignment_check(vdd, after_s):
    """Control lines that fail the deck when ref's and fb's pins are over ALIGN_S apart after the alignment."""
    half = f"{vdd / 2:.4f}"
    return [f"meas tran check_ref when v(ref)={half} rise=1 td={after_s:g}", f"meas tran check_fb when v(fb)={half} rise=1 td={after_s:g}",
            "let misaligned = abs(check_fb - check_ref)", f"if misaligned gt {ALIGN_S:g}",
            '  echo "Error: ref and fb are $&misaligned s apart at the pins after the alignment"', "end"]


def pump_and_pfd_deck(header, netlist, vdd, load_v=None):
    """Pump currents over the window, then the pfd's pulses into a pump held at load_v (vdd/2 unless given)."""
    low, high = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V
    load_v = vdd / 2 if load_v is None else load_v
    if not low <= load_v <= high:
        fail(f"pump load at {load_v:.4f} V lies outside the window {low:.4f} to {high:.4f} V")
    fixture, alignment = aligned_feedback(vdd, 1e-9, 9.5e-9, 2)
    circuit = (PUMP_AND_PFD.replace("{reference}", reference_pulse(vdd, 1e-9, FAST_RISE_S, PERIOD_S)).replace("{feedback}", fixture)
               .replace("{vdd}", f"{vdd:.4f}").replace("{half}", f"{vdd / 2:.4f}").replace("{load}", f"{load_v:.4f}"))
    lines = [deck_header("pump currents and pfd reset delay", header, netlist), circuit, ".control", "set num_threads=1"]
    for direction, source in (("up", "vupcontrol"), ("dn", "vdncontrol")):
        # up and dn are on with their control low; the pump sources up current into vcp
        sign = "" if direction == "up" else "-"
        lines += [f"alter {source} dc = 0", f"dc vstatic {low:.4f} {high:.4f} {(high - low) / 2:.4f}",
                  f"let current = {sign}i(vstatic)"]
        for index, v in enumerate((low, vdd / 2, high)):
            lines += [f"let point = current[{index}]", f'echo "pump {direction} {v:.4f} $&point"']
        lines += [f"alter {source} dc = {vdd:.4f}", "destroy all"]
    half = f"{vdd / 2:.4f}"
    lines += alignment + ["tran 1p 11n 0 5p"] + alignment_check(vdd, 8.5e-9)
    for node in ("up", "dn"):
        lines += [f"meas tran {node}_rise when v({node})={half} rise=1 td=8.5n",
                  f"meas tran {node}_fall when v({node})={half} fall=1 td=8.5n"]
    lines += ["let up_width = up_fall - up_rise", "let dn_width = dn_fall - dn_rise",
              'echo "widths $&up_width $&dn_width"', "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def filter_deck(header, netlist, vdd, points):
    lines = [deck_header("loop filter with the oscillator's vctrl load", header, netlist), CIRCUIT,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    # the band and control move by their sources, so the circuit is read once
    lines += ["alter vcontrol ac = 1"]
    for index, (band, vctrl) in enumerate(points):
        lines += [f"alter vband{bit} dc = {vdd if band >> bit & 1 else 0}" for bit in range(4)]
        lines += [
            f"alter vcontrol dc = {vctrl:.4f}",
            "ac dec 10 1k 300meg",
            "let y = -i(vcontrol)/v(vcp)",
            "let c1 = v(xfilter.vc1)/v(vcp)",
            "let ctrl = v(vctrl)/v(vcp)",
            "let well = v(xvco.vwell)/v(vcp)",
        ]
        # each slice's varactor voltage against the wells' own
        lines += [f"let var{slice_index} = (v(xvco.vwell)-v(xvco.var{slice_index}_p))/v(xvco.vwell)" for slice_index in range(SLICES)]
        lines += [f"let {name}_{part} = {function}({name})" for name in FILTER_PARTS + VARACTOR_PARTS
                  for part, function in (("re", "real"), ("im", "imag"))]
        lines += [
            f"wrdata filter{index}.txt " + " ".join(FILTER_VECTORS),
            "destroy all",
        ]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_pump(log, vdd):
    found = {"up": {}, "dn": {}}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["pump"]:
            if len(fields) != 4 or fields[1] not in found:
                fail(f"garbled line: {line!r}")
            found[fields[1]][round(number(fields[2], "pump vcp"), 4)] = number(fields[3], f"pump current in {line!r}")
    controls = [round(v, 4) for v in (WINDOW_MARGIN_V, vdd / 2, vdd - WINDOW_MARGIN_V)]
    curves = {}
    for direction, currents in found.items():
        missing = [v for v in controls if v not in currents]
        if missing:
            fail(f"no pump {direction} current at vcp {missing[0]:.3f} V")
        curves[direction] = [(v, currents[v]) for v in controls]
    try:
        return model.Pump(curves["up"], curves["dn"])
    except ValueError as error:
        fail(str(error))


def read_reset_delay(log):
    widths = [line.split() for line in log.splitlines() if line.split()[:1] == ["widths"]]
    if len(widths) != 1 or len(widths[0]) != 3:
        fail("no pfd pulse widths in the log")
    up, down = (number(field, "pfd pulse width") for field in widths[0][1:])
    if not (0 < up < 1e-9 and 0 < down < 1e-9):
        fail(f"pfd pulse widths {up * 1e12:.1f} and {down * 1e12:.1f} ps are not a reset pulse")
    return (up + down) / 2


def model_reset_charge(log, pump, vcp_v):
    """Charge that the model adds at each reset, from a pump and pfd run at zero phase error with its load at vcp_v.

    The model's up and dn pulses both last the reset delay, the mean of the two widths, so only the currents'
    difference over that delay is theirs and the rest of the run's charge is the reset's. Against the two measured
    widths the model lost their difference, up 11 ps longer than dn at ss_hot (2.8 fC, 11 ps of static offset).
    """
    try:
        charge, up_width, down_width = agreement.pump_charge(log)
        delay = (up_width + down_width) / 2
        return agreement.extra_charge(charge, pump.up_a(vcp_v), pump.down_a(vcp_v), delay, delay)
    except ValueError as error:
        fail(str(error))


def _filter_table(folder, index):
    path = Path(folder) / f"filter{index}.txt"
    try:
        table = read_table(path, FILTER_VECTORS)
    except ValueError as error:
        fail(str(error))
    frequency = table["y_re"][0]
    parts = {name: table[f"{name}_re"][1] + 1j * table[f"{name}_im"][1] for name in FILTER_PARTS + VARACTOR_PARTS}
    return path, frequency, parts


def read_filter(folder, index, guess):
    """R1 C1 C2 R3 C3 R4 C4 and the fit's worst miss from the filter deck's .ac at one point."""
    path, frequency, parts = _filter_table(folder, index)
    try:
        return fit_filter(frequency, *(parts[name] for name in FILTER_PARTS), guess)
    except ValueError as error:
        fail(f"{path.name}: {error}")


def read_varactors(folder, index):
    """Frequencies and each slice's varactor voltage over the wells' voltage, from the same .ac."""
    _, frequency, parts = _filter_table(folder, index)
    return frequency, {slice_index: parts[f"var{slice_index}"] for slice_index in range(SLICES)}


PFD_WIDE = """
vsupply vdd 0 {vdd}

* ref from the fast stated edge and fb from the divider's output stage, as in the loop
{reference}
{feedback}
xpfd vdd 0 ref fb up upb dn dnb clk_ctrl pd_wide pfd

* pump inputs and the controller's flip-flop, as in the pfd bench
xloadup up 0 0 vdd vdd up_load sky130_fd_sc_hd__inv_4
xloadupb upb 0 0 vdd vdd upb_load sky130_fd_sc_hd__inv_4
xloaddn dn 0 0 vdd vdd dn_load sky130_fd_sc_hd__inv_4
xloaddnb dnb 0 0 vdd vdd dnb_load sky130_fd_sc_hd__inv_4
xcontrol clk_ctrl pd_wide 0 0 vdd vdd control_q sky130_fd_sc_hd__dfxtp_1
"""


def wide_deck(header, netlist, vdd):
    """pd_wide's threshold with fb late and with fb early, each by WIDE_STEPS runs bisecting the offset of fb's edge.

    A first run lines fb's pin up with ref's, and every probe moves fb's source from there.
    """
    supply = f"{vdd:.4f}"
    fixture, alignment = aligned_feedback(vdd, WIDE_EDGE_S, WIDE_STOP_S, 1)
    circuit = (PFD_WIDE.replace("{reference}", reference_pulse(vdd, WIDE_EDGE_S, FAST_RISE_S, PERIOD_S))
               .replace("{feedback}", fixture).replace("{vdd}", supply))
    width = f"{PERIOD_S / 2 - 40e-12:.6e}"
    lines = [deck_header("pd_wide thresholds", header, netlist), circuit, ".control", "set num_threads=1",
             *alignment, f"let half = {vdd / 2:.4f}"]
    for name, sign in WIDE_SIGNS.items():
        lines += [f"let low = {WIDE_LOW_S:g}", f"let high = {WIDE_HIGH_S:g}", "let step = 0", f"while step lt {WIDE_STEPS}",
                  "  let probe = (low + high)/2", f"  let start = $align_start + ({sign})*probe",
                  f"  alter @vfbsource[pulse] = [ {supply} 0 $&start 40p 40p {width} {PERIOD_S:.6e} ]",
                  f"  {WIDE_TRAN}",
                  f"  meas tran t_ref when v(ref)={vdd / 2:.4f} rise=1",
                  f"  meas tran t_fb when v(fb)={vdd / 2:.4f} rise=1",
                  f"  meas tran level find v(pd_wide) at={WIDE_READ_S:g}",
                  "  let error = t_fb - t_ref",
                  f'  echo "wide {name} $&error $&level"',
                  "  if level gt half", "    let high = probe", "  else", "    let low = probe", "  end",
                  "  destroy all", "  let step = step + 1", "end"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_wide(log, vdd):
    """model.WideWindow from the bisection's lines 'wide SIGN ERROR LEVEL'.

    Each threshold is the middle of the gap between the largest error that read narrow and the smallest that read wide,
    taken on the side of its sign. Each sign needs all its runs, pd_wide at a rail in each, at least one run either way,
    and every wide run beyond every narrow one.
    """
    runs = {name: [] for name in WIDE_SIGNS}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["wide"]:
            continue
        if len(fields) != 4 or fields[1] not in runs:
            fail(f"garbled pd_wide line: {line.strip()!r}")
        runs[fields[1]].append((number(fields[2], f"phase error in {line.strip()!r}"), number(fields[3], f"pd_wide in {line.strip()!r}")))
    thresholds = {}
    for name, sign in WIDE_SIGNS.items():
        found = runs[name]
        if len(found) != WIDE_STEPS:
            fail(f"{len(found)} pd_wide runs with fb {name}, not {WIDE_STEPS}")
        if any(sign * error <= 0 for error, _ in found):
            fail(f"a pd_wide run with fb {name} has a phase error of the other sign: {[error for error, _ in found]}")
        if any(0.2 * vdd < level < 0.8 * vdd for _, level in found):
            fail(f"pd_wide read between its rails with fb {name}: {[level for _, level in found]}")
        narrow = [sign * error for error, level in found if level <= 0.2 * vdd]
        wide = [sign * error for error, level in found if level >= 0.8 * vdd]
        if not narrow or not wide:
            fail(f"pd_wide read {'wide' if wide else 'narrow'} in every run with fb {name}; its threshold lies outside "
                 f"{WIDE_LOW_S * 1e12:.0f} to {WIDE_HIGH_S * 1e12:.0f} ps")
        if max(narrow) >= min(wide):
            fail(f"pd_wide with fb {name} read wide at {min(wide) * 1e12:.1f} ps and narrow at {max(narrow) * 1e12:.1f} ps")
        thresholds[name] = (max(narrow) + min(wide)) / 2
    return model.WideWindow(thresholds["late"], thresholds["early"])


DIVIDERS = """
vsupply vdd 0 {vdd}
xbias vdd 0 vdd vb_osc nb_cml nb_buf nb_cp bias

* the oscillator's drains, a differential sine about vosc
vsource_p source_p 0 sin({vosc} {amplitude} {hz} 0 0 0)
vsource_n source_n 0 sin({vosc} {amplitude} {hz} 0 0 180)
rsource_p source_p d_p {ohm}
rsource_n source_n d_n {ohm}
xquad vdd 0 d_p d_n nb_cml nb_buf ph0 ph90 ph180 ph270 fbclk vdd quad_gen
cload0 ph0 0 50f
cload90 ph90 0 50f
cload180 ph180 0 50f
cload270 ph270 0 50f
xdiv vdd 0 fbclk fb fb_half vdd tspc_div16
* the divider's stages start cleared, so that fb rises at a fixed count within the run
.ic v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0 v(xdiv.q4)=0
"""


def divider_deck(header, netlist, swing_v):
    """quad_gen and tspc_div16 driven at 4 GHz with the oscillator's swing, their edges written for chain_delay."""
    circuit = (DIVIDERS.replace("{amplitude}", f"{swing_v / 4:.4f}").replace("{hz}", f"{DIVIDER_HZ:g}")
               .replace("{ohm}", f"{DIVIDER_SOURCE_OHM:g}"))
    return "\n".join([deck_header("divider delay from the oscillator to fb", header, netlist), circuit, ".control",
                      "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"tran 1p {DIVIDER_STOP_S:g} 0 2.5p",
                      "let source = v(d_p)-v(d_n)", "let divided = v(xquad.i_p)-v(xquad.i_n)",
                      "wrdata divider.txt " + " ".join(DIVIDER_CHAIN), "wrdata slews.txt " + " ".join(SLEW_VECTORS),
                      "rusage time", ".endc", ".end", ""])


def read_divider_delay(folder, vdd):
    """Delay from the oscillator's rising edge to the fb rising edge it causes, and each stage's share of it."""
    path = Path(folder) / "divider.txt"
    try:
        table = read_table(path, DIVIDER_CHAIN)
        edges = [crossings(*table[name], 0.0 if name in ("source", "divided") else vdd / 2, "rise") for name in DIVIDER_CHAIN]
        return chain_delay(edges, DIVIDER_SETTLE_S)
    except ValueError as error:
        fail(f"{path.name}: {error}")
