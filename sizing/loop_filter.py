import math

import numpy as np

import loop
from loop import c1, c2, c3, r1, r3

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


def main():
    print("filter values")
    print(f"  r1 {r1 / 1e3:g} kohm: res_high_po w=1 l={resistor_length(r1):.2f}")
    print(f"  r3 {r3 / 1e3:g} kohm: res_high_po w=1 l={resistor_length(r3):.2f}")
    for name, farad in (("c1", c1), ("c2", c2)):
        count, side = mim_units(farad)
        print(f"  {name} {farad * 1e12:g} pF: {count} x cap_mim_m3_1 w=l={side:.2f}")
    print(f"  c3 {c3 * 1e12:g} pF: the oscillator's varactors and well decoupling, no MIM in the filter")

    crossover = loop.crossover_hz()
    margin = 180 + math.degrees(np.angle(loop.gain(crossover)))
    print("loop at tt")
    print(f"  crossover {crossover / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
    print(f"  closed-loop bandwidth {loop.bandwidth_hz() / 1e6:.2f} MHz, peaking {loop.peaking_db():.2f} dB")


if __name__ == "__main__":
    main()
