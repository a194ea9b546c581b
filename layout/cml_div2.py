import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Mos, TwoPort, box, centre, label, load_devices, snap, square, via, wire

NAME = "cml_div2"
DEVICES = ["ntail_2_24", "nlvt_2_6", "rload_2p85"]

# row centres: rings 0.7 apart tap to tap, loads held clear of the output tracks
Y_TAIL = 2.9
Y_CLOCK = Y_TAIL + 4.44
Y_LATCH = Y_CLOCK + 4.44
Y_LOAD = Y_LATCH + 6.6
TOP = Y_LOAD + 4.155
VSS_TOP = 1.3
VDD_BOTTOM = Y_LOAD + 2.0

# master axis leaves room for the vss spine and the output bus ends
MASTER = 13.3
SLAVE = MASTER + 21.5
MIDDLE = (MASTER + SLAVE) / 2
WIDTH = 2 * MIDDLE
SPINE = 1.0

# latch transistor pitch: 4.19 ring plus 0.7
PITCH = 4.89
SOURCE = 0.96

# horizontal tracks
CLK_P_Y = Y_TAIL + 1.8
CLK_N_Y = Y_TAIL + 2.6
HOLD_Y = Y_CLOCK + 1.5
TRACK_Y = Y_CLOCK + 2.9
# i and q alternate so each output runs beside the other phase only; the stack reads the same under the mirror
OUTPUT_Y = {"i_n": Y_LATCH + 1.2, "q_p": Y_LATCH + 2.0, "i_p": Y_LATCH + 2.8, "q_n": Y_LATCH + 3.6}
STUB = 0.4


def drop(cell, x, y, level, width=0.4):
    wire(cell, "m3", x, y, x, level, width)
    via(cell, x, level, "m2", "m3")
    return abs(level - y)


def latch(cell, devices, axis, side):
    # side is +1 for the master and -1 for the slave, drawn as its mirror image
    def at(offset):
        return axis + side * offset

    def gate(towards):
        return towards if side > 0 else {"left": "right", "right": "left"}[towards]

    found = {}

    # tail, gate on the inner side so both tails meet nb_cml at the centre line
    tail = Mos(cell, devices["ntail_2_24"], at(0), Y_TAIL)
    terms = tail.strap(gate("right"))
    box(cell, "m2", terms["a"][0], 0, terms["a"][2], terms["a"][3])
    rail = terms["ring"]
    for k in range(19):
        via(cell, axis - 9.0 + k, centre(rail)[1], "m1", "m2")
    gx, gy = centre(terms["g"])
    via(cell, gx, gy, "m1", "m2")
    found["bias"] = (gx, gy)
    tail_y = centre(terms["b"])[1]

    # clock pair over the tail, sources straight down to the tail drain
    for role, offset, towards, level in (("track", -PITCH / 2, "left", TRACK_Y), ("hold", PITCH / 2, "right", HOLD_Y)):
        clock = Mos(cell, devices["nlvt_2_6"], at(offset), Y_CLOCK)
        terms = clock.strap(gate(towards))
        source_y = centre(terms["a"])[1]
        for dx in (-SOURCE, SOURCE):
            x = at(offset) + dx
            via(cell, x, tail_y, "m2", "m3")
            wire(cell, "m3", x, tail_y, x, source_y, 0.6)
            via(cell, x, source_y, "m2", "m3")
        gx, gy = centre(terms["g"])
        via(cell, gx, gy, "m1", "m3")
        found[role + "_gate"] = (gx, gy)
        drain_y = centre(terms["b"])[1]
        via(cell, at(offset), drain_y, "m2", "m3")
        drop(cell, at(offset), drain_y, level, 0.6)

    # input pair inside with its gates at the axis, which keeps the wires between the latches short
    row = (("latch_p", -1.5, "left", HOLD_Y), ("input_p", -0.5, "right", TRACK_Y),
           ("input_n", 0.5, "left", TRACK_Y), ("latch_n", 1.5, "right", HOLD_Y))
    for role, step, towards, level in row:
        x = at(step * PITCH)
        device = Mos(cell, devices["nlvt_2_6"], x, Y_LATCH)
        terms = device.strap(gate(towards))
        source_y = centre(terms["a"])[1]
        for dx in (-SOURCE, SOURCE):
            via(cell, x + dx, source_y, "m2", "m3")
            drop(cell, x + dx, source_y, level)
        gx, gy = centre(terms["g"])
        via(cell, gx, gy, "m1", "m3")
        found[role + "_gate"] = (gx, gy)
        drain_y = centre(terms["b"])[1]
        via(cell, x, drain_y, "m2", "m3")
        found[role + "_drain"] = (x, drain_y)

    # 0.8 um buses for the full tail current
    wire(cell, "m2", at(-PITCH / 2 - SOURCE), TRACK_Y, at(PITCH / 2 + SOURCE), TRACK_Y, 0.8)
    wire(cell, "m2", at(-1.5 * PITCH - SOURCE), HOLD_Y, at(1.5 * PITCH + SOURCE), HOLD_Y, 0.8)

    # loads, top terminal stitched into the vdd strap
    for role, step in (("load_p", -1), ("load_n", 1)):
        x = at(step * PITCH)
        load = TwoPort(cell, devices["rload_2p85"], x, Y_LOAD, "m1")
        bottom, top = sorted(load.pads, key=lambda rect: rect[1])
        via(cell, x, bottom[3] - 0.325, "m1", "m3")
        found[role] = (x, bottom[3] - 0.325)
        for dx in (-1.0, -0.5, 0.0, 0.5, 1.0):
            for dy in (1.025, 1.525):
                via(cell, x + dx, top[1] + dy, "m1", "m2")
        # the load's ring is the substrate: mcons on its foot for the vss rail
        for k in range(11):
            square(cell, "mcon", x - 1.8 + 0.36 * k, Y_LOAD - 3.945, 0.17)
    return found


