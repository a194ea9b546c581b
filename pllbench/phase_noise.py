"""The oscillator's phase noise estimated from device noise, on the oscillator deck at one band and vctrl.

ngspice has no periodic noise analysis and its devices are silent in transient, so the estimate joins two pieces:
the ISF at the drain d_p from small charge kicks in one transient, read against an unkicked twin run, and each
source's noise density from .noise at the bias points of one settled cycle (Hajimiri and Lee, "A General Theory of
Phase Noise in Electrical Oscillators", IEEE JSSC, 1998). Slow nodes are read apart: their voltage noise from .noise
at the operating point, and the frequency per volt of each from a run with the node started higher.

Sources and where they enter:
- each pair device's drain noise (thermal and flicker), held at the cycle's terminal voltages, into its own drain;
- the tank's differential noise at the drains, with the drains held, through the odd part of the ISF, and its common
  mode at twice the carrier through the even part;
- vb_osc and the mean of each varactor slice's two feed nodes (feed resistors, ladder and taps), each as a voltage
  times the frequency per volt of that node.

Left out: the noise on vctrl and the wells, which the loop filter, its R4 to the wells and the pump set and the loop
model carries, the 0.6 V rail, and the noise of quad_gen's input devices and its bias into the drains.
"""
import math
import os
import re
import resource
from dataclasses import dataclass

import numpy as np

from pllmeas import phase_noise as pn

from .failure import fail
from .ngspice import deck_header, run_deck
from .oscillator import (CIRCUIT, CIRCUIT_SETTINGS, KICK, LOWEST_HZ, MIN_SWING_V, SETTLE_S, SLICES, STEP_S,
                         read_spans, settled_bias)
from .settings import number

# Kicks gather where the pair conducts, theta from pi to 2 pi, which pair_n sees through Gamma(theta + pi) too: the
# flicker's weighted mean needs the ISF only there, and it changes fastest at the conduction's edges. At tt the
# pair's corner read from either half of the kicks moved by 40% with 24 kicks (16 there, 4 cycles each, vco_pn at
# commit c67fa2b) and by 10% with 32 (24 there, 3 cycles each, commit 2adfb7c), in runs of the same length.
KICKS = 32
DENSE_KICKS = 24
# a kick that lands further than this from its phase means the runs' starts did not line up
KICK_PHASE_SLIP_RAD = 0.3
# After a kick the crossings still relax by about 5 fs in the second cycle, and where the pair conducts fully a
# kick moves them by only 3 to 10 fs (vco_pn at tt, commit c67fa2b), so two cycles are left out and the third is
# read.
CYCLES_PER_KICK = 3
SKIP_CYCLES = 2
# the bias points come from the last whole cycle before the first kick
LEAD_CYCLES = 2
STEPS_PER_CYCLE = 200
# 20 fC against a qmax near 2.5 pC: the ISF at half the charge is within 3.8% of the largest in every corner's
# lock band (make vco-pn-linearity, schematic with the extracted quad_gen)
KICK_CHARGE_C = 20e-15
KICK_RISE_S = 2e-12
KICK_FLAT_S = 4e-12
# A pair device's flicker density rises about 30 times within 1/32 of a cycle as it turns on, and the ISF's mean
# over its conduction is a small difference of two lobes, so 32 points moved the 1/f3 corner by up to 2.8 times
# between their halves (commit 8d62a42). The points cost a device copy each in one .noise deck.
BIAS_POINTS = 128
FLICKER_HZ = 1e5
OFFSET_HZ = 1e6
LOW_OFFSET_HZ = 1e4
# qmax only scales Gamma, and cancels in L(df). It is taken as the drain's peak swing on the single-ended
# capacitance that resonates with the primary's differential inductance (0.888 nH, transformer bench).
PRIMARY_DM_H = 0.888e-9
PAIR = ("xpair_p", "xpair_n")
REPLICA_DEVICE = "@m.xbias.xreplican.msky130_fd_pr__nfet_01v8_lvt[id]"

# slow nodes, started LIFT_V higher in runs of their own and read over LIFT_CYCLES
LIFT_V = 0.02
LIFT_CYCLES = 6
SLOW_NODES = {"vb_osc": ("vb_osc",), **{f"slice{index}": (f"xvco.var{index}_p", f"xvco.var{index}_n")
                                         for index in range(SLICES)}}
NODE_SWEEP = (1e2, 1e8, 4)


