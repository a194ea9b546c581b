#!/usr/bin/env python3
"""Closed-loop bench of the PLL, with the edge-by-edge model refitted at its lock point."""
import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model import agreement  # noqa: E402
from model.fit import fit_doublet, weighted_response  # noqa: E402
from pllbench.loop_blocks import (FILTER_GUESS, filter_deck, model_reset_charge, pump_and_pfd_deck, read_filter,  # noqa: E402
                                  read_pump, read_reset_delay, read_varactors)
from pllbench.ngspice import run_deck  # noqa: E402
from pllbench.pfd_drive import FAST_RISE_S, REFERENCE_WIRE_F, SOURCE_OHM, ramp_s  # noqa: E402
from pllbench.oscillator import frequency_deck, read_points, read_shares, settled_bias, share_deck  # noqa: E402
from pllmeas import edges, phase, power, wave  # noqa: E402
from pllmeas.oscillator import frequency_slope  # noqa: E402
from pllmeas.ripple import tone_peak_to_peak  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"
TIE = "sky130_fd_sc_hd__conb_1"

DIVIDE = 32
REFERENCE_HZ = 125e6
STEP_S = 100e-12
CYCLES = 40
TAIL_CYCLES = 10
LOAD_F = 50e-15

TIME_STEP_S = 5e-12
# The pre-roll measures the oscillator over MEASURE_CYCLES feedback periods from SETTLE_S on and,
# once on target, runs on as the main run, so every extra pre-roll nanosecond is paid once. The first pre-roll runs
# DRIFT_CYCLES periods instead, and the line through its windows of DRIFT_WINDOW periods gives drift_khz_per_ns. It
# is read there, with the pump off, and not in a twin run, so it comes from the span just before the main run's.
SETTLE_S = 80e-9
MEASURE_CYCLES = 1
DRIFT_CYCLES = 20
DRIFT_WINDOW = 4
IDLE_S = 1.0
EDGE_MARGIN_S = 0.5e-9
GAIN_SPAN_V = 0.05
PUMP_TRAN = "tran 1p 11n 0 5p"
TOLERANCE_HZ = 0.3e6
PREROLLS = 6
WINDOW_V = 0.3
CLEAR_LEAD_S = 4.5e-9
ENABLE_LEAD_S = 3e-9

FILTER_NODES = ("xpll.vcp", "xpll.xfilter.vc1", "xpll.vctrl")
# The deck's operating point has the filter at the preset's start voltage (.ic, and 10 ohm switches on its pump side
# until START_S); switches then hold the pump side at the preset to the end of the first pre-roll. A later pre-roll
# closes them again at its new preset from its start to its end and measures from REPRESET_S + RESETTLE_S on, in the
# same transient. Each pre-roll thus reads the oscillator with the filter at rest: released after 3 ns, vcp settled
# onto vc1 over about 100 ns and read as -2.0 kHz/ns over the first pre-roll at tt. vctrl is left free: the
# oscillation pumps a few millivolts of DC into it through the varactors, held it would jump by some 30 mV at
# release, and through R3 it follows vcp within about 7 ns.
HELD_NODES = ("xpll.vcp", "xpll.xfilter.vc1")
# a gain measured between pre-rolls is used when within these multiples of the tuning run's
GAIN_TRUST = (0.5, 2.0)
START_S = 0.5e-9
REPRESET_S = 5e-9
RESETTLE_S = 25e-9
# When gmin and source stepping fail, ngspice falls back on a transient operating point, by default 10 us long,
# which with the oscillator running did not end within the bench's time-out at ff_cold. Its end is not a DC
# solution (the bias takes microseconds), so the bench treats it as a failed operating point, and holds it to 2 ns.
OPERATING_POINT_TRANSIENT = "optran 1 1 1 10p 2n 0"
# KLU in place of the default Sparse 1.3 cuts the loop's CPU by about a quarter. KLU keeps the pivot order of the
# operating point for the whole run, and with its default threshold (pivrel 1e-3) the main run took 13% more
# iterations and its tail moved by up to 0.13 ps. Full partial pivoting at that one factorization gives Sparse's
# iterations and every figure to its last printed digit at tt.
SOLVER = "klu pivrel=1"
CONTROLS = ("band0", "band1", "band2", "band3", "force", "cp_en", "bias_en")
CONTROLLER_INPUTS = ("fb_half", "clk_ctrl", "pd_wide")
PHASES = ("ph0", "ph90", "ph180", "ph270")
VECTORS = ("v(ref)", "v(fb)", "v(xpll.vctrl)", "i(vvdd)", "i(vvosc)")
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|Unable to open input file|^Too (few|many) parameters", re.M)


@dataclasses.dataclass(frozen=True)
class Preset:
    band: int
    vctrl: float


