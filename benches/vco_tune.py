#!/usr/bin/env python3
"""Oscillator tuning bench: band ends, K_VCO over the pump window, start-up gain and power, each point read settled."""
import csv
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench.failure import fail  # noqa: E402
from pllbench.ngspice import run_deck  # noqa: E402
from pllbench.oscillator import (LOWEST_HZ, TARGETS_GHZ, WINDOW_MARGIN_V, chain_deck, open_loop_deck, pick_band,  # noqa: E402
                                 read_chain, read_open_loop)
from pllbench.settings import number, setting  # noqa: E402

SWEEP_STEP_V = 0.125


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    low = WINDOW_MARGIN_V
    high = vdd - WINDOW_MARGIN_V
    half = vdd / 2

    # band ends, both ends of a band in one chain
    ends_points = [(band, v) for band in range(16) for v in (low, high)]
    runs = [(band, [low, high]) for band in range(16)]
    table = read_chain(run_deck(folder, "band_ends", chain_deck(header, netlist, vdd, runs, LOWEST_HZ)), ends_points)
    ends = {band: (table[(band, round(low, 4))][0], table[(band, round(high, 4))][0]) for band in range(16)}

    # K_VCO sweeps in the bands used at the targets
    used = {target: pick_band(ends, target * 1e9, half) for target in TARGETS_GHZ}
    # an even number of equal steps of at most 125 mV, so that vdd/2 is a grid point
    count = math.ceil((half - low) / SWEEP_STEP_V - 1e-9)
    spacing = (half - low) / count
    grid = [round(half + k * spacing, 4) for k in range(-count, count + 1)]
    runs = [(band, [v for v in grid if (band, v) not in table]) for band in sorted(set(used.values()))]
    lowest = 0.95 * min(ends[band][0] for band in used.values())
    log = run_deck(folder, "kvco_sweep", chain_deck(header, netlist, vdd, runs, lowest))
    table.update(read_chain(log, [(band, v) for band, levels in runs for v in levels]))

    # start-up gain and capacitance on vctrl
    log = run_deck(folder, "open_loop", open_loop_deck(header, netlist, vdd).replace("{half}", f"{half:.4f}"))
    startup_gain, cvctrl = read_open_loop(log)

    # band set
    steps = []
    overlaps = []
    for band in range(15):
        (low_a, high_a), (low_b, high_b) = ends[band], ends[band + 1]
        step = ((low_a - low_b) + (high_a - high_b)) / 2
        if step <= 0:
            fail(f"band {band + 1} is not below band {band}")
        steps.append(step)
        overlaps.append((high_b - low_a) / step * 100)
    fmin = min(low_f for low_f, _ in ends.values())
    fmax = max(high_f for _, high_f in ends.values())

    # K_VCO
    slopes = []
    for band in sorted(set(used.values())):
        curve = [table[(band, v)][0] for v in grid]
        slopes += [(b - a) / spacing for a, b in zip(curve, curve[1:])]
    centre = used[4.0]
    kvco_mid = (table[(centre, grid[count + 1])][0] - table[(centre, grid[count - 1])][0]) / (2 * spacing)
    kvco_min, kvco_max = min(slopes), max(slopes)
    if kvco_min <= 0:
        fail(f"K_VCO not positive over the window (least {kvco_min / 1e6:.1f} MHz/V)")

    # 4.000 GHz point
    curve = [(v, table[(centre, v)][0]) for v in grid]
    vctrl_4000 = None
    for (v_a, f_a), (v_b, f_b) in zip(curve, curve[1:]):
        if f_a <= 4e9 <= f_b:
            vctrl_4000 = v_a + (4e9 - f_a) / (f_b - f_a) * (v_b - v_a)
            kvco_4000 = (f_b - f_a) / (v_b - v_a)
    osc_power = table[(centre, grid[count])][1] * float(os.environ.get("SIGNOFF_VOSC", "nan"))
    if not math.isfinite(osc_power):
        fail("SIGNOFF_VOSC is not set")

    with open(os.path.join(folder, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_ghz"])
        for (band, v), (freq, *_) in sorted(table.items()):
            writer.writerow([band, f"{v:.4f}", f"{freq / 1e9:.6f}"])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = [
        ("fmin_ghz", fmin / 1e9),
        ("fmax_ghz", fmax / 1e9),
        ("overlap_pct", min(overlaps)),
        ("step_max_mhz", max(steps) / 1e6),
        ("step_min_mhz", min(steps) / 1e6),
        ("kvco_min_mhz_per_v", kvco_min / 1e6),
        ("kvco_max_mhz_per_v", kvco_max / 1e6),
        ("kvco_mid_mhz_per_v", kvco_mid / 1e6),
        ("kvco_ratio", kvco_max / kvco_min),
        ("band_3900", used[3.9]),
        ("band_4000", used[4.0]),
        ("band_4100", used[4.1]),
        ("startup_gain", startup_gain),
        ("osc_mw", osc_power * 1e3),
        ("cvctrl_ff", cvctrl * 1e15),
        ("bias_offset_mv", max(abs(bias) for _, _, bias, _ in table.values()) * 1e3),
        ("feed_offset_mv", max(abs(feed) for *_, feed in table.values()) * 1e3),
    ]
    if vctrl_4000 is not None:
        figures += [("vctrl_4000_v", vctrl_4000), ("kvco_4000_mhz_per_v", kvco_4000 / 1e6)]
    figures.append(("cpu_s", cpu.ru_utime + cpu.ru_stime))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if vctrl_4000 is None:
        fail(f"band {centre} does not reach 4.000 GHz inside the window")


if __name__ == "__main__":
    main()