@dataclass(frozen=True)
class OscillatorNoise:
    frequency_hz: float
    power_w: float
    white_dbc_at_1mhz: float
    corner_hz: float
    gamma_rms: float = math.nan
    gamma_dc: float = math.nan
    qmax_c: float = math.nan
    contributions: tuple = ()
    cpu_s: float = math.nan
    # the pair's flicker against the device and tank sources' thermal noise, without the slow nodes
    device_corner_hz: float = math.nan
    nodes: tuple = ()
    half_corners_hz: tuple = ()

    def parts(self, offset_hz):
        """(thermal-born, flicker-born) single-sideband phase noise in 1/Hz at the offsets."""
        offsets = np.atleast_1d(np.asarray(offset_hz, dtype=float))
        if offsets.size == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
            raise ValueError("offsets must be positive and finite")
        # without slow nodes the whole estimate's corner is the devices'
        device_corner = self.device_corner_hz
        if math.isnan(device_corner) and not self.nodes:
            device_corner = self.corner_hz
        if not (math.isfinite(device_corner) and device_corner >= 0):
            raise ValueError(f"device 1/f3 corner must be finite, not {device_corner!r}")
        white = 10 ** (self.white_dbc_at_1mhz / 10) * (OFFSET_HZ / offsets) ** 2
        thermal, flicker = white, white * device_corner / offsets
        for node in self.nodes:
            node_thermal, node_flicker = pn.node_parts(node, offsets)
            thermal, flicker = thermal + node_thermal, flicker + node_flicker
        return thermal, flicker

    def dbc_per_hz(self, offset_hz):
        """Single-sideband phase noise of the carrier from every source."""
        thermal, flicker = self.parts(offset_hz)
        return (10 * np.log10(thermal + flicker)).reshape(np.shape(offset_hz))

    def node_dbc(self, name, offset_hz):
        """One slow node's phase noise in dBc/Hz."""
        for node in self.nodes:
            if node.name == name:
                thermal, flicker = pn.node_parts(node, np.asarray([offset_hz], dtype=float))
                return float(10 * np.log10(thermal[0] + flicker[0]))
        raise ValueError(f"no slow node {name!r} in the estimate")

    @property
    def fom_db(self):
        return pn.figure_of_merit_db(float(self.dbc_per_hz(OFFSET_HZ)), self.frequency_hz, OFFSET_HZ, self.power_w)


def oscillator_noise(folder, header, netlist, vdd, band, vctrl, initial=None):
    start = _cpu()
    if initial is None:
        initial, _ = settled_bias(folder, header, netlist, vdd, "pn_bias")

    period, first_crossing, sensitivities = node_sensitivities(folder, header, netlist, vdd, band, vctrl, initial)
    reference, crossings, kick_times, shifts_by_charge = kick_runs(
        folder, header, netlist, vdd, band, vctrl, initial, period, first_crossing, (KICK_CHARGE_C,))
    phases, shifts = shifts_by_charge[KICK_CHARGE_C]
    period = float(np.median(np.diff(crossings[crossings > kick_times[0]])))

    # ISF at d_p
    cycle, bias = bias_points(reference, crossings, kick_times[0])
    swing = (np.max(cycle["d_p"]) - np.min(cycle["d_p"])) / 2
    if 2 * swing < MIN_SWING_V:
        fail(f"band {band} at vctrl {vctrl:.3f} V: drain swing {2 * swing:.3f} V, oscillator did not start")
    qmax = 2 / ((2 * math.pi / period) ** 2 * PRIMARY_DM_H) * swing
    isf = pn.isf_from_kicks(phases, shifts, KICK_CHARGE_C, qmax)

    # .noise of the pair copies, the tank and the slow nodes
    netlist_text = _read(netlist)
    noise = noise_densities(folder, header, netlist, netlist_text, vdd, band, vctrl, bias, 1 / period)

    # power over whole cycles of the twin run
    first, last = crossings[crossings > kick_times[0]][[0, -1]]
    inside = (reference["time"] >= first) & (reference["time"] <= last)
    rail_a = -np.trapezoid(reference["i_rail"][inside], reference["time"][inside]) / (last - first)
    rail_v = float(np.mean(reference["vosc"][inside]))
    power = rail_v * rail_a + vdd * noise["replica"]
    if not power > 0:
        fail(f"oscillator power {power:g} W is not positive")

    nodes = node_sources(sensitivities, noise["nodes"])
    sources = effective_sources(isf, bias["theta"], noise["pair"], noise["tank"], noise["tank_cm"])
    white = pn.white_dbc_per_hz(sources, qmax, OFFSET_HZ)
    device_corner = pn.upconverted_corner_hz(sources)
    corner = whole_corner(white, device_corner, nodes)

    # the corner again from every other bias point and from every other kick
    halves = []
    for label, start_index in (("even", 0), ("odd", 1)):
        chosen = slice(start_index, None, 2)
        pair = {device: {kind: values[chosen] for kind, values in densities.items()}
                for device, densities in noise["pair"].items()}
        half = effective_sources(isf, bias["theta"][chosen], pair, noise["tank"], noise["tank_cm"])
        halves.append(half_reading(f"{label}_points", half, qmax, nodes))
    order = np.argsort(np.mod(phases, 2 * math.pi))
    for label, start_index in (("even", 0), ("odd", 1)):
        chosen = order[start_index::2]
        half_isf = pn.isf_from_kicks(phases[chosen], shifts[chosen], KICK_CHARGE_C, qmax)
        half = effective_sources(half_isf, bias["theta"], noise["pair"], noise["tank"], noise["tank_cm"])
        halves.append(half_reading(f"{label}_kicks", half, qmax, nodes))

    contributions = tuple((source.name, pn.white_dbc_per_hz([source], qmax, OFFSET_HZ)) for source in sources
                          if source.white_a2_per_hz * source.gamma_rms > 0)
    return OscillatorNoise(1 / period, power, white, corner, isf.rms, isf.dc, qmax, contributions, _cpu() - start,
                           device_corner, tuple(nodes), tuple(halves))


