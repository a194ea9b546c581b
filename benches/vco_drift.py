#!/usr/bin/env python3
"""Oscillator drift bench: the used bands' frequency from -40 to 125 C against the loop's reach."""
import csv
import os
import re
import resource

from vco_tune import (KVCO_STEP_V, TARGETS_GHZ, WINDOW_MARGIN_V, fail, frequency_deck, number, pick_band, read_points,
                      run_deck, setting)

COLD_C = -40.0
HOT_C = 125.0
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)")


def analysis_temperatures(log):
    """Temperature of every analysis in an ngspice log, in order."""
    return [float(match.group(1)) for match in map(TEMPERATURE.match, log.splitlines()) if match]


def simulate(folder, name, deck, points, temp):
    # reset brings back the header's .temp, so the temperature is set again after every reset
    deck = deck.replace("\nreset\n", f"\nreset\noption temp={temp:g}\n")
    log = run_deck(folder, name, deck)
    temps = analysis_temperatures(log)
    if len(temps) != len(points) or any(abs(t - temp) > 1e-6 for t in temps):
        fail(f"{name}.sp: expected {len(points)} analyses at {temp:g} C, the log shows {temps}")
    return read_points(log, points)


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    corner_temp = number(setting("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    low = WINDOW_MARGIN_V
    high = vdd - WINDOW_MARGIN_V
    half = vdd / 2

    # band ends and used bands at the corner temperature
    points = [(band, v) for band in range(16) for v in (low, high)]
    deck = frequency_deck(header, netlist, vdd, points)
    table = simulate(folder, "band_ends", deck, points, corner_temp)
    ends = {band: (table[(band, round(low, 4))][0], table[(band, round(high, 4))][0]) for band in range(16)}
    used = {target: pick_band(ends, target * 1e9, half) for target in TARGETS_GHZ}
    bands = sorted(set(used.values()))
    lowest = 0.9 * min(ends[band][0] for band in bands)

    # K_VCO about vdd/2
    minus, plus = round(half - KVCO_STEP_V, 4), round(half + KVCO_STEP_V, 4)
    points = [(band, v) for band in bands for v in (minus, plus)]
    deck = frequency_deck(header, netlist, vdd, points, lowest)
    table = simulate(folder, "kvco_half", deck, points, corner_temp)
    kvco = {band: (table[(band, plus)][0] - table[(band, minus)][0]) / (plus - minus) for band in bands}

    # vdd/2 at both temperature ends
    points = [(band, round(half, 4)) for band in bands]
    drift_freqs = {}
    for name, temp in (("drift_cold", COLD_C), ("drift_hot", HOT_C)):
        deck = frequency_deck(header, netlist, vdd, points, lowest)
        table = simulate(folder, name, deck, points, temp)
        drift_freqs[temp] = {band: table[(band, round(half, 4))][0] for band in bands}
    drift = {band: drift_freqs[HOT_C][band] - drift_freqs[COLD_C][band] for band in bands}

    kvco_low = min(kvco.values())
    if kvco_low <= 0:
        fail(f"K_VCO not positive at vdd/2 (least {kvco_low / 1e6:.1f} MHz/V)")
    reach = kvco_low * (half - low)

    with open(os.path.join(folder, "drift.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["target_ghz", "band", "f_cold_ghz", "f_hot_ghz", "drift_mhz", "kvco_mhz_per_v"])
        for target, band in used.items():
            writer.writerow([target, band, f"{drift_freqs[COLD_C][band] / 1e9:.6f}",
                             f"{drift_freqs[HOT_C][band] / 1e9:.6f}", f"{drift[band] / 1e6:.3f}",
                             f"{kvco[band] / 1e6:.3f}"])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = [(f"drift_{round(target * 1000)}_mhz", drift[band] / 1e6) for target, band in used.items()]
    figures += [
        ("drift_max_mhz", max(abs(value) for value in drift.values()) / 1e6),
        ("kvco_low_mhz_per_v", kvco_low / 1e6),
        ("reach_mhz", reach / 1e6),
        ("cpu_s", cpu.ru_utime + cpu.ru_stime),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
