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
filter_r1_ohm = 11.5e3


def fingers(width, finger):
    count = max(1, round(width / finger))
    return count * finger, count


# kit threshold matching constants (V um), and the reset overlap of the pfd at tt
avt = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}
overlap_s = 350e-12


def gmid_at(device, length_um, density, vds=0.3):
    table = tables.load(device, length_um)
    best = None
    for step in range(150):
        gmid = 2 + 0.1 * step
        try:
            miss = abs(table.at_gmid(gmid, vds)["id_per_um"] - density)
        except tables.TableError:
            continue
        if best is None or miss < best[0]:
            best = (miss, gmid)
    return best[1]


def mirror_spread(device, length_um, width_um, reference_width_um):
    # relative sigma of a copy against its reference
    gmid = gmid_at(device, length_um, pump_a / width_um)
    sigma_v = avt[device] * math.sqrt(1 / (width_um * length_um) + 1 / (reference_width_um * length_um))
    return gmid * sigma_v


def high_po_length(ohm):
    return (ohm - head_ohm) / sheet_ohm - 0.247


def main():
    reference_a = pump_a / ratio
    reference_v = vdd / 4
    print("reference")
    print(f"  r_ref {reference_v / reference_a / 1e3:.2f} kohm at vdd/4, w=1 l={high_po_length(reference_v / reference_a):.2f}")
    print(f"  filter r1 {filter_r1_ohm / 1e3:g} kohm, w=1 l={high_po_length(filter_r1_ohm):.2f}")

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

    # up against dn: the source copy and the sink mirror, each against its own reference
    print("matching, sigma of the static error from the mirrors over the reset overlap")
    for scale, length in ((1, 0.5), (2, 1.0)):
        source_spread = mirror_spread("pfet_01v8", length, 320 * scale, 32 * scale)
        sink_spread = mirror_spread("nfet_01v8", length, 80 * scale, 8 * scale)
        total = math.hypot(source_spread, sink_spread)
        print(f"  l={length:g}, widths x{scale}: source {source_spread * 100:.2f}%, sink {sink_spread * 100:.2f}%, "
              f"{total * overlap_s * 1e12:.1f} ps")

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
