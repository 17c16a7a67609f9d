"""Jorsa bootstrapped switch, one side, drawn with klayout.db into build/layout/jorsa_bootstrap.gds."""

import math
import sys
from pathlib import Path

import klayout.db as db

import kit_drawing
from kit_drawing import LAYERS, kit_library


# channel buses on Metal3, bottom to top
NETS = ["VSS", "IN", "SWITCH_WELL", "OUT", "boost_bottom", "boost_top", "pass_gate", "SAMPLE",
        "sample_bar", "sample_late", "bottom_on", "RELIEF", "VDD", "gate"]
PORTS = ["IN", "OUT", "SAMPLE", "VDD", "VSS", "SWITCH_WELL", "RELIEF"]
BUS_PITCH = 0.7
DEVICE_GAP = 1.4

# name, PCell, w, l, fingers, (gate, strips toward the channel, strips away from it)
# With an even finger count the strips toward the channel are the inner ones.
SWITCH_WELL = [
    ("xswitch", "nmos", 20, 0.13, 10, ("gate", "OUT", "IN")),
    ("xwelltrack", "nmos", 1, 0.13, 1, ("gate", "IN", "SWITCH_WELL")),
]
BOTTOM_ROW = [
    ("xinput", "nmos", 4, 0.13, 2, ("gate", "boost_bottom", "IN")),
    ("xbottom", "nmos", 4, 0.13, 2, ("bottom_on", "boost_bottom", "VSS")),
    ("xstart", "nmos", 1, 0.13, 1, ("SAMPLE", "pass_gate", "boost_bottom")),
    ("xfollow", "nmos", 0.3, 0.13, 1, ("gate", "pass_gate", "boost_bottom")),
    ("xinvn", "nmos", 1, 0.13, 1, ("SAMPLE", "sample_bar", "VSS")),
    ("xlate1n", "nmos", 0.5, 0.5, 1, ("sample_bar", "sample_late", "VSS")),
    ("xlate2n", "nmos", 1, 0.13, 1, ("sample_late", "bottom_on", "VSS")),
    ("xdischarge", "nmos", 1, 0.13, 1, ("sample_bar", "RELIEF", "VSS")),
    ("xwellhold", "nmos", 1, 0.13, 1, ("bottom_on", "SWITCH_WELL", "VSS")),
]
BOOST_WELL = [
    ("xcharge", "pmos", 2, 0.13, 1, ("gate", "VDD", "boost_top")),
    ("xconnect", "pmos", 2, 0.13, 1, ("pass_gate", "gate", "boost_top")),
]
VDD_WELL = [
    ("xrelease", "pmos", 2, 0.13, 1, ("SAMPLE", "pass_gate", "VDD")),
    ("xinvp", "pmos", 2, 0.13, 1, ("SAMPLE", "sample_bar", "VDD")),
    ("xlate1p", "pmos", 1, 0.5, 1, ("sample_bar", "sample_late", "VDD")),
    ("xlate2p", "pmos", 2, 0.13, 1, ("sample_late", "bottom_on", "VDD")),
    ("xpreset", "pmos", 1, 0.13, 1, ("sample_bar", "RELIEF", "VDD")),
]
RELIEF = [("xrelief", "nmos", 40, 0.25, 8, ("VDD", "gate", "RELIEF"))]
BOOT = 34.0
LATE_CAP = 5.0



class Drawing(kit_drawing.Drawing):
    def __init__(self):
        super().__init__("jorsa_bootstrap")
        self.labels = []


class Router:
    """Pins reach the channel's buses straight: Metal2 from below, Metal4 from above."""

    def __init__(self, drawing, channel):
        self.drawing = drawing
        self.bus_y = {net: channel + 0.6 + BUS_PITCH * index for index, net in enumerate(NETS)}
        self.reach = {}

    def pin(self, net, x, y):
        drawing, bus = self.drawing, self.bus_y[net]
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))
        drawing.square("Via1", x, y, 0.19)
        if y < bus:
            drawing.box("Metal2", x - 0.1, y - 0.15, x + 0.1, bus + 0.15)
            drawing.square("Via2", x, bus, 0.19)
            return
        drawing.box("Metal2", x - 0.1, y - 0.375, x + 0.1, y + 0.375)
        drawing.square("Via2", x, y, 0.19)
        drawing.box("Metal3", x - 0.1, y - 0.375, x + 0.1, y + 0.375)
        drawing.square("Via3", x, y, 0.19)
        drawing.box("Metal4", x - 0.1, bus - 0.15, x + 0.1, y + 0.15)
        drawing.square("Via3", x, bus, 0.19)

    def buses(self):
        for net, (low, high) in self.reach.items():
            y = self.bus_y[net]
            self.drawing.box("Metal3", low - 0.3, y - 0.15, high + 0.3, y + 0.15)
            if net in PORTS:
                self.drawing.label("Metal3", net, low, y)