def bus(cell, y, below, above, stub, width, extend=0.0):
    # drops onto one m2 track and a port stub out to the cell edge; returns the stub and the wire length
    xs = [x for x, _ in below + above] + [stub[0]]
    length = max(xs) - min(xs) + 2 * extend
    wire(cell, "m2", min(xs) - extend, y, max(xs) + extend, y, width)
    for x, start in below + above:
        length += drop(cell, x, start, y)
    x, edge = stub
    via(cell, x, y, "m2", "m3")
    rect = box(cell, "m3", x - STUB / 2, min(y, edge), x + STUB / 2, max(y, edge))
    return rect, length + abs(edge - y)


def draw(lib, devices, lengths=None):
    cell = lib.new_cell(NAME)
    master = latch(cell, devices, MASTER, 1)
    slave = latch(cell, devices, SLAVE, -1)

    # supplies
    ports = {"vss": box(cell, "m2", 0, 0, WIDTH, VSS_TOP), "vdd": box(cell, "m2", 0, VDD_BOTTOM, WIDTH, TOP)}
    rails = [Y_CLOCK - 1.785, Y_LATCH - 1.785, Y_LOAD - 3.945]
    for x in (SPINE / 2, WIDTH - SPINE / 2):
        box(cell, "m2", x - SPINE / 2, 0, x + SPINE / 2, rails[-1] + 0.5)
        for y in rails:
            via(cell, x, y, "m1", "m2")
    for y in rails:
        box(cell, "m1", 0.2, y - 0.145, WIDTH - 0.2, y + 0.145)

    # tail bias
    wire(cell, "m2", master["bias"][0], Y_TAIL, slave["bias"][0], Y_TAIL, 0.4)
    via(cell, MIDDLE, Y_TAIL, "m2", "m3")
    ports["nb_cml"] = box(cell, "m3", MIDDLE - STUB / 2, 0, MIDDLE + STUB / 2, Y_TAIL)

    # clocks; clk_n sits on the upper track, so its gate drops are shorter and its bus runs 0.4 further each way
    ports["clk_p"], clk_p = bus(cell, CLK_P_Y, [master["track_gate"], slave["hold_gate"]], [], (MIDDLE - 0.8, 0), 0.5)
    ports["clk_n"], clk_n = bus(cell, CLK_N_Y, [master["hold_gate"], slave["track_gate"]], [], (MIDDLE + 0.8, 0), 0.5,
                                (CLK_N_Y - CLK_P_Y) / 2)

    # outputs: each latch's drains, its own cross-coupled gate and the other latch's input gate
    nets = {
        "i_p": ([master["latch_p_drain"], master["input_p_drain"], master["latch_n_gate"], slave["input_n_gate"]],
                [master["load_p"]], MASTER - 1.5),
        "i_n": ([master["latch_n_drain"], master["input_n_drain"], master["latch_p_gate"], slave["input_p_gate"]],
                [master["load_n"]], MASTER + 1.5),
        "q_p": ([slave["latch_p_drain"], slave["input_p_drain"], slave["latch_n_gate"], master["input_p_gate"]],
                [slave["load_p"]], SLAVE + 1.5),
        "q_n": ([slave["latch_n_drain"], slave["input_n_drain"], slave["latch_p_gate"], master["input_n_gate"]],
                [slave["load_n"]], SLAVE - 1.5),
    }
    # shorter nets run their bus on past the last drop until all four carry the same length of wire
    natural = {}
    for name, (below, above, x) in nets.items():
        y = OUTPUT_Y[name]
        xs = [p[0] for p in below + above] + [x]
        natural[name] = max(xs) - min(xs) + sum(abs(y - p[1]) for p in below + above) + TOP - y
    longest = max(natural.values())
    found = {"clk_p": clk_p, "clk_n": clk_n}
    for name, (below, above, x) in nets.items():
        extend = snap((longest - natural[name]) / 2)
        ports[name], found[name] = bus(cell, OUTPUT_Y[name], below, above, (x, TOP), 0.5, extend)
    if lengths is not None:
        lengths.update(found)

    for name, rect in ports.items():
        layer = "m2" if name in ("vdd", "vss") else "m3"
        x, y = centre(rect)
        if layer == "m3":
            y = rect[1] + 0.5 if rect[1] == 0 else rect[3] - 0.5
        label(cell, layer, name, x, y)
    return cell, ports


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(f"usage: {sys.argv[0]} DEVICES_DIR OUT_FOLDER")
    folder, out = sys.argv[1], Path(sys.argv[2])
    if not Path(folder).is_dir():
        raise SystemExit(f"{NAME}: device folder {folder} not found")
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lengths = {}
    cell, ports = draw(lib, load_devices(lib, folder, DEVICES), lengths)
    lib.write_gds(out / f"{NAME}.gds")
    print(f"{NAME}: {WIDTH:.3f} x {TOP:.3f} um")
    for name, rect in ports.items():
        print(f"  {name:7s} {rect}")
    for name, length in lengths.items():
        print(f"  wire {name:6s} {length:.2f} um")
