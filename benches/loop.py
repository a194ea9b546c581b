#!/usr/bin/env python3
"""Closed-loop bench of the PLL."""
import argparse
import dataclasses
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cpu_time import analysis_seconds  # noqa: E402
from pllmeas import edges, phase, power, wave  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"

DIVIDE = 32
REFERENCE_HZ = 125e6
STEP_S = 100e-12
CYCLES = 40
TAIL_CYCLES = 10
LOAD_F = 50e-15

SETTLE_S = 60e-9
MEASURE_CYCLES = 8
TOLERANCE_HZ = 0.3e6
PREROLLS = 6
PROBE_V = 0.02
WINDOW_V = 0.3
NOMINAL_GAIN = 100e6
CLEAR_LEAD_S = 6e-9
ENABLE_LEAD_S = 3e-9

FILTER_NODES = ("xpll.vcp", "xpll.xfilter.vc1", "xpll.vctrl")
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


# band nearest 4.000 GHz from the tuning bench (band_4000), and the vctrl at which this bench's last pre-roll
# found 4.000 GHz at each corner; the tuning bench's vctrl_4000_v reads about 11.5 MHz high in the loop
PRESETS = {
    "tt": Preset(band=7, vctrl=1.187),
    "ss_hot": Preset(band=2, vctrl=0.911),
    "ff_cold": Preset(band=12, vctrl=1.052),
}
BEHAVIOURAL = Preset(band=8, vctrl=0.90)


class LoopError(Exception):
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


def log(text):
    print(text, file=sys.stderr, flush=True)


