import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing import tables

vdd = 1.8
pump_a = 320e-6
ratio = 10
unit_a = 50e-6

# res_high_po w=1 at typical
sheet_ohm = 324.8
head_ohm = 300.0
filter_r1_ohm = 14e3


def fingers(width, finger):
    count = max(1, round(width / finger))
    return count * finger, count


def high_po_length(ohm):
    return (ohm - head_ohm) / sheet_ohm - 0.247


def main():
    reference_a = pump_a / ratio
    reference_v = vdd / 4
    print("reference")
    print(f"  r_ref {reference_v / reference_a / 1e3:.2f} kohm at vdd/4, w=1 l={high_po_length(reference_v / reference_a):.2f}")
    print(f"  filter r1 {filter_r1_ohm / 1e3:.0f} kohm, w=1 l={high_po_length(filter_r1_ohm):.2f}")

    # source at gm/id 12.5 and sink at 13, so each keeps about 0.15 V of vds
    source = tables.load("pfet_01v8", 0.5).at_gmid(12.5, 0.3)
    sink = tables.load("nfet_01v8", 0.5).at_gmid(13, 0.3)
    source_w, source_nf = fingers(pump_a / source["id_per_um"], 16)
    sink_w, sink_nf = fingers(pump_a / sink["id_per_um"], 10)
    print("pump")
    print(f"  source pfet_01v8 l=0.5 w={source_w:g} nf={source_nf}, vsg {source['vgs']:.2f} V, "
          f"{source['id_per_um'] * 1e6:.2f} uA/um, rout {1 / (source['gds_per_um'] * source_w) / 1e3:.0f} kohm")
    print(f"  sink nfet_01v8 l=0.5 w={sink_w:g} nf={sink_nf}, vgs {sink['vgs']:.2f} V, "
          f"{sink['id_per_um'] * 1e6:.2f} uA/um, rout {1 / (sink['gds_per_um'] * sink_w) / 1e3:.0f} kohm")
    print(f"  reference copies w={source_w / ratio:g} (pfet) and w={sink_w / ratio:g} (nfet)")

    # cascodes as wide as the devices below them: with gm ro near 30 each, rout rises to some Mohm
    cascode_gain = source["gm_per_um"] / source["gds_per_um"]
    print(f"  cascodes at the same width, gm/gds {cascode_gain:.0f}, "
          f"source rout {cascode_gain / (source['gds_per_um'] * source_w) / 1e6:.1f} Mohm")

    # amplifiers: 50 uA tails from nb_cp, 25 uA a side at gm/id 15
    pair = tables.load("nfet_01v8_lvt", 1.0).at_gmid(15, 0.3)
    pair_w = 25e-6 / pair["id_per_um"]
    print("dump buffer")
    print(f"  nmos pair nfet_01v8_lvt l=1 w={pair_w:.1f}, gm {pair['gm_per_um'] * pair_w * 1e3:.2f} mS")
    print("  tails from nb_cp: nfet_01v8 w=2 l=0.5 nf=1 (one unit)")

    # switches and their drivers were set by simulation for equal up and dn charge
    print("switches (simulation): pfet_01v8_lvt w=20 l=0.35 nf=2, nfet_01v8_lvt w=12 l=0.15 nf=2")
    # each driver has two devices in series each way, about an inverter of half their width
    print(f"  driver delay into the pfet switch, about 60 fF: {tables.inverter_delay_ps(1.5, 3.0, 60.0):.0f} ps")

    power_a = pump_a + 3 * reference_a + 6 * unit_a + vdd / 80e3 + vdd / 40e3
    print(f"static current {power_a * 1e6:.0f} uA, {power_a * vdd * 1e3:.2f} mW")


if __name__ == "__main__":
    main()
