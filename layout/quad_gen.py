#!/usr/bin/env python3
"""Quadrature generator: the divider with its four buffers, the clock's AC coupling and common mode, the bias
decoupling and the taps' dummy loads. Writes quad_gen.gds, cml_div2.gds and cml2cmos.gds."""
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cml2cmos  # noqa: E402
import cml_div2  # noqa: E402
from draw import Mos, TwoPort, box, centre, label, load_devices, snap, via, wire  # noqa: E402

TOP_DEVICES = ["n_2_2", "p_4_1", "rref_10", "rref_25", "rfb_20", "cap_10", "cap_20"]

# side straps and the bias feeds inside them, nb_buf on the right
STRAP = 2.0
FEEDS = {"bias_en": 2.8, "nb_cml": 3.6}
RIGHT_FEED = 3.6
INNER = 6.0
FEED = 0.4

# buffers: ph0 and ph180 over the master, their mirror images ph90 and ph270 over the slave
ORDER = [("ph0", False), ("ph180", False), ("ph270", True), ("ph90", True)]
INPUTS = {"ph0": ("i_p", "i_n"), "ph180": ("i_n", "i_p"), "ph90": ("q_p", "q_n"), "ph270": ("q_n", "q_p")}
BUFFER_GAP = 1.2

# channel between divider and buffers: m4 tracks, the divider's nets lowest
TRACK = 0.4
PITCH = 0.9
CHANNEL_TRACKS = {"i_p": 0, "q_p": 0, "i_n": 1, "q_n": 1, "nb_buf": 2, "bias_en": 3}
CHANNEL = 5.2

# bottom: coupling and decoupling MIMs in one row, the common-mode divider and bias resistors above them
BOTTOM_ROW = 11.4
RESISTOR_ROW = 13.0


def moved(rect, x, y, mirror=False, width=0.0):
    """A subcell's rectangle where the subcell's lower left corner is at (x, y), mirrored about its own axis."""
    x0, y0, x1, y1 = rect
    if mirror:
        x0, x1 = width - x1, width - x0
    return (snap(x0 + x), snap(y0 + y), snap(x1 + x), snap(y1 + y))


def place(top, cell, x, y, mirror=False):
    (_, _), (width, _) = cell.bounding_box()
    if mirror:
        top.add(gdstk.Reference(cell, (snap(x + width), snap(y)), rotation=math.pi, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (snap(x), snap(y))))


def size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise SystemExit(f"layout: {cell.name} does not start at the origin ({x0}, {y0})")
    return x1, y1


def stub_x(rect):
    return snap((rect[0] + rect[2]) / 2)


def draw(lib, devices):
    top = lib.new_cell("quad_gen")
    divider, divider_ports = cml_div2.draw(lib, devices)
    buffer, buffer_ports = cml2cmos.draw(lib, devices)
    divider_width, divider_height = size(divider)
    buffer_width, buffer_height = size(buffer)

    row_width = 4 * buffer_width + 3 * BUFFER_GAP
    inner = max(row_width, divider_width, 4 * 11.86 + 3 * 1.6)
    width = snap(INNER + inner + INNER)
    middle = snap(width / 2)

    # rows
    divider_y = snap(RESISTOR_ROW + 32.0)
    divider_x = snap(middle - divider_width / 2)
    buffer_y = snap(divider_y + divider_height + CHANNEL)
    load_y = snap(buffer_y + buffer_height + 1.5)
    height = snap(load_y + 12.0)

    # supplies
    vss = box(top, "m2", 0, 0, STRAP, height)
    vdd = box(top, "m2", width - STRAP, 0, width, height)
    label(top, "m2", "vss", STRAP / 2, height / 2)
    label(top, "m2", "vdd", width - STRAP / 2, height / 2)

    # divider and its straps
    place(top, divider, divider_x, divider_y)
    ports = {name: moved(rect, divider_x, divider_y) for name, rect in divider_ports.items()}
    strap_to_sides(top, ports["vss"], ports["vdd"], width)

    # buffers
    buffers = {}
    x = snap(middle - row_width / 2)
    for name, mirror in ORDER:
        place(top, buffer, x, buffer_y, mirror)
        buffers[name] = {port: moved(rect, x, buffer_y, mirror, buffer_width) for port, rect in buffer_ports.items()}
        x = snap(x + buffer_width + BUFFER_GAP)
    row_vss = (min(b["vss"][0] for b in buffers.values()), buffers["ph0"]["vss"][1],
               max(b["vss"][2] for b in buffers.values()), buffers["ph0"]["vss"][3])
    row_vdd = (min(b["vdd"][0] for b in buffers.values()), buffers["ph0"]["vdd"][1],
               max(b["vdd"][2] for b in buffers.values()), buffers["ph0"]["vdd"][3])
    box(top, "m2", *row_vss)
    box(top, "m2", *row_vdd)
    strap_to_sides(top, row_vss, row_vdd, width)

    channel(top, ports, buffers, divider_y + divider_height, width)
    outputs(top, buffers, load_y, height, width, devices)
    bottom(top, ports, devices, width, middle, divider_y)
    return top


