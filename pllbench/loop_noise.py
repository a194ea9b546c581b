import dataclasses
from pathlib import Path

import numpy as np

from pllmeas.edges import edge_slew
from pllmeas.wave import read_table

from .failure import fail
from .ngspice import analysis_temperatures, deck_header
from .settings import number

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
PUMP_SWEEP = "dec 10 1k 100meg"
# the table reaches far past every node's bandwidth, since the edges fold it down
SWITCHING_SWEEP = "dec 10 1k 100g"
FORCE_OPEN_OHM = 1e12
FORCE_SHORT_OHM = 1.0
TRIP_STEPS = 360
SLEW_SETTLE_S = 2e-9


@dataclasses.dataclass(frozen=True)
class Stage:
    """A switching point: the forced input nodes, the output whose noise is read, and where it sits in the loop.

    trip names the forced node swept until the output reaches vdd/2; without it the output sits at its crossing by
    symmetry or by its own feedback. slew names the vector in slews.txt and how its crossing level is found.
    """
    name: str
    path: str
    forced: tuple
    output: str
    noise_output: str
    trip: object
    slew: str
    level: str


# ph0's chain in quad_gen up to its first inverter. With the first inverter's output held, the operating point
# took over 400 gmin steps at tt and a dc sweep of a held input over 2 s a point, so the drive and output
# inverters, the tap and the feedback divider's stages are not in this deck.
STAGES = (
    Stage("divider", "shared", ("xquad.clk_p", "xquad.clk_n", "xquad.q_p", "xquad.q_n"), "xquad.i_p",
          "v(xquad.i_p,xquad.i_n)", None, "divided", "zero"),
    Stage("buffer_pair", "shared", ("xquad.i_p", "xquad.i_n"), "xquad.xbuffer_ph0_stage_n",
          "v(xquad.xbuffer_ph0_stage_n)", None, "v(xquad.xbuffer_ph0_stage_n)", "mean"),
    Stage("buffer_first", "shared", ("xquad.xbuffer_ph0_stage_n",), "xquad.xbuffer_ph0_mid",
          "v(xquad.xbuffer_ph0_mid)", None, "v(xquad.xbuffer_ph0_mid)", "mean"),
)
SLEW_VECTORS = tuple(dict.fromkeys(stage.slew for stage in STAGES))
FORCED = tuple(dict.fromkeys(node for stage in STAGES for node in stage.forced))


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


def _node(name):
    return name.replace(".", "_")


def _force_lines(stage, on):
    ohm = FORCE_SHORT_OHM if on else FORCE_OPEN_OHM
    return [f"alter rforce_{_node(node)} = {ohm:g}" for node in stage.forced]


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


def noise_deck(header, netlist, vdd, swing_v, controls):
    """The pump's current noise at each vctrl of controls, then each switching point's output noise.

    Bench fixtures, outside the IP, hold each stage's input nodes by an ideal source through a noiseless resistor
    switched from 1 Tohm to 1 mohm, so that only the stage's own devices and load add noise at its output.
    """
    forces = []
    for node in FORCED:
        forces += [f"vforce_{_node(node)} force_{_node(node)} 0 dc 0",
                   f"rforce_{_node(node)} force_{_node(node)} {node} {FORCE_OPEN_OHM:g} noisy=0"]
    circuit = PUMP_AND_DIVIDERS.replace("{vdd}", f"{vdd:.4f}").replace("{half}", f"{vdd / 2:.4f}")
    half = f"{vdd / 2:.4f}"
    lines = [deck_header("pump and divider noise", header, netlist), circuit,
             "* bench fixtures: each stage's input held by an ideal source", *forces,
             # KLU gives wrong .noise results, so this deck keeps Sparse. A 1 Tohm shunt on every node, under 0.2 fA/rtHz
             # of noise, lets the pump's operating point converge where gmin and source stepping stalled at ss_hot.
             ".options sparse rshunt=1e12", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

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
        source = f"vforce_{_node(stage.forced[-1] if stage.trip is None else stage.trip)}"
        lines += _force_lines(stage, True)
        if stage.trip is not None:
            step = vdd / TRIP_STEPS
            lines += [f"dc vforce_{_node(stage.trip)} 0 {vdd:.4f} {step:.6f}",
                      f"meas dc trip when v({stage.output})={half}", f"alter vforce_{_node(stage.trip)} dc = $&trip",
                      "destroy all"]
        lines += [f"alter {source} ac = 1", "op", f"let level = v({stage.output})", f'echo "level {stage.name} $&level"',
                  "destroy all", f"noise {stage.noise_output} {source} {SWITCHING_SWEEP}", "setplot noise1",
                  f"wrdata noise_{stage.name}.txt onoise_spectrum", "destroy all", f"alter {source} ac = 0"]
        lines += _force_lines(stage, False)
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def _spectrum(folder, name):
    path = Path(folder) / name
    try:
        frequency, values = read_table(path, ["onoise_spectrum"])["onoise_spectrum"]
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
    """Each switching point's output level at its noise point, from the lines 'level NAME VOLTS'."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["level"]:
            continue
        if len(fields) != 3 or fields[1] not in {stage.name for stage in STAGES} or fields[1] in found:
            fail(f"garbled or repeated level line: {line.strip()!r}")
        found[fields[1]] = number(fields[2], f"level in {line.strip()!r}")
    for stage in STAGES:
        if stage.name not in found:
            fail(f"no noise point for {stage.name}")
        if stage.level == "half" and abs(found[stage.name] - vdd / 2) > 0.02 * vdd:
            fail(f"{stage.name} sits at {found[stage.name]:.3f} V at its noise point, not vdd/2")
        if stage.level == "zero" and abs(found[stage.name]) > 2 * vdd:
            fail(f"{stage.name} reads {found[stage.name]:.3f} V")
    return found


def read_slews(folder, vdd):
    """Each switching point's slew in the divider deck's transient: the slower of its edges at its crossing level."""
    path = Path(folder) / "slews.txt"
    try:
        table = read_table(path, SLEW_VECTORS)
    except ValueError as error:
        fail(str(error))
    slews = {}
    for stage in STAGES:
        t, v = table[stage.slew]
        settled = t >= SLEW_SETTLE_S
        if not settled.any():
            fail(f"{path.name} ends before {SLEW_SETTLE_S * 1e9:.1f} ns")
        level = {"zero": 0.0, "half": vdd / 2, "mean": float(np.mean(v[settled]))}[stage.level]
        try:
            slews[stage.name] = edge_slew(t, v, level, SLEW_SETTLE_S)
        except ValueError as error:
            fail(f"{path.name}, {stage.slew}: {error}")
    return slews


def read_switching_noise(folder, log, vdd):
    read_levels(log, vdd)
    slews = read_slews(folder, vdd)
    return [SwitchingNoise(stage, *_spectrum(folder, f"noise_{stage.name}.txt"), slews[stage.name]) for stage in STAGES]


def thermal_density(ohm, temperature_c):
    """4kTR in V^2/Hz."""
    if not (np.isfinite(ohm) and ohm > 0):
        raise ValueError(f"resistance must be positive, not {ohm!r}")
    if not (np.isfinite(temperature_c) and temperature_c > -CELSIUS):
        raise ValueError(f"temperature must lie above absolute zero, not {temperature_c!r}")
    return 4 * BOLTZMANN * (temperature_c + CELSIUS) * ohm