# band and vctrl where this bench's own first pre-roll, from the settled start with vb_osc on its replica, puts the
# oscillator at 4.000 GHz: at commit 863a837 tt 1.0338 V gave 3.999733 GHz, ss_hot 1.1001 V 3.999991 GHz and
# ff_cold 1.0483 V 3.999927 GHz. A preset that misses costs later pre-rolls in the same transient, whose filter
# steps then reach into the main run.
PRESETS = {
    "tt": Preset(band=7, vctrl=1.0338),
    "ss_hot": Preset(band=4, vctrl=1.1001),
    "ff_cold": Preset(band=11, vctrl=1.0483),
}
# Settling fixture. The varactor feeds, the ladder taps and vb_osc settle over about 1 us under the swing, while in
# use the loop has run for tens of microseconds before its step response matters. Bench conductances hold the taps
# and feeds until NODE_HOLD_S, once the swing has built up, and then fall by 12 decades over SETTLE_RELEASE_S. They
# are held by 10 nF stores that the operating point charges to the nodes' own DC, since no DC flows in them once
# settled. The feeds carry the drains' swing, so their holds are 2 kohm, well above the tank's few hundred ohms. An
# ideal switch that opens cuts the swing's current through it at whatever phase it has and leaves that charge on the
# node (1.3 mV on vb_osc at ss_hot), which then decays over the node's microsecond, so every hold is released slowly.
# vb_osc is held at the replica, its DC in the circuit, by 100 ohm until SETTLE_HOLD_S and by 3 kohm after that, to
# the end. The pair's gates return 20 to 90 nA of DC into vb_osc in ngspice at the deck's 5 ps step and default
# reltol, a charge error that shrinks with tighter tolerances (the models have no gate current), which the 240 kohm
# filter would turn into 5 to 20 mV over its 1 us and the oscillator into a drift of about 0.15 MHz/mV
# (doc/failures.rst). Through 3 kohm it leaves vb_osc within 0.3 mV of the replica and settles in 12 ns, while the
# swing at 2f still sees the filter's 4 pF (5 ohm). An integrator that measured the error while held and cancelled
# it after release read 30 to 67 nA at ss_hot from one run to the next, so the hold stays.
NODE_HOLD_S = 20e-9
SETTLE_HOLD_S = 55e-9
SETTLE_RELEASE_S = 15e-9
RELEASE_DECADES = 12
QUIET_HOLD_OHM = 100
SWING_HOLD_OHM = 2e3
BIAS_HOLD_OHM = 3e3
SETTLE_STORE_F = 10e-9
FEED_NODES = tuple(f"var{index}_{side}" for index in range(3) for side in "pn")
TAP_NODES = ("tap0", "tap1", "tap2")
# a failed operating point is tried again with the filter this far away (it then moves to the preset through the
# switches in the first nanoseconds of the transient)
OPERATING_POINT_NUDGE_V = 0.002
OPERATING_POINT_TRIES = 3
BEHAVIOURAL = Preset(band=8, vctrl=0.90)


class LoopError(Exception):
    pass


class OperatingPointError(LoopError):
    pass


@dataclasses.dataclass
class Setup:
    corner: str
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vosc: float
    preset: Preset
    reference_hz: float
    environment: dict
    time_step_s: float = TIME_STEP_S


def log(text):
    print(text, file=sys.stderr, flush=True)


def subcircuit_body(netlist_text, cell):
    """The .subckt of cell, from its header to its .ends, or an empty string."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", netlist_text)
    return found[0] if found else ""


def bench_cells(setup):
    """Kit cells that the bench uses and the netlist does not define, copied once from the kit."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", setup.netlist.read_text())}
    texts = []
    for cell in (BUFFER, TIE):
        if cell.lower() in defined:
            continue
        found = subcircuit_body(KIT_CELLS.read_text(), cell)
        if not found:
            raise LoopError(f"{cell} is not in {KIT_CELLS}")
        texts.append(found + "\n")
    if not texts:
        return None
    path = setup.folder / "bench_cells.spice"
    path.write_text("".join(texts))
    return path


