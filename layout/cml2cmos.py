import os
import sys

import gdstk

from draw import Mos, TwoPort, box, centre, label, load_devices, snap, via, wire

NAMES = ["nlvt_2_4", "ntail_2_6", "rload_0p69", "nlvt_2_2", "nlvt_1p5_2", "nlvt_1_1", "n_2_2", "n_4_4", "p_4_2",
         "p_3_2", "p_2_1", "p_0p42_1", "rfb_20", "cap_7", "cap_5", "cap_2p5"]

WIDTH = 13.8
AXIS = WIDTH / 2
STRAP = 1.2
STUB = 0.4
ROW_GAP = 0.6
# other metal3 keeps 1.2 um from a MIM's bottom plate (capm.2b)
MIM_CLEAR = 1.2

VSS_TRUNK = (0.0, 0.75)
VDD_TRUNK = (WIDTH - 0.75, WIDTH)
VSS_DROP = 0.375
VDD_DROP = WIDTH - 0.3
BIAS_TRACK = 12.75
# the feedback resistors run up the cell's edges; the left one sits where its mid end drops into the 5x5 MIM
LEFT_RESISTOR = 1.55
RIGHT_RESISTOR = WIDTH - 1.55
STAGE_X = AXIS - 1.225
# the drive stage steps left so that its feedback resistor, and drive's riser on it, keep 0.6 um off the vdd trunk
DRIVE_X = STAGE_X - 0.3


def nwell(cell, devices):
    box(cell, "nwell", min(d.bbox[0] for d in devices), min(d.bbox[1] for d in devices),
        max(d.bbox[2] for d in devices), max(d.bbox[3] for d in devices))


def row_rail(cell, devices, drop):
    y = centre(devices[0].terminals["ring"])[1]
    x0 = min(min(d.ring[0] for d in devices) + 0.14, drop)
    x1 = max(max(d.ring[2] for d in devices) - 0.14, drop)
    box(cell, "m1", x0, y - 0.145, x1, y + 0.145)
    via(cell, drop, y, "m1", "m4")
    return y


def down_strap(cell, device, bar, x, past=0.06):
    # run a little past the bar so that its via1 is enclosed on two adjacent sides
    y0 = snap(centre(device.terminals["ring"])[1])
    wire(cell, "m2", x, y0, x, centre(device.terminals[bar])[1] + past, 0.26)
    via(cell, x, y0, "m1", "m2")


def gate_via(device, end):
    x0, y0, x1, y1 = device.terminals["g"]
    return snap((x0 + x1) / 2), snap(y1 - 0.16 if end == "top" else y0 + 0.16)


def gate_stack(cell, device):
    # step left on metal2 so the metal3 pad clears the drain via above it
    x, y = gate_via(device, "bottom")
    via(cell, x, y, "m1", "m2")
    box(cell, "m2", x - 0.61, y - 0.185, x + 0.16, y + 0.185)
    via(cell, x - 0.425, y, "m2", "m4")
    return snap(x - 0.425), y


def stub(cell, x, y0, y1, width=STUB):
    return box(cell, "m3", x - width / 2, y0, x + width / 2, y1)


def gate_link(cell, nfet, pfet):
    """Join an inverter's nfet and pfet gates on metal2, across the pfet's ring rail."""
    link_x, low = gate_via(nfet, "top")
    _, high = gate_via(pfet, "bottom")
    via(cell, link_x, low, "m1", "m2")
    via(cell, link_x, high, "m1", "m2")
    wire(cell, "m2", link_x, low, link_x, high, 0.3)


def foot_join(cell, nfet, foot):
    """The nfet's source bar to its foot's drain bar on metal2, through the gap between them."""
    source, drain = nfet.terminals["a"], foot.terminals["b"]
    ya, yb = centre(source)[1], centre(drain)[1]
    gap = snap((nfet.bbox[2] + foot.bbox[0]) / 2)
    box(cell, "m2", source[0], ya - 0.15, gap + 0.15, ya + 0.15)
    box(cell, "m2", gap - 0.15, ya - 0.15, gap + 0.15, yb + 0.15)
    box(cell, "m2", gap - 0.15, yb - 0.15, drain[2], yb + 0.15)


