#!/usr/bin/env python3
"""Oscillator's gain against time: a step of vctrl at one band, against a twin run without it."""
import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench.oscillator import CIRCUIT, KICK, SPICE_INIT, band_lines, settled_bias  # noqa: E402
from pllbench.ngspice import deck_header  # noqa: E402
from pllmeas import edges  # noqa: E402
from pllmeas.oscillator import step_response  # noqa: E402

HELD = "vcontrol vcp 0 dc {control}\nxfilter 0 0 vcp vctrl loop_filter"
STEP_S = 5e-12


def deck(header, netlist, vdd, band, vctrl, step_v, at_s, stop_s, initial, table):
    if CIRCUIT.count(HELD) != 1:
        sys.exit("gain_step: the oscillator deck no longer drives vctrl through the filter as expected")
    source = f"vcontrol vctrl 0 pwl(0 {vctrl:.4f} {at_s:g} {vctrl:.4f} {at_s + 1e-9:g} {vctrl + step_v:.4f})"
    lines = [deck_header("oscillator gain step", header, netlist), CIRCUIT.replace(HELD, source), KICK,
             ".ic " + " ".join(f"v({node})={value}" for node, value in initial.items()), ".options method=trap",
             ".control", "set num_threads=1", *band_lines(band, vdd), "reset", "save v(d_p) v(d_n)",
             f"tran {STEP_S:g} {stop_s:g} 0 {STEP_S:g}", "let vdiff = v(d_p)-v(d_n)", "set wr_singlescale",
             f"wrdata {table} vdiff", "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def rising_edges(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2:
        sys.exit(f"gain_step: {path} does not hold time and vdiff")
    return edges.crossings(data[:, 0], data[:, 1], 0.0, "rise")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff sim run folder holding header.spice and cells.spice")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--step-mv", type=float, default=20.0)
    parser.add_argument("--at-ns", type=float, default=250.0)
    parser.add_argument("--stop-us", type=float, default=4.0)
    parser.add_argument("--dir", type=Path, default=Path("build/gain_step"))
    arguments = parser.parse_args()
    header, netlist = arguments.run / "header.spice", arguments.run / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            sys.exit(f"gain_step: no {path}")
    found = re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())
    if not found:
        sys.exit(f"gain_step: {header} has no '.param vdd=' line")
    vdd = float(found[1])
    folder = arguments.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)

    initial, _ = settled_bias(str(folder), str(header.resolve()), str(netlist.resolve()), vdd)
    runs = {}
    for name, step in (("flat", 0.0), ("stepped", arguments.step_mv / 1e3)):
        (folder / f"{name}.sp").write_text(deck(header.resolve(), netlist.resolve(), vdd, arguments.band, arguments.vctrl,
                                                step, arguments.at_ns * 1e-9, arguments.stop_us * 1e-6, initial,
                                                folder / f"{name}.txt"))
        runs[name] = folder / f"{name}.sp"

    def simulate(name):
        with open(folder / f"{name}.log", "w") as log:
            return subprocess.run(["ngspice", "-b", str(runs[name])], stdout=log, stderr=subprocess.STDOUT, cwd=folder).returncode

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        codes = dict(zip(runs, pool.map(simulate, runs)))
    if any(codes.values()):
        sys.exit(f"gain_step: ngspice failed ({codes}); see the logs in {folder}")

    total, immediate, tau, (after, difference) = step_response(rising_edges(folder / "flat.txt"),
                                                               rising_edges(folder / "stepped.txt"), arguments.at_ns * 1e-9)
    for name, value in (("gain_mhz_per_v", total / (arguments.step_mv / 1e3) / 1e6), ("fast_ratio", immediate / total),
                        ("slow_ns", tau * 1e9), ("step_mhz", total / 1e6), ("immediate_mhz", immediate / 1e6)):
        print(f"{name} = {value:.4g}")
    for mark in (50e-9, 500e-9, 1e-6, 2e-6, after[-1]):
        near = np.abs(after - mark) < 20e-9
        print(f"difference {mark * 1e9:.0f} ns after the step: {np.mean(difference[near]) / 1e6:.3f} MHz")


if __name__ == "__main__":
    main()
