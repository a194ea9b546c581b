#!/usr/bin/env python3
"""One tuning point of the oscillator run long: the bench's own reading against where the frequency settles."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench.ngspice import deck_header  # noqa: E402
from pllbench.oscillator import (CHAIN_CYCLES, CIRCUIT, CYCLES, FIXTURE_BUILD_S, FIXTURE_RELEASE_S, KICK,  # noqa: E402
                                 LOWEST_HZ, SETTLE_S, SLICES, SPICE_INIT, STEP_S, WINDOW_MARGIN_V, band_lines, chain_circuit, chain_times,
                                 fixture_lines, settled_bias)
from pllmeas import edges  # noqa: E402
from pllmeas.oscillator import windowed_frequencies  # noqa: E402

SLOW_NODES = ("vb_osc", "xbias.replica", *(f"xvco.tap{index}" for index in range(SLICES)),
              *(f"xvco.var{index}_{side}" for index in range(SLICES) for side in "pn"), "vctrl", "xvco.vwell",
              "xquad.clk_p", "xquad.clk_n", "xquad.reference", "nb_cml", "nb_buf")
WINDOW_CYCLES = 20
# the settled frequency is the mean of the windows over this last span
TAIL_S = 100e-9


def deck(header, netlist, vdd, band, vctrl, stop_s, start, table, initial=None):
    if start == "fixture":
        times = chain_times(1, LOWEST_HZ)
        lines = [deck_header("oscillator tuning point, long run", header, netlist),
                 chain_circuit(1).replace("{pwl}", "0 {level0}"), KICK,
                 fixture_lines(netlist, [(*times[0][:3], stop_s)]), ".control", "set num_threads=1",
                 *band_lines(band, vdd), f"alterparam level0 = {vctrl:.4f}"]
    else:
        lines = [deck_header("oscillator tuning point, long run", header, netlist), CIRCUIT, KICK,
                 ".ic " + " ".join(f"v({node})={value}" for node, value in initial.items()), ".control",
                 "set num_threads=1", *band_lines(band, vdd), f"alterparam control = {vctrl:.4f}"]
    lines += ["reset",
              "save v(d_p) v(d_n) " + " ".join(f"v({node})" for node in SLOW_NODES),
              f"tran {STEP_S:g} {stop_s:g} 0 {STEP_S:g}", "let vdiff = v(d_p)-v(d_n)", "set wr_singlescale",
              f"wrdata {table} vdiff " + " ".join(f"v({node})" for node in SLOW_NODES), "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def bench_reading(rising, read_s, cycles=CYCLES):
    """The tuning bench's figure: cycles over the span of the first cycles periods that start after read_s."""
    rising = np.asarray(rising, dtype=float)
    after = np.flatnonzero(rising > read_s)
    if after.size < cycles + 1:
        raise ValueError(f"{after.size} rising edges after {read_s:g} s, the bench's window needs {cycles + 1}")
    first = after[0]
    return cycles / (rising[first + cycles] - rising[first])


def settling(rising, cycles=WINDOW_CYCLES, tail_s=TAIL_S):
    """(window centres, window frequencies, settled frequency, its spread) of a long run's rising edges.

    The settled frequency is the mean of the windows that end in the last tail_s, and the spread is the largest
    less the smallest of those windows.
    """
    if rising[-1] - rising[0] < 2 * tail_s:
        raise ValueError(f"a run of {(rising[-1] - rising[0]) * 1e9:.1f} ns is under twice the {tail_s * 1e9:g} ns tail")
    centres, frequencies = windowed_frequencies(rising, cycles)
    tail = centres > rising[-1] - tail_s + cycles / frequencies[-1] / 2
    if np.count_nonzero(tail) < 3:
        raise ValueError(f"fewer than 3 windows of {cycles} periods in the last {tail_s:g} s")
    return centres, frequencies, float(np.mean(frequencies[tail])), float(np.ptp(frequencies[tail]))


def window_means(time, values, centres, half_span):
    """Time mean of each column of values over each window of half_span either side of a centre.

    The simulator's steps are uneven, so the samples are integrated by the trapezoid rule rather than averaged.
    """
    means = []
    for centre in centres:
        inside = (time >= centre - half_span) & (time <= centre + half_span)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no samples in the window at {centre:g} s")
        t, v = time[inside], values[inside]
        means.append(np.trapezoid(v, t, axis=0) / (t[-1] - t[0]))
    return np.array(means)