def half_reading(label, sources, qmax, nodes):
    """(label, whole 1/f3 corner, device corner) from a half of the bias points or of the kicks."""
    device_corner = pn.upconverted_corner_hz(sources)
    return label, whole_corner(pn.white_dbc_per_hz(sources, qmax, OFFSET_HZ), device_corner, nodes), device_corner


def whole_corner(white_dbc, device_corner_hz, nodes):
    result = OscillatorNoise(1.0, 1.0, white_dbc, math.nan, device_corner_hz=device_corner_hz, nodes=tuple(nodes))
    try:
        return pn.whole_corner_hz(result.parts)
    except ValueError as error:
        fail(f"1/f3 corner: {error}")


def node_sources(sensitivities, tables):
    """The slow nodes as NodeSource: vb_osc and each slice's two feed nodes together."""
    nodes = []
    for name, gain in sensitivities.items():
        if name not in tables:
            fail(f"no noise table for the slow node {name}")
        offsets, total, flicker = tables[name]
        nodes.append(pn.NodeSource(name, gain, tuple(offsets), tuple(total - flicker), tuple(flicker)))
    return nodes


def kick_phases(kicks=KICKS, dense=DENSE_KICKS):
    """Target phases of the kicks, ascending: dense of them evenly over [pi, 2 pi), the rest over [0, pi)."""
    sparse = kicks - dense
    if not 0 < dense < kicks:
        raise ValueError(f"{dense} dense kicks of {kicks}")
    return np.concatenate([(np.arange(sparse) + 0.5) * math.pi / sparse,
                           math.pi + (np.arange(dense) + 0.5) * math.pi / dense])


def kick_starts(first_crossing, period, phases):
    """Pulse starts that put each kick's centre at its phase after a rising crossing of d_p - d_n, the first
    LEAD_CYCLES after first_crossing and each at least CYCLES_PER_KICK after the one before."""
    centre = KICK_RISE_S + KICK_FLAT_S / 2
    return [first_crossing + (LEAD_CYCLES + index * CYCLES_PER_KICK + phase / (2 * math.pi)) * period - centre
            for index, phase in enumerate(phases)]