def deck(setup):
    """The loop deck. The reference and the pump stay off until the session places the first counted edge."""
    band = [(setup.preset.band >> bit) & 1 for bit in range(4)]
    levels = dict(zip(CONTROLS, [*band, 0, 0, 1]))
    idle = f"pulse(0 {{vdd}} {IDLE_S:g} 100p 100p 1n 1)"
    lines = [f"loop at {setup.corner}",
             f'.include "{setup.header}"',
             f'.include "{setup.netlist}"',
             f'.include "{ROOT / "blocks/pll_core.spice"}"']
    if extra := bench_cells(setup):
        lines.append(f'.include "{extra}"')
    lines += ["", f".param preset={setup.preset.vctrl:.6f} start={setup.preset.vctrl:.6f}",
              "", "* supplies", "vvdd vdd 0 {vdd}", "vvosc vosc 0 {vosc}", "", "* controller outputs"]
    # The outputs that hold still for the whole run come from tie cells, which cost the simulator
    # two resistors where a buffer costs six transistors.
    for control in CONTROLS:
        if control == "cp_en":
            lines += [f"vcp_en cp_en_in 0 {idle}", f"xcp_en cp_en_in 0 0 vdd vdd cp_en {BUFFER}"]
        else:
            high, low = (control, f"{control}_unused") if levels[control] else (f"{control}_unused", control)
            lines += [f"x{control} 0 0 vdd vdd {high} {low} {TIE}"]
    ramp = ramp_s(FAST_RISE_S)
    reference_idle = f"pulse(0 {{vdd}} {IDLE_S:g} {ramp:.4e} {ramp:.4e} 1n 1)"
    lines += ["", "* reference: the fast stated edge through the stated source resistance (a bench fixture)",
              f"vref_clear ref_clear 0 {reference_idle}", f"vref ref_source ref_clear {reference_idle}",
              f"rref ref_source ref {SOURCE_OHM}", "", "* lane loads and controller inputs"]
    lines += [f"cload_{node} {node} 0 {LOAD_F:.3e}" for node in PHASES]
    lines += [f"x{node}_load {node} 0 0 vdd vdd {node}_load {BUFFER}" for node in CONTROLLER_INPUTS]
    lines += ["", "xpll vdd 0 vosc ref band0 band1 band2 band3 force cp_en bias_en ph0 ph90 ph180 ph270 fb fb_half clk_ctrl pd_wide pll_core",
              "", "* oscillator kick across the drains", "ikick xpll.d_p xpll.d_n pwl(0 0 50p 0 100p 1m 150p 0)",
              "", "* filter: the operating point at start, by .ic and through switches until START_S, then the preset",
              "* through switches to the end of the first pre-roll, so that it holds in a transient operating point too",
              ".ic " + " ".join(f"v({node})={{start}}" for node in FILTER_NODES),
              *([".ic " + " ".join(f"v({node})={value}" for node, value in pins)] if (pins := pinned_nodes(setup)) else []),
              "vstart start_node 0 {start}", f"vhold_start hold_start 0 pulse({{vdd}} 0 {START_S:g} 50p 50p 1 2)",
              "vpreset preset_node 0 {preset}",
              f"vhold hold 0 pulse(0 {{vdd}} {START_S:g} 50p 50p {first_stop(setup) - START_S:.6e} 2)",
              ".model preset_switch sw vt={vdd/2} vh=0 ron=10 roff=1e15",
              *(f"sstart_{index} {node} start_node hold_start 0 preset_switch" for index, node in enumerate(HELD_NODES)),
              *(f"shold_{index} {node} preset_node hold 0 preset_switch" for index, node in enumerate(HELD_NODES)),
              *settle_fixture(setup), "", f".options method=trap {SOLVER}", ".end", ""]
    return "\n".join(lines)


def settle_fixture(setup):
    """Bench holds on the oscillator's slow nodes from the operating point until SETTLE_HOLD_S, released slowly.

    Blocks that lack the nodes (behavioural ones) get no fixture.
    """
    text = setup.netlist.read_text()
    vco, bias = subcircuit_body(text, "vco"), subcircuit_body(text, "bias")
    stored = [(f"xpll.xvco.{node}", QUIET_HOLD_OHM) for node in TAP_NODES if re.search(rf"\b{node}\b", vco)]
    stored += [(f"xpll.xvco.{node}", SWING_HOLD_OHM) for node in FEED_NODES if re.search(rf"\b{node}\b", vco)]
    follow = bool(re.search(r"\breplica\b", bias))
    if not stored and not follow:
        return []
    lines = ["", "* settling fixture, bench only: ideal conductances, stores and a follower on the replica",
             release(), release("settle_release_nodes", NODE_HOLD_S)]
    if follow:
        lines += bias_hold()
    for node, ohms in stored:
        name = node.rsplit(".", 1)[1]
        lines += [hold(name, node, f"settle_{name}", ohms, "settle_release_nodes"), f"csettle_{name} settle_{name} 0 {SETTLE_STORE_F:g}"]
    return lines


def release(name="settle_release", start=SETTLE_HOLD_S):
    return f"v{name} {name} 0 pwl(0 0 {start:g} 0 {start + SETTLE_RELEASE_S:g} 1)"


def bias_hold():
    """vb_osc held at the replica, by QUIET_HOLD_OHM and then by BIAS_HOLD_OHM to the end of the run."""
    decades = math.log10(BIAS_HOLD_OHM / QUIET_HOLD_OHM)
    return ["esettle_bias settle_bias_follow 0 xpll.xbias.replica 0 1",
            hold("bias", "xpll.vb_osc", "settle_bias_follow", QUIET_HOLD_OHM, decades=decades)]


