import math
import re
from pathlib import Path

from .failure import fail
from .ngspice import analysis_temperatures, deck_header, run_deck
from .settings import number

WINDOW_MARGIN_V = 0.45
KVCO_STEP_V = 0.05
TARGETS_GHZ = (3.9, 4.0, 4.1)
STEP_S = 2.5e-12
SETTLE_S = 1.5e-9
CYCLES = 12
LOWEST_HZ = 3.45e9
MIN_SWING_V = 0.2
SETTLED_BAND = 7
SLICES = 3
# each slice's varactor feed nodes start this much higher in its own run of the share deck
SHARE_LIFT_V = 0.02
# meas keeps 7 digits, 1 fs in each time, so a share reads to about 0.13 MHz/V, and one above -0.2 MHz/V
# is read as zero
SHARE_FLOOR_HZ_PER_V = -0.2e6
BIAS_NODES = ("vb_osc", "xvco.var0_p", "xvco.var0_n", "xvco.var1_p", "xvco.var1_n", "xvco.var2_p", "xvco.var2_n")

# Settling fixture, after the loop bench's (benches/loop.py, settle_fixture), for points read in a chain within one
# transient. Every slow node is held while the swing builds up or after each step of vcp, and released before the
# read: the ladder taps and quad_gen's clock reference by 100 ohm to 10 nF stores that the operating point charges to
# their DC, vctrl and the varactor wells by 10 ohm to vcp, and vb_osc by 100 ohm to a follower on the replica and by
# 3 kohm to the end, as in the loop bench, since ngspice's charge error at the pair's gates would pull it off its
# replica over the filter's microsecond. The varactor feeds and quad_gen's coupled clock inputs carry the drains'
# swing, so a resistor there would load the tank and change the swing, and with it the charge the varactors pull.
# Each pair is held by its common mode instead, filtered by two 0.1 ns poles against the second harmonic, which
# injects the same current into both sides and none at the fundamental. Once settled no DC flows in the feeds or
# the clock bias resistors, so a feed's mean is its tap and a clock input's mean is the reference. Every hold falls
# to zero along a raised cosine over FIXTURE_RELEASE_S, slow enough against a period that no part-cycle charge is
# left behind.
FIXTURE_BUILD_S = 2.5e-9
# the feeds follow their servo with a time constant of about 0.33 ns, so after a step of vcp they hold for 1 ns,
# and for 1.5 ns after the 0.9 V step between a band's ends, which moves a feed by about 75 mV
FIXTURE_STEP_S = 1.0e-9
FIXTURE_LARGE_STEP_S = 1.5e-9
FIXTURE_LARGE_STEP_V = 0.2
FIXTURE_RELEASE_S = 0.8e-9
FIXTURE_ENGAGE_S = 20e-12
FIXTURE_EDGE_S = 50e-12
# the window needs cycles + 1 rising edges after the read starts
FIXTURE_SPARE_S = 50e-12
FIXTURE_HOLD_OHM = 100
# vctrl and the wells carry about 3 pF, which would otherwise lag a step by a few millivolts
FIXTURE_FOLLOW_OHM = 10
FIXTURE_BIAS_OHM = 3e3
FIXTURE_POLE_S = 0.1e-9
FIXTURE_STORE_F = 10e-9
FIXTURE_TAPS = ("xvco.tap0", "xvco.tap1", "xvco.tap2")
# (positive, negative, target, siemens): each pair's gain puts its loop's crossover near 3e9 rad/s, from 2.5 to 4.2 pF
# on a feed and about 0.25 pF on a clock input, below the filter's poles at 1e10 rad/s
FIXTURE_PAIRS = tuple((f"xvco.var{index}_p", f"xvco.var{index}_n", f"xvco.tap{index}", 10e-3) for index in range(SLICES)) + (
    ("xquad.clk_p", "xquad.clk_n", "xquad.reference", 0.7e-3),)
