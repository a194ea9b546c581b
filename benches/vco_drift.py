#!/usr/bin/env python3
"""Oscillator drift bench: the used bands' frequency from -40 to 125 C against the loop's reach, from the settled bias."""
import csv
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench.failure import fail  # noqa: E402
from pllbench.ngspice import analysis_temperatures, run_deck  # noqa: E402
from pllbench.oscillator import (KVCO_STEP_V, TARGETS_GHZ, WINDOW_MARGIN_V, frequency_deck, pick_band,  # noqa: E402
                                 read_points, settled_bias)
from pllbench.settings import number, setting  # noqa: E402

COLD_C = -40.0
HOT_C = 125.0
# one count of the band search: 512 counts over the window at 4 GHz
COUNT_HZ = 4e9 / 512


def simulate(folder, name, deck, points, temp):
    # reset brings back the header's .temp, so the temperature is set again after every reset
    deck = deck.replace("\nreset\n", f"\nreset\noption temp={temp:g}\n")
    log = run_deck(folder, name, deck)
    temps = analysis_temperatures(log)
    if len(temps) != len(points) or any(abs(t - temp) > 1e-6 for t in temps):
        fail(f"{name}.sp: expected {len(points)} analyses at {temp:g} C, the log shows {temps}")
    return read_points(log, points)


def band_steps(ends):
    """Step from each band to the next, the mean of the two window ends."""
    steps = []
    for band in range(len(ends) - 1):
        (low_a, high_a), (low_b, high_b) = ends[band], ends[band + 1]
        step = ((low_a - low_b) + (high_a - high_b)) / 2
        if step <= 0:
            fail(f"band {band + 1} is not below band {band}")
        steps.append(step)
    return steps


def drift_margin(steps, reaches, drifts):
    """Fine range left after the search residual (half the largest step and one count) and the largest drift."""
    if not steps or not reaches or not drifts:
        fail("no steps, reaches or drifts for the margin")
    residual = max(steps) / 2 + COUNT_HZ
    return min(reaches) - residual - max(abs(value) for value in drifts), residual


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    corner_temp = number(setting("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    low = round(WINDOW_MARGIN_V, 4)
    high = round(vdd - WINDOW_MARGIN_V, 4)
    half = round(vdd / 2, 4)

    # band ends and used bands at the corner temperature
    initial, _ = settled_bias(folder, header, netlist, vdd, "bias_corner", corner_temp)
    points = [(band, v) for band in range(16) for v in (low, high)]
    deck = frequency_deck(header, netlist, vdd, points, initial=initial)
    table = simulate(folder, "band_ends", deck, points, corner_temp)
    ends = {band: (table[(band, low)][0], table[(band, high)][0]) for band in range(16)}
    steps = band_steps([ends[band] for band in range(16)])
    used = {target: pick_band(ends, target * 1e9, half) for target in TARGETS_GHZ}
    bands = sorted(set(used.values()))
    lowest = 0.9 * min(ends[band][0] for band in bands)

    # vdd/2 and K_VCO about it
    minus, plus = round(half - KVCO_STEP_V, 4), round(half + KVCO_STEP_V, 4)
    points = [(band, v) for band in bands for v in (minus, half, plus)]
    deck = frequency_deck(header, netlist, vdd, points, lowest, initial)
    table = simulate(folder, "kvco_half", deck, points, corner_temp)
    kvco = {band: (table[(band, plus)][0] - table[(band, minus)][0]) / (plus - minus) for band in bands}
    centre = {band: table[(band, half)][0] for band in bands}
    kvco_low = min(kvco.values())
    if kvco_low <= 0:
        fail(f"K_VCO not positive at vdd/2 (least {kvco_low / 1e6:.1f} MHz/V)")

    # reach on each side of vdd/2: the lowest K_VCO across the half window, and the frequencies at the window ends
    reach_kvco = kvco_low * (half - low)
    reach_window = {band: min(centre[band] - ends[band][0], ends[band][1] - centre[band]) for band in bands}

    # vdd/2 at both temperature ends, each from its own settled bias
    points = [(band, half) for band in bands]
    drift_freqs = {}
    for name, temp in (("cold", COLD_C), ("hot", HOT_C)):
        initial, _ = settled_bias(folder, header, netlist, vdd, f"bias_{name}", temp)
        deck = frequency_deck(header, netlist, vdd, points, lowest, initial)
        table = simulate(folder, f"drift_{name}", deck, points, temp)
        drift_freqs[temp] = {band: table[(band, half)][0] for band in bands}
    drift = {band: drift_freqs[HOT_C][band] - drift_freqs[COLD_C][band] for band in bands}

    margin, residual = drift_margin(steps, [reach_kvco, *reach_window.values()], drift.values())

    with open(os.path.join(folder, "drift.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["target_ghz", "band", "f_cold_ghz", "f_hot_ghz", "drift_mhz", "kvco_mhz_per_v", "reach_window_mhz"])
        for target, band in used.items():
            writer.writerow([target, band, f"{drift_freqs[COLD_C][band] / 1e9:.6f}",
                             f"{drift_freqs[HOT_C][band] / 1e9:.6f}", f"{drift[band] / 1e6:.3f}",
                             f"{kvco[band] / 1e6:.3f}", f"{reach_window[band] / 1e6:.3f}"])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = [(f"drift_{round(target * 1000)}_mhz", drift[band] / 1e6) for target, band in used.items()]
    figures += [
        ("drift_max_mhz", max(abs(value) for value in drift.values()) / 1e6),
        ("kvco_low_mhz_per_v", kvco_low / 1e6),
        ("reach_mhz", reach_kvco / 1e6),
        ("reach_window_mhz", min(reach_window.values()) / 1e6),
        ("step_max_mhz", max(steps) / 1e6),
        ("residual_mhz", residual / 1e6),
        ("margin_mhz", margin / 1e6),
        ("cpu_s", cpu.ru_utime + cpu.ru_stime),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