def mos(drawing, router, device, x, base, facing, rail_net):
    """One transistor with its gates joined on the channel side; returns the right end of its active.

    facing is +1 when the channel is above. Far strips on rail_net run straight into the tie rail.
    """
    name, kind, width, length, fingers, (gate, near, far) = device
    finger = width / fingers
    transform = db.DCplxTrans(1, 0, facing < 0, x, base)
    shapes = drawing.pcell(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, transform)

    def y(local):
        return base + facing * local

    strips = sorted((box.center().x for box in shapes[LAYERS["Metal1"]]), key=float)
    strips = sorted(set(round(value, 3) for value in strips))
    polys = sorted(shapes[LAYERS["GatPoly"]], key=lambda box: box.left)
    outer, inner = strips[0::2], strips[1::2]

    # gates joined beyond the active, contacted at the left
    pad = x - 0.38
    drawing.box("GatPoly", pad - 0.15, y(finger + 0.18), polys[-1].right, y(finger + 0.48))
    drawing.square("Cont", pad, y(finger + 0.33), 0.16)
    drawing.box("Metal1", pad - 0.13, y(finger + 0.08), pad + 0.13, y(finger + 0.58))
    router.pin(gate, pad, y(finger + 0.33))

    # strips toward the channel joined on that side
    for strip in inner:
        drawing.box("Metal1", strip - 0.08, y(finger - 0.1), strip + 0.08, y(finger + 1.0))
    drawing.box("Metal1", inner[0] - 0.15, y(finger + 0.7), inner[-1] + 0.15, y(finger + 1.0))
    router.pin(near, inner[0], y(finger + 0.85))

    # strips away from it joined on the far side, or run into the rail there
    rail = far == rail_net
    for strip in outer:
        drawing.box("Metal1", strip - 0.08, y(0.1), strip + 0.08, y(-1.6 if rail else -1.0))
    if not rail:
        drawing.box("Metal1", outer[0] - 0.15, y(-0.7), outer[-1] + 0.15, y(-1.0))
        router.pin(far, outer[0], y(-0.85))
    return max(box.right for box in shapes[LAYERS["Activ"]])


def tap_rail(drawing, x1, x2, y1, y2, kind):
    """A substrate or well tie under a Metal1 rail."""
    drawing.box("Activ", x1, y1 + 0.05, x2, y2 - 0.05)
    if kind == "p":
        drawing.box("pSD", x1 - 0.1, y1 - 0.05, x2 + 0.1, y2 + 0.05)
    drawing.box("Metal1", x1, y1, x2, y2)
    count = int((x2 - x1 - 0.3) / 0.36)
    for step in range(count):
        drawing.square("Cont", x1 + 0.3 + step * 0.36, (y1 + y2) / 2, 0.16)


def row(drawing, router, devices, x, base, facing, rail_net, kind):
    """Devices side by side on one tie rail; returns the right end of the last one."""
    start = x
    for device in devices:
        x = mos(drawing, router, device, x, base, facing, rail_net) + DEVICE_GAP
    y1, y2 = sorted((base - facing * 1.5, base - facing * 2.1))
    tap_rail(drawing, start - 1.6, x - DEVICE_GAP + 0.8, y1, y2, kind)
    return start - 1.6, x - DEVICE_GAP + 0.8, (y1 + y2) / 2


def isolated(drawing, router, devices, inside_left, base, facing, tie):
    """Devices in an isolated p-well on a tie at tie, inside the kit's n-type ring at VDD.

    Returns the right end of the ring and the isolbox's outer l and w, which jorsa_sampler's
    junction models take.
    """
    x = inside_left + 1.4
    for device in devices:
        x = mos(drawing, router, device, x, base, facing, tie) + DEVICE_GAP
    right = x - DEVICE_GAP
    y1, y2 = sorted((base - facing * 1.5, base - facing * 2.1))
    tap_rail(drawing, inside_left + 0.7, right + 1.4, y1, y2, "p")
    router.pin(tie, right + 1.1, (y1 + y2) / 2)

    # Iso-PWell actives keep 0.7 um inside the ring (nmosi.b, nmosi.c).
    tallest = max(device[2] / device[4] for device in devices)
    bottom, top = sorted((base - facing * 2.8, base + facing * (tallest + 1.6)))
    inside = (math.ceil((right + 2.1 - inside_left) * 10) / 10, math.ceil((top - bottom) * 10) / 10)
    ring = 1.05
    well_l, well_w = inside[0] + 2 * ring, inside[1] + 2 * ring
    drawing.pcell("isolbox", {"w": f"{well_w:g}u", "l": f"{well_l:g}u", "cont_ring": "O"},
                  db.DCplxTrans(1, 0, False, inside_left, bottom))
    router.pin("VDD", inside_left - 0.54, bottom + 1.0)
    return inside_left + inside[0] + ring, (well_l, well_w)