FIXTURE_STORED = FIXTURE_TAPS + ("xquad.reference",)
FIXTURE_FOLLOWING = ("vctrl", "xvco.vwell")
# over 20 to 500 ns of a settled run at tt, windows of six cycles spread by 0.085 MHz peak to peak and of twelve by
# 0.055 MHz, well inside what a row needs
CHAIN_CYCLES = 6

# the start-up file that signoff gives ngspice, for decks run by hand: without ngbehavior=hsa the kit's models read
# the oscillator about 3 MHz lower at tt (band 7, vdd/2)
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

BANDS_AND_LOADS = """vband0 band0 0 dc {bit0}
vband1 band1 0 dc {bit1}
vband2 band2 0 dc {bit2}
vband3 band3 0 dc {bit3}

* lane loads and the feedback divider
cload0 ph0 0 50f
cload90 ph90 0 50f
cload180 ph180 0 50f
cload270 ph270 0 50f
xdiv vdd 0 fbclk fb fb_half vdd tspc_div16
"""

CIRCUIT_SETTINGS = ".param control=0.9 bit0=0 bit1=0 bit2=0 bit3=0"
CIRCUIT = """
vsupply vdd 0 {vdd}
vrail vosc 0 {vosc}
xbias vdd 0 vdd vb_osc nb_cml nb_buf nb_cp bias
xtransformer d_p d_n vosc g_n g_p vb_osc transformer
xvco vdd 0 d_p d_n g_p g_n vctrl band0 band1 band2 band3 vco
xquad vdd 0 d_p d_n nb_cml nb_buf ph0 ph90 ph180 ph270 fbclk vdd quad_gen
""" + CIRCUIT_SETTINGS + """
* vctrl through the loop filter, as in the loop
vcontrol vcp 0 dc {control}
xfilter 0 0 vcp vctrl loop_filter
""" + BANDS_AND_LOADS

KICK = "ikick 0 d_p pwl(0 0 20p 4m 120p 4m 140p 0)\n"

# Loop opened at the pair's gates: the driven vco keeps the drain side, a second vco with its drains
# held on vosc gives the secondary its gate and bank load.
OPEN_LOOP = """
vsupply vdd 0 {vdd}
vrail vosc 0 {vosc}
xbias vdd 0 vdd vb_osc nb_cml nb_buf nb_cp bias
xtransformer d_p d_n vosc s_p s_n vb_osc transformer
xvco vdd 0 d_p d_n g_p g_n vctrl band0 band1 band2 band3 vco
xload vdd 0 vosc vosc s_n s_p vload band0 band1 band2 band3 vco
xquad vdd 0 d_p d_n nb_cml nb_buf ph0 ph90 ph180 ph270 fbclk vdd quad_gen
vgate_p g_p vb_osc dc 0 ac 0.5
vgate_n g_n vb_osc dc 0 ac 0.5 180
.param bit0=0 bit1=0 bit2=0 bit3=0
vcontrol vctrl 0 dc {half} ac 0
vload vload 0 dc {half}
""" + BANDS_AND_LOADS


def band_lines(band, vdd):
    return [f"alterparam bit{bit} = {vdd if band >> bit & 1 else 0}" for bit in range(4)]


def window_lines(stop):
    return [
        f"tran {STEP_S:g} {stop:.4g} 0 {STEP_S:g}",
        "let vdiff = v(d_p)-v(d_n)",
        f"meas tran ta when vdiff=0 rise=1 td={SETTLE_S:g}",
        f"meas tran tb when vdiff=0 rise={CYCLES + 1} td={SETTLE_S:g}",
    ]