def draw(lib, devices):
    c = lib.new_cell("cml2cmos")
    ports = {}

    # pre-amp
    tail = Mos(c, devices["ntail_2_6"], AXIS, 3.4)
    tail_t = tail.strap("left")
    pair_y = 7.85
    in_p = Mos(c, devices["nlvt_2_4"], AXIS - 1.965, pair_y)
    in_n = Mos(c, devices["nlvt_2_4"], AXIS + 1.965, pair_y)
    p_t = in_p.strap("right")
    n_t = in_n.strap("left")
    load_n = TwoPort(c, devices["rload_0p69"], 1.625, pair_y + 2.2, "m1")
    load_p = TwoPort(c, devices["rload_0p69"], WIDTH - 1.625, pair_y + 2.2, "m1")

    ports["vss"] = box(c, "m2", 0, 0, WIDTH, STRAP)
    via(c, VSS_DROP, STRAP / 2, "m2", "m4")

    # tail source and ring straight into the vss strap
    a = tail_t["a"]
    box(c, "m2", a[0], STRAP / 2, a[2], a[3])
    ring_y = snap(centre(tail_t["ring"])[1])
    for k in range(9):
        box(c, "via1", a[0] + 0.225 + k * 0.55, ring_y - 0.075, a[0] + 0.375 + k * 0.55, ring_y + 0.075)

    # common node: the pair's sources joined, down the axis to the tail drain
    box(c, "m2", p_t["a"][2], p_t["a"][1], n_t["a"][0], n_t["a"][3])
    box(c, "m2", AXIS - 0.2, tail_t["b"][1], AXIS + 0.2, p_t["a"][3])

    ring_y = snap(centre(p_t["ring"])[1])
    box(c, "m1", p_t["ring"][0], ring_y - 0.145, n_t["ring"][2], ring_y + 0.145)
    via(c, p_t["ring"][0] + 0.3, ring_y, "m1", "m2")
    wire(c, "m2", VSS_DROP, ring_y, p_t["ring"][0] + 0.3, ring_y, 0.3)
    via(c, VSS_DROP, ring_y, "m2", "m4")

    # drains out to the loads
    stage_y = snap(centre(p_t["b"])[1])
    ln, lp = centre(load_n.pads[0]), centre(load_p.pads[0])
    box(c, "m2", ln[0] - 0.16, stage_y - 0.15, p_t["b"][2], stage_y + 0.15)
    box(c, "m2", n_t["b"][0], stage_y - 0.15, lp[0] + 0.16, stage_y + 0.15)
    via(c, ln[0], stage_y, "m1", "m2")
    via(c, lp[0], stage_y, "m1", "m2")

    # loads to vdd; the rail runs under the dummy MIM, where metal2 is allowed
    vdd_y = snap(centre(load_n.pads[1])[1])
    box(c, "m2", ln[0] - 0.16, vdd_y - 0.3, VDD_DROP + 0.16, vdd_y + 0.3)
    via(c, ln[0], vdd_y, "m1", "m2")
    via(c, lp[0], vdd_y, "m1", "m2")
    via(c, VDD_DROP, vdd_y, "m2", "m4")

    # input stubs land on the bottom ends of the gate bars
    for name, device in (("in_p", in_p), ("in_n", in_n)):
        gx, gy = gate_via(device, "bottom")
        via(c, gx, gy, "m1", "m3")
        ports[name] = stub(c, gx, 0, gy)
    gx = snap(centre(tail_t["g"])[0])
    gy = snap(tail.y + 1.2)
    via(c, gx, gy, "m1", "m3")
    ports["nb_buf"] = stub(c, gx, 0, gy)

    # dummy MIM on stage_p, centred above the pair
    dummy = TwoPort(c, devices["cap_2p5"], AXIS, 11.4, "m4")
    plate = dummy.local("m3")[0]
    top = dummy.pads[0]
    drop_y = snap(plate[1] - 0.55)
    exit_x = snap(top[2] - 0.25)
    stage_p_x = 8.4
    via(c, stage_p_x, stage_y, "m2", "m4")
    wire(c, "m4", stage_p_x, stage_y, stage_p_x, drop_y, 0.3)
    wire(c, "m4", stage_p_x, drop_y, exit_x, drop_y, 0.3)
    wire(c, "m4", exit_x, drop_y, exit_x, centre(top)[1], 0.3)
    ring_top = snap(pair_y + 1.785)
    via(c, 5.0, ring_top, "li", "m3")
    box(c, "m3", 4.8, ring_top, 5.2, plate[1] + 0.15)

    # coupling MIM, bottom plate on stage_n
    couple = TwoPort(c, devices["cap_7"], AXIS, plate[3] + MIM_CLEAR + 3.7, "m4")
    plate7 = couple.local("m3")[0]
    stage_n_x = 3.3
    via(c, stage_n_x, stage_y, "m2", "m3")
    stub(c, stage_n_x, stage_y, plate7[1] + 0.1)

    # first stage
    row1 = snap(plate7[3] + 0.8)
    row2 = snap(row1 + 3.99 + ROW_GAP)
    # feet and parks line up their gate bars for the bias_en riser
    first_n = Mos(c, devices["nlvt_2_2"], STAGE_X, row1 + 1.995)
    first_foot = Mos(c, devices["n_2_2"], STAGE_X + 2.97, row1 + 1.995)
    first_p = Mos(c, devices["p_4_2"], STAGE_X, row2 + 3.095)
    first_park = Mos(c, devices["p_0p42_1"], STAGE_X + 3.23, row2 + 1.305)
    fn = first_n.strap("left")
    first_foot.strap("right")
    fp = first_p.strap("left")
    fk = first_park.strap("right")
    nwell(c, [first_p, first_park])
    row_rail(c, [first_n, first_foot], VSS_DROP)
    row_rail(c, [first_p, first_park], VDD_DROP)

    # sense: MIM top plate up on metal4, resistor in on metal2
    feedback = TwoPort(c, devices["rfb_20"], LEFT_RESISTOR, plate7[3] + 0.545 + 12.855, "m1")
    sense_x, sense_y = gate_stack(c, first_n)
    wire(c, "m4", sense_x, centre(couple.pads[0])[1], sense_x, sense_y, 0.3)
    via(c, LEFT_RESISTOR, sense_y, "m1", "m2")
    wire(c, "m2", LEFT_RESISTOR, sense_y, sense_x, sense_y, 0.3)
    gate_link(c, first_n, first_p)

    # foot node and sources
    # drains take the middle strips (b), the side with the schematic's smaller ad
    foot_join(c, first_n, first_foot)
    for dx in (-0.48, 0.48):
        down_strap(c, first_foot, "a", first_foot.x + dx)
    # one strap on the pfet, the other would crowd the gate link
    down_strap(c, first_p, "a", first_p.x + 0.48)
    down_strap(c, first_park, "b", first_park.x + 0.19, 0)

    # mid: drains rise on metal3 into the second MIM's bottom plate, the resistor drops onto it
    second = TwoPort(c, devices["cap_5"], 4.75, row2 + 6.4 + 2.7, "m4")
    plate5 = second.local("m3")[0]
    mid_x = first_n.x
    for bar in (fn["b"], fp["b"]):
        via(c, mid_x, snap(centre(bar)[1]), "m2", "m3")
    stub(c, mid_x, centre(fn["b"])[1], plate5[1] + 0.1)
    # the park sits past the plate's edge, so its drain joins the stub at the pfet's drain
    park_x = snap(first_park.x - 0.275)
    park_y = snap(centre(fp["b"])[1])
    via(c, park_x, snap(centre(fk["a"])[1]), "m2", "m3")
    stub(c, park_x, centre(fk["a"])[1], park_y)
    wire(c, "m3", mid_x, park_y, park_x, park_y, STUB)
    fb_high = snap(feedback.pads[1][1] + 0.2)
    via(c, LEFT_RESISTOR, fb_high, "m1", "m3")
    stub(c, LEFT_RESISTOR, plate5[3] - 0.1, fb_high)

    # bias_en up the right edge, then through the feet and parks
    bias_foot = gate_via(first_foot, "top")
    bias_park = gate_via(first_park, "top")
    via(c, *bias_foot, "m1", "m3")
    via(c, *bias_park, "m1", "m3")
    jog = snap(plate7[3] + MIM_CLEAR + 0.25)
    ports["bias_en"] = stub(c, BIAS_TRACK, 0, jog + 0.2)
    wire(c, "m3", BIAS_TRACK, jog, bias_foot[0], jog, STUB)
    wire(c, "m3", bias_foot[0], jog, bias_foot[0], bias_park[1], STUB)

    # drive stage
    row3 = snap(plate5[3] + 1.5)
    row4 = snap(row3 + 5.99 + ROW_GAP)
    drive_n = Mos(c, devices["nlvt_2_2"], DRIVE_X, row3 + 1.995)
    drive_foot = Mos(c, devices["n_4_4"], DRIVE_X + 3.525, row3 + 2.995)
    drive_p = Mos(c, devices["p_4_2"], DRIVE_X, row4 + 3.095)
    drive_park = Mos(c, devices["p_0p42_1"], DRIVE_X + 4.265, row4 + 1.305)
    dn = drive_n.strap("left")
    drive_foot.strap("right")
    dp = drive_p.strap("left")
    dk = drive_park.strap("right")
    nwell(c, [drive_p, drive_park])
    row_rail(c, [drive_n, drive_foot], VSS_DROP)
    row_rail(c, [drive_p, drive_park], VDD_DROP)

    # second: MIM top plate and resistor meet on metal4 at the gate
    second_x, second_y = gate_stack(c, drive_n)
    feedback_drive = TwoPort(c, devices["rfb_20"], RIGHT_RESISTOR, second_y - 2.64 + 12.855, "m1")
    wire(c, "m4", second_x, centre(second.pads[0])[1], second_x, second_y, 0.3)
    via(c, RIGHT_RESISTOR, second_y, "m1", "m4")
    wire(c, "m4", second_x, second_y, RIGHT_RESISTOR, second_y, 0.3)
    gate_link(c, drive_n, drive_p)

    foot_join(c, drive_n, drive_foot)
    for dx in (-0.96, 0.0, 0.96):
        down_strap(c, drive_foot, "a", drive_foot.x + dx)
    down_strap(c, drive_p, "a", drive_p.x + 0.48)
    down_strap(c, drive_park, "b", drive_park.x + 0.19, 0)

    # bias_en steps out past the second MIM (1.2 um from its plate)
    bias_foot2 = gate_via(drive_foot, "top")
    bias_park2 = gate_via(drive_park, "top")
    via(c, *bias_foot2, "m1", "m3")
    via(c, *bias_park2, "m1", "m3")
    wire(c, "m3", bias_foot[0], bias_park[1], bias_foot2[0], bias_park[1], STUB)
    wire(c, "m3", bias_foot2[0], bias_park[1], bias_foot2[0], bias_park2[1], STUB)

    # output and tap inverters
    row5 = snap(row4 + 6.19 + ROW_GAP)
    row6 = snap(row5 + 3.49 + ROW_GAP)
    tap_n = Mos(c, devices["nlvt_1_1"], 5.0, row5 + 1.495)
    out_n = Mos(c, devices["nlvt_1p5_2"], 8.0, row5 + 1.745)
    tap_p = Mos(c, devices["p_2_1"], 5.0, row6 + 2.095)
    out_p = Mos(c, devices["p_3_2"], 8.0, row6 + 2.595)
    tn = tap_n.strap("right")
    on = out_n.strap("left")
    tp = tap_p.strap("right")
    op = out_p.strap("left")
    nwell(c, [tap_p, out_p])
    top_rail = row_rail(c, [tap_n, out_n], VSS_DROP)
    box(c, "m4", VSS_TRUNK[0], 0, VSS_TRUNK[1], top_rail + 0.3)
    row_rail(c, [tap_p, out_p], VDD_DROP)
    down_strap(c, tap_n, "a", tap_n.x - 0.25)
    down_strap(c, tap_p, "a", tap_p.x - 0.25)
    down_strap(c, out_n, "a", out_n.x + 0.48)
    down_strap(c, out_p, "a", out_p.x + 0.48)
    for n_dev, p_dev in ((tap_n, tap_p), (out_n, out_p)):
        x, y0 = gate_via(n_dev, "top")
        _, y1 = gate_via(p_dev, "bottom")
        via(c, x, y0, "m1", "m2")
        via(c, x, y1, "m1", "m2")
        wire(c, "m2", x, y0, x, y1, 0.3)

    # drive: drains and the resistor gather on a metal3 bus under the output row
    tap_gate = gate_via(tap_n, "bottom")
    out_gate = gate_via(out_n, "bottom")
    bus_y = tap_gate[1]
    via(c, *tap_gate, "m1", "m3")
    via(c, *out_gate, "m1", "m3")
    drive_x = drive_n.x
    for bar in (dn["b"], dp["b"]):
        via(c, drive_x, snap(centre(bar)[1]), "m2", "m3")
    stub(c, drive_x, centre(dn["b"])[1], bus_y)
    park2_x = snap(drive_park.x - 0.275)
    via(c, park2_x, snap(centre(dk["a"])[1]), "m2", "m3")
    stub(c, park2_x, centre(dk["a"])[1], bus_y)
    fd_high = snap(feedback_drive.pads[1][1] + 0.2)
    via(c, RIGHT_RESISTOR, fd_high, "m1", "m3")
    stub(c, RIGHT_RESISTOR, bus_y, fd_high)
    wire(c, "m3", drive_x, bus_y, RIGHT_RESISTOR, bus_y, STUB)

    # vdd strap, output stubs
    height = snap(max(feedback_drive.bbox[3], out_p.bbox[3]) + 0.2)
    ports["vdd"] = box(c, "m2", 0, height - STRAP, WIDTH, height)
    box(c, "m4", VDD_TRUNK[0], vdd_y - 0.3, VDD_TRUNK[1], height)
    via(c, VDD_DROP, height - STRAP / 2, "m2", "m4")
    tap_x = snap(tap_n.x + 0.22)
    for bar in (tn["b"], tp["b"]):
        via(c, tap_x, snap(centre(bar)[1]), "m2", "m3")
    stub(c, tap_x, centre(tn["b"])[1], height)
    for bar in (on["b"], op["b"]):
        via(c, out_n.x, snap(centre(bar)[1]), "m2", "m3")
    stub(c, out_n.x, centre(on["b"])[1], height, 0.6)

    # ports: supply straps, and the edge ends of the stubs
    for name in ("in_p", "in_n", "nb_buf", "bias_en"):
        x0, _, x1, _ = ports[name]
        ports[name] = (x0, 0.0, x1, 1.0)
    ports["tap"] = (snap(tap_x - STUB / 2), snap(height - 1.0), snap(tap_x + STUB / 2), height)
    ports["out"] = (snap(out_n.x - 0.3), snap(height - 1.0), snap(out_n.x + 0.3), height)
    for name, rect in ports.items():
        label(c, "m2" if name in ("vdd", "vss") else "m3", name, *centre(rect))
    return c, ports


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: cml2cmos.py DEVICES_DIR OUT_FOLDER")
    for folder in sys.argv[1:]:
        if not os.path.isdir(folder):
            raise SystemExit(f"cml2cmos: no folder {folder}")
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    devices = load_devices(lib, sys.argv[1], NAMES)
    cell, ports = draw(lib, devices)
    lib.write_gds(f"{sys.argv[2]}/cml2cmos.gds")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"cml2cmos: {x0:.3f},{y0:.3f} to {x1:.3f},{y1:.3f} um")
    for name, rect in ports.items():
        print(f"{name}: {rect}")


if __name__ == "__main__":
    main()
