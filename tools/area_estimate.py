#!/usr/bin/env python3
"""Area of the blocks that are not drawn, from their devices as the kit's generators outline them, and the
transformer's footprint from its inductance. Every figure is an estimate with no wiring between devices."""
import argparse
import math
import os
import re
import sys

# outlines of one device with its guard ring, as Magic's sky130 procedures draw them (layout/devices.tcl):
# MIM w + 1.86 by l + 0.4, res_high_po and res_xhigh_po w + 1.55 by l + 5.71, a transistor 1.48 + nf (l + 0.37)
# by w/nf + 1.99 (nfet) or + 2.19 (pfet, its nwell)
MIM_MARGIN = (1.86, 0.4)
RESISTOR_MARGIN = (1.55, 5.71)
MOS_MARGIN = (1.48, 0.37)
MOS_HEIGHT = {"n": 1.99, "p": 2.19}
# a varactor's outline is taken as the MOS of its w and l with one finger
MU0 = 4e-7 * math.pi

DEVICE = re.compile(r"^x\S*\s+(.*?)\s(sky130_fd_\w+)\s*(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)")


def cell_sizes(lef):
    """{cell: (width, height)} from a LEF's MACRO ... SIZE lines."""
    sizes = {}
    macro = None
    for line in lef.splitlines():
        fields = line.split()
        if fields[:1] == ["MACRO"] and len(fields) == 2:
            macro = fields[1]
        elif fields[:1] == ["SIZE"] and macro:
            if len(fields) < 4 or fields[2] != "BY":
                raise ValueError(f"unreadable SIZE line for {macro}: {line.strip()}")
            sizes[macro] = (float(fields[1]), float(fields[3]))
            macro = None
    if not sizes:
        raise ValueError("the LEF holds no MACRO with a SIZE")
    return sizes


def subcircuits(text):
    """{name: [lines]} of a netlist, continuation lines joined."""
    found = {}
    current = None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1]
            found[current] = []
        elif fields[0].lower() == ".ends":
            current = None
        elif current:
            found[current].append(line)
    return found


def device_area(model, values, cells):
    """(kind, um2) of one kit device."""
    def need(*names):
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"{model} without {', '.join(missing)}")
        return [values[name] for name in names]

    count = values.get("m", 1)
    if "cap_mim" in model:
        w, l = need("w", "l")
        return "mim", count * (w + MIM_MARGIN[0]) * (l + MIM_MARGIN[1])
    if "__res_" in model:
        w, l = need("w", "l")
        return "resistor", count * (w + RESISTOR_MARGIN[0]) * (l + RESISTOR_MARGIN[1])
    if "fet_" in model or "cap_var" in model:
        w, l = need("w", "l")
        fingers = values.get("nf", 1)
        height = MOS_HEIGHT["p" if "pfet" in model else "n"]
        return "transistor", count * (MOS_MARGIN[0] + fingers * (l + MOS_MARGIN[1])) * (w / fingers + height)
    if "parasitic__diode" in model:
        return "transistor", 0.0
    if model.startswith("sky130_fd_sc_hd__"):
        if model not in cells:
            raise ValueError(f"no LEF size for {model}")
        width, height = cells[model]
        return "cell", width * height
    raise ValueError(f"no area rule for {model}")


def block_area(name, netlists, cells, depth=0):
    """{kind: um2} of one subcircuit with the subcircuits it instantiates."""
    if depth > 8:
        raise ValueError(f"{name}: subcircuits nest too deep")
    if name not in netlists:
        raise ValueError(f"subcircuit {name} not found")
    totals = {"mim": 0.0, "resistor": 0.0, "transistor": 0.0, "cell": 0.0}
    for line in netlists[name]:
        fields = line.split()
        if fields[0][0].lower() in "crlkv":
            continue
        if fields[0][0].lower() != "x":
            raise ValueError(f"{name}: unread line '{line}'")
        match = DEVICE.match(line)
        if match:
            values = {key.lower(): float(value) for key, value in PARAMETER.findall(match.group(3))}
            kind, area = device_area(match.group(2), values, cells)
            totals[kind] += area
            continue
        child = [field for field in fields[1:] if "=" not in field][-1]
        for kind, area in block_area(child, netlists, cells, depth + 1).items():
            totals[kind] += area
    return totals


def spiral_outer(inductance, turns, width, spacing):
    """Outer diameter of an octagonal spiral of the given inductance, by the modified Wheeler expression
    (Simple Accurate Expressions for Planar Spiral Inductances, IEEE Journal of Solid-State Circuits, 1999,
    section II.A: K1 = 2.25, K2 = 3.55 for an octagon)."""
    if inductance <= 0 or turns < 1 or width <= 0 or spacing < 0:
        raise ValueError("spiral needs a positive inductance, turns, width and spacing")
    track = 2 * turns * width + 2 * (turns - 1) * spacing

    def wheeler(outer):
        inner = outer - track
        average = (outer + inner) / 2
        fill = (outer - inner) / (outer + inner)
        return 2.25 * MU0 * turns ** 2 * average / (1 + 3.55 * fill)

    low, high = track * 1.0001, 1.0
    if wheeler(high) < inductance:
        raise ValueError("inductance out of range")
    for _ in range(200):
        middle = (low + high) / 2
        if wheeler(middle) < inductance:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="+", help="block netlists, one subcircuit named as the file")
    parser.add_argument("--lef", required=True, help="the kit's standard-cell LEF")
    parser.add_argument("--spiral", nargs=4, type=float, metavar=("L_NH", "TURNS", "WIDTH_UM", "SPACING_UM"),
                        help="the transformer's larger winding")
    args = parser.parse_args()

    try:
        with open(args.lef) as stream:
            cells = cell_sizes(stream.read())
        netlists = {}
        for path in args.blocks:
            with open(path) as stream:
                netlists.update(subcircuits(stream.read()))
        print(f"{'block':<14} {'MIM um2':>9} {'res um2':>9} {'MOS um2':>9} {'cells um2':>9} {'total um2':>10}")
        for path in args.blocks:
            name = os.path.splitext(os.path.basename(path))[0]
            area = block_area(name, netlists, cells)
            total = sum(area.values())
            print(f"{name:<14} {area['mim']:>9.0f} {area['resistor']:>9.0f} {area['transistor']:>9.0f} "
                  f"{area['cell']:>9.0f} {total:>10.0f}")
        if args.spiral:
            inductance, turns, width, spacing = args.spiral
            outer = spiral_outer(inductance * 1e-9, int(turns), width * 1e-6, spacing * 1e-6) * 1e6
            print(f"transformer    outer diameter {outer:.0f} um, footprint {outer ** 2:.0f} um2")
    except (OSError, ValueError) as error:
        sys.exit(f"area_estimate: {error}")


if __name__ == "__main__":
    main()