def bias_deck(header, netlist, vdd, temp=None):
    """Operating point of the slow bias nodes, then their mean over one point's window."""
    half = round(vdd / 2, 4)
    stop = SETTLE_S + (CYCLES + 1.5) / LOWEST_HZ
    temperature = [f"option temp={temp:g}"] if temp is not None else []
    lines = [deck_header("oscillator bias nodes", header, netlist), CIRCUIT, KICK, ".control", "set num_threads=1"]
    lines += band_lines(SETTLED_BAND, vdd) + [f"alterparam control = {half:.4f}", "reset", *temperature, "op"]
    for index, node in enumerate(BIAS_NODES):
        lines += [f"let dc{index} = v({node})", f'echo "bias dc {node} $&dc{index}"']
    lines += ["destroy all", "reset", *temperature, *window_lines(stop)]
    for index, node in enumerate(BIAS_NODES):
        lines += [f"meas tran mean{index} avg v({node}) from=$&ta to=$&tb", f'echo "bias mean {node} $&mean{index}"']
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_bias(log):
    """Initial conditions that put the slow bias nodes on their operating point once the oscillation has built up.

    The swing on the nonlinear gate and varactor capacitance pulls these nodes off their operating point within a
    nanosecond, and they return through the 240 kohm bias filter and the 40 kohm varactor feeds over about 1 us.
    Each node therefore starts as far above its operating point as the swing pulls it below. vctrl, pulled about
    as far, is left free: held by .ic, the operating point at ff_cold fails inside its source stepping."""
    found = {"dc": {}, "mean": {}}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["bias"]:
            if len(fields) != 4 or fields[1] not in found or fields[2] not in BIAS_NODES:
                fail(f"garbled line: {line!r}")
            found[fields[1]][fields[2]] = number(fields[3], f"bias voltage in {line!r}")
    initial = {}
    for node in BIAS_NODES:
        if node not in found["dc"] or node not in found["mean"]:
            fail(f"no operating point or mean for {node}")
        initial[node] = f"{2 * found['dc'][node] - found['mean'][node]:.6f}"
    return initial, found["dc"]["vb_osc"]


def settled_bias(folder, header, netlist, vdd, name="bias", temp=None):
    log = run_deck(folder, name, bias_deck(header, netlist, vdd, temp))
    if temp is not None:
        temps = analysis_temperatures(log)
        if len(temps) != 2 or any(abs(t - temp) > 1e-6 for t in temps):
            fail(f"{name}.sp: expected 2 analyses at {temp:g} C, the log shows {temps}")
    return read_bias(log)


def frequency_deck(header, netlist, vdd, points, lowest_hz=LOWEST_HZ, initial=None):
    stop = SETTLE_S + (CYCLES + 1.5) / lowest_hz
    lines = [deck_header("oscillator frequency points", header, netlist), CIRCUIT, KICK]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in initial.items()))
    lines += [".control", "set num_threads=1"]
    # Every run is reset. An operating point computed after a transient in the same session came out
    # wrong here, with the gates 0.8 V off their centre tap.
    for band, vctrl in points:
        lines += band_lines(band, vdd)
        lines += [
            f"alterparam control = {vctrl:.4f}",
            "reset",
            *window_lines(stop),
            "meas tran swing pp vdiff from=$&ta to=$&tb",
            "meas tran irail avg i(vrail) from=$&ta to=$&tb",
            "meas tran vbias avg v(vb_osc) from=$&ta to=$&tb",
            f"let freq = {CYCLES}/(tb-ta)",
            f'echo "point {band} {vctrl:.4f} $&freq $&swing $&irail $&vbias"',
            "destroy all",
        ]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def chain_times(count, lowest_hz, cycles=CHAIN_CYCLES, step_s=FIXTURE_STEP_S):
    """(start, release, read, end) of each of count points read in one transient, held step_s after each step."""
    times = []
    start = 0.0
    for index in range(count):
        release = start + (FIXTURE_BUILD_S if index == 0 else step_s)
        read = release + FIXTURE_RELEASE_S
        end = read + (cycles + 1) / lowest_hz + FIXTURE_SPARE_S
        times.append((start, release, read, end))
        start = end
    return times


def fixture_nodes(netlist):
    """Fail unless every node that the settling fixture holds is in the netlist's blocks."""
    text = Path(netlist).read_text()
    missing = []
    for node in {*FIXTURE_TAPS, *(node for pair in FIXTURE_PAIRS for node in pair[:3]), *FIXTURE_FOLLOWING}:
        if "." in node:
            instance, name = node.split(".")
            body = subcircuit_body(text, {"xvco": "vco", "xquad": "quad_gen"}[instance])
            if not re.search(rf"\b{name}\b", body):
                missing.append(node)
    if not re.search(r"\breplica\b", subcircuit_body(text, "bias")):
        missing.append("xbias.replica")
    if missing:
        fail(f"the settling fixture's node {sorted(missing)[0]} is not in {netlist}")