def hold(name, node, store, ohms, release_node="settle_release", decades=RELEASE_DECADES):
    """A conductance from node to store that falls by decades as the release node rises from 0 to 1."""
    return (f"bsettle_{name} {node} {store} i=(v({node})-v({store}))*{1 / ohms:g}"
            f"*exp(-{decades * math.log(10):.4f}*v({release_node}))")


def pinned_nodes(setup):
    """Initial conditions for the nodes that the deck's operating point leaves without a DC solution of their own.

    The off bank units' switch nodes sit at vdd through 850 kohm and reverse-biased junctions, the TSPC stages'
    outputs are held dynamically while their clock is low, and a PFD flip-flop's set node floats in its set state
    while its clock is low. Without these pins plain Newton and gmin stepping failed at ff_cold, and source stepping
    at some presets (side runs of the deck's first time point). Pinned, the TSPC starts in one arbitrary state, which
    the pre-roll's settling covers, and the PFD starts cleared. Blocks that lack the nodes (behavioural ones) get none.
    """
    text = setup.netlist.read_text()
    pins = []
    vco, divider, pfd = (subcircuit_body(text, cell) for cell in ("vco", "tspc_div16", "pfd"))
    for bit in range(4):
        on = (setup.preset.band >> bit) & 1
        pins += [(f"xpll.xvco.bank{bit}_{side}", "0" if on else "{vdd}") for side in "pn"
                 if re.search(rf"\bbank{bit}_{side}\b", vco)]
    pins += [(f"xpll.xdiv.q{stage}", "0") for stage in range(1, 5) if re.search(rf"\bq{stage}\b", divider)]
    pins += [(f"xpll.xpfd.{node}", "{vdd}") for node in ("up_setb", "dn_setb") if re.search(rf"\b{node}\b", pfd)]
    return pins