def kick_runs(folder, header, netlist, vdd, band, vctrl, initial, period, first_crossing, charges):
    """One kicked run for each charge and the unkicked twin. Returns the twin's waves and crossings, the kick times
    and (phases, shifts) for each charge."""
    targets = kick_phases(KICKS, DENSE_KICKS)
    starts = kick_starts(first_crossing, period, targets)
    # the last kick's read crossing comes within SKIP_CYCLES + 1 periods of it, whatever its phase
    stop = starts[-1] + (SKIP_CYCLES + 1.5) * period
    kick_times = np.array(starts) + KICK_RISE_S + KICK_FLAT_S / 2
    runs = {}
    for index, charge in enumerate((0.0, *charges)):
        name = f"pn_kicked{index}" if index else "pn_reference"
        run_deck(folder, name, kick_deck(header, netlist, vdd, band, vctrl, initial, period, starts, charge, stop, name))
        wave = read_waves(os.path.join(folder, f"{name}.dat"), name, stop)
        runs[charge] = (wave, pn.rising_crossings(wave["time"], wave["d_p"] - wave["d_n"]))
    reference, crossings = runs[0.0]
    shifts = {}
    for charge in charges:
        try:
            phases, values, _ = pn.kick_shifts(runs[charge][1], crossings, kick_times, SKIP_CYCLES)
        except ValueError as error:
            fail(f"kicks of {charge * 1e15:g} fC: {error}")
        slip = np.max(np.abs(np.angle(np.exp(1j * (phases - targets)))))
        if slip > KICK_PHASE_SLIP_RAD:
            fail(f"kicks of {charge * 1e15:g} fC landed up to {slip:.2f} rad off their phases")
        shifts[charge] = (phases, values)
    return reference, crossings, kick_times, shifts


def linearity(folder, header, netlist, vdd, band, vctrl):
    """Largest difference of the ISF read at KICK_CHARGE_C and at half of it, as a share of the ISF's largest value,
    and that largest value."""
    initial, _ = settled_bias(folder, header, netlist, vdd, "pn_bias")
    period, first_crossing, _ = node_sensitivities(folder, header, netlist, vdd, band, vctrl, initial)
    charges = (KICK_CHARGE_C, KICK_CHARGE_C / 2)
    *_, shifts = kick_runs(folder, header, netlist, vdd, band, vctrl, initial, period, first_crossing, charges)
    full, half = (pn.isf_from_kicks(*shifts[charge], charge, 1.0) for charge in charges)
    largest = float(np.max(np.abs(full.gamma)))
    return float(np.max(np.abs(full.gamma - half.gamma))) / largest, largest


def effective_sources(isf, theta, pair, tank, tank_cm):
    """The pair devices as cyclostationary sources (pair_n sees the ISF half a cycle on), the tank's differential
    noise through the odd part of the ISF and its common mode through the even part less its mean, which the common
    mode's density at twice the carrier does not reach."""
    sources = []
    for device, shift in zip(PAIR, (0.0, math.pi)):
        seen = shifted_isf(isf, shift)
        white = pair[device]["white"]
        flicker = pair[device]["flicker"]
        _, _, white_rms, white_peak = pn.effective_isf(seen, theta, white)
        _, flicker_dc, _, flicker_peak = pn.effective_isf(seen, theta, flicker)
        sources.append(pn.EffectiveSource(device.removeprefix("x"), white_peak, white_rms,
                                          flicker_peak * FLICKER_HZ, flicker_dc))
    # Kicking both drains at once (a hand run of the kick decks at tt, band 7) read an ISF with 1.11 times the rms
    # of d_p's and within 5.9% of its largest value of Gamma(theta) + Gamma(theta + pi), so the common mode is
    # taken from the d_p kicks.
    here = pn.periodic_interpolate(isf.theta, isf.gamma, theta)
    opposite = pn.periodic_interpolate(isf.theta, isf.gamma, theta + math.pi)
    odd, even = (here - opposite) / 2, (here + opposite) / 2
    even = even - pn.periodic_mean(theta, even)
    sources.append(pn.EffectiveSource("tank", tank, math.sqrt(pn.periodic_mean(theta, odd ** 2))))
    sources.append(pn.EffectiveSource("tank_cm", tank_cm, math.sqrt(pn.periodic_mean(theta, even ** 2))))
    return sources


def shifted_isf(isf, shift):
    """The ISF of the other drain, which by symmetry is this one's half a cycle later: Gamma(theta + shift)."""
    theta = np.mod(isf.theta - shift, 2 * math.pi)
    order = np.argsort(theta)
    return pn.Isf(theta[order], isf.gamma[order], isf.dc, isf.rms)


DIVIDER = "xdiv vdd 0 fbclk fb fb_half vdd tspc_div16"
# bench fixture in place of the divider: its clock input's four 1 um gates and 8 fF route. In a hand run of the
# frequency deck at tt, band 7 (schematic with the extracted quad_gen), the divider took a third of the CPU and
# left the period as it was to 1 fs in 12 cycles.
DIVIDER_LOAD = "cdivider fbclk 0 15f"