def subcircuit_body(netlist_text, cell):
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", netlist_text)
    return found[0] if found else ""


def fixture_lines(netlist, times):
    """The settling fixture's elements, held before each point of `times` and released before its read."""
    fixture_nodes(netlist)
    # The holds are open in the operating point, at 0 V on their control so that source stepping keeps them open,
    # and close as the transient starts. Closed there, they made source stepping fail at ff_cold (a varactor's cosh
    # out of range), as vctrl held by .ic once did, and ngspice then fell back on a transient operating point that
    # did not end.
    control = []
    for start, hold_end, read, _ in times:
        control += [f"{start:.4e} 0", f"{start + FIXTURE_ENGAGE_S:.4e} 1", f"{hold_end:.4e} 1", f"{read:.4e} 0"]
    held = "0.5*(1-cos(pi*min(max(v(fixture_hold),0),1)))"
    lines = ["* settling fixture, bench only: ideal conductances, stores, followers and filters",
             f"vfixture_hold fixture_hold 0 pwl({' '.join(control)})",
             f"vfixture_engage fixture_engage 0 pwl(0 0 {FIXTURE_ENGAGE_S:g} 1)",
             "bfixture_replica fixture_replica 0 v=v(xbias.replica)",
             f"bfixture_bias vb_osc fixture_replica i=(v(vb_osc)-v(fixture_replica))"
             f"*({1 / FIXTURE_BIAS_OHM:g}*v(fixture_engage)+{1 / FIXTURE_HOLD_OHM - 1 / FIXTURE_BIAS_OHM:g}*{held})"]
    for node in FIXTURE_STORED:
        name = node.replace(".", "_")
        # 1 nS keeps the store on its node's DC in the operating point
        lines += [f"bfixture_{name} {node} fixture_{name} i=(v({node})-v(fixture_{name}))*({1 / FIXTURE_HOLD_OHM:g}*{held}+1e-9)",
                  f"cfixture_{name} fixture_{name} 0 {FIXTURE_STORE_F:g}"]
    for node in FIXTURE_FOLLOWING:
        name = node.replace(".", "_")
        lines += [f"bfixture_{name} {node} vcp i=(v({node})-v(vcp))*{1 / FIXTURE_FOLLOW_OHM:g}*{held}"]
    # two poles of 100 ohm and FIXTURE_POLE_S, with a follower between them
    farad = FIXTURE_POLE_S / 100
    for positive, negative, target, siemens in FIXTURE_PAIRS:
        name = positive.replace(".", "_").removesuffix("_p")
        lines += [f"bfixture_{name}_mode fixture_{name}_mode 0 v=(v({positive})+v({negative}))/2",
                  f"rfixture_{name}_first fixture_{name}_mode fixture_{name}_first 100",
                  f"cfixture_{name}_first fixture_{name}_first 0 {farad:g}",
                  f"bfixture_{name}_follow fixture_{name}_follow 0 v=v(fixture_{name}_first)",
                  f"rfixture_{name}_second fixture_{name}_follow fixture_{name}_second 100",
                  f"cfixture_{name}_second fixture_{name}_second 0 {farad:g}"]
        for node in (positive, negative):
            lines += [f"bfixture_{node.replace('.', '_')} {node} 0 i=(v(fixture_{name}_second)-v({target}))"
                      f"*{siemens:g}*{held}"]
    return "\n".join(lines) + "\n"


def chain_circuit(count):
    """The oscillator deck with vcp stepped through levels level0 to level{count-1}."""
    held = "vcontrol vcp 0 dc {control}"
    if CIRCUIT.count(held) != 1:
        fail("the oscillator deck no longer drives vcp from one source as expected")
    return CIRCUIT.replace(held, "vcontrol vcp 0 pwl({pwl})").replace(CIRCUIT_SETTINGS, CIRCUIT_SETTINGS + " " + " ".join(
        f"level{index}=0.9" for index in range(count)))


