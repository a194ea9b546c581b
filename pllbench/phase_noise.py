"""The oscillator's phase noise estimated from device noise, on the oscillator deck at one band and vctrl.

ngspice has no periodic noise analysis and its devices are silent in transient, so the estimate joins two pieces:
the ISF at the drain d_p from small charge kicks in one transient, read against an unkicked twin run, and each
source's noise density from .noise at the bias points of one settled cycle (Hajimiri and Lee, "A General Theory of
Phase Noise in Electrical Oscillators", IEEE JSSC, 1998).

Sources and where they enter:
- each pair device's drain noise (white and flicker), held at the cycle's terminal voltages, into its own drain;
- the tank's differential noise at the drains (transformer, bank, varactors, bias and the filter's feed), with the
  drains held, through the odd part of the ISF.

Left out: the tank's common-mode noise, which reaches the phase only through the even part of the ISF,
low-frequency noise on vb_osc, the varactor feeds and vctrl (the loop filter's noise belongs to the loop), and the
noise of quad_gen's input devices into the drains.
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
from .oscillator import CIRCUIT, CIRCUIT_SETTINGS, KICK, MIN_SWING_V, frequency_deck, read_points, settled_bias
from .settings import number

KICKS = 24
CYCLES_PER_KICK = 3
# The amplitude settles within a cycle of most kicks. With 5 cycles between kicks, shifts read with 1, 2 and 3
# cycles left out agreed within 1% (tt, band 7); with 3 cycles and 1 left out they match those within 5%.
SKIP_CYCLES = 1
LEAD_CYCLES = 3
STEPS_PER_CYCLE = 200
SETTLE_S = 1.5e-9
# 20 fC against a qmax near 2.5 pC: the ISF at half the charge is within 3.8% of the largest in every corner's
# lock band (make vco-pn-linearity, schematic with the extracted quad_gen)
KICK_CHARGE_C = 20e-15
KICK_RISE_S = 2e-12
KICK_FLAT_S = 4e-12
BIAS_POINTS = 32
FLICKER_HZ = 1e5
OFFSET_HZ = 1e6
# qmax only scales Gamma, and cancels in L(df). It is taken as the drain's peak swing on the single-ended
# capacitance that resonates with the primary's differential inductance (0.888 nH, transformer bench).
PRIMARY_DM_H = 0.888e-9
PAIR = ("xpair_p", "xpair_n")
REPLICA_DEVICE = "@m.xbias.xreplican.msky130_fd_pr__nfet_01v8_lvt[id]"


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

    def dbc_per_hz(self, offset_hz):
        """Single-sideband phase noise of the carrier: the 1/f^2 part and the 1/f^3 part above it."""
        offsets = np.asarray(offset_hz, dtype=float)
        if offsets.size == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
            raise ValueError("offsets must be positive and finite")
        return self.white_dbc_at_1mhz + 20 * np.log10(OFFSET_HZ / offsets) + 10 * np.log10(1 + self.corner_hz / offsets)

    @property
    def fom_db(self):
        return pn.figure_of_merit_db(float(self.dbc_per_hz(OFFSET_HZ)), self.frequency_hz, OFFSET_HZ, self.power_w)


def oscillator_noise(folder, header, netlist, vdd, band, vctrl):
    start = _cpu()
    initial, _ = settled_bias(folder, header, netlist, vdd, "pn_bias")

    reference, crossings, kick_times, shifts_by_charge, period = kick_runs(
        folder, header, netlist, vdd, band, vctrl, initial, (KICK_CHARGE_C,))
    phases, shifts = shifts_by_charge[KICK_CHARGE_C]

    # ISF at d_p
    cycle, bias = bias_points(reference, crossings, kick_times[0])
    swing = (np.max(cycle["d_p"]) - np.min(cycle["d_p"])) / 2
    if 2 * swing < MIN_SWING_V:
        fail(f"band {band} at vctrl {vctrl:.3f} V: drain swing {2 * swing:.3f} V, oscillator did not start")
    qmax = 2 / ((2 * math.pi / period) ** 2 * PRIMARY_DM_H) * swing
    isf = pn.isf_from_kicks(phases, shifts, KICK_CHARGE_C, qmax)

    # device noise at the bias points, tank noise and the replica's current
    netlist_text = _read(netlist)
    pair = pair_densities(folder, header, netlist_text, bias, 1 / period)
    tank, replica_a = tank_density(folder, header, netlist, netlist_text, vdd, band, vctrl, 1 / period)

    # power over whole cycles of the twin run
    first, last = crossings[crossings > kick_times[0]][[0, -1]]
    inside = (reference["time"] >= first) & (reference["time"] <= last)
    rail_a = -np.trapezoid(reference["i_rail"][inside], reference["time"][inside]) / (last - first)
    rail_v = float(np.mean(reference["vosc"][inside]))
    power = rail_v * rail_a + vdd * replica_a
    if not power > 0:
        fail(f"oscillator power {power:g} W is not positive")

    sources = effective_sources(isf, bias["theta"], pair, tank)
    white = pn.white_dbc_per_hz(sources, qmax, OFFSET_HZ)
    corner = pn.upconverted_corner_hz(sources)
    contributions = tuple((source.name, pn.white_dbc_per_hz([source], qmax, OFFSET_HZ)) for source in sources
                          if source.white_a2_per_hz * source.gamma_rms > 0)
    return OscillatorNoise(1 / period, power, white, corner, isf.rms, isf.dc, qmax, contributions, _cpu() - start)


def kick_runs(folder, header, netlist, vdd, band, vctrl, initial, charges):
    """One kicked run for each charge and the unkicked twin. Returns the twin's waves and crossings, the kick times,
    (phases, shifts) for each charge, and the twin's period."""
    point = [(band, vctrl)]
    table = read_points(run_deck(folder, "pn_frequency", frequency_deck(header, netlist, vdd, point, initial=initial)), point)
    period = 1 / table[(band, round(vctrl, 4))][0]

    starts = [SETTLE_S + LEAD_CYCLES * period + k * (CYCLES_PER_KICK + 1 / KICKS) * period for k in range(KICKS)]
    stop = starts[-1] + (CYCLES_PER_KICK + 1) * period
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
        phases, values, period = pn.kick_shifts(runs[charge][1], crossings, kick_times, SKIP_CYCLES)
        shifts[charge] = (phases, values)
    return reference, crossings, kick_times, shifts, period


