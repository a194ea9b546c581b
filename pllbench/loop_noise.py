import dataclasses
from pathlib import Path

import numpy as np

from pllmeas import jitter
from pllmeas.edges import edge_slew
from pllmeas.wave import read_table

from .failure import fail
from .ngspice import analysis_temperatures, deck_header
from .settings import number

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
# Five points a decade: the spectra are smooth, and at tt the switching points' jitter read 0.2% apart from ten a
# decade (hand run of the noise deck, schematic with the extracted quad_gen).
PUMP_SWEEP = "dec 5 1k 100meg"
# the table reaches far past every node's bandwidth, since the edges fold it down
SWITCHING_SWEEP = "dec 5 1k 100g"
FORCE_OPEN_OHM = 1e12
FORCE_SHORT_OHM = 1.0
SLEW_SETTLE_S = 2e-9


@dataclasses.dataclass(frozen=True)
class Stage:
    """A switching point: how its operating point is set, the output whose noise is read, and where it sits in the loop.

    method "free" holds the forced nodes at the free operating point and leaves the rest free. The other methods hold
    every anchor node at its value at the output's crossing in the divider deck's transient: "self" frees the output,
    which sits at its crossing through its own feedback; "held" keeps the output held too, and its voltage noise is
    the noise current into the hold over the node's admittance. slew names the vector in slews.txt, level how its
    crossing level is found and edge the direction of the edge that the loop or the phase uses.
    """
    name: str
    path: str
    forced: tuple
    output: str
    noise_output: str
    slew: str
    level: str
    edge: str = "either"
    method: str = "free"
    source: str = ""

    @property
    def spectrum(self):
        """The .noise vector that holds the output's voltage noise. A held stage's input is its own hold and its output
        the voltage across the hold's resistor, so the input-referred noise is the noise current into the hold over
        the node's admittance, which is the free node's voltage noise."""
        return "inoise_spectrum" if self.method == "held" else "onoise_spectrum"

    @property
    def input_source(self):
        """The ideal source that .noise takes as its input."""
        node = self.source or (self.output if self.method == "held" else self.forced[-1])
        return f"vforce_{_node(node)}"


def _anchored(name, path, output, edge, method="held", source=""):
    # a held output is read across its 1 ohm hold, since a current sense (a CCVS on the hold) stalled the pump's
    # operating point at ss_hot
    noise_output = f"v(force_{_node(output)},{output})" if method == "held" else f"v({output})"
    level = "mean" if method == "self" else "half"
    return Stage(name, path, (), output, noise_output, f"v({output})", level, edge, method, source)


def _node(name):
    return name.replace(".", "_")


# ph0's chain in quad_gen up to its first inverter, from the free operating point.
# The stages after it are biased where their output crosses in the divider deck's transient, with every anchor held
# there. With the first inverter's output held and the rest free, the operating point took over 400 gmin steps at
# tt, and with the anchors held a dc sweep of a stage's input for its trip point stalled in gmin stepping (tt, the
# sign-off's ngspice settings), so each output is held at its crossing and read through its admittance.
# fbclk's rise makes q1 fall through the clocked stack (y1 high), ck2 rise, q2 and q3 fall in turn, ck4 rise, y4
# fall (x4 high), q4 rise, fbb fall and fb rise. Only one fbclk edge in 16 reaches fb, so the tap and the divider's
# stages are sampled at the reference rate.
# Each stage's noise is taken as stationary at its crossing's bias, which errs high for an edge that passes in tens of
# picoseconds. Not counted: the other three phases' buffers (ph0 stands for each), the clock's bias resistors and the
# drains' coupling, the supply's noise, and the PFD's own gates.
STAGES = (
    Stage("divider", "shared", ("xquad.clk_p", "xquad.clk_n", "xquad.q_p", "xquad.q_n"), "xquad.i_p",
          "v(xquad.i_p,xquad.i_n)", "divided", "zero"),
    Stage("buffer_pair", "shared", ("xquad.i_p", "xquad.i_n"), "xquad.xbuffer_ph0_stage_n",
          "v(xquad.xbuffer_ph0_stage_n)", "v(xquad.xbuffer_ph0_stage_n)", "mean"),
    Stage("buffer_first", "shared", ("xquad.xbuffer_ph0_stage_n",), "xquad.xbuffer_ph0_mid",
          "v(xquad.xbuffer_ph0_mid)", "v(xquad.xbuffer_ph0_mid)", "mean"),
    _anchored("buffer_drive", "shared", "xquad.xbuffer_ph0_drive", "fall", "self", "xquad.xbuffer_ph0_mid"),
    _anchored("buffer_output", "output", "ph0", "rise"),
    _anchored("tap", "feedback", "fbclk", "rise"),
    _anchored("tspc_q1", "feedback", "xdiv.q1", "fall"),
    _anchored("tspc_ck2", "feedback", "xdiv.ck2", "rise"),
    _anchored("tspc_q2", "feedback", "xdiv.q2", "fall"),
    _anchored("tspc_ck3", "feedback", "xdiv.ck3", "rise"),
    _anchored("tspc_q3", "feedback", "xdiv.q3", "fall"),
    _anchored("tspc_ck4", "feedback", "xdiv.ck4", "rise"),
    _anchored("tspc_y4", "feedback", "xdiv.y4", "fall"),
    _anchored("tspc_q4", "feedback", "xdiv.q4", "rise"),
    _anchored("fb_inverter", "feedback", "xdiv.fbb", "fall"),
    _anchored("fb_driver", "feedback", "fb", "rise"),
)
# every node between the stages, held for the anchored stages at its value at their crossing; a stage frees its own
# output unless held
TSPC_NODES = tuple(f"xdiv.{node}{stage}" for stage in range(1, 5) for node in ("x", "y", "q"))
ANCHORS = ("xquad.clk_p", "xquad.clk_n", "xquad.i_p", "xquad.i_n", "xquad.q_p", "xquad.q_n",
           "xquad.xbuffer_ph0_stage_n", "xquad.xbuffer_ph0_mid", "xquad.xbuffer_ph0_drive", "ph0", "fbclk",
           *TSPC_NODES, "xdiv.ck2", "xdiv.ck3", "xdiv.ck4", "xdiv.fbb", "fb")
