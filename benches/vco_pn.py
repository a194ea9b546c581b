#!/usr/bin/env python3
"""Oscillator phase-noise bench: the estimate from the ISF and device noise at the band that the corner locks in
near 4.0 GHz, with vctrl found for 4.0 GHz in that band.

Two sweeps run outside CI through the environment: PN_SWEEP=bands runs the bands PN_BANDS (for example 4-5) at
vdd/2 and writes bands.csv (make vco-pn-bands, which runs two bands a call to stay inside the bench's time-out and
merges the tables with --merge), PN_SWEEP=linearity reads the ISF at the kick charge and at half of it
(make vco-pn-linearity).
"""
import csv
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.loop import PRESETS  # noqa: E402
from pllbench.failure import fail  # noqa: E402
from pllbench.ngspice import run_deck  # noqa: E402
from pllbench.oscillator import WINDOW_MARGIN_V, frequency_deck, read_points, settled_bias  # noqa: E402
from pllbench.phase_noise import LOW_OFFSET_HZ, OFFSET_HZ, linearity, oscillator_noise  # noqa: E402
from pllbench.settings import number, setting  # noqa: E402
from pllmeas.phase_noise import worst  # noqa: E402

TARGET_HZ = 4.0e9
SEARCH_POINTS = 3


def vctrl_for(frequencies, target_hz):
    """vctrl where a rising tuning curve, given as (vctrl, Hz) points, reaches the target, linear between points."""
    points = sorted(frequencies)
    if len(points) < 2:
        fail("need at least two tuning points to find vctrl")
    volts = np.array([v for v, _ in points])
    hertz = np.array([f for _, f in points])
    if np.any(np.diff(hertz) <= 0):
        fail(f"frequency does not rise with vctrl: {points}")
    if not hertz[0] <= target_hz <= hertz[-1]:
        fail(f"{target_hz / 1e9:.4f} GHz is outside {hertz[0] / 1e9:.4f} to {hertz[-1] / 1e9:.4f} GHz over the window")
    return float(np.interp(target_hz, hertz, volts))


def find_vctrl(folder, header, netlist, vdd, band):
    """vctrl for TARGET_HZ in the band, and the settled starting voltages that the search used."""
    initial, _ = settled_bias(folder, header, netlist, vdd, "search_bias")
    low, high = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V
    points = [(band, round(low + k * (high - low) / (SEARCH_POINTS - 1), 4)) for k in range(SEARCH_POINTS)]
    table = read_points(run_deck(folder, "search", frequency_deck(header, netlist, vdd, points, initial=initial)), points)
    return vctrl_for([(vctrl, table[(band, vctrl)][0]) for _, vctrl in points], TARGET_HZ), initial


def figures(result):
    total = {offset: 10 ** (float(result.dbc_per_hz(offset)) / 10) for offset in (OFFSET_HZ, LOW_OFFSET_HZ)}
    rows = [
        ("phase_noise_1mhz_dbc", float(result.dbc_per_hz(OFFSET_HZ))),
        ("phase_noise_10khz_dbc", float(result.dbc_per_hz(LOW_OFFSET_HZ))),
        ("white_1mhz_dbc", result.white_dbc_at_1mhz),
        ("fom_db", result.fom_db),
        ("flicker_corner_khz", result.corner_hz / 1e3),
        ("device_corner_khz", result.device_corner_hz / 1e3),
        ("carrier_ghz", result.frequency_hz / 1e9),
        ("power_mw", result.power_w * 1e3),
        ("gamma_rms", result.gamma_rms),
        ("gamma_dc", result.gamma_dc),
        *((f"{name}_1mhz_dbc", level) for name, level in result.contributions),
    ]
    slices = [node.hz_per_v for node in result.nodes if node.name.startswith("slice")]
    rows.append(("slices_mhz_per_v", sum(slices) / 1e6))
    for node in result.nodes:
        rows.append((f"{node.name}_mhz_per_v", node.hz_per_v / 1e6))
        for offset, label in ((OFFSET_HZ, "1mhz"), (LOW_OFFSET_HZ, "10khz")):
            level = result.node_dbc(node.name, offset)
            share = 100 * 10 ** (level / 10) / total[offset]
            rows += [(f"{node.name}_{label}_dbc", level), (f"{node.name}_{label}_pct", share)]
    for label, whole, device in result.half_corners_hz:
        rows += [(f"corner_{label}_khz", whole / 1e3), (f"device_corner_{label}_khz", device / 1e3)]
    rows += [("corner_half_spread", corner_spread(result.corner_hz, [whole for _, whole, _ in result.half_corners_hz])),
             ("device_corner_half_spread",
              corner_spread(result.device_corner_hz, [device for _, _, device in result.half_corners_hz])),
             ("noise_cpu_s", result.cpu_s)]
    return rows


