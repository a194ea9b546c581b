"""Layers, vias and the strapping of the kit's device cells, for the quadrature generator's layout.

Device cells come from Magic's sky130 procedures (layout/devices.tcl, make devices); this file only reads their
drawn terminals and adds wires. Sizes are in um on the kit's 5 nm grid; rules quoted are the kit's periphery rules.
"""
import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
# text labels and pins of the routing layers
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# narrowest wire of each layer (li.1, m1.1, m2.1, m3.1, m4.1)
WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}
STACK = ["li", "m1", "m2", "m3", "m4"]
# cut between a layer and the next: (cut layer, cut size, pad below, pad above)
# pads enclose the cut by the larger of each rule's two enclosures on every side, so they hold in any direction:
# mcon 0.17 in met1 by 0.06 (m1.5); via1 0.15 by 0.085 (via.5a, m2.5); via2 0.2 by 0.085 (via2.5) and 0.065
# (m3.4); via3 0.2 by 0.09 (via3.5) and 0.065 (m4.3)
CUT = {
    "li": ("mcon", 0.17, 0.17, 0.29),
    "m1": ("via1", 0.15, 0.32, 0.32),
    "m2": ("via2", 0.20, 0.37, 0.37),
    "m3": ("via3", 0.20, 0.38, 0.34),
}
# a pad that stands alone in a stack: met3 and met4 have a smallest area of 0.24 um2 (m3.6, m4.4a)
ALONE = {"m1": 0.32, "m2": 0.32, "m3": 0.5, "m4": 0.5}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer, snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"empty {layer} box {x0},{y0} {x1},{y1}")
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def wire(cell, layer, x0, y0, x1, y1, width=None):
    """A straight wire from point to point (horizontal or vertical), its ends covered by half its width."""
    half = (width or WIDTH[layer]) / 2
    if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
        raise ValueError(f"{layer} wire {x0},{y0} to {x1},{y1} is not straight")
    return box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    return box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, bottom, top, pads=True):
    """Cuts from layer bottom up to layer top at one point, with pads on every layer between.

    The end layers get the cut's own pad; a layer between gets a pad large enough to stand alone.
    """
    low, high = STACK.index(bottom), STACK.index(top)
    if high <= low:
        raise ValueError(f"via from {bottom} to {top}")
    for index in range(low, high):
        name = STACK[index]
        cut, size, below, above = CUT[name]
        square(cell, cut, x, y, size)
        if pads or index > low:
            square(cell, name, x, y, below if index == low else max(below, ALONE[name]))
        if pads or index + 1 < high:
            square(cell, STACK[index + 1], x, y, above if index + 1 == high else max(above, ALONE[STACK[index + 1]]))


def label(cell, layer, text, x, y, half=0.07):
    """A port: a pin shape and a text label on a routing layer, in the top cell."""
    number, datatype = PIN[layer]
    cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)), layer=number,
                             datatype=datatype))
    number, datatype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def shapes(cell, layer):
    """Bounding boxes of a cell's polygons on one layer, flattened."""
    number, datatype = LAYER[layer]
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found)


class Device:
    """A kit device cell placed at (x, y)."""

    def __init__(self, parent, cell, x, y):
        self.parent, self.cell, self.x, self.y = parent, cell, snap(x), snap(y)
        parent.add(gdstk.Reference(cell, (self.x, self.y)))
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bbox = self.place((x0, y0, x1, y1))

    def place(self, rect):
        x0, y0, x1, y1 = rect
        return (snap(x0 + self.x), snap(y0 + self.y), snap(x1 + self.x), snap(y1 + self.y))

    def local(self, layer):
        return [self.place(rect) for rect in shapes(self.cell, layer)]


