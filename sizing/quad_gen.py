import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing import tables

# targets
vdd = 1.8
unit_a = 50e-6
divider_mw = 5.5
divider_swing_v = 0.5
buffer_swing_v = 0.55
buffer_tail_units = 6
gmid_switch = 7.0            # at the crossing, each side carrying half the tail
slope_mv_per_ps = 10.0       # divider output at ss_hot
edge_sigma_ps = 0.6          # buffer input offset share of the quadrature budget
avt_mv_um = 4.8              # nfet_01v8_lvt, from a mismatch run of w=4 l=0.15 devices
lane_ff = 50.0
lane_delay_ps = 60.0
drive_delay_ps = 45.0
couple_ff = 98.0             # 7 um square MIM
couple_loss = 0.1
miller = 1.3
output_ghz = 2.05
sheet_ohm = 325.0
head_ohm_um = 345.8          # head resistance times width, per end pair


def res_high_po_length(ohm, width_um):
    """Length of a res_high_po of this width that gives ohm at typical."""
    body = ohm - head_ohm_um / (width_um + 0.156)
    return body * width_um / sheet_ohm - 0.247


def fingers(width_um, finger_um=2.0):
    count = max(1, round(width_um / finger_um))
    return count * finger_um, count


def smallest_inverter(load_ff, delay_ps):
    for wn in (0.5, 1.0, 1.5, 2.0, 3.0, 4.0):
        delay = tables.inverter_delay_ps(wn, 2 * wn, load_ff)
        if delay <= delay_ps:
            return wn, 2 * wn, delay
    raise SystemExit(f"no inverter in the table drives {load_ff:g} fF within {delay_ps:g} ps")


def main():
    lvt = tables.load("nfet_01v8_lvt", 0.15)
    point = lvt.at_gmid(gmid_switch, vds=0.5)
    cgg_ff = point["cgg_per_um"] * 1e15

    # divider
    tail_units = int(divider_mw * 1e-3 / vdd / 2 / unit_a * 0.8)
    tail_a = tail_units * unit_a
    load_ohm = divider_swing_v / tail_a
    switch_w, switch_nf = fingers(tail_a / 2 / point["id_per_um"])
    print(f"divider tail: k = {tail_units}, {tail_a * 1e3:.2f} mA a latch, nfet_01v8 w={2 * tail_units} l=0.5 nf={tail_units}")
    print(f"divider load: {load_ohm:.0f} ohm, res_high_po w=2.85 l={res_high_po_length(load_ohm, 2.85):.2f}")
    print(f"divider pairs: nfet_01v8_lvt w={switch_w:g} nf={switch_nf} at gm/id {gmid_switch:g}, vgs {point['vgs']:.3f} V, "
          f"ft {point['ft_hz'] / 1e9:.0f} GHz")

    # buffer input stage
    buffer_a = buffer_tail_units * unit_a
    buffer_ohm = buffer_swing_v / buffer_a
    offset_mv = slope_mv_per_ps * edge_sigma_ps
    area_um2 = (avt_mv_um * math.sqrt(2) / offset_mv) ** 2
    input_w, input_nf = fingers(area_um2 / 0.15)
    print(f"buffer tail: k = {buffer_tail_units}, nfet_01v8 w={2 * buffer_tail_units} l=0.5 nf={buffer_tail_units}")
    print(f"buffer load: {buffer_ohm:.0f} ohm, res_high_po w=0.69 l={res_high_po_length(buffer_ohm, 0.69):.2f}")
    print(f"buffer input pair: offset sigma {offset_mv:.1f} mV needs {area_um2:.2f} um2, "
          f"nfet_01v8_lvt w={input_w:g} nf={input_nf} l=0.15 (gm/id sizing alone gives "
          f"{buffer_a / 2 / point['id_per_um']:.1f} um)")

    # inverter chain
    wn_out, wp_out, delay_out = smallest_inverter(lane_ff, lane_delay_ps)
    drive_load_ff = (wn_out + wp_out) * cgg_ff + 1.0
    wn_drive, wp_drive, delay_drive = smallest_inverter(drive_load_ff, drive_delay_ps)
    print(f"output inverter: wn {wn_out:g} wp {wp_out:g}, {delay_out:.1f} ps into {lane_ff:g} fF")
    print(f"drive inverter: wn {wn_drive:g} wp {wp_drive:g}, {delay_drive:.1f} ps into {drive_load_ff:.1f} fF")
    wn_first = math.floor(couple_loss * couple_ff / (3 * cgg_ff * miller) * 2) / 2
    print(f"first inverter: wn {wn_first:g} wp {2 * wn_first:g}, its gate {couple_loss:.0%} of the {couple_ff:g} fF coupling")

    # power at typical
    divider_power = 2 * tail_a * vdd * 1e3
    lane_power = 4 * lane_ff * 1e-15 * vdd ** 2 * output_ghz * 1e9 * 1e3
    stage_power = 6 * buffer_a * vdd * 1e3
    print(f"power: divider {divider_power:.2f} mW, buffer stages {stage_power:.2f} mW, lane loads {lane_power:.2f} mW")


if __name__ == "__main__":
    main()
