import math

import numpy as np
from scipy import optimize

pump_a = 320e-6
kvco_hz_per_v = 100e6
divide = 32
r1, c1, c2 = 14e3, 36e-12, 0.9e-12
# the varactors alone put 0.87 pF on vctrl at tt (vco_tune cvctrl_ff), more than the planned 0.6 pF of C3, so C3 is
# the varactors alone and R3 is scaled down to keep the planned R3 C3 of 5.0 ns
varactor_f = 0.87e-12
c3_total = varactor_f
r3 = 8.3e3 * 0.6e-12 / c3_total

# kit passives at typical: res_high_po w=1, cap_mim_m3_1
sheet_ohm = 324.8
head_ohm = 300.0
mim_f_per_um2 = 2e-15
mim_edge_um = 0.15
mim_largest_um = 30.0


def resistor_length(ohm):
    return (ohm - head_ohm) / sheet_ohm - 0.247


def mim_units(farad):
    """Number of equal square units no larger than 30 um, and their drawn side."""
    count = math.ceil(farad / (mim_f_per_um2 * mim_largest_um**2))
    side = math.sqrt(farad / count / mim_f_per_um2) - mim_edge_um
    return count, side


def impedance(s, c3):
    """vctrl over pump current."""
    series = r1 + 1 / (s * c1)
    shunt = r3 + 1 / (s * c3)
    vcp = 1 / (1 / series + s * c2 + 1 / shunt)
    return vcp / (1 + s * r3 * c3)


def open_loop(frequency_hz, c3=c3_total):
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return pump_a * impedance(s, c3) * kvco_hz_per_v / (divide * s)


def closed_loop(frequency_hz):
    gain = open_loop(frequency_hz)
    return gain / (1 + gain)


def main():
    print("filter values")
    print(f"  r1 {r1 / 1e3:g} kohm: res_high_po w=1 l={resistor_length(r1):.2f}")
    print(f"  r3 {r3 / 1e3:g} kohm: res_high_po w=1 l={resistor_length(r3):.2f}")
    for name, farad in (("c1", c1), ("c2", c2)):
        count, side = mim_units(farad)
        print(f"  {name} {farad * 1e12:g} pF: {count} x cap_mim_m3_1 w=l={side:.2f}")
    print(f"  c3 {c3_total * 1e12:g} pF: the varactors alone, no MIM")

    crossover = optimize.brentq(lambda f: abs(open_loop(f)) - 1, 1e4, 1e9)
    margin = 180 + math.degrees(np.angle(open_loop(crossover)))
    frequencies = np.logspace(4, 9, 20001)
    response_db = 20 * np.log10(abs(closed_loop(frequencies)))
    peaking = response_db.max()
    above = frequencies > frequencies[response_db.argmax()]
    bandwidth = optimize.brentq(lambda f: 20 * np.log10(abs(closed_loop(f))) + 3.0103,
                                frequencies[response_db.argmax()], frequencies[above][-1])
    zero = 1 / (2 * math.pi * r1 * c1)
    print("loop at tt")
    print(f"  open-loop gain at 1 MHz {20 * math.log10(abs(open_loop(1e6))):.1f} dB, zero {zero / 1e3:.0f} kHz")
    print(f"  crossover {crossover / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
    print(f"  closed-loop bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB")


if __name__ == "__main__":
    main()
