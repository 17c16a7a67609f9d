"""Jorsa CDAC unit arrays, both sides, drawn with klayout.db into build/layout/jorsa_cdac.gds."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "MIM": (36, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = 25

PITCH = 4.0
COLUMNS, ROWS = 16, 32
BUS_PITCH = 1.0
LINE_PITCH = 0.7
SPINE_X = 7.5 * PITCH + 1.0
SIDE_GAP = 12.0

# Rows of a side from the centre outward. Every pair of rows sits mirrored about the
# centre, with the halves of a split group alternating along each row, so every
# group except the small ones has its centroid at the array centre.
PAIRS = ["128", "64", "128", "32AB", "128", "64", "128", "32",
         "128", "64", "128", "32AB", "128", "64", "128"]
CENTRE_ROW = ["16", "8", "16", "4", "16", "8", "16", "2", "1", "16", "8", "16", "4", "16", "8", "16"]
GROUPS = ["128A", "128B", "64A", "64B", "32A", "32B", "32", "16", "8", "4", "2", "1"]


def side_rows():
    """The group of every unit of one side, rows bottom to top."""
    rows = [None] * ROWS
    rows[ROWS // 2 - 1] = CENTRE_ROW
    rows[ROWS // 2] = ["FIXED" if name == "1" else name for name in reversed(CENTRE_ROW)]
    for distance, kind in enumerate(PAIRS):
        if kind == "32":
            lower = ["32"] * COLUMNS
        else:
            first, second = (kind[:2] + "A", kind[:2] + "B") if kind == "32AB" else (kind + "A", kind + "B")
            lower = [first if column % 2 == 0 else second for column in range(COLUMNS)]
        rows[ROWS // 2 - 2 - distance] = lower
        rows[ROWS // 2 + 1 + distance] = list(reversed(lower))
    return rows


def net(side, group):
    return "VREF" if group == "FIXED" else side + group


class Drawing:
    def __init__(self):
        self.shapes = {name: db.Region() for name in list(LAYERS) + ["ShieldOpen", "ShieldStrip"]}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.shapes[layer].insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))


def draw_side(side):
    """One side in its own frame: unit (0, 0) has its MIM at the origin, the buses to the left."""
    drawing = Drawing()
    rows = side_rows()
    nets = [net(side, group) for group in GROUPS + ["FIXED"]]
    bus_x = {name: -6.0 - BUS_PITCH * index for index, name in enumerate(reversed(nets))}
    bus_top = {}

    # active units
    for row, groups in enumerate(rows):
        y = row * PITCH
        row_nets = sorted({net(side, group) for group in groups}, key=nets.index)
        line_y = {name: y + 1.0 + (index - (len(row_nets) - 1) / 2) * LINE_PITCH for index, name in enumerate(row_nets)}
        for column, group in enumerate(groups):
            x = column * PITCH
            drawing.box("MIM", x, y, x + 2, y + 2)
            drawing.square("Vmim", x + 1, y + 1, 0.42)

            # The plate reaches to 0.255 um of its neighbours, so that little of the top
            # plate's fringe finds the shield or the substrate (this took the top plate's
            # extracted parasitic from 70 to 42 fF a side). It drops to its line beside
            # the MIM, 0.9 um from either MIM.
            drawing.box("Metal5", x - 0.6, y - 0.6, x + 3.145, y + 3.16)
            drop = line_y[net(side, group)]
            drawing.square("Via4", x + 3.0, drop, 0.19)
            drawing.square("Metal4", x + 3.0, drop, 0.4)
            drawing.square("Via3", x + 3.0, drop, 0.19)

        # bottom-plate lines, out to the buses
        for name, line in line_y.items():
            drawing.box("Metal3", bus_x[name] - 0.25, line - 0.2, (COLUMNS - 1) * PITCH + 3.2, line + 0.2)
            drawing.square("Via2", bus_x[name], line, 0.19)
            bus_top[name] = max(bus_top.get(name, line), line)

        # top plates
        drawing.box("TopMetal1", 0, y, (COLUMNS - 1) * PITCH + 2, y + 2)
        drawing.square("TopVia2", SPINE_X, y + 1, 0.9)

    # The Metal4 shield is needed only where a top plate crosses a line outside the
    # plates, that is in the gaps between columns. Under the gaps between rows it
    # shielded nothing and added 18 fF a side of top-plate parasitic.
    drawing.box("ShieldOpen", -0.6, -0.6, (COLUMNS - 1) * PITCH + 2.6, (ROWS - 1) * PITCH + 2.6)
    for column in range(COLUMNS):
        x = column * PITCH + 3.0
        drawing.box("ShieldStrip", x - 0.7, -0.6, x + 0.7, (ROWS - 1) * PITCH + 2.6)

    # buses and their ports
    bottom = -2 * PITCH
    for name, x in bus_x.items():
        drawing.box("Metal2", x - 0.25, bottom, x + 0.25, bus_top[name] + 0.25)
        drawing.label("Metal2", name, x, bottom + 0.25)

    # top-plate spine on TopMetal2
    top = (ROWS + 2) * PITCH
    drawing.box("TopMetal2", SPINE_X - 1.5, 0, SPINE_X + 1.5, top)
    drawing.label("TopMetal2", "TOP" + side, SPINE_X, top - 1)

    # dummy ring, both plates on VSS
    ring = [(column, row) for column in range(-1, COLUMNS + 1) for row in (-1, ROWS)]
    ring += [(column, row) for column in (-1, COLUMNS) for row in range(ROWS)]
    for column, row in ring:
        x, y = column * PITCH, row * PITCH
        drawing.box("MIM", x, y, x + 2, y + 2)
        drawing.square("Vmim", x + 1, y + 1, 0.42)
    left, right = -PITCH, COLUMNS * PITCH
    low, high = -PITCH, ROWS * PITCH
    for y in (low, high):
        drawing.box("Metal5", left - 0.6, y - 0.6, right + 2.6, y + 2.6)
        drawing.box("TopMetal1", left, y, right + 2, y + 2)
        for column in range(-1, COLUMNS):
            drawing.square("TopVia1", column * PITCH + 3, y + 1, 0.42)
            drawing.square("Via4", column * PITCH + 3, y + 1, 0.19)
    for x in (left, right):
        drawing.box("Metal5", x - 0.6, low - 0.6, x + 2.6, high + 2.6)
        drawing.box("TopMetal1", x, low, x + 2, high + 2)
        for row in range(-1, ROWS):
            drawing.square("TopVia1", x + 1, row * PITCH + 3, 0.42)
            drawing.square("Via4", x + 1, row * PITCH + 3, 0.19)
    return drawing, bus_x["VREF"]


def substrate_ring(drawing, frame):
    """p+ tie ring on VSS around the block, stacked up to the Metal4 shield."""
    x1, y1, x2, y2 = frame
    width = 0.6
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for a, b, c, d in sides:
        drawing.box("Activ", a, b, c, d)
        drawing.box("pSD", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        drawing.box("Metal1", a, b, c, d)
        horizontal = c - a > d - b
        length = (c - a) if horizontal else (d - b)
        for step in range(int((length - 0.6) / 0.5) + 1):
            offset = 0.3 + 0.08 + step * 0.5
            if horizontal:
                drawing.square("Cont", a + offset, (b + d) / 2, 0.16)
            else:
                drawing.square("Cont", (a + c) / 2, b + offset, 0.16)
    for a, b, c, d in sides[1:]:
        horizontal = c - a > d - b
        length = (c - a) if horizontal else (d - b)
        for step in range(1, int(length / 8.0)):
            x = a + step * 8.0 if horizontal else (a + c) / 2
            y = (b + d) / 2 if horizontal else b + step * 8.0
            for via, pad in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", None)):
                drawing.square(via, x, y, 0.19)
                if pad:
                    drawing.square(pad, x, y, 0.5)
    drawing.label("Metal1", "VSS", x1 + width / 2, (y1 + y2) / 2)


def draw():
    top = Drawing()
    sides = {}
    for side in "PN":
        sides[side] = draw_side(side)

    # P to the left with its buses outside, N mirrored to the right of it
    array_right = COLUMNS * PITCH + 2.6
    placement = {"P": db.DCplxTrans(1, 0, False, 0, 0),
                 "N": db.DCplxTrans(1, 180, True, 2 * array_right + SIDE_GAP, 0)}
    for side, (drawing, _) in sides.items():
        transform = placement[side].to_itrans(0.001)
        for layer, region in drawing.shapes.items():
            top.shapes[layer].insert(region.transformed(transform))
        for layer, text, x, y in drawing.labels:
            point = placement[side] * db.DPoint(x, y)
            if not (text == "VREF" and side == "N"):
                top.label(layer, text, point.x, point.y)

    # the two fixed units share VREF
    vref_left = sides["P"][1]
    vref_right = (placement["N"] * db.DPoint(sides["N"][1], 0)).x
    join = -2 * PITCH + 0.5
    top.box("Metal3", vref_left - 0.25, join - 0.2, vref_right + 0.25, join + 0.2)
    top.square("Via2", vref_left, join, 0.19)
    top.square("Via2", vref_right, join, 0.19)

    # Metal4 shield on VSS, open around the plate drops
    extent = db.Region()
    for name in LAYERS:
        extent += top.shapes[name]
    frame = extent.bbox().enlarged(3000, 3000)
    drops = top.shapes["Metal4"].dup()
    shield = (db.Region(frame) - top.shapes["ShieldOpen"] + top.shapes["ShieldStrip"]) - drops.sized(240)
    top.shapes["Metal4"] = (drops + shield).merged()
    substrate_ring(top, (frame.left / 1000, frame.bottom / 1000, frame.right / 1000, frame.top / 1000))
    return top


def write(drawing, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("jorsa_cdac")
    for name, (number, datatype) in LAYERS.items():
        # A plane with a thousand holes is kept as rectangles, which GDS and Magic take.
        region = drawing.shapes[name].merged().decompose_trapezoids_to_region()
        if not region.is_empty():
            cell.shapes(layout.layer(number, datatype)).insert(region)
    for name, text, x, y in drawing.labels:
        number = LAYERS[name][0]
        cell.shapes(layout.layer(number, TEXT)).insert(db.Text(text, round(x * 1000), round(y * 1000)))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/jorsa_cdac.gds")
    write(draw(), target)