def circuit_at(vdd, band, vctrl):
    if CIRCUIT.count(DIVIDER) != 1 or CIRCUIT.count(CIRCUIT_SETTINGS) != 1:
        fail("the oscillator deck's divider or settings line has changed")
    settings = " ".join([f"control={vctrl:.4f}", *(f"bit{bit}={vdd if band >> bit & 1 else 0}" for bit in range(4))])
    return CIRCUIT.replace(CIRCUIT_SETTINGS, f".param {settings}").replace(DIVIDER, DIVIDER_LOAD)


def sensitivity_deck(header, netlist, vdd, band, vctrl, initial):
    """The oscillator at one point, then again with each slow node (a slice's two feed nodes together) started LIFT_V
    higher. The nodes take microseconds to return, so over a run each sits LIFT_V higher, and the frequency it moves
    against the first run is its frequency per volt. Spans are printed in whole picoseconds and the rest, since echo
    keeps six digits."""
    missing = [node for nodes in SLOW_NODES.values() for node in nodes if node not in initial]
    if missing:
        fail(f"no starting voltage for {missing[0]}")
    stop = SETTLE_S + (LIFT_CYCLES + 1.5) / LOWEST_HZ
    labels = list(SLOW_NODES)
    starts = []
    for node, value in initial.items():
        lifted = [index for index, label in enumerate(labels) if node in SLOW_NODES[label]]
        starts.append(f"v({node})={{{value}+lift{lifted[0]}}}" if lifted else f"v({node})={value}")
    lines = [deck_header("oscillator frequency per volt of its slow nodes", header, netlist),
             circuit_at(vdd, band, vctrl), KICK, ".param " + " ".join(f"lift{index}=0" for index in range(len(labels))),
             ".ic " + " ".join(starts), ".control", "set num_threads=1"]
    for label in ["base", *labels]:
        if label != "base":
            lines += [f"alterparam lift{index} = {LIFT_V if name == label else 0}" for index, name in enumerate(labels)]
            lines += ["reset"]
        lines += [f"tran {STEP_S:g} {stop:.4g} 0 {STEP_S:g}",
                  "let vdiff = v(d_p)-v(d_n)",
                  f"meas tran ta when vdiff=0 rise=1 td={SETTLE_S:g}",
                  f"meas tran tb when vdiff=0 rise={LIFT_CYCLES + 1} td={SETTLE_S:g}",
                  "meas tran swing pp vdiff from=$&ta to=$&tb",
                  "let span_ps = (tb-ta)*1e12",
                  "let whole_ps = floor(span_ps)",
                  "let rest_ps = span_ps - whole_ps",
                  f'echo "lift {label} $&whole_ps $&rest_ps $&swing"']
        if label == "base":
            lines += ["let start_ps = ta*1e12", "let start_whole_ps = floor(start_ps)",
                      "let start_rest_ps = start_ps - start_whole_ps", 'echo "start $&start_whole_ps $&start_rest_ps"']
        lines += ["destroy all"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sensitivities(log, lift_v=LIFT_V):
    """The base run's period and first rising crossing, and each slow node's frequency per volt (Hz/V, signed), from
    'lift LABEL WHOLE_PS REST_PS SWING' lines and a 'start WHOLE_PS REST_PS' line."""
    starts = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["start"]:
            if len(fields) != 3:
                fail(f"garbled start line: {line.strip()!r}")
            whole, rest = (number(field, f"figure in {line.strip()!r}") for field in fields[1:])
            if not (whole > 0 and 0 <= rest < 1):
                fail(f"garbled start in {line.strip()!r}")
            starts.append((whole + rest) * 1e-12)
    found = read_spans(log, "lift", ["base", *SLOW_NODES], LIFT_CYCLES)
    if len(starts) != 1:
        fail(f"expected one start line in the log, found {len(starts)}")
    return 1 / found["base"], starts[0], {label: (found[label] - found["base"]) / lift_v for label in SLOW_NODES}


def node_sensitivities(folder, header, netlist, vdd, band, vctrl, initial):
    deck = sensitivity_deck(header, netlist, vdd, band, vctrl, initial)
    return read_sensitivities(run_deck(folder, "pn_frequency", deck))


def kick_deck(header, netlist, vdd, band, vctrl, initial, period, starts, charge, stop, name):
    """The oscillator at one point with a train of charge kicks into d_p. The twin run has the same source at zero
    current, so both runs share every breakpoint and time step up to the first kick."""
    amplitude = charge / (KICK_RISE_S + KICK_FLAT_S)
    points = ["0 0"]
    for time in starts:
        points += [f"{time:.6e} 0", f"{time + KICK_RISE_S:.6e} {amplitude:.6e}",
                   f"{time + KICK_RISE_S + KICK_FLAT_S:.6e} {amplitude:.6e}",
                   f"{time + 2 * KICK_RISE_S + KICK_FLAT_S:.6e} 0"]
    step = period / STEPS_PER_CYCLE
    lines = [
        deck_header("oscillator charge kicks", header, netlist),
        circuit_at(vdd, band, vctrl),
        KICK,
        "iisf 0 d_p pwl(" + " ".join(points) + ")",
        ".ic " + " ".join(f"v({node})={value}" for node, value in initial.items()),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"wrdata {name}.dat v(d_p) v(d_n) v(g_p) v(g_n) i(vrail) v(vosc)",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


WAVE_COLUMNS = ("time", "d_p", "d_n", "g_p", "g_n", "i_rail", "vosc")


def read_waves(path, name, stop):
    try:
        with open(path) as handle:
            heading = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"{name}: unreadable waveform file {path}: {error}")
    if len(heading) != len(WAVE_COLUMNS) or data.shape[1:] != (len(WAVE_COLUMNS),) or data.shape[0] < 100:
        fail(f"{name}: expected {len(WAVE_COLUMNS)} columns of waveform in {path}, got {heading} and {data.shape}")
    if not np.all(np.isfinite(data)) or abs(data[-1, 0] - stop) > 1e-12:
        fail(f"{name}: waveform is not finite or stops at {data[-1, 0]:g} s, not {stop:g} s")
    return {column: data[:, index] for index, column in enumerate(WAVE_COLUMNS)}


def bias_points(wave, crossings, before, points=BIAS_POINTS):
    """Terminal voltages at evenly spread phases of the twin run's last whole cycle before the first kick's time,
    theta 0 at the rising zero crossing of d_p - d_n, as the ISF's."""
    earlier = crossings[crossings < before]
    if earlier.size < 2:
        fail("no whole settled cycle before the first kick")
    start, end = earlier[-2], earlier[-1]
    theta = 2 * math.pi * np.arange(points) / points
    times = start + theta / (2 * math.pi) * (end - start)
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    cycle = {node: wave[node][inside] for node in ("d_p", "d_n")}
    found = {"theta": theta}
    found.update({node: np.interp(times, wave["time"], wave[node]) for node in ("d_p", "d_n", "g_p", "g_n")})
    return cycle, found


def pair_lines(netlist_text):
    """The pair devices' lines of the vco cell, as (name, model and sizes)."""
    body = _cell_body(netlist_text, "vco")
    found = {}
    for line in body:
        fields = line.split()
        if fields and fields[0] in PAIR:
            if len(fields) < 6:
                fail(f"garbled pair device line: {line!r}")
            found[fields[0]] = " ".join(fields[5:])
    for device in PAIR:
        if device not in found:
            fail(f"no {device} in the vco cell")
    return found


def pair_copies(netlist_text, bias):
    """A copy of each pair device at every bias point, source and body at ground, drain and gate held at the sampled
    voltages. The copies' drain currents add up in a chain of current-sensing sources, so one .noise of the chain's
    top reads every copy's own density from its per-device lines. Returns the lines, the chain's top and the gate
    source that .noise takes as its input."""
    devices = pair_lines(netlist_text)
    lines = ["* pair copies at the bias points"]
    below = "0"
    for index in range(len(bias["theta"])):
        for device, (drain, gate) in zip(PAIR, (("d_p", "g_p"), ("d_n", "g_n"))):
            copy = f"{device}{index}"
            lines += [f"{copy} nd_{copy} ng_{copy} 0 0 {devices[device]}",
                      f"vdrain_{copy} nd_{copy} 0 dc {bias[drain][index]:.6f}",
                      f"vgate_{copy} ng_{copy} 0 dc {bias[gate][index]:.6f}" + (" ac 1" if below == "0" else ""),
                      f"hsense_{copy} sum_{copy} {below} vdrain_{copy} 1"]
            below = f"sum_{copy}"
    return "\n".join(lines), below, f"vgate_{PAIR[0]}0"


def pair_deck(header, netlist_text, bias, carrier_hz):
    """.noise of the pair copies' chain at FLICKER_HZ and at the carrier, each written whole as a raw file."""
    copies, chain, source = pair_copies(netlist_text, bias)
    lines = ["pair drain noise at the cycle's bias points", f".include {header}", copies,
             ".control", "set num_threads=1", "set filetype=ascii"]
    for label, frequency in (("low", FLICKER_HZ), ("white", carrier_hz)):
        lines += [f"noise v({chain}) {source} lin 1 {frequency:.6e} {frequency:.6e} 1", "setplot noise1",
                  f"write pn_pair_{label}.raw", "destroy all"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    """Vectors of an ngspice ascii raw file of one real plot, as {name: array}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first, values_at = lines.index("Variables:") + 1, lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        fail(f"{path}: not an ngspice ascii raw file")
    names = [line.split()[1] for line in lines[first:values_at] if len(line.split()) >= 2]
    if len(names) != count or len(set(names)) != count or count < 2 or points < 1:
        fail(f"{path}: garbled list of {count} variables")
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        fail(f"{path}: {len(tokens)} values where {points} points of {count} variables were expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        fail(f"{path}: a value is not a number")
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] != np.arange(points)):
        fail(f"{path}: values are not finite or their points are out of order")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def read_pair(low, white, points):
    """Each pair copy's flicker density at FLICKER_HZ (its 1/f generator) and whole density at the carrier, in
    A^2/Hz, from the raw vectors of the two .noise runs of the chain."""
    densities = {device: {"flicker": np.full(points, math.nan), "white": np.full(points, math.nan)}
                 for device in PAIR}
    # a device's own line is onoise.m.COPY.DEVICE, its 1/f generator onoise.m.COPY.DEVICE.1overf
    for kind, vectors, wanted in (("flicker", low, 5), ("white", white, 4)):
        for name, values in vectors.items():
            parts = name.split(".")
            match = re.fullmatch(r"(xpair_[pn])(\d+)", parts[2]) if len(parts) > 2 else None
            if parts[:2] != ["onoise", "m"] or not match or len(parts) != wanted or parts[4:] not in ([], ["1overf"]):
                continue
            device, index = match.group(1), int(match.group(2))
            if index >= points or values.size != 1 or not values[0] >= 0:
                fail(f"garbled pair noise vector {name}: {values}")
            if not math.isnan(densities[device][kind][index]):
                fail(f"pair noise vector {name} repeated")
            densities[device][kind][index] = values[0] ** 2
    for device in PAIR:
        for kind in ("flicker", "white"):
            if np.any(np.isnan(densities[device][kind])):
                fail(f"{device}: {kind} noise missing at some of the {points} bias points")
    return densities


def tank_cell(netlist_text):
    """A copy of the vco cell, vco_tank, whose pair drains sit on a node of their own held at vosc, so the tank can be
    read with the drains held and without the pair's gain or noise. The pair's gate capacitance stays on the tank."""
    body = _cell_body(netlist_text, "vco")
    lines = [".subckt vco_tank " + " ".join(body[0].split()[2:])]
    for line in body[1:-1]:
        fields = line.split()
        if fields and fields[0] in PAIR:
            side = fields[0][-1]
            fields[1] = f"pair_drain_{side}"
            lines += [" ".join(fields), f"vpairhold_{side} pair_drain_{side} vss dc {{vosc}}"]
        else:
            lines.append(line)
    lines.append(".ends vco_tank")
    return "\n".join(lines)


# vctrl is held by its source: the filter's noise belongs to the loop, and the loop model carries it.
TANK_CIRCUIT = """
vsupply vdd 0 {vdd}
vrail vosc 0 {vosc}
xbias vdd 0 vdd vb_osc nb_cml nb_buf nb_cp bias
xtransformer d_p d_n vosc g_n g_p vb_osc transformer
xvco vdd 0 d_p d_n g_p g_n vctrl band0 band1 band2 band3 vco_tank
vcontrol vctrl 0 dc {control}
vband0 band0 0 dc {bit0}
vband1 band1 0 dc {bit1}
vband2 band2 0 dc {bit2}
vband3 band3 0 dc {bit3}
vhold_p d_p 0 dc {vosc} ac 1
vhold_n d_n 0 dc {vosc}
hsense_p sense_p 0 vhold_p 1
hsense_n sense_n 0 vhold_n 1
* readers of the common-mode current and of each slice's mean feed voltage
bsense_cm sense_cm 0 v=v(sense_p)+v(sense_n)
""" + "".join(f"bslice{index} slice{index} 0 v=(v(xvco.var{index}_p)+v(xvco.var{index}_n))/2\n" for index in range(SLICES))

NODE_OUTPUTS = {"vb_osc": "vb_osc", **{f"slice{index}": f"slice{index}" for index in range(SLICES)}}


def noise_deck(header, netlist, netlist_text, vdd, band, vctrl, carrier_hz):
    """The tank with its drains held at vosc, and the slow nodes. quad_gen and the divider hang only on the held
    drains, so they are left out, which also spares the operating point their latches (it stalled at ss_hot with
    them). The pair copies have a deck of their own, since every .noise point here would solve and report them too
    (in a hand run at ff_cold, 20 s of CPU against 5 for the two decks)."""
    settings = " ".join([f"control={vctrl:.4f}", *(f"bit{bit}={vdd if band >> bit & 1 else 0}" for bit in range(4))])
    low, high, per_decade = NODE_SWEEP
    lines = [deck_header("oscillator noise at the drains and the slow nodes", header, netlist),
             tank_cell(netlist_text), TANK_CIRCUIT, f".param {settings}",
             ".control", "set num_threads=1", "set filetype=ascii", "op", f"let replica = {REPLICA_DEVICE}",
             'echo "replica $&replica"', "destroy all"]
    for label, output, frequency in (("tanknoise", "sense_p, sense_n", carrier_hz),
                                     ("tankcm", "sense_cm", 2 * carrier_hz)):
        lines += [f"noise v({output}) vhold_p lin 1 {frequency:.6e} {frequency:.6e}", "let density = onoise_spectrum",
                  f'echo "{label} $&density"', "destroy all"]
    for name, output in NODE_OUTPUTS.items():
        lines += [f"noise v({output}) vhold_p dec {per_decade} {low:g} {high:g} 1", "setplot noise1",
                  f"write pn_node_{name}.raw", "destroy all"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_tank(log):
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] in (["replica"], ["tanknoise"], ["tankcm"]):
            if len(fields) != 2 or fields[0] in values:
                fail(f"garbled or repeated line: {line!r}")
            values[fields[0]] = number(fields[1], f"figure in {line!r}")
    for key in ("replica", "tanknoise", "tankcm"):
        if key not in values:
            fail(f"no {key} figure in the noise deck's log")
        if not values[key] > 0:
            fail(f"{key} figure {values[key]:g} must be positive")
    return values["tanknoise"] ** 2, values["tankcm"] ** 2, values["replica"]


def node_table(vectors, name):
    """(offsets, total density, flicker density) in V^2/Hz of one slow node's .noise sweep; the flicker part is the
    sum of every 1/f generator."""
    for key in ("frequency", "onoise_spectrum"):
        if key not in vectors:
            fail(f"{name}: no {key} in the node's .noise")
    offsets = vectors["frequency"]
    total = vectors["onoise_spectrum"] ** 2
    flicker = np.zeros(offsets.size)
    for key, values in vectors.items():
        if key.startswith("onoise") and key.endswith("1overf"):
            flicker = flicker + values ** 2
    if offsets.size < 2 or np.any(np.diff(offsets) <= 0) or not np.all(total > 0):
        fail(f"{name}: the node's .noise sweep is garbled or silent")
    if np.any(flicker > total * (1 + 1e-6)):
        fail(f"{name}: 1/f generators exceed the node's whole noise")
    return offsets, total, np.minimum(flicker, total)


def noise_densities(folder, header, netlist, netlist_text, vdd, band, vctrl, bias, carrier_hz):
    run_deck(folder, "pn_pair", pair_deck(header, netlist_text, bias, carrier_hz))
    log = run_deck(folder, "pn_noise", noise_deck(header, netlist, netlist_text, vdd, band, vctrl, carrier_hz))
    tank, tank_cm, replica = read_tank(log)
    pair = read_pair(read_raw(os.path.join(folder, "pn_pair_low.raw")),
                     read_raw(os.path.join(folder, "pn_pair_white.raw")), len(bias["theta"]))
    nodes = {name: node_table(read_raw(os.path.join(folder, f"pn_node_{name}.raw")), name) for name in NODE_OUTPUTS}
    return {"tank": tank, "tank_cm": tank_cm, "replica": replica, "pair": pair, "nodes": nodes}


def _cell_body(netlist_text, cell):
    lines = netlist_text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(heads) != 1:
        fail(f"expected one .subckt {cell} in the netlist, found {len(heads)}")
    for index in range(heads[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[index], re.IGNORECASE):
            return [line for line in lines[heads[0]:index + 1] if line.strip() and not line.startswith("*")]
    fail(f".subckt {cell} has no .ends")


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
