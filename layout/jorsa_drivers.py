"""Jorsa bottom-plate drivers, one side, drawn with klayout.db into build/layout/jorsa_drivers.gds."""

import math
import sys
from pathlib import Path

import klayout.db as db

import kit_drawing
from kit_drawing import LAYERS, kit_library


# group, inverter input, NMOS w, PMOS w, PMOS fingers, sized as in ip/jorsa_drivers.sp
# The a halves and the plain groups 32, 8 and 2 start at VREF and take X, the others
# start at VSS and take XB. The two halves of a group are otherwise the same slice, so
# they see the same drive. PMOS fingers stay at 2 um or less.
GROUPS = [
    ("128A", "X", 3.5, 7, 4), ("128B", "XB", 3.5, 7, 4), ("64A", "X", 1.8, 3.6, 2), ("64B", "XB", 1.8, 3.6, 2),
    ("32A", "X", 0.9, 1.8, 1), ("32B", "XB", 0.9, 1.8, 1), ("32", "X", 0.9, 1.8, 1), ("16", "XB", 0.5, 1, 1),
    ("8", "X", 0.3, 0.6, 1), ("4", "XB", 0.3, 0.6, 1), ("2", "X", 0.3, 0.6, 1), ("1", "XB", 0.3, 0.6, 1),
]
SHIFTER_NMOS, SHIFTER_PMOS = 0.5, 0.3

# The array's bottom-plate buses leave it at 1 um pitch (layout/jorsa_cdac.py), so the
# outputs are brought to that pitch, in its order, on the block's upper edge. A slice is
# six bus pitches wide and holds four devices a row at 1.5 um.
BUS_PITCH = 1.0
SLICE = 6.0
DEVICE_PITCH = 1.5
FIRST_DEVICE = 0.34
PIN_START = 5.0

# channel buses of a slice, bottom to top
NETS = ["D", "DB", "X", "XB", "B"]
CHANNEL_PITCH = 0.6

# heights from the bottom edge: rails (bottom, top) and device bases
# NMOS and the input inverters stand on their rails, the VREF PMOS hang from theirs.
VDD_RAIL = (0.5, 1.5)
VDD_BASE = 2.0
VSS_RAIL = (4.2, 5.2)
NMOS_BASE = 5.7
CHANNEL = NMOS_BASE + max(group[2] for group in GROUPS) + 1.3

# the lowest PMOS pin's via pads keep 0.21 um above the top bus
TALLEST_PMOS = max(group[3] / group[4] for group in GROUPS)
PMOS_BASE = math.ceil(10 * (CHANNEL + CHANNEL_PITCH * (len(NETS) - 1) + 1.6 + TALLEST_PMOS)) / 10
VREF_RAIL = (PMOS_BASE + 0.5, PMOS_BASE + 1.5)
FAN_START = VREF_RAIL[1] + 0.4
FAN_PITCH = 0.6



class Drawing(kit_drawing.Drawing):
    def __init__(self):
        super().__init__("jorsa_drivers")

    def pcell(self, name, params, transform):
        """One kit PCell, placed; returns the x centres of its Metal1 strips and its poly fingers."""
        cell = self.place(name, params, transform)

        def boxes(layer):
            index = self.layout.find_layer(*LAYERS[layer])
            return [item.shape().dbox.transformed(item.dtrans()).transformed(transform)
                    for item in cell.begin_shapes_rec(index).each() if item.shape().is_box()]

        strips = sorted({round(box.center().x, 3) for box in boxes("Metal1")})
        polys = sorted(boxes("GatPoly"), key=lambda box: box.left)
        return strips, polys