# fbb clocks the counting flip-flop, and held high at ss_hot it left the later TSPC stages' operating points to a
# transient op, so the stages before fbb's own hold it low, where it rests between fb's edges
FLOP_CLOCK = "xdiv.fbb"
FLOP_STAGE = next(stage for stage in STAGES if stage.output == FLOP_CLOCK)
ANCHOR_VECTORS = tuple(f"v({node})" for node in ANCHORS)
SLEW_VECTORS = tuple(dict.fromkeys([stage.slew for stage in STAGES] + list(ANCHOR_VECTORS)))
FORCED = tuple(dict.fromkeys([node for stage in STAGES for node in stage.forced] + list(ANCHORS)))
METHODS = ("free", "self", "held")
EDGES = ("rise", "fall", "either")


@dataclasses.dataclass(frozen=True)
class PumpNoise:
    """The pump's output current noise (A^2/Hz, one-sided) with up and dn both on, vcp held at vctrl."""
    vctrl: float
    frequency_hz: np.ndarray
    density: np.ndarray

    def at(self, offset_hz):
        offset = np.asarray(offset_hz, dtype=float)
        if offset.min() < self.frequency_hz[0] or offset.max() > self.frequency_hz[-1]:
            raise ValueError(f"offsets {offset.min():g} to {offset.max():g} Hz lie outside the pump's noise table")
        return np.exp(np.interp(np.log(offset), np.log(self.frequency_hz), np.log(self.density)))


@dataclasses.dataclass(frozen=True)
class SwitchingNoise:
    """One switching point's output voltage noise (V^2/Hz, one-sided) and its edge's slew (V/s)."""
    stage: Stage
    frequency_hz: np.ndarray
    density: np.ndarray
    slew_v_per_s: float


PUMP_AND_DIVIDERS = """
vsupply vdd 0 {vdd}
xbias vdd 0 vdd vb_osc nb_cml nb_buf nb_cp bias
xtie 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1

* pump with up and dn both on, vcp held at the lock point
xupinv 0 0 0 vdd vdd upstatic sky130_fd_sc_hd__inv_1
xupbinv upstatic 0 0 vdd vdd upbstatic sky130_fd_sc_hd__inv_1
xdninv 0 0 0 vdd vdd dnstatic sky130_fd_sc_hd__inv_1
xdnbinv dnstatic 0 0 vdd vdd dnbstatic sky130_fd_sc_hd__inv_1
xcp vdd 0 upstatic upbstatic dnstatic dnbstatic tie_high tie_low nb_cp vcp cp
vhold vcp 0 dc {half} ac 1
* bench fixture: a noiseless sense of the current into vhold, since .noise reads voltages only
hsense pump_sense 0 vhold 1

* quad_gen with its drains held balanced on the rail, the lane loads and the feedback divider
vdrain_p d_p 0 {vosc}
vdrain_n d_n 0 {vosc}
xquad vdd 0 d_p d_n nb_cml nb_buf ph0 ph90 ph180 ph270 fbclk vdd quad_gen
cload0 ph0 0 50f
cload90 ph90 0 50f
cload180 ph180 0 50f
cload270 ph270 0 50f
xdiv vdd 0 fbclk fb fb_half vdd tspc_div16
"""