def linearity(folder, header, netlist, vdd, band, vctrl):
    """Largest difference of the ISF read at KICK_CHARGE_C and at half of it, as a share of the ISF's largest value,
    and that largest value."""
    initial, _ = settled_bias(folder, header, netlist, vdd, "pn_bias")
    charges = (KICK_CHARGE_C, KICK_CHARGE_C / 2)
    *_, shifts, _ = kick_runs(folder, header, netlist, vdd, band, vctrl, initial, charges)
    full, half = (pn.isf_from_kicks(*shifts[charge], charge, 1.0) for charge in charges)
    largest = float(np.max(np.abs(full.gamma)))
    return float(np.max(np.abs(full.gamma - half.gamma))) / largest, largest


def effective_sources(isf, theta, pair, tank):
    """The pair devices as cyclostationary sources (pair_n sees the ISF half a cycle on), the tank through the odd
    part of the ISF."""
    sources = []
    for device, shift in zip(PAIR, (0.0, math.pi)):
        seen = shifted_isf(isf, shift)
        white = pair[device]["white"]
        flicker = np.clip(pair[device]["low"] - white, 0, None)
        _, _, white_rms, white_peak = pn.effective_isf(seen, theta, white)
        _, flicker_dc, _, flicker_peak = pn.effective_isf(seen, theta, flicker)
        sources.append(pn.EffectiveSource(device.removeprefix("x"), white_peak, white_rms,
                                          flicker_peak * FLICKER_HZ, flicker_dc))
    odd = (pn.periodic_interpolate(isf.theta, isf.gamma, theta)
           - pn.periodic_interpolate(isf.theta, isf.gamma, theta + math.pi)) / 2
    sources.append(pn.EffectiveSource("tank", tank, math.sqrt(pn.periodic_mean(theta, odd ** 2))))
    return sources