def capacitor(drawing, router, side, x, y, top_net, bottom_net, tab_y):
    """A MIM with its top plate first; both plates taken down to the channel beside it."""
    drawing.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, db.DCplxTrans(1, 0, False, x, y))
    right = x + side + 0.6

    # bottom plate: a Metal5 tab on the right, down through Metal4
    drawing.box("Metal5", right - 0.6, tab_y[bottom_net] - 0.6, right + 1.2, tab_y[bottom_net] + 0.6)
    stack_down(drawing, router, bottom_net, right + 0.6, tab_y[bottom_net], 4)

    # top plate: a TopMetal1 tab past the bottom plate, onto a Metal5 island
    y_top = tab_y[top_net]
    drawing.box("TopMetal1", x + side - 1.0, y_top - 1.2, right + 4.2, y_top + 1.2)
    island = right + 3.0
    drawing.box("Metal5", island - 1.0, y_top - 1.0, island + 1.0, y_top + 1.0)
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            drawing.square("TopVia1", island + dx, y_top + dy, 0.42)
    stack_down(drawing, router, top_net, island, y_top, 4)


def stack_down(drawing, router, net, x, y, metal):
    """From Metal5 (metal 4 below it) down to the net's bus on Metal3, with a Metal4 run."""
    bus = router.bus_y[net]
    low, high = router.reach.get(net, (x, x))
    router.reach[net] = (min(low, x), max(high, x))
    drawing.square("Via4", x, y, 0.19)
    drawing.box("Metal4", x - 0.2, min(y, bus) - 0.2, x + 0.2, max(y, bus) + 0.2)
    drawing.square("Via3", x, bus, 0.19)


def draw():
    kit_library()
    drawing = Drawing()
    tallest = max(device[2] / device[4] for device in SWITCH_WELL + BOTTOM_ROW)
    channel = tallest + 1.6
    router = Router(drawing, channel)
    channel_top = router.bus_y[NETS[-1]] + 0.8

    # sampling switch in its isolated p-well, on a tie at switch_well
    switch_right, switch_well = isolated(drawing, router, SWITCH_WELL, 0.0, 0.0, 1, "SWITCH_WELL")

    # other NMOS below the channel, on a substrate tie at VSS
    left, right, rail_y = row(drawing, router, BOTTOM_ROW, switch_right + 3.5, 0.0, 1, "VSS", "p")
    router.pin("VSS", left + 0.3, rail_y)

    # PMOS above it: xcharge and xconnect in their own well on boost_top
    pmos_tall = max(device[2] / device[4] for device in BOOST_WELL + VDD_WELL)
    base = channel_top + pmos_tall + 1.4
    boost_left, boost_right, boost_rail = row(drawing, router, BOOST_WELL, 0.0, base, -1, "boost_top", "n")
    drawing.box("NWell", boost_left - 0.4, channel_top + 0.3, boost_right + 0.4, base + 2.5)
    router.pin("boost_top", boost_right - 0.3, boost_rail)

    # xrelief in its isolated p-well, on a tie at relief
    inside_left = boost_right + 4.0
    relief_base = channel_top + 0.6 + RELIEF[0][2] / RELIEF[0][4] + 1.6
    relief_right, relief_well = isolated(drawing, router, RELIEF, inside_left, relief_base, -1, "RELIEF")

    # the other PMOS in one well at VDD
    vdd_left, vdd_right, vdd_rail = row(drawing, router, VDD_WELL, relief_right + 3.5, base, -1, "VDD", "n")
    drawing.box("NWell", vdd_left - 0.4, channel_top + 0.3, vdd_right + 0.4, base + 2.5)
    router.pin("VDD", vdd_right - 0.3, vdd_rail)

    # boot capacitor to the left, sample_late's load to the right
    boot_x = -BOOT - 8.0
    capacitor(drawing, router, BOOT, boot_x, channel - BOOT / 2, "boost_top", "boost_bottom",
              {"boost_top": channel + 6.0, "boost_bottom": channel - 4.0})
    late_x = max(right, vdd_right) + 4.0
    capacitor(drawing, router, LATE_CAP, late_x, channel - 2.0, "sample_late", "VSS",
              {"sample_late": channel + 1.5, "VSS": channel - 1.0})

    router.buses()
    return drawing, {"SWITCH_WELL": switch_well, "RELIEF": relief_well}


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/jorsa_bootstrap.gds")
    made, wells = draw()
    made.write(target)
    for net, (length, width) in wells.items():
        print(f"jorsa_bootstrap: isolbox on {net} l={length:g}u w={width:g}u")