def corner_spread(corner_hz, halves):
    """Largest departure of a 1/f3 corner's readings from half of the bias points or kicks, as a share of the
    corner from all of them."""
    values = [corner_hz, *halves]
    if not halves:
        fail("no half readings of the 1/f3 corner")
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values):
        fail(f"1/f3 corner readings must be positive and finite: {values}")
    return max(abs(value / corner_hz - 1) for value in halves)


def band_list(text):
    """Bands from 'A-B' or 'A,B,C'."""
    try:
        if "-" in text:
            low, high = (int(part) for part in text.split("-"))
            bands = list(range(low, high + 1))
        else:
            bands = [int(part) for part in text.split(",")]
    except ValueError:
        fail(f"garbled PN_BANDS {text!r}; give A-B or A,B,C")
    if not bands or any(not 0 <= band <= 15 for band in bands) or len(set(bands)) != len(bands):
        fail(f"PN_BANDS {text!r} must name distinct bands from 0 to 15")
    return bands


def merge_tables(paths, target):
    """One table of every band from the sweeps' bands.csv files, each band exactly once."""
    rows = {}
    names = None
    for path in paths:
        try:
            with open(path, newline="") as handle:
                table = list(csv.DictReader(handle))
        except OSError as error:
            fail(f"cannot read {path}: {error}")
        for row in table:
            if names is None:
                names = [name for name in row if name != "band"]
            if sorted(row) != sorted(["band", *names]) or any(value in (None, "") for value in row.values()):
                fail(f"{path}: garbled row {row}")
            band = int(number(row["band"], f"band in {path}"))
            if band in rows:
                fail(f"band {band} appears twice")
            rows[band] = {name: number(row[name], f"{name} of band {band} in {path}") for name in names}
    if sorted(rows) != list(range(16)):
        fail(f"bands missing from the sweep: {sorted(set(range(16)) - set(rows))}")
    with open(target, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", *names])
        for band in range(16):
            writer.writerow([band, *(f"{rows[band][name]:.6g}" for name in names)])
    fom = worst({f"band {band}": row["fom_db"] for band, row in rows.items()})
    corner = worst({f"band {band}": row["flicker_corner_khz"] for band, row in rows.items()})
    return fom, corner


def all_bands(folder, header, netlist, vdd, bands):
    rows = {}
    for band in bands:
        result = oscillator_noise(folder, header, netlist, vdd, band, round(vdd / 2, 4))
        rows[band] = dict(figures(result))
        print(f"band {band}: " + ", ".join(f"{name} {value:.4g}" for name, value in rows[band].items()), flush=True)
    names = list(rows[bands[0]])
    with open(os.path.join(folder, "bands.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", *names])
        for band, row in rows.items():
            writer.writerow([band, *(f"{row[name]:.6g}" for name in names)])
    fom_band, fom = worst({f"band {band}": row["fom_db"] for band, row in rows.items()})
    corner_band, corner = worst({f"band {band}": row["flicker_corner_khz"] for band, row in rows.items()})
    return [("fom_db", fom), ("flicker_corner_khz", corner)], f"worst FoM in {fom_band}, largest corner in {corner_band}"


def main():
    if sys.argv[1:2] == ["--merge"]:
        if len(sys.argv) < 4:
            fail("usage: vco_pn.py --merge TARGET.csv BANDS.csv ...")
        (fom_band, fom), (corner_band, corner) = merge_tables(sys.argv[3:], sys.argv[2])
        print(f"worst FoM {fom:.2f} dB in {fom_band}, largest 1/f3 corner {corner:.1f} kHz in {corner_band}")
        return
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    corner = setting("SIGNOFF_CORNER")
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")

    sweep = os.environ.get("PN_SWEEP", "")
    if sweep == "bands":
        results, note = all_bands(folder, header, netlist, vdd, band_list(os.environ.get("PN_BANDS", "0-15")))
        print(note)
    elif sweep in ("", "linearity"):
        if corner not in PRESETS:
            fail(f"no lock band for corner {corner!r}")
        band = PRESETS[corner].band
        vctrl, initial = find_vctrl(folder, header, netlist, vdd, band)
        if sweep == "linearity":
            spread, largest = linearity(folder, header, netlist, vdd, band, vctrl)
            results = [("band", band), ("vctrl_v", vctrl), ("half_charge_difference_pct", spread * 100),
                       ("largest_shift_per_charge_rad_per_fc", largest * 1e-15)]
        else:
            result = oscillator_noise(folder, header, netlist, vdd, band, vctrl, initial)
            results = [("band", band), ("vctrl_v", vctrl), *figures(result)]
    else:
        fail(f"unknown PN_SWEEP {sweep!r}; known: bands, linearity")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in [*results, ("cpu_s", cpu.ru_utime + cpu.ru_stime)]:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