class Mos(Device):
    """A transistor from Magic's generator: metal1 strips on its diffusions, gate pads above and below, and a
    guard ring of tap under local interconnect.

    strap() joins the gate pads on metal1, puts the two sets of strips on two metal2 bars, and the ring's foot on a
    metal1 rail. Strips alternate: even ones are side a, odd ones side b (source or drain by the netlist)."""

    def __init__(self, parent, cell, x, y):
        super().__init__(parent, cell, x, y)
        diffs = self.local("diff")
        if len(diffs) != 1:
            raise ValueError(f"{cell.name}: expected one diffusion, found {len(diffs)}")
        self.diff = diffs[0]
        dy0, dy1 = self.diff[1], self.diff[3]
        metal = self.local("m1")
        self.strips = sorted((r for r in metal if r[1] >= dy0 - 1e-6 and r[3] <= dy1 + 1e-6), key=lambda r: r[0])
        self.top = sorted((r for r in metal if r[1] > dy1), key=lambda r: r[0])
        self.bottom = sorted((r for r in metal if r[3] < dy0), key=lambda r: r[0])
        ring = self.local("li")
        self.ring = (min(r[0] for r in ring), min(r[1] for r in ring), max(r[2] for r in ring), max(r[3] for r in ring))
        if len(self.strips) < 2 or not (self.top or self.bottom):
            raise ValueError(f"{cell.name}: terminals not found")

    def strap(self, gate_side="left", split=True):
        """Wire the device's own terminals. Returns a dict of terminal rectangles:
        'a' and 'b' on metal2 (bars over the strips), 'g' on metal1 (the gate's joint), 'ring' on metal1."""
        c = self.parent
        x_first, x_last = self.strips[0][0], self.strips[-1][2]
        dy0, dy1 = self.diff[1], self.diff[3]
        height = dy1 - dy0
        mid = (dy0 + dy1) / 2
        if split and height >= 0.9:
            ya, yb = mid - height / 4, mid + height / 4
        else:
            ya = yb = mid
        terminals = {}
        for side, level, strips in (("a", ya, self.strips[0::2]), ("b", yb, self.strips[1::2])):
            for strip in strips:
                cx = (strip[0] + strip[2]) / 2
                box(c, "m1", cx - 0.13, level - 0.16, cx + 0.13, level + 0.16)
                square(c, "via1", cx, level, 0.15)
            xs = [(s[0] + s[2]) / 2 for s in strips]
            left, right = min(xs) - 0.16, max(xs) + 0.16
            if ya == yb:
                # one strip a side on one level: each bar reaches away from the other (via1 enclosed by 0.055)
                if side == "a":
                    right = max(xs) + 0.13
                else:
                    left = min(xs) - 0.13
            terminals[side] = box(c, "m2", left, level - 0.15, right, level + 0.15)
        if ya == yb and len(self.strips) > 2:
            raise ValueError(f"{self.cell.name}: several fingers need two bars")
        # gate: a bar over each row of pads, joined beside the strips
        bars = []
        for pads in (self.top, self.bottom):
            if pads:
                y0, y1 = min(p[1] for p in pads), max(p[3] for p in pads)
                bars.append((min(p[0] for p in pads), y0, max(p[2] for p in pads), y1))
        if gate_side == "left":
            gx1 = x_first - 0.015 - 0.15
            gx0 = gx1 - 0.3
        else:
            gx0 = x_last + 0.015 + 0.15
            gx1 = gx0 + 0.3
        gy0 = min(b[1] for b in bars)
        gy1 = max(b[3] for b in bars)
        for x0, y0, x1, y1 in bars:
            box(c, "m1", min(x0, gx0), y0, max(x1, gx1), y1)
        terminals["g"] = box(c, "m1", gx0, gy0, gx1, gy1)
        # ring: mcons along its foot under a metal1 rail
        rx0, ry0, rx1, ry1 = self.ring
        foot = [r for r in self.local("li") if abs(r[1] - ry0) < 1e-6 and r[2] - r[0] > 1.0]
        if not foot:
            raise ValueError(f"{self.cell.name}: ring foot not found")
        fy = (foot[0][1] + foot[0][3]) / 2
        n = int((rx1 - rx0 - 0.4) / 0.36)
        for k in range(n):
            square(c, "mcon", rx0 + 0.2 + 0.085 + k * 0.36, fy, 0.17)
        terminals["ring"] = box(c, "m1", rx0 + 0.14, fy - 0.145, rx0 + 0.2 + 0.17 + (n - 1) * 0.36 + 0.06, fy + 0.145)
        self.terminals = terminals
        return terminals


class TwoPort(Device):
    """A resistor or MIM capacitor cell: its two terminals as found on a metal layer."""

    def __init__(self, parent, cell, x, y, layer):
        super().__init__(parent, cell, x, y)
        self.pads = self.local(layer)


def load_devices(lib, folder, names):
    """Device cells by name from Magic's GDS files in folder, each added to lib once."""
    found = {cell.name: cell for cell in lib.cells}
    for name in names:
        if name in found:
            continue
        path = f"{folder}/{name}.gds"
        try:
            source = gdstk.read_gds(path)
        except (OSError, RuntimeError) as error:
            raise SystemExit(f"layout: device cell {path} cannot be read ({error}); run make devices")
        for cell in source.cells:
            if cell.name not in found:
                found[cell.name] = cell
                lib.add(cell)
        if name not in found:
            raise SystemExit(f"layout: {path} holds no cell {name}")
    return found


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)