def noise_deck(header, netlist, vdd, swing_v, controls, anchors):
    """The pump's current noise at each vctrl of controls, then each switching point's output noise.

    Bench fixtures, outside the IP, hold nodes by an ideal source through a noiseless resistor switched from 1 Tohm to
    1 ohm, so that only the stage's own devices and load add noise at its output. anchors gives, for each anchored
    stage, every anchor node's voltage at that stage's crossing (anchor_values).
    """
    missing = [stage.name for stage in STAGES if stage.method != "free" and set(ANCHORS) - set(anchors.get(stage.name, {}))]
    if missing:
        raise ValueError(f"no anchor voltages for {missing[0]}")
    forces = []
    for node in FORCED:
        forces += [f"vforce_{_node(node)} force_{_node(node)} 0 dc 0",
                   f"rforce_{_node(node)} force_{_node(node)} {node} {FORCE_OPEN_OHM:g} noisy=0"]
    circuit = PUMP_AND_DIVIDERS.replace("{vdd}", f"{vdd:.4f}").replace("{half}", f"{vdd / 2:.4f}")
    half = f"{vdd / 2:.4f}"
    lines = [deck_header("pump and divider noise", header, netlist), circuit,
             "* bench fixtures: stage inputs and anchors held by ideal sources", *forces,
             # KLU gives wrong .noise results, so this deck keeps Sparse
             ".options sparse", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    for index, vctrl in enumerate(controls):
        lines += [f"alter vhold dc = {vctrl:.4f}", f"noise v(pump_sense) vhold {PUMP_SWEEP}", "setplot noise1",
                  f"wrdata pump_noise{index}.txt onoise_spectrum", "destroy all"]

    # the clock in the master's track phase, at the drive that the divider deck gives, and each held node's value
    # from the free operating point
    lines += ["op", "let clock_middle = (v(xquad.clk_p) + v(xquad.clk_n))/2",
              f"let clock_high = clock_middle + {swing_v / 4:.4f}", f"let clock_low = clock_middle - {swing_v / 4:.4f}",
              "let slave_middle = (v(xquad.q_p) + v(xquad.q_n))/2", "let master_middle = (v(xquad.i_p) + v(xquad.i_n))/2",
              "alter vforce_xquad_clk_p dc = $&clock_high", "alter vforce_xquad_clk_n dc = $&clock_low",
              "alter vforce_xquad_q_p dc = $&slave_middle", "alter vforce_xquad_q_n dc = $&slave_middle",
              "alter vforce_xquad_i_p dc = $&master_middle", "alter vforce_xquad_i_n dc = $&master_middle"]
    for node in ("xquad.xbuffer_ph0_stage_n",):
        lines += [f"let held = v({node})", f"alter vforce_{_node(node)} dc = $&held"]
    lines += ["destroy all"]

    for stage in STAGES:
        source = stage.input_source
        if stage.method == "free":
            held = stage.forced
        else:
            values = dict(anchors[stage.name])
            if STAGES.index(stage) < STAGES.index(FLOP_STAGE):
                values[FLOP_CLOCK] = 0.0
            lines += [f"alter vforce_{_node(node)} dc = {values[node]:.6f}" for node in ANCHORS]
            held = [node for node in ANCHORS if node != stage.output or stage.method == "held"]
        lines += [f"alter rforce_{_node(node)} = {FORCE_SHORT_OHM:g}" for node in held]
        lines += [f"alter {source} ac = 1"]
        if stage.method != "held":
            lines += ["op", f"let level = v({stage.output})", f'echo "level {stage.name} $&level"', "destroy all"]
        lines += [f"noise {stage.noise_output} {source} {SWITCHING_SWEEP}", "setplot noise1",
                  f"wrdata noise_{stage.name}.txt {stage.spectrum}", "destroy all", f"alter {source} ac = 0"]
        lines += [f"alter rforce_{_node(node)} = {FORCE_OPEN_OHM:g}" for node in held]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def _spectrum(folder, name, vector="onoise_spectrum"):
    path = Path(folder) / name
    try:
        frequency, values = read_table(path, [vector])[vector]
    except ValueError as error:
        fail(str(error))
    if frequency.size < 10 or np.any(frequency <= 0) or np.any(values <= 0):
        fail(f"{path.name}: the noise spectrum is short or not positive")
    return frequency, values**2


def read_temperature(log, expected_c):
    """The deck's analysis temperature, which must be the corner's."""
    temperatures = analysis_temperatures(log)
    if not temperatures:
        fail("no analysis temperature in the noise deck's log")
    if any(abs(value - expected_c) > 1e-6 for value in temperatures):
        fail(f"the noise deck ran at {temperatures}, not the corner's {expected_c:g} C")
    return temperatures[0]


def read_pump_noise(folder, controls):
    return [PumpNoise(vctrl, *_spectrum(folder, f"pump_noise{index}.txt")) for index, vctrl in enumerate(controls)]


def read_levels(log, vdd):
    """Each switching point's output level at its noise point, from the lines 'level NAME VOLTS'. A held stage
    sits at its hold and prints none."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["level"]:
            continue
        if len(fields) != 3 or fields[1] not in {stage.name for stage in STAGES if stage.method != "held"} or fields[1] in found:
            fail(f"garbled or repeated level line: {line.strip()!r}")
        found[fields[1]] = number(fields[2], f"level in {line.strip()!r}")
    for stage in STAGES:
        if stage.method == "held":
            continue
        if stage.name not in found:
            fail(f"no noise point for {stage.name}")
        if stage.level == "half" and abs(found[stage.name] - vdd / 2) > 0.02 * vdd:
            fail(f"{stage.name} sits at {found[stage.name]:.3f} V at its noise point, not vdd/2")
        if stage.level == "zero" and abs(found[stage.name]) > 2 * vdd:
            fail(f"{stage.name} reads {found[stage.name]:.3f} V")
    return found


def _slew_table(folder):
    path = Path(folder) / "slews.txt"
    try:
        return path, read_table(path, SLEW_VECTORS)
    except ValueError as error:
        fail(str(error))


def _crossing(stage, t, v, vdd):
    """(level, instant, slope) of the stage's own edge: the last crossing after SLEW_SETTLE_S in its direction."""
    settled = t >= SLEW_SETTLE_S
    if not settled.any():
        raise ValueError(f"the run ends before {SLEW_SETTLE_S * 1e9:.1f} ns")
    level = {"zero": 0.0, "half": vdd / 2, "mean": float(np.mean(v[settled]))}[stage.level]
    if stage.edge == "either":
        return level, None, edge_slew(t, v, level, SLEW_SETTLE_S)
    return (level, *jitter.last_edge(t, v, level, stage.edge, SLEW_SETTLE_S))


def read_slews(folder, vdd):
    """Each switching point's slew in the divider deck's transient at its crossing level: for a stage with a direction
    the slope of its last such edge, otherwise the slower of its edges on average."""
    path, table = _slew_table(folder)
    slews = {}
    for stage in STAGES:
        try:
            slews[stage.name] = _crossing(stage, *table[stage.slew], vdd)[2]
        except ValueError as error:
            fail(f"{path.name}, {stage.slew}: {error}")
    return slews


def anchor_values(folder, vdd):
    """{stage name: {anchor node: volts}} for the anchored stages, each at its own edge's crossing instant."""
    path, table = _slew_table(folder)
    anchors = {}
    for stage in STAGES:
        if stage.method == "free":
            continue
        try:
            _, instant, _ = _crossing(stage, *table[stage.slew], vdd)
            anchors[stage.name] = {node: jitter.sample_at(*table[f"v({node})"], instant) for node in ANCHORS}
        except ValueError as error:
            fail(f"{path.name}, {stage.name}: {error}")
    return anchors


def read_switching_noise(folder, log, vdd):
    read_levels(log, vdd)
    slews = read_slews(folder, vdd)
    return [SwitchingNoise(stage, *_spectrum(folder, f"noise_{stage.name}.txt", stage.spectrum), slews[stage.name])
            for stage in STAGES]


def thermal_density(ohm, temperature_c):
    """4kTR in V^2/Hz."""
    if not (np.isfinite(ohm) and ohm > 0):
        raise ValueError(f"resistance must be positive, not {ohm!r}")
    if not (np.isfinite(temperature_c) and temperature_c > -CELSIUS):
        raise ValueError(f"temperature must lie above absolute zero, not {temperature_c!r}")
    return 4 * BOLTZMANN * (temperature_c + CELSIUS) * ohm