class Channel:
    """The buses of one slice: every pin reaches its net's bus straight up or down."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.bus_y = {net: CHANNEL + CHANNEL_PITCH * index for index, net in enumerate(NETS)}
        self.reach = {}

    def _extend(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def from_below(self, net, x, y):
        """Metal2 up from a pin under the channel."""
        drawing, bus = self.drawing, self.bus_y[net]
        self._extend(net, x)
        drawing.square("Via1", x, y, 0.19)
        drawing.box("Metal2", x - 0.1, y - 0.15, x + 0.1, bus + 0.15)
        drawing.square("Via2", x, bus, 0.19)

    def stack(self, x, y):
        """Via1 to Via3 on one spot, for a Metal4 drop."""
        drawing = self.drawing
        drawing.square("Via1", x, y, 0.19)
        drawing.box("Metal2", x - 0.1, y - 0.375, x + 0.1, y + 0.375)
        drawing.square("Via2", x, y, 0.19)
        drawing.box("Metal3", x - 0.1, y - 0.375, x + 0.1, y + 0.375)
        drawing.square("Via3", x, y, 0.19)

    def on_metal4(self, net, x, y, start=None):
        """Metal4 between a pin and its bus, from start if the line reaches further."""
        drawing, bus = self.drawing, self.bus_y[net]
        self._extend(net, x)
        self.stack(x, y)
        low = min(bus, y if start is None else start) - 0.15
        drawing.box("Metal4", x - 0.1, low, x + 0.1, max(bus, y) + 0.15)
        drawing.square("Via3", x, bus, 0.19)

    def buses(self):
        for net, (low, high) in self.reach.items():
            y = self.bus_y[net]
            self.drawing.box("Metal3", low - 0.15, y - 0.15, high + 0.15, y + 0.15)


def mos(drawing, kind, width, fingers, x, base, facing):
    """One transistor, its gates joined beyond the active on the channel side.

    facing is +1 when the channel is above. Returns the gate pin, the drain pin (the
    strips toward the channel, joined) and the source strips, which run into the rail.
    """
    finger = width / fingers
    transform = db.DCplxTrans(1, 0, facing < 0, x, base)
    strips, polys = drawing.pcell(kind, {"w": f"{width:g}u", "l": "0.13u", "ng": fingers}, transform)

    def y(local):
        return base + facing * local

    # gates, contacted left of the active
    pad = x - 0.38
    drawing.box("GatPoly", pad - 0.15, y(finger + 0.18), polys[-1].right, y(finger + 0.48))
    drawing.square("Cont", pad, y(finger + 0.33), 0.16)
    drawing.box("Metal1", pad - 0.13, y(finger + 0.08), pad + 0.13, y(finger + 0.58))

    # drain strips joined on the channel side
    sources, drains = strips[0::2], strips[1::2]
    for strip in drains:
        drawing.box("Metal1", strip - 0.08, y(finger - 0.1), strip + 0.08, y(finger + 1.0))
    drawing.box("Metal1", drains[0] - 0.15, y(finger + 0.7), drains[-1] + 0.15, y(finger + 1.0))
    return (pad, y(finger + 0.33)), (drains[0], y(finger + 0.85)), sources


def rail(drawing, net, low, high, x1, x2, kind, stacks):
    """A tie under a Metal1 rail, with a Metal3 strap above it joined at stacks."""
    drawing.box("Activ", x1, low + 0.1, x2, high - 0.1)
    if kind == "p":
        drawing.box("pSD", x1 - 0.1, low, x2 + 0.1, high)
    drawing.box("Metal1", x1, low, x2, high)
    centre = (low + high) / 2
    for step in range(int((x2 - x1 - 0.3) / 0.36)):
        for row in (-0.2, 0.2):
            drawing.square("Cont", x1 + 0.3 + step * 0.36, centre + row, 0.16)
    drawing.box("Metal3", x1, low, x2, high)
    for x in stacks:
        drawing.square("Via1", x, centre, 0.19)
        drawing.square("Metal2", x, centre, 0.45)
        drawing.square("Via2", x, centre, 0.19)
    drawing.label("Metal3", net, x1 + 0.5, centre)


def draw_slice(drawing, index, group):
    name, gate_net, nmos_w, pmos_w, pmos_fingers = group
    left = index * SLICE
    channel = Channel(drawing)
    column = [left + FIRST_DEVICE + DEVICE_PITCH * k for k in range(4)]

    # NMOS on the VSS rail: the level shifter's input and pull-downs, and the driver's pull-down
    nmos = [("D", "DB", 0.3), ("D", "XB", SHIFTER_NMOS), ("DB", "X", SHIFTER_NMOS), (gate_net, "B", nmos_w)]
    drains = {}
    for x, (gate, drain, width) in zip(column, nmos):
        gate_pin, drain_pin, sources = mos(drawing, "nmos", width, 1, x, NMOS_BASE, 1)
        for strip in sources:
            drawing.box("Metal1", strip - 0.08, NMOS_BASE + 0.1, strip + 0.08, VSS_RAIL[1] - 0.1)
        channel.from_below(gate, *gate_pin)
        channel.from_below(drain, *drain_pin)
        drains[drain] = drain_pin

    # The driver's drain runs on up from its bus to the fan-out, on the same Metal2.
    riser = drains["B"][0]

    # PMOS hanging from the VREF rail: the cross-coupled pair and the driver's pull-up
    pmos = [("X", "XB", SHIFTER_PMOS, 1), ("XB", "X", SHIFTER_PMOS, 1), (gate_net, "B", pmos_w, pmos_fingers)]
    for x, (gate, drain, width, fingers) in zip(column, pmos):
        gate_pin, drain_pin, sources = mos(drawing, "pmos", width, fingers, x, PMOS_BASE, -1)
        for strip in sources:
            drawing.box("Metal1", strip - 0.08, PMOS_BASE - 0.1, strip + 0.08, VREF_RAIL[0] + 0.1)
        channel.on_metal4(gate, *gate_pin)
        channel.on_metal4(drain, *drain_pin)

    # input inverter on VDD; D comes in from the lower edge on Metal4
    x = left + FIRST_DEVICE + 0.5
    gate_pin, drain_pin, sources = mos(drawing, "pmos", 0.6, 1, x, VDD_BASE, 1)
    for strip in sources:
        drawing.box("Metal1", strip - 0.08, VDD_BASE + 0.1, strip + 0.08, VDD_RAIL[1] - 0.1)
    channel.on_metal4("D", *gate_pin, start=0.0)
    channel.on_metal4("DB", *drain_pin)
    drawing.label("Metal4", "D" + name, gate_pin[0], 0.2)

    channel.buses()
    return riser


def draw():
    kit_library()
    drawing = Drawing()
    risers = [draw_slice(drawing, index, group) for index, group in enumerate(GROUPS)]
    right = len(GROUPS) * SLICE

    # fan-out to the array's bus pitch: one Metal3 track per output, then Metal2 up to the edge
    top = FAN_START + FAN_PITCH * len(GROUPS) + 0.4
    for index, (group, riser) in enumerate(zip(GROUPS, risers)):
        track = FAN_START + FAN_PITCH * (len(GROUPS) - 1 - index)
        pin = PIN_START + BUS_PITCH * index
        drawing.box("Metal2", riser - 0.1, CHANNEL + CHANNEL_PITCH * NETS.index("B"), riser + 0.1, track + 0.15)
        drawing.square("Via2", riser, track, 0.19)
        drawing.box("Metal3", min(riser, pin) - 0.15, track - 0.15, max(riser, pin) + 0.15, track + 0.15)
        drawing.square("Via2", pin, track, 0.19)
        drawing.box("Metal2", pin - 0.1, track - 0.15, pin + 0.1, top)
        drawing.label("Metal2", "B" + group[0], pin, top - 0.2)

    # rails, with their straps joined clear of the outputs' Metal2
    x1, x2 = -0.8, right
    every = [left + offset for left in range(0, int(right), int(SLICE)) for offset in (0.6, 2.1, 3.6, 5.1)]
    clear = [x for x in every if all(abs(x - riser) > 0.6 for riser in risers)]
    rail(drawing, "VDD", *VDD_RAIL, x1, x2, "n", every)
    rail(drawing, "VSS", *VSS_RAIL, x1, x2, "p", every)
    rail(drawing, "VREF", *VREF_RAIL, x1, x2, "n", clear)

    # wells: VDD under the input inverters, VREF under the level shifters' pair and the pull-ups
    drawing.box("NWell", x1 - 0.3, VDD_RAIL[0] - 0.4, x2 + 0.3, VDD_BASE + 0.6 + 0.35)
    drawing.box("NWell", x1 - 0.3, PMOS_BASE - TALLEST_PMOS - 0.35, x2 + 0.3, VREF_RAIL[1] + 0.4)

    # one pSD over the VREF row, since the PCells' own leave gaps under 0.31 um between slices
    drawing.box("pSD", x1, PMOS_BASE - TALLEST_PMOS - 0.3, x2, PMOS_BASE + 0.3)
    return drawing


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/jorsa_drivers.gds")
    draw().write(target)