class Session:
    """One ngspice process fed command by command, so that a pre-roll that hits its target runs on as the main run."""

    def __init__(self, setup):
        self.setup = setup
        self.count = 0
        (setup.folder / "loop.sp").write_text(deck(setup))
        self.log = open(setup.folder / "loop.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=setup.folder, env=setup.environment, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.send("set num_threads=1", "source loop.sp", OPERATING_POINT_TRANSIENT)

    def send(self, *commands):
        """Run commands and wait for them; fails on any ngspice error among their output."""
        self.count += 1
        marker = f"loop-bench-mark-{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise LoopError(f"ngspice ended before '{commands[0]}'; see loop.log") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise LoopError(f"ngspice ended during '{commands[0]}'; see loop.log")
        self.log.flush()
        text = "".join(output)
        if problem := FAILURE.search(text):
            if "initial timepoint" in text or "source stepping failed" in text:
                raise OperatingPointError(f"ngspice found no operating point in '{commands[0]}'; see loop.log")
            raise LoopError(f"ngspice failed in '{commands[0]}' ({problem[0].strip()}); see loop.log")
        return text

    def table(self, name, stop):
        path = self.setup.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.send("rusage all", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt " + " ".join(VECTORS))
        table = wave.read_table(path, VECTORS)
        end = table["v(fb)"][0][-1]
        if end < stop * 0.999:
            raise LoopError(f"{name} stopped at {end:.4e} s of {stop:.4e} s")
        return table

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def preroll(setup, session, index, vctrl, begin):
    """Oscillator frequency with the pump off and the filter preset at vctrl, the last feedback edge and the drift.

    The first pre-roll starts the transient; each later one goes on with it from `begin`, where the hold switches
    set the filter to its new preset and hold it to the pre-roll's end, so the operating point is found once and the
    bias stays settled.
    Only the first reads the drift (Hz/s at the oscillator), since a later one follows a step of the filter.
    """
    period = 1 / setup.reference_hz
    settle_from = SETTLE_S if index == 1 else begin + REPRESET_S + RESETTLE_S
    cycles = DRIFT_CYCLES if index == 1 else MEASURE_CYCLES
    stop = first_stop(setup) if index == 1 else settle_from + (cycles + 1) * period
    if index == 1:
        longest = (SETTLE_S + (PREROLLS - 1) * (REPRESET_S + RESETTLE_S) + (DRIFT_CYCLES + 1) * period
                   + (PREROLLS - 1) * (MEASURE_CYCLES + 1) * period + CLEAR_LEAD_S + EDGE_MARGIN_S + (CYCLES + 4) * period)
        text = session.send("save " + " ".join(VECTORS), f"stop when time = {stop:.6e}",
                            f"tran {setup.time_step_s:g} {longest:.6e} 0 {setup.time_step_s:g}")
        if "Transient op started" in text:
            raise OperatingPointError("ngspice fell back on a transient operating point, which is not a DC solution; see loop.log")
    else:
        vdd = f"{setup.vdd:.4f}"
        session.send(f"alter vpreset dc = {vctrl:.6f}",
                     f"alter @vhold[pulse] = [ 0 {vdd} {begin:.6e} 100p 100p {stop - begin - 200e-12:.6e} 1 ]",
                     f"stop when time = {stop:.6e}", "resume")
    table = session.table(f"preroll{index}", stop)
    rising = edges.crossings(*table["v(fb)"], setup.vdd / 2, "rise")
    settled = rising[rising >= settle_from]
    if settled.size < cycles + 1:
        raise LoopError(f"preroll{index}: {settled.size} feedback edges after {settle_from * 1e9:g} ns; the oscillator or the dividers did not run")
    periods = np.diff(settled)
    if periods.max() - periods.min() > 0.01 * periods.mean():
        raise LoopError(f"preroll{index}: feedback periods from {periods.min() * 1e9:.3f} to {periods.max() * 1e9:.3f} ns; "
                        "the oscillator or the dividers do not run cleanly")
    oscillator_hz = DIVIDE * edges.frequency(settled)
    log(f"preroll{index}: vctrl {vctrl:.5f} V, oscillator {oscillator_hz / 1e9:.6f} GHz, "
        f"offset {(oscillator_hz - DIVIDE * setup.reference_hz) / 1e6:+.3f} MHz")
    drift = None
    if index == 1:
        drift = DIVIDE * frequency_slope(settled, DRIFT_WINDOW, settle_from, stop)
        log(f"preroll1: drift {drift * 1e-12:+.3f} kHz/ns from {settle_from * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return oscillator_hz, settled[-1], stop, drift


def first_stop(setup):
    """End of the first pre-roll, DRIFT_CYCLES feedback periods and one more from SETTLE_S."""
    return SETTLE_S + (DRIFT_CYCLES + 1) / setup.reference_hz


def tuning_shape(setup, vctrl):
    """Oscillator frequency at vctrl and GAIN_SPAN_V either side, from a short tuning run in the preset band."""
    points = [(setup.preset.band, round(vctrl + offset, 4)) for offset in (-GAIN_SPAN_V, 0.0, GAIN_SPAN_V)]
    deck_text = frequency_deck(str(setup.header), str(setup.netlist), setup.vdd, points)
    tuning = read_points(run_deck(str(setup.folder), "gain", deck_text), points)
    return [(v, tuning[(band, v)][0]) for band, v in points]


def trim(setup, session, gain):
    """Secant search of the filter preset for the oscillator at DIVIDE times the reference."""
    target = DIVIDE * setup.reference_hz
    tried = []
    vctrl = setup.preset.vctrl
    start = setup.preset.vctrl
    tuning_gain = gain
    for index in range(1, PREROLLS + 1):
        for attempt in range(OPERATING_POINT_TRIES if index == 1 else 1):
            try:
                frequency, edge, stop, reading = preroll(setup, session, index, vctrl, stop if index > 1 else 0.0)
                break
            except OperatingPointError:
                if attempt == OPERATING_POINT_TRIES - 1:
                    raise
                log(f"preroll{index}: no operating point with the filter at {start:.5f} V, tried again "
                    f"{OPERATING_POINT_NUDGE_V * 1e3:g} mV higher")
                start += OPERATING_POINT_NUDGE_V
                session.send("delete all", "destroy all", f"alterparam start = {start:.6f}", "reset", OPERATING_POINT_TRANSIENT)
        if index == 1:
            drift = reading
        offset = frequency - target
        tried.append((vctrl, frequency))
        if abs(offset) < TOLERANCE_HZ:
            return vctrl, frequency, edge, stop, index, drift
        if index == 1:
            if abs(offset) / gain > 2 * (setup.vdd / 2 - WINDOW_V):
                raise LoopError(f"preroll1: {offset / 1e6:+.1f} MHz off, far beyond the pump window at {gain / 1e6:.1f} MHz/V; "
                                f"band {setup.preset.band} is the wrong band at {setup.corner}")
            # first correction at the tuning run's gain
            step = -offset / gain
        else:
            (previous, earlier), (latest, later) = tried[-2], tried[-1]
            gain = (later - earlier) / (latest - previous)
            # Pre-rolls in one transient see the oscillator drift as its bias settles (about -10 kHz/ns at ff_cold
            # after 100 ns), which over a step of a few millivolts can outweigh the gain; such a step takes the
            # tuning run's gain instead.
            if not GAIN_TRUST[0] * tuning_gain <= gain <= GAIN_TRUST[1] * tuning_gain:
                log(f"preroll{index}: oscillator gain {gain / 1e6:.1f} MHz/V between {previous:.4f} and {latest:.4f} V, "
                    f"outside {GAIN_TRUST[0]:g} to {GAIN_TRUST[1]:g} times the tuning run's; the step takes {tuning_gain / 1e6:.1f} MHz/V")
                gain = tuning_gain
            else:
                log(f"preroll{index}: oscillator gain {gain / 1e6:.1f} MHz/V")
            step = -offset / gain
        vctrl += step
        if not WINDOW_V <= vctrl <= setup.vdd - WINDOW_V:
            raise LoopError(f"preroll{index}: the oscillator would need vctrl = {vctrl:.3f} V, outside the pump window; "
                            f"band {setup.preset.band} is the wrong band at {setup.corner}")
    raise LoopError(f"the oscillator is still {offset / 1e6:+.3f} MHz off after {PREROLLS} pre-rolls (last preset {tried[-1][0]:.4f} V)")


def reference_delay(setup):
    """Delay from the reference source's mid-swing to the ref pin's, through its resistance into the PFD, at the corner."""
    half = setup.vdd / 2
    ramp = ramp_s(FAST_RISE_S)
    lines = [f"reference source at {setup.corner}", f'.include "{setup.header}"', f'.include "{setup.netlist}"']
    if extra := bench_cells(setup):
        lines.append(f'.include "{extra}"')
    lines += ["vvdd vdd 0 {vdd}", f"vsource ref_source 0 pulse(0 {{vdd}} 1n {ramp:.4e} {ramp:.4e} 3n 8n)",
              f"rsource ref_source ref {SOURCE_OHM}",
              "* the pin's load: the PFD, with fb held low, and the pin's route",
              f"cw_ref ref 0 {REFERENCE_WIRE_F:.3e}", "vfb fb 0 0",
              "xpfd vdd 0 ref fb up upb dn dnb clk_ctrl pd_wide pfd", ".options method=trap", ".control",
              "set num_threads=1", "tran 1p 3n",
              f"meas tran source_time when v(ref_source)={half:.4f} rise=1", f"meas tran pin_time when v(ref)={half:.4f} rise=1",
              "let delay = pin_time - source_time", 'echo "reference_delay $&delay"', ".endc", ".end", ""]
    log_text = run_deck(str(setup.folder), "reference_delay", "\n".join(lines))
    found = [line.split() for line in log_text.splitlines() if line.startswith("reference_delay ")]
    if len(found) != 1 or len(found[0]) != 2:
        raise LoopError("reference_delay.sp printed no single delay")
    try:
        delay = float(found[0][1])
    except ValueError:
        raise LoopError(f"garbled reference delay {found[0][1]!r}") from None
    if not 0 < delay < 100e-12:
        raise LoopError(f"reference source's delay to the pin {delay * 1e12:.2f} ps is not between 0 and 100 ps")
    return delay


def main_run(setup, session, frequency, edge, stop):
    """The same transient, run on with the reference placed STEP_S ahead of a feedback edge and the pump enabled."""
    period = 1 / setup.reference_hz
    feedback_period = DIVIDE / frequency
    ahead = math.ceil((stop + CLEAR_LEAD_S + EDGE_MARGIN_S - edge) / feedback_period)
    first = edge + ahead * feedback_period - STEP_S
    # the source leads the pin by the delay of its resistance into the pin's load
    source = first - reference_delay(setup)
    ramp = ramp_s(FAST_RISE_S)
    # the last counted edge and its feedback edge, which lies within half a period of it
    end = float(f"{first + (CYCLES - 0.5) * period:.6e}")
    vdd = f"{setup.vdd:.4f}"
    session.send(f"alter @vref_clear[pulse] = [ 0 {vdd} {source - CLEAR_LEAD_S - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} 1n 1 ]",
                 f"alter @vref[pulse] = [ 0 {vdd} {source - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {period / 2 - ramp:.6e} {period:.6e} ]",
                 f"alter @vcp_en[pulse] = [ 0 {vdd} {first - ENABLE_LEAD_S:.6e} 100p 100p 1 2 ]",
                 f"stop when time = {end:.6e}", "resume")
    table = session.table("main", end)
    session.send("rusage time")
    return first, end, table


def transistor_errors(setup, first, table):
    period = 1 / setup.reference_hz
    references = edges.crossings(*table["v(ref)"], setup.vdd / 2, "rise")
    references = references[references >= first - period / 2][:CYCLES]
    feedback = edges.crossings(*table["v(fb)"], setup.vdd / 2, "rise")
    if references.size < CYCLES:
        raise LoopError(f"main: {references.size} reference edges of {CYCLES}")
    errors = phase.errors(references, feedback, period)
    if errors.size != CYCLES or not np.all(np.isfinite(errors)):
        raise LoopError(f"main: {errors.size} phase errors of {CYCLES}")
    log("main: " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    return errors


def pump_deck(header, netlist, vdd, vcp):
    """The model bench's pump and PFD run, one cycle longer, with the charge that one cycle at zero phase error leaves."""
    text = pump_and_pfd_deck(header, netlist, vdd, vcp)
    if text.count(PUMP_TRAN) != 1 or text.count("rusage time") != 1:
        raise LoopError("the model bench's pump and PFD deck has changed; its transient or its end is not where expected")
    # The load pump sits at the lock point and its source's current is the up current, so its integral over one
    # reference period of edges at once is the charge left at zero phase error. That charge bends across the window
    # (2.25 fC at vdd/2 and 1.47 fC at 1.10 V in this deck at ss_hot, schematic), so vdd/2 does not stand for the
    # lock point.
    text = text.replace(PUMP_TRAN, "tran 1p 17n 0 5p")
    return text.replace("rusage time", 'meas tran charge integ i(vload) from=8.5n to=16.5n\necho "pump_charge $&charge"\nrusage time')


def refit(setup, shape, vctrl, frequency, first_error):
    """The edge-by-edge model at this loop's lock point: short block runs at the corner, the pre-roll's frequency.

    The filter is fitted to its fourth order by .ac at the lock point, and the same .ac gives the slices' varactor
    responses, weighted by their shares of K_VCO from a short oscillator run at the lock point. The step run has no
    controller, so it needs no pd_wide thresholds.
    """
    folder = str(setup.folder)
    header, netlist = str(setup.header), str(setup.netlist)
    band = setup.preset.band
    if not shape[0][0] <= vctrl <= shape[-1][0]:
        shape = tuning_shape(setup, vctrl)
    initial, _ = settled_bias(folder, header, netlist, setup.vdd)
    decks = {"pump_pfd": pump_deck(header, netlist, setup.vdd, vctrl),
             "shares": share_deck(header, netlist, setup.vdd, band, vctrl, initial),
             "filter": filter_deck(header, netlist, setup.vdd, [(band, vctrl)])}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        logs = {name: run.result() for name, run in runs.items()}
    values, miss = read_filter(folder, 0, FILTER_GUESS)
    shares = read_shares(logs["shares"])
    frequencies, responses = read_varactors(folder, 0)
    doublet, _ = fit_doublet(frequencies, weighted_response(responses, shares))
    pump_log = logs["pump_pfd"]
    pump = read_pump(pump_log, setup.vdd)
    reset_delay = read_reset_delay(pump_log)
    extra = model_reset_charge(pump_log, pump, vctrl)
    bands = agreement.band_through(band, shape, vctrl, frequency)
    parameters = model.LoopParameters(filter=values, pump=pump, bands=bands, reset_delay_s=reset_delay, vdd=setup.vdd,
                                      doublet=doublet, window=None)
    start = agreement.Start(band, vctrl, setup.reference_hz, first_error)
    errors, offset = agreement.step_run(parameters, start, CYCLES, reset_charge_c=extra)
    log(f"model: K_VCO {bands.gain(band, vctrl) / 1e6:.1f} MHz/V, {doublet.fast_ratio:.4f} of it at once and the rest "
        f"with {doublet.slow_s * 1e9:.0f} ns, Icp up {pump.up_a(vctrl) * 1e6:.1f} uA, dn {pump.down_a(vctrl) * 1e6:.1f} uA, "
        f"reset delay {reset_delay * 1e12:.1f} ps, extra charge {extra * 1e15:.2f} fC, filter fit within {miss * 100:.2f}%")
    log("model: " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    return errors, offset, {
        "kvco_mhz_per_v": bands.gain(band, vctrl) / 1e6,
        "kvco_fast_ratio": doublet.fast_ratio,
        "kvco_slow_ns": doublet.slow_s * 1e9,
        "icp_up_ua": pump.up_a(vctrl) * 1e6,
        "icp_dn_ua": pump.down_a(vctrl) * 1e6,
        "reset_delay_ps": reset_delay * 1e12,
        "reset_charge_fc": extra * 1e15,
        "r4_kohm": values.r4 / 1e3,
        "c4_pf": values.c4 * 1e12,
    }


def run(setup):
    shape = tuning_shape(setup, setup.preset.vctrl)
    gain = agreement.band_through(setup.preset.band, shape, setup.preset.vctrl, shape[1][1]).gain(setup.preset.band, setup.preset.vctrl)
    log(f"tuning run: {gain / 1e6:.1f} MHz/V at {setup.preset.vctrl:.4f} V in band {setup.preset.band}")
    session = Session(setup)
    try:
        vctrl, frequency, edge, stop, count, drift = trim(setup, session, gain)
        log(f"main: preset {vctrl:.5f} V after {count} pre-rolls")
        first, end, table = main_run(setup, session, frequency, edge, stop)
    finally:
        session.close()
    errors = transistor_errors(setup, first, table)
    period = 1 / setup.reference_hz
    tail = errors[-TAIL_CYCLES:]
    start, stop = end - TAIL_CYCLES * period, end
    watts = 0.0
    for vector, volts in (("i(vvdd)", setup.vdd), ("i(vvosc)", setup.vosc)):
        time, current = table[vector]
        watts += power.average_power(time, np.full_like(time, volts), current, start, stop)

    # vctrl's swing at twice the oscillator's frequency over the same window
    feedback = edges.crossings(*table["v(fb)"], setup.vdd / 2, "rise")
    feedback = feedback[(feedback >= start) & (feedback <= stop)]
    if feedback.size < TAIL_CYCLES:
        raise LoopError(f"main: {feedback.size} feedback edges in the last {TAIL_CYCLES} reference cycles")
    locked_hz = DIVIDE * edges.frequency(feedback)
    ripple = tone_peak_to_peak(*table["v(xpll.vctrl)"], 2 * locked_hz, start, stop)
    log(f"main: power {watts * 1e3:.2f} mW, vctrl {ripple * 1e3:.2f} mV peak to peak at {2 * locked_hz / 1e9:.4f} GHz")

    model_errors, model_offset, fitted = refit(setup, shape, vctrl, frequency, errors[0])
    with open(setup.folder / "phase_error.csv", "w") as handle:
        handle.write("cycle,error_ps,model_ps\n")
        handle.writelines(f"{cycle},{value * 1e12:.4f},{other * 1e12:.4f}\n"
                          for cycle, (value, other) in enumerate(zip(errors, model_errors), 1))
    return {
        "lock_error_ps": abs(phase.worst(tail)) * 1e12,
        "static_offset_ps": agreement.static_offset(errors, model_errors, model_offset, TAIL_CYCLES) * 1e12,
        "tail_mean_ps": phase.mean_offset(tail) * 1e12,
        "model_error_pct": agreement.error_pct(errors, model_errors, STEP_S),
        "model_static_offset_ps": model_offset * 1e12,
        "preroll_offset_mhz": abs(frequency - DIVIDE * setup.reference_hz) / 1e6,
        "prerolls": count,
        "drift_khz_per_ns": drift * 1e-12,
        "power_mw": watts * 1e3,
        "vctrl_ripple_mv": ripple * 1e3,
        **fitted,
    }


def signoff_setup():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VOSC")
               if name not in os.environ]
    if missing:
        raise LoopError(f"{', '.join(missing)} not set; outside signoff, use --behavioural or --netlist")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in PRESETS:
        raise LoopError(f"no band and preset for corner {corner!r}; known corners: {', '.join(PRESETS)}")
    return Setup(corner, folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                 float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VOSC"]), PRESETS[corner], REFERENCE_HZ,
                 dict(os.environ))


def local_setup(arguments):
    """A run outside signoff: the behavioural blocks, or a given netlist, with a plain typical header unless one is given."""
    folder = arguments.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    if arguments.header:
        header.write_text(arguments.header.read_text())
    else:
        header.write_text(f".lib {KIT_LIBRARY} tt\n.temp 27\n.param vdd=1.8\n.param vosc=0.6\n")
    netlist = folder / "cells.spice"
    if arguments.behavioural:
        sources = sorted((ROOT / "benches/behavioural").glob("*.spice"))
    else:
        sources = [arguments.netlist]
    netlist.write_text("\n".join(path.read_text() for path in sources))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    supplies = {}
    for name in ("vdd", "vosc"):
        found = re.search(rf"(?m)^\.param {name}=(\S+)", header.read_text())
        if not found:
            raise LoopError(f"{header}: no '.param {name}=' line")
        supplies[name] = float(found[1])
    preset = BEHAVIOURAL if arguments.behavioural else PRESETS["tt"]
    preset = Preset(preset.band if arguments.band is None else arguments.band, preset.vctrl if arguments.vctrl is None else arguments.vctrl)
    if not (math.isfinite(arguments.time_step_ps) and 0 < arguments.time_step_ps <= 5):
        raise LoopError(f"--time-step-ps must lie in (0, 5], not {arguments.time_step_ps:g}")
    return Setup("tt", folder, header, netlist, supplies["vdd"], supplies["vosc"], preset, arguments.reference_mhz * 1e6,
                 os.environ | {"SPICE_USERINIT_DIR": str(folder)}, arguments.time_step_ps * 1e-12)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="run the behavioural blocks outside signoff")
    parser.add_argument("--netlist", type=Path, help="run these cells outside signoff")
    parser.add_argument("--header", type=Path, help="models and parameters of a run outside signoff (default: typical)")
    parser.add_argument("--dir", type=Path, default=Path("/tmp/loop"), help="run folder outside signoff")
    parser.add_argument("--reference-mhz", type=float, default=REFERENCE_HZ / 1e6, help="reference frequency outside signoff")
    parser.add_argument("--band", type=int, help="band outside signoff")
    parser.add_argument("--vctrl", type=float, help="first preset outside signoff, in volts")
    parser.add_argument("--time-step-ps", type=float, default=TIME_STEP_S * 1e12, help="time step outside signoff")
    arguments = parser.parse_args()
    try:
        if arguments.behavioural or arguments.netlist:
            setup = local_setup(arguments)
        else:
            setup = signoff_setup()
        figures = run(setup)
    except (LoopError, ValueError, OSError) as error:
        sys.exit(f"loop: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