def bench_cells(setup):
    """Kit cells that the bench uses and the netlist does not define, copied once from the kit."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", setup.netlist.read_text()))
    if BUFFER.lower() in {name.lower() for name in defined}:
        return None
    found = re.search(rf"(?ims)^\.subckt\s+{BUFFER}\s.*?^\.ends\b", KIT_CELLS.read_text())
    if not found:
        raise LoopError(f"{BUFFER} is not in {KIT_CELLS}")
    path = setup.folder / "bench_cells.spice"
    path.write_text(found[0] + "\n")
    return path


def deck(setup, name, vctrl, main=None):
    """The loop deck. main is the first counted reference edge; without it the reference stays low and the pump off."""
    period = 1 / setup.reference_hz
    band = [(setup.preset.band >> bit) & 1 for bit in range(4)]
    levels = dict(zip(CONTROLS, [*band, 0, 0, 1]))
    lines = [f"loop {name} at {setup.corner}",
             f'.include "{setup.header}"',
             f'.include "{setup.netlist}"',
             f'.include "{ROOT / "blocks/pll_core.spice"}"']
    if extra := bench_cells(setup):
        lines.append(f'.include "{extra}"')
    lines += ["", "* supplies", "vvdd vdd 0 {vdd}", "vvosc vosc 0 {vosc}", "", "* controller outputs through kit buffers"]
    for control in CONTROLS:
        if control == "cp_en" and main is not None:
            start = main - ENABLE_LEAD_S
            source = f"pwl(0 0 {start:.6e} 0 {start + 100e-12:.6e} {{vdd}})"
        else:
            source = "{vdd}" if levels[control] else "0"
        lines += [f"v{control} {control}_in 0 {source}", f"x{control} {control}_in 0 0 vdd vdd {control} {BUFFER}"]
    lines += ["", "* reference through 50 ohm"]
    if main is None:
        lines += ["vref_clear ref_clear 0 0", "vref ref_source ref_clear 0"]
    else:
        # The pfd has no reset, and fb edges with the reference idle leave it in its down state,
        # so one early reference pulse clears it before the pump is enabled.
        clear = main - CLEAR_LEAD_S - 50e-12
        start = main - 50e-12
        lines += [f"vref_clear ref_clear 0 pulse(0 {{vdd}} {clear:.6e} 100p 100p 1n 1)",
                  f"vref ref_source ref_clear pulse(0 {{vdd}} {start:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})"]
    lines += ["rref ref_source ref 50", "", "* lane loads and controller inputs"]
    lines += [f"cload_{node} {node} 0 {LOAD_F:.3e}" for node in PHASES]
    lines += [f"x{node}_load {node} 0 0 vdd vdd {node}_load {BUFFER}" for node in CONTROLLER_INPUTS]
    lines += ["", "xpll vdd 0 vosc ref band0 band1 band2 band3 force cp_en bias_en ph0 ph90 ph180 ph270 fb fb_half clk_ctrl pd_wide pll_core",
              "", "* oscillator kick across the drains", "ikick xpll.d_p xpll.d_n pwl(0 0 50p 0 100p 1m 150p 0)",
              "", "* filter preset", ".ic " + " ".join(f"v({node})={vctrl:.6f}" for node in FILTER_NODES)]
    stop = (main + CYCLES * period + 0.2e-9) if main is not None else SETTLE_S + (MEASURE_CYCLES + 2) * period
    lines += ["", ".options method=trap", ".control", "set num_threads=1", "save " + " ".join(VECTORS),
              f"tran 5p {stop:.6e} 0 5p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(VECTORS), "rusage time", ".endc", ".end", ""]
    return "\n".join(lines), stop


def simulate(setup, name, vctrl, main=None):
    text, stop = deck(setup, name, vctrl, main)
    path = setup.folder / f"{name}.sp"
    path.write_text(text)
    output = setup.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    with open(setup.folder / f"{name}.log", "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=setup.environment)
    report = (setup.folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(report):
        problem = FAILURE.search(report)
        raise LoopError(f"ngspice failed in {name} ({problem[0].strip() if problem else f'exit {done.returncode}'}); see {path.with_suffix('.log')}")
    table = wave.read_table(output, VECTORS)
    end = table["v(fb)"][0][-1]
    if end < stop * 0.999:
        raise LoopError(f"{name} stopped at {end:.4e} s of {stop:.4e} s")
    log(f"{name}: last analysis {analysis_seconds(report):.1f} s of wall time")
    return table


def preroll(setup, index, vctrl):
    """Oscillator frequency with the pump off and the filter held at vctrl, and the feedback edge that the main run uses."""
    table = simulate(setup, f"preroll{index}", vctrl)
    rising = edges.crossings(*table["v(fb)"], setup.vdd / 2, "rise")
    settled = rising[rising >= SETTLE_S]
    if settled.size < MEASURE_CYCLES // 2:
        raise LoopError(f"preroll{index}: {settled.size} feedback edges after {SETTLE_S * 1e9:g} ns; the oscillator or the dividers did not run")
    periods = np.diff(settled)
    if periods.max() - periods.min() > 0.01 * periods.mean():
        raise LoopError(f"preroll{index}: feedback periods from {periods.min() * 1e9:.3f} to {periods.max() * 1e9:.3f} ns; "
                        "the oscillator or the dividers do not run cleanly")
    oscillator_hz = DIVIDE * edges.frequency(settled)
    half = settled.size // 2
    drift_hz = DIVIDE * (edges.frequency(settled[half:]) - edges.frequency(settled[:half + 1]))
    edge = settled[settled >= SETTLE_S + 1 / setup.reference_hz][0]
    log(f"preroll{index}: vctrl {vctrl:.5f} V, oscillator {oscillator_hz / 1e9:.6f} GHz, "
        f"offset {(oscillator_hz - DIVIDE * setup.reference_hz) / 1e6:+.3f} MHz, drift over the window {drift_hz / 1e6:+.3f} MHz")
    return oscillator_hz, edge


def trim(setup):
    """Secant search of the filter preset for the oscillator at DIVIDE times the reference."""
    target = DIVIDE * setup.reference_hz
    tried = []
    vctrl = setup.preset.vctrl
    for index in range(1, PREROLLS + 1):
        frequency, edge = preroll(setup, index, vctrl)
        offset = frequency - target
        tried.append((vctrl, frequency))
        if abs(offset) < TOLERANCE_HZ:
            return vctrl, offset, edge, index
        if index == 1:
            if abs(offset) / NOMINAL_GAIN > 2 * (setup.vdd / 2 - WINDOW_V):
                raise LoopError(f"preroll1: {offset / 1e6:+.1f} MHz off, far beyond the pump window at {NOMINAL_GAIN / 1e6:g} MHz/V; "
                                f"band {setup.preset.band} is the wrong band at {setup.corner}")
            # first correction at the nominal gain, no smaller than the probe so the measured gain is clean
            step = -offset / NOMINAL_GAIN
            if abs(step) < PROBE_V:
                step = -PROBE_V if offset > 0 else PROBE_V
        else:
            (previous, earlier), (latest, later) = tried[-2], tried[-1]
            gain = (later - earlier) / (latest - previous)
            if not gain > 0:
                raise LoopError(f"the oscillator gain measured between {previous:.4f} and {latest:.4f} V is {gain / 1e6:.1f} MHz/V")
            log(f"preroll{index}: oscillator gain {gain / 1e6:.1f} MHz/V")
            step = -offset / gain
        vctrl += step
        if not WINDOW_V <= vctrl <= setup.vdd - WINDOW_V:
            raise LoopError(f"preroll{index}: the oscillator would need vctrl = {vctrl:.3f} V, outside the pump window; "
                            f"band {setup.preset.band} is the wrong band at {setup.corner}")
    raise LoopError(f"the oscillator is still {offset / 1e6:+.3f} MHz off after {PREROLLS} pre-rolls (last preset {tried[-1][0]:.4f} V)")


def run(setup):
    vctrl, offset, edge, count = trim(setup)
    period = 1 / setup.reference_hz
    first = edge - STEP_S
    log(f"main: preset {vctrl:.5f} V after {count} pre-rolls, first reference edge at {first * 1e9:.4f} ns")
    table = simulate(setup, "main", vctrl, main=first)
    references = edges.crossings(*table["v(ref)"], setup.vdd / 2, "rise")
    references = references[references >= first - period / 2][:CYCLES]
    feedback = edges.crossings(*table["v(fb)"], setup.vdd / 2, "rise")
    if references.size < CYCLES:
        raise LoopError(f"main: {references.size} reference edges of {CYCLES}")
    errors = phase.errors(references, feedback, period)
    if errors.size != CYCLES or not np.all(np.isfinite(errors)):
        raise LoopError(f"main: {errors.size} phase errors of {CYCLES}")
    with open(setup.folder / "phase_error.csv", "w") as handle:
        handle.write("cycle,error_ps\n")
        handle.writelines(f"{cycle},{value * 1e12:.4f}\n" for cycle, value in enumerate(errors, 1))
    log(f"main: first cycle {errors[0] * 1e12:.2f} ps, " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    tail = errors[-TAIL_CYCLES:]
    start, stop = first + (CYCLES - TAIL_CYCLES) * period, first + CYCLES * period
    watts = 0.0
    for vector, volts in (("i(vvdd)", setup.vdd), ("i(vvosc)", setup.vosc)):
        time, current = table[vector]
        watts += power.average_power(time, np.full_like(time, volts), current, start, stop)
    return {
        "lock_error_ps": abs(phase.worst(tail)) * 1e12,
        "static_offset_ps": phase.mean_offset(tail) * 1e12,
        "preroll_offset_mhz": abs(offset) / 1e6,
        "power_mw": watts * 1e3,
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
    return Setup("tt", folder, header, netlist, supplies["vdd"], supplies["vosc"], preset, arguments.reference_mhz * 1e6,
                 os.environ | {"SPICE_USERINIT_DIR": str(folder)})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="run the behavioural blocks outside signoff")
    parser.add_argument("--netlist", type=Path, help="run these cells outside signoff")
    parser.add_argument("--header", type=Path, help="models and parameters of a run outside signoff (default: typical)")
    parser.add_argument("--dir", type=Path, default=Path("/tmp/loop"), help="run folder outside signoff")
    parser.add_argument("--reference-mhz", type=float, default=REFERENCE_HZ / 1e6, help="reference frequency outside signoff")
    parser.add_argument("--band", type=int, help="band outside signoff")
    parser.add_argument("--vctrl", type=float, help="first preset outside signoff, in volts")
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
