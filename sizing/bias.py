import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing import tables

vdd = 1.8
vdd_low = 1.71
unit_a = 50e-6
core_a = unit_a / 4
multiplier = 4

# oscillator pair, as blocks/vco.spice states it
pair_w = 100.0
pair_a = 1.0e-3
vosc = 0.6
replica_a = unit_a

# res_high_po at typical
sheet_ohm = 325.0
head_ohm = 300.0
mim_f_per_um2 = 2e-15


def at_density(table, density, vds):
    """Operating point where the current per um equals density, found on gm/id."""
    low, high = 4.0, 24.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if table.at_gmid(middle, vds)["id_per_um"] > density:
            low = middle
        else:
            high = middle
    return table.at_gmid(0.5 * (low + high), vds)


def high_po_length(ohm, width):
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return (ohm - head_ohm) / sheet_ohm * effective - 0.247


def main():
    nfet = tables.load("nfet_01v8", 1.0)
    pfet = tables.load("pfet_01v8", 1.0)
    unit_nfet = tables.load("nfet_01v8", 0.5)
    lvt = tables.load("nfet_01v8_lvt", 0.15)

    print("constant-gm core")
    diode_w = 4.0
    diode = at_density(nfet, core_a / diode_w, 0.75)
    wide = at_density(nfet, core_a / (multiplier * diode_w), 0.9)
    source_ohm = (diode["vgs"] - wide["vgs"]) / core_a
    print(f"  core current {core_a * 1e6:.1f} uA, nfet_01v8 l=1 w={diode_w:g} and w={multiplier * diode_w:g}")
    print(f"  diode gm/id {diode['gm_per_um'] / diode['id_per_um']:.1f} /V, vgs {diode['vgs']:.3f} V")
    print(f"  wide device vgs {wide['vgs']:.3f} V, source resistor {source_ohm / 1e3:.2f} kohm")
    print(f"  res_high_po w=1 l={high_po_length(source_ohm, 1.0):.1f} (body effect left out)")
    print(f"  gm of the diode {diode['gm_per_um'] * diode_w * 1e6:.0f} uS, 1/Rs {1e6 / source_ohm:.0f} uS")

    print("pmos mirror")
    mirror_w = 4.0
    mirror = at_density(pfet, core_a / mirror_w, 0.9)
    output = at_density(unit_nfet, unit_a / 2.0, 0.9)
    print(f"  pfet_01v8 l=1 w={mirror_w:g} per {core_a * 1e6:.1f} uA: vsg {mirror['vgs']:.3f} V")
    print(f"  outputs w={multiplier * mirror_w:g} nf={multiplier}, unit diode vgs {output['vgs']:.3f} V")
    print(f"  output pfet vds at {vdd_low} V: {vdd_low - output['vgs']:.3f} V")
    print(f"  wide core device drain at {vdd_low} V: {vdd_low - mirror['vgs']:.3f} V against a gate at {diode['vgs']:.3f} V")

    print("oscillator pair replica")
    density = pair_a / pair_w
    pair = at_density(lvt, density, vosc)
    print(f"  pair {pair_a * 1e3:.2f} mA in w={pair_w:g}: vb_osc {pair['vgs'] * 1e3:.0f} mV, gm/id {pair['gm_per_um'] / pair['id_per_um']:.1f} /V")
    print(f"  replica nfet_01v8_lvt l=0.15 w={replica_a / density:.2f} at {replica_a * 1e6:.0f} uA")

    print("vb_osc filter and bypass")
    filter_ohm, filter_f, load_f = 240e3, 45 * 45 * mim_f_per_um2, 2e-12
    print(f"  res_high_po w=0.35 l={high_po_length(filter_ohm, 0.35):.0f} for {filter_ohm / 1e3:.0f} kohm")
    for capacitance in (filter_f, filter_f + load_f):
        pole = 1 / (2 * math.pi * filter_ohm * capacitance)
        print(f"  {capacitance * 1e12:.1f} pF: pole {pole / 1e3:.0f} kHz")
    timer_ohm, timer_f = 400e3, 32 * 32 * mim_f_per_um2
    print(f"  timer res_high_po w=0.35 l={high_po_length(timer_ohm, 0.35):.0f}, {timer_f * 1e12:.1f} pF")
    print(f"  bypass about {timer_ohm * timer_f * math.log(2) * 1e6:.2f} us")

    print("power")
    total = 3 * unit_a + replica_a + 2 * core_a
    print(f"  {total * 1e6:.0f} uA, {total * vdd * 1e3:.2f} mW at {vdd} V")


if __name__ == "__main__":
    main()