def chain_deck(header, netlist, vdd, runs, lowest_hz=LOWEST_HZ, cycles=CHAIN_CYCLES):
    """Points read in chains, one transient a band: runs holds (band, [vctrl, ...]) with at least one level each.

    vcp steps to each level in turn; the fixture holds the slow nodes after each step and releases them before the
    point's window of `cycles` periods.
    """
    if not runs or any(not levels for _, levels in runs):
        fail("chain_deck: every run needs at least one control level")
    count = max(len(levels) for _, levels in runs)
    largest = max((abs(b - a) for _, levels in runs for a, b in zip(levels, levels[1:])), default=0.0)
    times = chain_times(count, lowest_hz, cycles, FIXTURE_LARGE_STEP_S if largest > FIXTURE_LARGE_STEP_V else FIXTURE_STEP_S)
    steps = [f"0 {{level0}}"]
    for index in range(1, count):
        steps += [f"{times[index][0]:.4e} {{level{index - 1}}}", f"{times[index][0] + FIXTURE_EDGE_S:.4e} {{level{index}}}"]
    circuit = chain_circuit(count).replace("{pwl}", " ".join(steps))
    lines = [deck_header("oscillator frequency points in chains", header, netlist), circuit, KICK,
             fixture_lines(netlist, times), ".control", "set num_threads=1"]
    for band, levels in runs:
        padded = [*levels, *[levels[-1]] * (count - len(levels))]
        lines += band_lines(band, vdd) + [f"alterparam level{index} = {level:.4f}" for index, level in enumerate(padded)]
        lines += ["reset", f"tran {STEP_S:g} {times[len(levels) - 1][3]:.4e} 0 {STEP_S:g}", "let vdiff = v(d_p)-v(d_n)",
                  "let bias_offset = v(vb_osc)-v(xbias.replica)"]
        lines += [f"let feed_offset{index} = (v(xvco.var{index}_p)+v(xvco.var{index}_n))/2-v(xvco.tap{index})"
                  for index in range(SLICES)]
        for index, (level, (_, _, read, end)) in enumerate(zip(levels, times)):
            window = f"from=$&ta{index} to=$&tb{index}"
            lines += [f"meas tran ta{index} when vdiff=0 rise=1 td={read:.4e}",
                      f"meas tran tb{index} when vdiff=0 rise={cycles + 1} td={read:.4e}",
                      f"meas tran swing{index} pp vdiff {window}",
                      f"meas tran irail{index} avg i(vrail) {window}",
                      f"meas tran bias{index} avg bias_offset {window}",
                      *(f"meas tran feed{index}_{slice_} avg feed_offset{slice_} {window}" for slice_ in range(SLICES)),
                      f"let freq{index} = {cycles}/(tb{index}-ta{index})",
                      f'echo "chain {band} {level:.4f} $&freq{index} $&swing{index} $&irail{index} $&bias{index} '
                      + " ".join(f"$&feed{index}_{slice_}" for slice_ in range(SLICES))
                      + f' $&ta{index} $&tb{index} {read:.4e} {end:.4e}"']
        lines += ["destroy all"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_chain(log, expected):
    """Each (band, vctrl) point of a chain deck's log: (frequency, rail current drawn, vb_osc less the replica,
    largest feed common mode off its tap), all in SI units."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["chain"]:
            continue
        if len(fields) != 14:
            fail(f"garbled line: {line.strip()!r}")
        key = (int(fields[1]), round(number(fields[2], f"vctrl in {line.strip()!r}"), 4))
        if key in found:
            fail(f"band {key[0]} at vctrl {key[1]:.3f} V appears twice")
        found[key] = [number(field, f"figure in {line.strip()!r}") for field in fields[3:]]
    table = {}
    for band, vctrl in expected:
        key = (band, round(vctrl, 4))
        if key not in found:
            fail(f"no frequency for band {band} at vctrl {vctrl:.3f} V")
        freq, swing, irail, bias, *feeds, ta, tb, read, end = found[key]
        if swing < MIN_SWING_V:
            fail(f"band {band} at vctrl {vctrl:.3f} V: swing {swing:.3f} V, oscillator did not start")
        if not read <= ta < tb <= end:
            fail(f"band {band} at vctrl {vctrl:.3f} V: window {ta:.4g} to {tb:.4g} s is outside its point's "
                 f"{read:.4g} to {end:.4g} s")
        if not 2e9 < freq < 6e9:
            fail(f"band {band} at vctrl {vctrl:.3f} V: {freq:.4g} Hz is outside 2 to 6 GHz")
        table[key] = (freq, -irail, bias, max(feeds, key=abs))
    return table


def share_deck(header, netlist, vdd, band, vctrl, initial):
    """The oscillator at one point, then again with each slice's varactor feed nodes started SHARE_LIFT_V higher.

    The feeds take microseconds to return, so over a run each slice alone sits SHARE_LIFT_V lower, and the frequency
    it loses against the first run is its share of K_VCO. Spans are printed in whole picoseconds and the rest, since
    echo keeps six digits and the difference is a few hundred femtoseconds in 3 ns.
    """
    missing = [f"xvco.var{index}_{side}" for index in range(SLICES) for side in "pn" if f"xvco.var{index}_{side}" not in initial]
    if missing:
        fail(f"no starting voltage for {missing[0]}")
    stop = SETTLE_S + (CYCLES + 1.5) / LOWEST_HZ
    starts = []
    for node, value in initial.items():
        lifted = [index for index in range(SLICES) if node in (f"xvco.var{index}_p", f"xvco.var{index}_n")]
        starts.append(f"v({node})={{{value}+lift{lifted[0]}}}" if lifted else f"v({node})={value}")
    # the point is the circuit's own, so the first run needs no reset
    settings = " ".join([f"control={vctrl:.4f}", *(f"bit{bit}={vdd if band >> bit & 1 else 0}" for bit in range(4))])
    circuit = CIRCUIT.replace(CIRCUIT_SETTINGS, f".param {settings}")
    lines = [deck_header("oscillator gain of each varactor slice", header, netlist), circuit, KICK,
             ".param " + " ".join(f"lift{index}=0" for index in range(SLICES)), ".ic " + " ".join(starts),
             ".control", "set num_threads=1"]
    for label in ["base", *range(SLICES)]:
        if label != "base":
            lines += [f"alterparam lift{index} = {SHARE_LIFT_V if index == label else 0}" for index in range(SLICES)]
            lines += ["reset"]
        lines += [
            *window_lines(stop),
            "meas tran swing pp vdiff from=$&ta to=$&tb",
            "let span_ps = (tb-ta)*1e12",
            "let whole_ps = floor(span_ps)",
            "let rest_ps = span_ps - whole_ps",
            f'echo "share {label} $&whole_ps $&rest_ps $&swing"',
            "destroy all",
        ]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_spans(log, keyword, labels, cycles):
    """Each labelled run's frequency in Hz from the lines 'KEYWORD LABEL WHOLE_PS REST_PS SWING', a span of cycles."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != [keyword]:
            continue
        if len(fields) != 5 or fields[1] not in labels or fields[1] in found:
            fail(f"garbled or repeated {keyword} line: {line.strip()!r}")
        whole, rest, swing = (number(field, f"figure in {line.strip()!r}") for field in fields[2:])
        if not (whole > 0 and 0 <= rest < 1):
            fail(f"garbled span in {line.strip()!r}")
        if swing < MIN_SWING_V:
            fail(f"{keyword} run {fields[1]}: swing {swing:.3f} V, oscillator did not start")
        found[fields[1]] = cycles / ((whole + rest) * 1e-12)
    missing = [label for label in labels if label not in found]
    if missing:
        fail(f"no {keyword} run {missing[0]} in the log")
    return found


def read_shares(log, lift_v=SHARE_LIFT_V):
    """Each slice's K_VCO in Hz/V from the share deck's lines 'share LABEL WHOLE_PS REST_PS SWING'."""
    found = read_spans(log, "share", ["base", *map(str, range(SLICES))], CYCLES)
    shares = {index: (found["base"] - found[str(index)]) / lift_v for index in range(SLICES)}
    for index, share in shares.items():
        if share < SHARE_FLOOR_HZ_PER_V:
            fail(f"slice {index}: the oscillator ran {-share * lift_v / 1e3:.1f} kHz faster with its varactor feeds "
                 "started higher, against the varactors' sense")
    return {index: max(share, 0.0) for index, share in shares.items()}


def read_swing(log, band, vctrl):
    """The differential swing of one point of a frequency deck's log."""
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["point"] and len(fields) == 7 and fields[1] == str(band) and round(number(fields[2], "vctrl"), 4) == round(vctrl, 4):
            return number(fields[4], f"swing in {line!r}")
    fail(f"no swing for band {band} at vctrl {vctrl:.3f} V")


def open_loop_deck(header, netlist, vdd):
    lines = [deck_header("oscillator open loop", header, netlist), OPEN_LOOP, ".control", "set num_threads=1"]
    for band in (0, 15):
        lines += band_lines(band, vdd)
        lines += [
            "reset",
            "ac lin 801 3g 5.5g",
            "let gain = (v(s_n)-v(s_p))/(v(g_p)-v(g_n))",
            "let gain_im = imag(gain)",
            "let gain_re = real(gain)",
            "meas ac fzero when gain_im=0 cross=1",
            "meas ac gzero find gain_re at=$&fzero",
            f'echo "gain {band} $&fzero $&gzero"',
            "destroy all",
        ]
    lines += band_lines(0, vdd)
    lines += [
        "reset",
        "alter vgate_p ac = 0",
        "alter vgate_n ac = 0",
        "alter vcontrol ac = 1",
        "ac lin 1 1meg 1meg",
        "let cvctrl = -imag(i(vcontrol))/(2*pi*1e6)",
        'echo "cvctrl $&cvctrl"',
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_points(log, expected):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            if len(fields) != 7:
                fail(f"garbled line: {line!r}")
            key = (int(fields[1]), round(float(fields[2]), 4))
            found[key] = tuple(number(field, f"figure in {line!r}") for field in fields[3:])
    table = {}
    for band, vctrl in expected:
        key = (band, round(vctrl, 4))
        if key not in found:
            fail(f"no frequency for band {band} at vctrl {vctrl:.3f} V")
        freq, swing, irail, vbias = found[key]
        if swing < MIN_SWING_V:
            fail(f"band {band} at vctrl {vctrl:.3f} V: swing {swing:.3f} V, oscillator did not start")
        if not 2e9 < freq < 6e9:
            fail(f"band {band} at vctrl {vctrl:.3f} V: {freq:.4g} Hz is outside 2 to 6 GHz")
        table[key] = (freq, -irail, vbias)
    return table


def read_open_loop(log):
    gains = {}
    capacitance = None
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["gain"]:
            if len(fields) != 4:
                fail(f"garbled line: {line!r}")
            gains[int(fields[1])] = number(fields[3], f"gain in {line!r}")
        elif fields[:1] == ["cvctrl"]:
            if len(fields) != 2:
                fail(f"garbled line: {line!r}")
            capacitance = number(fields[1], "capacitance on vctrl")
    if sorted(gains) != [0, 15]:
        fail("start-up gain missing for band 0 or 15")
    if capacitance is None or capacitance <= 0:
        fail("capacitance on vctrl missing")
    return min(gains.values()), capacitance


def pick_band(ends, target_hz, half):
    """Band whose tuning range holds the target with vctrl nearest vdd/2."""
    best = None
    for band, (low, high) in ends.items():
        inside = low <= target_hz <= high
        distance = 0.0 if inside else min(abs(target_hz - low), abs(target_hz - high))
        middle = abs((low + high) / 2 - target_hz)
        score = (not inside, distance, middle)
        if best is None or score < best[0]:
            best = (score, band)
    return best[1]