def strap_to_sides(top, vss, vdd, width):
    """Carry a subcell's vss strap to the left side and its vdd strap to the right one."""
    box(top, "m2", STRAP, vss[1], vss[0] + 0.5, vss[3])
    box(top, "m2", vdd[2] - 0.5, vdd[1], width - STRAP, vdd[3])


def channel(top, ports, buffers, floor, width):
    """Divider outputs and the buffers' bias lines on m4 tracks under the buffer row."""
    level = {name: snap(floor + 0.9 + PITCH * track) for name, track in CHANNEL_TRACKS.items()}
    drops = {name: [] for name in CHANNEL_TRACKS}
    for name in ("i_p", "i_n", "q_p", "q_n"):
        rect = ports[name]
        drops[name].append((stub_x(rect), rect[3], (rect[2] - rect[0])))
    for phase, pins in buffers.items():
        positive, negative = INPUTS[phase]
        for port, net in (("in_p", positive), ("in_n", negative), ("nb_buf", "nb_buf"), ("bias_en", "bias_en")):
            rect = pins[port]
            drops[net].append((stub_x(rect), rect[1], rect[2] - rect[0]))
    feeds = dict(FEEDS, nb_buf=width - RIGHT_FEED)
    for net, points in drops.items():
        y = level[net]
        xs = [x for x, _, _ in points]
        if net in feeds:
            xs.append(feeds[net])
            wire(top, "m3", feeds[net], 0, feeds[net], y, FEED)
            via(top, feeds[net], y, "m3", "m4")
        wire(top, "m4", min(xs), y, max(xs), y, TRACK)
        for x, end, stub in points:
            wire(top, "m3", x, end, x, y, stub)
            via(top, x, y, "m3", "m4")


def outputs(top, buffers, load_y, height, width, devices):
    """Phases to the top edge; ph0's tap is fbclk, the other taps drive copies of the TSPC's clock input."""
    for phase, pins in buffers.items():
        rect = pins["out"]
        wire(top, "m3", stub_x(rect), rect[3], stub_x(rect), height, rect[2] - rect[0])
        label(top, "m3", phase, stub_x(rect), height - 0.3)
    rect = buffers["ph0"]["tap"]
    wire(top, "m3", stub_x(rect), rect[3], stub_x(rect), height, rect[2] - rect[0])
    label(top, "m3", "fbclk", stub_x(rect), height - 0.3)
    rails = {"vss": [], "vdd": []}
    for phase in ("ph90", "ph180", "ph270"):
        tap_load(top, buffers[phase]["tap"], buffers[phase]["out"], load_y, devices, rails)
    supply_rail(top, rails["vss"], "vss", width)
    supply_rail(top, rails["vdd"], "vdd", width)


def tap_load(top, tap, out, y, devices, rails):
    """An inverter as the TSPC's clock input (nfet w 4 nf 2, pfet w 4), its output left open; it sits on the side
    of the tap stub away from the phase output."""
    x = stub_x(tap)
    side = 1 if stub_x(out) < x else -1
    n = Mos(top, devices["n_2_2"], x + side * 2.0, y + 2.0)
    p = Mos(top, devices["p_4_1"], x + side * 2.0, y + 8.2)
    gate_side = "left" if side > 0 else "right"
    tn, tp = n.strap(gate_side), p.strap(gate_side)
    box(top, "nwell", p.bbox[0], p.bbox[1], p.bbox[2], p.bbox[3])

    # gates from the tap stub, which runs up past both
    wire(top, "m3", x, tap[3], x, tp["g"][3] - 0.2, tap[2] - tap[0])
    for g in (tn["g"], tp["g"]):
        gy = snap(g[3] - 0.2)
        via(top, x, gy, "m2", "m3")
        wire(top, "m2", x, gy, centre(g)[0], gy, 0.3)
        via(top, centre(g)[0], gy, "m1", "m2")

    # output joined on m3 beyond the devices
    if side > 0:
        join = snap(max(tn["b"][2], tp["b"][2]) + 0.5)
    else:
        join = snap(min(tn["b"][0], tp["b"][0]) - 0.5)
    for bar in (tn["b"], tp["b"]):
        wire(top, "m2", centre(bar)[0], centre(bar)[1], join, centre(bar)[1], 0.3)
        via(top, join, centre(bar)[1], "m2", "m3")
    wire(top, "m3", join, centre(tn["b"])[1], join, centre(tp["b"])[1], 0.4)

    # sources to the rings, rings to the rails
    for t, rail in ((tn, rails["vss"]), (tp, rails["vdd"])):
        sx = snap(t["a"][2] - 0.2)
        wire(top, "m2", sx, centre(t["a"])[1], sx, centre(t["ring"])[1], 0.3)
        via(top, sx, centre(t["ring"])[1], "m1", "m2")
        rail.append((sx, centre(t["ring"])[1]))
    return n, p


