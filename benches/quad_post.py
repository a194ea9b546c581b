#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench import cpu_time  # noqa: E402
from pllmeas import edges, power, quadrature, wave  # noqa: E402

WAVEFORM = "quad_phases.txt"
SETTLE_S = 11e-9
CYCLES = 8
NAMES = ["v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)", "v(fbclk)", "v(vdd)", "i(vsupply)"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    table = wave.read_table(os.path.join(folder, WAVEFORM), NAMES)
    t, supply = table["v(vdd)"]
    _, current = table["i(vsupply)"]
    half = supply[0] / 2

    phases = [table[f"v({name})"][1] for name in quadrature.PHASES]
    rises = [edges.crossings(t, v, half, "rise") for v in phases]
    falls = [edges.crossings(t, v, half, "fall") for v in phases]
    degrees, error = quadrature.spacings(rises, SETTLE_S, CYCLES)
    rows = quadrature.cycles(rises, SETTLE_S, CYCLES)
    first, last = rows[0, 0], rows[-1, -1]

    fbclk = table["v(fbclk)"][1]
    duty = [quadrature.duty_error(r, f, SETTLE_S, CYCLES, name) for r, f, name in zip(rises, falls, quadrature.PHASES)]
    duty.append(quadrature.duty_error(edges.crossings(t, fbclk, half, "rise"), edges.crossings(t, fbclk, half, "fall"),
                                      first, CYCLES, "fbclk"))
    watts = power.average_power(t, supply, current, first, last)

    # 20 to 80 % into the 50 fF lane loads
    low, high = 0.2 * supply[0], 0.8 * supply[0]
    rise = max(edges.transition_time(t, v, low, high, first, CYCLES, "rise") for v in phases)
    fall = max(edges.transition_time(t, v, low, high, first, CYCLES, "fall") for v in phases)

    for name, value in zip(["0_90", "90_180", "180_270", "270_0"], degrees):
        print(f"spacing_{name}_deg = {value:.6g}")
    print(f"spacing_error_deg = {error:.6g}")
    print(f"duty_error_pct = {max(duty):.6g}")
    print(f"fout_ghz = {CYCLES / (last - first) / 1e9:.6g}")
    print(f"power_mw = {watts * 1e3:.6g}")
    print(f"rise_ps = {rise * 1e12:.6g}")
    print(f"fall_ps = {fall * 1e12:.6g}")
    cpu_time.main([])


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"quad_post: {error}")