def shifted_isf(isf, shift):
    """The ISF of the other drain, which by symmetry is this one's half a cycle later: Gamma(theta + shift)."""
    theta = np.mod(isf.theta - shift, 2 * math.pi)
    order = np.argsort(theta)
    return pn.Isf(theta[order], isf.gamma[order], isf.dc, isf.rms)


def kick_deck(header, netlist, vdd, band, vctrl, initial, period, starts, charge, stop, name):
    """The oscillator at one point with a train of charge kicks into d_p. The twin run has the same source at zero
    current, so both runs share every breakpoint and time step up to the first kick."""
    amplitude = charge / (KICK_RISE_S + KICK_FLAT_S)
    points = ["0 0"]
    for time in starts:
        points += [f"{time:.6e} 0", f"{time + KICK_RISE_S:.6e} {amplitude:.6e}",
                   f"{time + KICK_RISE_S + KICK_FLAT_S:.6e} {amplitude:.6e}",
                   f"{time + 2 * KICK_RISE_S + KICK_FLAT_S:.6e} 0"]
    settings = " ".join([f"control={vctrl:.4f}", *(f"bit{bit}={vdd if band >> bit & 1 else 0}" for bit in range(4))])
    step = period / STEPS_PER_CYCLE
    lines = [
        deck_header("oscillator charge kicks", header, netlist),
        CIRCUIT.replace(CIRCUIT_SETTINGS, f".param {settings}"),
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


def bias_points(wave, crossings, before):
    """Terminal voltages at BIAS_POINTS phases of the twin run's last whole cycle before the first kick's time,
    theta 0 at the rising zero crossing of d_p - d_n, as the ISF's."""
    earlier = crossings[crossings < before]
    if earlier.size < 2:
        fail("no whole settled cycle before the first kick")
    start, end = earlier[-2], earlier[-1]
    theta = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = start + theta / (2 * math.pi) * (end - start)
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    cycle = {node: wave[node][inside] for node in ("d_p", "d_n")}
    points = {"theta": theta}
    points.update({node: np.interp(times, wave["time"], wave[node]) for node in ("d_p", "d_n", "g_p", "g_n")})
    return cycle, points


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


def pair_deck(header, netlist_text, bias, carrier_hz):
    """Each pair device alone with its drain and gate held at the sampled voltages (source and body at vss), and
    .noise on the drain source's current at FLICKER_HZ and at the carrier."""
    devices = pair_lines(netlist_text)
    lines = ["pair drain noise at the cycle's bias points", f".include {header}"]
    for device, (drain, gate) in zip(PAIR, (("d_p", "g_p"), ("d_n", "g_n"))):
        side = device[-1]
        lines += [f"{device} nd_{side} ng_{side} 0 0 {devices[device]}",
                  f"vdrain_{side} nd_{side} 0 dc {bias[drain][0]:.6f}",
                  f"vgate_{side} ng_{side} 0 dc {bias[gate][0]:.6f} ac 1",
                  f"hsense_{side} sense_{side} 0 vdrain_{side} 1"]
    lines += [".control", "set num_threads=1"]
    for index in range(BIAS_POINTS):
        for device, (drain, gate) in zip(PAIR, (("d_p", "g_p"), ("d_n", "g_n"))):
            side = device[-1]
            lines += [f"alter vdrain_{side} dc = {bias[drain][index]:.6f}", f"alter vgate_{side} dc = {bias[gate][index]:.6f}"]
            for label, frequency in (("low", FLICKER_HZ), ("white", carrier_hz)):
                lines += [f"noise v(sense_{side}) vgate_{side} lin 1 {frequency:.6e} {frequency:.6e}",
                          "let density = onoise_spectrum",
                          f'echo "pairnoise {device} {index} {label} $&density"',
                          "destroy all"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_pair(log):
    """Drain noise densities (A^2/Hz) of each pair device at each bias point, from 'pairnoise DEVICE INDEX LABEL
    DENSITY' lines."""
    found = {device: {"low": {}, "white": {}} for device in PAIR}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["pairnoise"]:
            continue
        if len(fields) != 5 or fields[1] not in found or fields[3] not in ("low", "white"):
            fail(f"garbled pair noise line: {line!r}")
        index = int(number(fields[2], f"bias point in {line!r}"))
        value = number(fields[4], f"noise density in {line!r}")
        if value < 0 or index in found[fields[1]][fields[3]]:
            fail(f"negative or repeated pair noise: {line!r}")
        found[fields[1]][fields[3]][index] = value ** 2
    densities = {}
    for device in PAIR:
        densities[device] = {}
        for label in ("low", "white"):
            values = found[device][label]
            if sorted(values) != list(range(BIAS_POINTS)):
                fail(f"{device}: {label} noise missing at some of the {BIAS_POINTS} bias points")
            densities[device][label] = np.array([values[index] for index in range(BIAS_POINTS)])
    return densities


def pair_densities(folder, header, netlist_text, bias, carrier_hz):
    return read_pair(run_deck(folder, "pn_pair", pair_deck(header, netlist_text, bias, carrier_hz)))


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


TANK_CIRCUIT = """
vsupply vdd 0 {vdd}
vrail vosc 0 {vosc}
xbias vdd 0 vdd vb_osc nb_cml nb_buf nb_cp bias
xtransformer d_p d_n vosc g_n g_p vb_osc transformer
xvco vdd 0 d_p d_n g_p g_n vctrl band0 band1 band2 band3 vco_tank
vcontrol vcp 0 dc {control}
xfilter 0 0 vcp vctrl loop_filter
vband0 band0 0 dc {bit0}
vband1 band1 0 dc {bit1}
vband2 band2 0 dc {bit2}
vband3 band3 0 dc {bit3}
vhold_p d_p 0 dc {vosc} ac 1
vhold_n d_n 0 dc {vosc}
hsense_p sense_p 0 vhold_p 1
hsense_n sense_n 0 vhold_n 1
"""


def tank_deck(header, netlist, netlist_text, vdd, band, vctrl, carrier_hz):
    """The tank with its drains held at vosc. quad_gen and the divider hang only on the held drains, so they are
    left out, which also spares the operating point their latches (it stalled at ss_hot with them)."""
    settings = " ".join([f"control={vctrl:.4f}", *(f"bit{bit}={vdd if band >> bit & 1 else 0}" for bit in range(4))])
    lines = [deck_header("oscillator tank noise at the drains", header, netlist), tank_cell(netlist_text),
             TANK_CIRCUIT, f".param {settings}",
             ".control", "set num_threads=1", "op", f"let replica = {REPLICA_DEVICE}", 'echo "replica $&replica"',
             "destroy all", f"noise v(sense_p, sense_n) vhold_p lin 1 {carrier_hz:.6e} {carrier_hz:.6e}",
             "let density = onoise_spectrum", 'echo "tanknoise $&density"', "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_tank(log):
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] in (["replica"], ["tanknoise"]):
            if len(fields) != 2 or fields[0] in values:
                fail(f"garbled or repeated line: {line!r}")
            values[fields[0]] = number(fields[1], f"figure in {line!r}")
    for key in ("replica", "tanknoise"):
        if key not in values:
            fail(f"no {key} figure in the tank deck's log")
    if not (values["tanknoise"] > 0 and values["replica"] > 0):
        fail(f"tank noise {values['tanknoise']:g} and replica current {values['replica']:g} must be positive")
    return values["tanknoise"] ** 2, values["replica"]


def tank_density(folder, header, netlist, netlist_text, vdd, band, vctrl, carrier_hz):
    return read_tank(run_deck(folder, "pn_tank", tank_deck(header, netlist, netlist_text, vdd, band, vctrl, carrier_hz)))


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