def supply_rail(top, points, side, width):
    """A horizontal m2 rail through the source ties of a row, run to its side strap."""
    y = points[0][1]
    if any(abs(py - y) > 1e-6 for _, py in points):
        raise SystemExit("layout: a supply rail's ties are not in one row")
    xs = [x for x, _ in points]
    if side == "vss":
        wire(top, "m2", STRAP, y, max(xs), y, 0.6)
    else:
        wire(top, "m2", min(xs), y, width - STRAP, y, 0.6)


def mirrored(top, cell, x, y, layer):
    """A two-terminal device cell mirrored about its vertical axis at x; its pads on one layer."""
    top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.pi, x_reflection=True))
    number, datatype = layer
    pads = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        pads.append((snap(x - x1), snap(y + y0), snap(x - x0), snap(y + y1)))
    (x0, y0), (x1, y1) = cell.bounding_box()
    return sorted(pads), (snap(x - x1), snap(y + y0), snap(x - x0), snap(y + y1))


def bottom(top, ports, devices, width, middle, divider_y):
    """Clock coupling and common mode, and the bias decoupling, under the divider."""
    row = 0.5 + 5.2
    pitch = 13.26
    vss_y = 12.5
    wire(top, "m2", STRAP, vss_y, width - STRAP - 3.0, vss_y, 1.0)

    # coupling MIMs, the n side mirrored, so the clock pair is symmetric about the middle
    couple_p = TwoPort(top, devices["cap_10"], middle - pitch / 2, row, "m4")
    couple_n_pads, _ = mirrored(top, devices["cap_10"], middle + pitch / 2, row, (71, 20))
    plates = {"clk_p": couple_p.pads[0], "clk_n": max(couple_n_pads, key=lambda r: (r[2] - r[0]))}
    strips = {"in_p": couple_p.pads[1], "in_n": min(couple_n_pads, key=lambda r: (r[2] - r[0]))}
    for name, strip in strips.items():
        x = stub_x(strip)
        wire(top, "m4", x, 0, x, strip[1] + 0.5, 0.48)
        label(top, "m4", name, x, 0.3)

    # bias resistors, then the clock risers to the divider's stubs
    resistor_y = snap(RESISTOR_ROW + 0.2 + 12.855)
    reference_y = snap(divider_y - 2.5)
    nb_y = snap(divider_y - 1.6)
    for name, sign in (("clk_p", -1), ("clk_n", 1)):
        x = snap(middle + sign * 1.2)
        plate = plates[name]
        corner = snap(middle + sign * 3.0)
        wire(top, "m4", corner, plate[3] - 0.4, corner, 12.0, 0.4)
        wire(top, "m4", corner, 12.0, x, 12.0, 0.4)
        jog = snap(divider_y - 0.8)
        wire(top, "m4", x, 12.0, x, jog, 0.4)
        via(top, x, jog, "m3", "m4")
        stub = ports[name]
        wire(top, "m3", x, jog, stub_x(stub), jog, 0.4)
        wire(top, "m3", stub_x(stub), jog, stub_x(stub), stub[1] + 0.2, stub[2] - stub[0])
        bias = TwoPort(top, devices["rfb_20"], x, resistor_y, "m1")
        low, high = bias.pads
        via(top, x, centre(low)[1], "m1", "m4")
        via(top, x, centre(high)[1], "m1", "m3")
        wire(top, "m3", x, centre(high)[1], x, reference_y, 0.4)

    # common mode: vdd - rref_10 - reference - rref_25 - gate - vss, decoupled by 20 x 20 um
    left = INNER + 4.0
    gate = Mos(top, devices["n_2_2"], INNER + 1.0, RESISTOR_ROW + 3.0)
    tg = gate.strap("left")
    lower = TwoPort(top, devices["rref_25"], left, reference_y - 1.0 - 15.355 + 1.2, "m1")
    foot, upper_end = lower.pads
    upper = TwoPort(top, devices["rref_10"], width - INNER - 1.5, reference_y - 7.855 + 1.0, "m1")
    supply_end, reference_end = upper.pads
    for end in (upper_end, reference_end):
        via(top, stub_x(end), centre(end)[1], "m1", "m3")
        wire(top, "m3", stub_x(end), centre(end)[1], stub_x(end), reference_y, 0.4)
    wire(top, "m3", stub_x(upper_end), reference_y, stub_x(reference_end), reference_y, 0.4)
    via(top, stub_x(supply_end), centre(supply_end)[1], "m1", "m2")
    wire(top, "m2", stub_x(supply_end), centre(supply_end)[1], width - STRAP, centre(supply_end)[1], 0.4)

    # gate: drain to the foot of rref_25, source and ring to the vss rail, gate to bias_en
    fx, fy = centre(foot)
    via(top, fx, fy, "m1", "m2")
    wire(top, "m2", tg["b"][2] - 0.1, centre(tg["b"])[1], fx, centre(tg["b"])[1], 0.3)
    wire(top, "m2", fx, centre(tg["b"])[1], fx, fy, 0.3)
    sx = snap(tg["a"][0] + 0.2)
    wire(top, "m2", sx, centre(tg["a"])[1], sx, vss_y, 0.3)
    via(top, sx, centre(tg["ring"])[1], "m1", "m2")
    gx, gy = centre(tg["g"])
    via(top, gx, gy, "m1", "m2")
    wire(top, "m2", FEEDS["bias_en"], gy, gx, gy, 0.3)
    via(top, FEEDS["bias_en"], gy, "m2", "m3")

    # reference decoupling between the risers and rref_10
    # a MIM's plates take unrelated met3 no nearer than 1.2 um and via2 no nearer than 1.34 um to capm,
    # so each bottom plate reaches the vss rail through a met3 tab of its own
    decap = TwoPort(top, devices["cap_20"], middle + 3.1 + 10.93, RESISTOR_ROW + 1.0 + 10.2, "m4")
    plate, strip = decap.pads
    px = snap(plate[2] - 1.0)
    wire(top, "m4", px, plate[3] - 0.4, px, reference_y, 0.4)
    via(top, px, reference_y, "m3", "m4")
    tab = snap((decap.bbox[0] + decap.bbox[2]) / 2)
    wire(top, "m3", tab, decap.bbox[1] + 0.2, tab, vss_y, 0.4)
    via(top, tab, vss_y, "m2", "m3")

    # bias decoupling at the row's ends, each plate to its feed
    for name, sign in (("nb_cml", -1), ("nb_buf", 1)):
        cx = snap(middle + sign * 1.5 * pitch)
        if sign < 0:
            cap = TwoPort(top, devices["cap_10"], cx, row, "m4")
            plate, outline = cap.pads[0], cap.bbox
            feed = FEEDS["nb_cml"]
            edge = plate[0] + 0.2
        else:
            pads, outline = mirrored(top, devices["cap_10"], cx, row, (71, 20))
            plate = max(pads, key=lambda r: (r[2] - r[0]))
            feed = width - RIGHT_FEED
            edge = plate[2] - 0.2
        wire(top, "m4", edge, row, feed, row, 0.6)
        via(top, feed, row, "m3", "m4")
        wire(top, "m3", cx, outline[3] - 0.2, cx, vss_y, 0.4)
        via(top, cx, vss_y, "m2", "m3")
        label(top, "m3", name, feed, 0.3)
    label(top, "m3", "bias_en", FEEDS["bias_en"], 0.3)

    # nb_cml from its feed to the divider's stub
    stub = ports["nb_cml"]
    wire(top, "m3", FEEDS["nb_cml"], 0, FEEDS["nb_cml"], nb_y, FEED)
    via(top, FEEDS["nb_cml"], nb_y, "m2", "m3")
    wire(top, "m2", FEEDS["nb_cml"], nb_y, stub_x(stub), nb_y, 0.4)
    via(top, stub_x(stub), nb_y, "m2", "m3")
    wire(top, "m3", stub_x(stub), nb_y, stub_x(stub), stub[1] + 0.2, stub[2] - stub[0])


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: quad_gen.py DEVICES_FOLDER GDS_FOLDER")
    folder, out = sys.argv[1], Path(sys.argv[2])
    names = sorted(set(cml_div2.DEVICES) | set(cml2cmos.NAMES) | set(TOP_DEVICES))
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("quad_gen", unit=1e-6, precision=5e-9)
    devices = load_devices(lib, folder, names)
    top = draw(lib, devices)
    lib.write_gds(out / "quad_gen.gds")
    for name in ("cml_div2", "cml2cmos"):
        cell = next(cell for cell in lib.cells if cell.name == name)
        part = gdstk.Library(name, unit=1e-6, precision=5e-9)
        part.add(cell, *cell.dependencies(True))
        part.write_gds(out / f"{name}.gds")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"quad_gen {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