def load_table(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns + 1:
        raise ValueError(f"{path} does not hold time and {columns} vectors")
    return data


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff sim run folder holding header.spice and cells.spice")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", required=True, help="volts, or low or high for the ends of the bench's window")
    parser.add_argument("--stop-ns", type=float, default=1000.0)
    parser.add_argument("--start", choices=("fixture", "ic"), default="fixture",
                        help="the bench's settling fixture, or the .ic start that it replaced")
    parser.add_argument("--tail-ns", type=float, default=TAIL_S * 1e9, help="span at the end that gives the settled frequency")
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--read-only", action="store_true", help="read the folder's earlier run again")
    arguments = parser.parse_args()
    header, netlist = (arguments.run / "header.spice").resolve(), (arguments.run / "cells.spice").resolve()
    for path in (header, netlist):
        if not path.is_file():
            sys.exit(f"settle_run: no {path}")
    found = re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())
    if not found:
        sys.exit(f"settle_run: {header} has no '.param vdd=' line")
    vdd = float(found[1])
    ends = {"low": WINDOW_MARGIN_V, "high": vdd - WINDOW_MARGIN_V}
    try:
        arguments.vctrl = ends[arguments.vctrl] if arguments.vctrl in ends else float(arguments.vctrl)
    except ValueError:
        sys.exit(f"settle_run: --vctrl {arguments.vctrl!r} is neither a voltage nor low or high")
    folder = arguments.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)

    table = folder / "run.txt"
    if not arguments.read_only:
        simulate(folder, header, netlist, vdd, arguments, table)
    cpu = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", (folder / "run.log").read_text())
    if not cpu:
        sys.exit(f"settle_run: no analysis time in {folder / 'run.log'}")
    report(arguments, table, float(cpu[-1]))


def simulate(folder, header, netlist, vdd, arguments, table):
    initial = settled_bias(str(folder), str(header), str(netlist), vdd)[0] if arguments.start == "ic" else None
    (folder / "run.sp").write_text(deck(header, netlist, vdd, arguments.band, arguments.vctrl, arguments.stop_ns * 1e-9,
                                        arguments.start, table, initial))
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], stdout=log, stderr=subprocess.STDOUT, cwd=folder).returncode
    if code:
        sys.exit(f"settle_run: ngspice failed (exit {code}); see {folder / 'run.log'}")


def report(arguments, table, cpu):
    data = load_table(table, 1 + len(SLOW_NODES))
    time, vdiff = data[:, 0], data[:, 1]
    rising = edges.crossings(time, vdiff, 0.0, "rise")
    if arguments.start == "fixture":
        bench = bench_reading(rising, FIXTURE_BUILD_S + FIXTURE_RELEASE_S, CHAIN_CYCLES)
    else:
        bench = bench_reading(rising, SETTLE_S, CYCLES)
    centres, frequencies, settled, spread = settling(rising, tail_s=arguments.tail_ns * 1e-9)
    means = window_means(time, data[:, 2:], centres, WINDOW_CYCLES / settled / 2)
    swings = window_means(time, np.abs(vdiff)[:, None], centres, WINDOW_CYCLES / settled / 2)[:, 0]

    print(f"band {arguments.band}, vctrl {arguments.vctrl:.4f} V, {arguments.start} start, {arguments.stop_ns:g} ns")
    print("time_ns f_ghz mean_abs_vdiff_v " + " ".join(SLOW_NODES))
    marks = sorted({*range(min(8, centres.size)), *np.searchsorted(centres, np.geomspace(5e-9, centres[-1], 24)), centres.size - 1} - {centres.size})
    for index in marks:
        print(f"{centres[index] * 1e9:8.2f} {frequencies[index] / 1e9:.6f} {swings[index]:.4f} "
              + " ".join(f"{value:.5f}" for value in means[index]))
    print(f"bench_ghz = {bench / 1e9:.6f}")
    print(f"settled_ghz = {settled / 1e9:.6f}")
    print(f"bench_minus_settled_mhz = {(bench - settled) / 1e6:.3f}")
    print(f"tail_spread_mhz = {spread / 1e6:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
