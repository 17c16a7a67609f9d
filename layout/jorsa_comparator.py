"""Jorsa StrongARM comparator, drawn with klayout.db into build/layout/jorsa_comparator.gds."""

import sys
from pathlib import Path

import klayout.db as db

import kit_drawing
from kit_drawing import LAYERS, kit_library


# The P side is drawn left of the axis at x = 0 and the N side is its mirror image.
MIRROR = {"INP": "INN", "pairp": "pairn", "latchp": "latchn", "decidedp": "decidedn", "setlow": "resetlow",
          "setstack": "resetstack", "OUT": "OUTB"}
MIRROR |= {value: key for key, value in MIRROR.items()}
LOCAL = {"setstack", "resetstack"}

# Latch columns of the P side from the axis outward, each an NMOS under its PMOS, as name, w, l,
# fingers, strips and gates from the axis outward. Sizes are the schematic's, and devices named
# together share one diffusion.
COLUMNS = [
    (("xlatchnp", 3, 0.26, 1, ["latchp", "pairp"], ["latchn"]),
     ("xlatchpp", 1.5, 0.13, 1, ["latchp", "VDD"], ["latchn"])),
    (None, ("xprelp xprepp", 1.2, 0.13, 2, ["latchp", "VDD", "pairp"], ["CLK", "CLK"])),
    (("xbufferp1n", 1, 0.13, 1, ["VSS", "decidedp"], ["latchp"]),
     ("xbufferp1p", 0.5, 0.13, 1, ["VDD", "decidedp"], ["latchp"])),
    (("xbufferp2n", 1, 0.13, 1, ["VSS", "setlow"], ["decidedp"]),
     ("xbufferp2p", 1, 0.13, 1, ["VDD", "setlow"], ["decidedp"])),
    (("xsetn xsetfeedbackn", 2, 0.13, 2, ["OUT", "setstack", "VSS"], ["setlow", "OUTB"]),
     ("xsetp xsetfeedbackp", 2, 0.13, 2, ["VDD", "OUT", "VDD"], ["setlow", "OUTB"])),
]
LATCH_CENTRE = 1.3
COLUMN_GAP = 1.0

# heights in the gap between NMOS and PMOS, above the NMOS tops
GAP = 2.2
LINK = 0.95
CROSS = (0.95, 1.55)

# Input pair, one PCell a row: dummy, two fingers of one input, two of the other, dummy.
# At ss_cold a 1.25 um finger conducts about 30 % less than the schematic's single 5 um
# device at the same gate voltage (narrow-width effect), which slows the integration.
PAIR = dict(w=7.5, l=0.4, fingers=6)
PAIR_PITCH = 0.78
TAIL = dict(w=4, l=0.13, fingers=4)

# core heights above the bottom rail's lower edge (um)
TAIL_BASE = 2.1
TAIL_BAR = 4.2
ROW_B = 5.8
GAP_VIA_B, GAP_TRACK_N, GAP_TRACK_P, GAP_VIA_T = (ROW_B + PAIR["w"] / PAIR["fingers"] + 0.35 + 0.55 * step
                                                  for step in range(4))
ROW_T = GAP_VIA_T + 0.35
CAP = 2.5
RAIL_WIDTH = 0.6


def extent(device):
    """Width of a device's active."""
    _, _, length, fingers, _, _ = device
    return fingers * (length + 0.38) + 0.3


def column_centres():
    centres, edge = [], None
    for devices in COLUMNS:
        half = max(extent(device) for device in devices if device) / 2
        centres.append(LATCH_CENTRE if edge is None else edge + COLUMN_GAP + half)
        edge = centres[-1] + half
    return centres


# The pair's drain climbs to the precharge's outer strip, outside it run the inputs, then the MIM.
PAIR_RISER = column_centres()[1] + 0.51
INPUT_SIDE = PAIR_RISER + 0.65
CAP_ISLAND = INPUT_SIDE + 0.8



def side_net(net, side):
    return net if side < 0 else MIRROR.get(net, net)


class Drawing(kit_drawing.Drawing):
    def __init__(self):
        super().__init__("jorsa_comparator")

    def mos(self, kind, width, length, fingers, x, y, flipped=False):
        """A MOS PCell with its lower left active corner at (x, y); returns strip and gate centres, left to right."""
        params = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}
        shapes = self.pcell(kind, params, db.DCplxTrans(1, 0, flipped, x, y))
        strips = sorted({round(box.center().x, 3) for box in shapes[LAYERS["Metal1"]]})
        gates = sorted({round(box.center().x, 3) for box in shapes[LAYERS["GatPoly"]]})
        return strips, gates

    def stack(self, x, y, low, high):
        """Vias from Metal low up to Metal high at one point, with a landing on each metal between."""
        vias = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}
        for metal in range(low, high):
            self.square(vias[metal], x, y, 0.19)
            if metal > low:
                self.box(f"Metal{metal}", x - 0.1, y - 0.375, x + 0.1, y + 0.375)


def tie_rail(drawing, x1, x2, y1, y2, kind):
    """A substrate (p) or well (n) tie under a Metal1 rail."""
    drawing.box("Activ", x1, y1 + 0.05, x2, y2 - 0.05)
    if kind == "p":
        drawing.box("pSD", x1 - 0.1, y1 - 0.05, x2 + 0.1, y2 + 0.05)
    drawing.box("Metal1", x1, y1, x2, y2)
    for step in range(int((x2 - x1 - 0.3) / 0.36)):
        drawing.square("Cont", x1 + 0.3 + step * 0.36, (y1 + y2) / 2, 0.16)


def gate_contact(drawing, x, y):
    drawing.square("Cont", x, y, 0.16)
    drawing.box("Metal1", x - 0.13, y - 0.25, x + 0.13, y + 0.25)


def column(drawing, side, centre, devices, top, rails, taps):
    """One latch column: the NMOS with its top at top, the PMOS GAP above it, gates contacted between.

    Records in taps where each signal reaches the link height, and returns the gate pads by net.
    """
    half = max(extent(device) for device in devices if device) / 2
    bottom = top + GAP
    pads = {}
    for device, facing, kind in zip(devices, (1, -1), ("nmos", "pmos")):
        if device is None:
            continue
        _, width, length, fingers, strip_nets, gate_nets = device
        finger = width / fingers
        edge = top if facing > 0 else bottom
        inner = centre - half
        left = side * inner if side > 0 else -inner - extent(device)
        strips, gates = drawing.mos(kind, width, length, fingers, left, edge - facing * finger, facing < 0)
        if side < 0:
            strips, gates = strips[::-1], gates[::-1]

        def gap(local):
            return edge + facing * local

        # gate contacts beyond the inner end, and beyond the outer end for a second gate
        groups = []
        for index, net in enumerate(gate_nets):
            if groups and groups[-1][0] == net:
                groups[-1][1].append(index)
            else:
                groups.append((net, [index]))
        for number, (net, members) in enumerate(groups):
            outward = 1 if number == 0 else -1
            pad = side * (centre - half - 0.38 if number == 0 else centre + half + 0.38)
            far = gates[members[-1] if number == 0 else members[0]] + outward * side * length / 2
            drawing.box("GatPoly", pad - outward * side * 0.15, gap(0.18), far, gap(0.48))
            gate_contact(drawing, pad, gap(0.33))
            pads.setdefault(side_net(net, side), []).append((pad, gap(0.33)))

        # supplies to their rails, signals into the gap, the pair's drain to its riser
        for x, net in zip(strips, strip_nets):
            if net in rails:
                drawing.box("Metal1", x - 0.08, edge - facing * (finger - 0.1), x + 0.08, rails[net])
            elif net == "pairp":
                reach = edge - facing * (finger + 0.35) if kind == "nmos" else gap(0.55)
                drawing.box("Metal1", x - 0.08, edge, x + 0.08, reach)
                taps.setdefault((side_net(net, side), side, kind), []).append(x)
            elif net not in LOCAL:
                drawing.box("Metal1", x - 0.08, gap(-0.1), x + 0.08, top + LINK + facing * 0.13)
                taps.setdefault((side_net(net, side), side), []).append(x)

    # an input on both devices is one Metal1 column between their pads
    for net, ends in pads.items():
        if len(ends) == 2:
            (x, low), (_, high) = ends
            drawing.box("Metal1", x - 0.13, low - 0.25, x + 0.13, high + 0.25)
            taps.setdefault((net, side), []).append(x)
    return pads


def latch(drawing, top, rails):
    """Both sides' latch columns and their wiring; returns the height of CLK and the top of the pair's riser."""
    bottom = top + GAP
    link = top + LINK
    taps, pads = {}, {}
    centres = column_centres()
    for side in (-1, 1):
        for centre, devices in zip(centres, COLUMNS):
            for net, ends in column(drawing, side, centre, devices, top, rails, taps).items():
                pads.setdefault(net, []).extend(ends)

    # each side's signals joined on Metal1 at the link height
    for key, xs in taps.items():
        if len(key) == 2 and len(xs) > 1:
            drawing.box("Metal1", min(xs) - 0.15, link - 0.13, max(xs) + 0.15, link + 0.13)

    # The latch inputs cross the axis on Metal2, latchn on the lower wire.
    for net, height in zip(("latchn", "latchp"), CROSS):
        gate = next(x for x, _ in pads[net] if abs(x) < LATCH_CENTRE)
        drain = min(taps[(net, 1 if gate < 0 else -1)], key=abs)
        y = top + height
        drawing.box("Metal2", min(gate, drain) - 0.15, y - 0.1, max(gate, drain) + 0.15, y + 0.1)
        for x in (gate, drain):
            drawing.box("Metal1", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
            drawing.square("Via1", x, y, 0.19)

    # pair's drain under the latch NMOS and up to the precharge
    for side in (-1, 1):
        net = side_net("pairp", side)
        sources, riser = taps[(net, side, "nmos")], taps[(net, side, "pmos")][0]
        y = top - COLUMNS[0][0][1] / COLUMNS[0][0][3] - 0.35
        drawing.box("Metal1", min(sources + [riser]) - 0.15, y - 0.13, max(sources + [riser]) + 0.15, y + 0.13)
        drawing.square("Via1", riser, y, 0.19)
        drawing.box("Metal1", riser - 0.15, bottom - 0.55, riser + 0.15, bottom - 0.15)
        drawing.square("Via1", riser, bottom - 0.35, 0.19)

    # CLK across the gap on Metal3 to both precharge pads
    clock = pads["CLK"]
    clock_y = clock[0][1]
    for x, y in clock:
        drawing.stack(x, y, 1, 3)
    drawing.box("Metal3", min(x for x, _ in clock) - 0.15, clock_y - 0.15, max(x for x, _ in clock) + 0.15,
                clock_y + 0.15)
    drawing.label("Metal3", "CLK", min(x for x, _ in clock), clock_y)

    # outputs over the VDD rail, each SR half's drain with the other half's feedback gate
    rail_top = rails["VDD"] + RAIL_WIDTH - 0.1
    for net, side, height in (("OUT", -1, 0.6), ("OUTB", 1, 1.3)):
        drain = max(taps[(net, side)], key=abs)
        gate = max((x for x, _ in pads[net]), key=abs)
        y = rail_top + height
        drawing.square("Via1", drain, link, 0.19)
        drawing.square("Via1", gate, bottom - 0.33, 0.19)
        for x, low in ((drain, link), (gate, bottom - 0.33)):
            drawing.box("Metal2", x - 0.1, low - 0.15, x + 0.1, y + 0.15)
            drawing.square("Via2", x, y, 0.19)
        drawing.box("Metal3", min(drain, gate) - 0.15, y - 0.15, max(drain, gate) + 0.15, y + 0.15)
        drawing.label("Metal3", net, drain, y)
    return clock_y, bottom - 0.35


def input_pair(drawing, clock_top, riser_top, port):
    """Two rows of the input pair in common centroid, the tail device under them, and their wiring."""
    half = (PAIR["fingers"] * PAIR_PITCH + 0.3) / 2
    finger = PAIR["w"] / PAIR["fingers"]
    # The lower row's gates are contacted 1 um out, so that the input track with the stub
    # (below) runs over gate poly rather than under the drains.
    rows = {
        # base, side and distance of the gate contacts, strips and gates left to right
        "B": (ROW_B, -1, 1.0, ["tail", "tail", "pairn", "tail", "pairp", "tail", "tail"],
              ["tail", "INN", "INN", "INP", "INP", "tail"]),
        "T": (ROW_T, 1, 0.5, ["tail", "tail", "pairp", "tail", "pairn", "tail", "tail"],
              ["tail", "INP", "INP", "INN", "INN", "tail"]),
    }
    pads = {}
    for name, (base, facing, reach, strip_nets, gate_nets) in rows.items():
        strips, gates = drawing.mos("nmos", PAIR["w"], PAIR["l"], PAIR["fingers"], -half, base)
        edge = base + finger if facing > 0 else base
        contact = edge + facing * reach

        # each input's two fingers joined, dummies tied to the tail
        for first in range(1, 5, 2):
            x1, x2 = gates[first] - PAIR["l"] / 2, gates[first + 1] + PAIR["l"] / 2
            drawing.box("GatPoly", x1, contact - 0.15, x2, contact + 0.15)
            for x in (gates[first], gates[first + 1]):
                drawing.box("GatPoly", x - PAIR["l"] / 2, edge, x + PAIR["l"] / 2, contact)
            middle = (gates[first] + gates[first + 1]) / 2
            gate_contact(drawing, middle, contact)
            pads[(name, gate_nets[first])] = middle
        for dummy, strip in ((0, 0), (5, 6)):
            x = gates[dummy]
            drawing.box("GatPoly", x - PAIR["l"] / 2, edge, x + PAIR["l"] / 2, contact + facing * 0.22)
            drawing.square("Cont", x, contact, 0.16)
            inner = strips[strip + 1 if dummy == 0 else strip - 1]
            drawing.box("Metal1", min(strips[strip], inner) - 0.08, contact - 0.2,
                        max(strips[strip], inner) + 0.08, contact + 0.2)
            for tied in (strips[strip], inner):
                drawing.box("Metal1", tied - 0.08, edge, tied + 0.08, contact)

        # drains into the gap on short Metal1 jogs
        for x, net in zip(strips, strip_nets):
            if net == "tail":
                continue
            outward = (1 if x > 0 else -1) * (0.25 if name == "T" else -0.25)
            via_y = GAP_VIA_T if name == "T" else GAP_VIA_B
            near = ROW_T if name == "T" else ROW_B + finger
            drawing.box("Metal1", x - 0.08, near, x + 0.08, via_y)
            drawing.box("Metal1", min(x, x + outward) - 0.15, via_y - 0.13,
                        max(x, x + outward) + 0.15, via_y + 0.13)
            drawing.square("Via1", x + outward, via_y, 0.19)
            track = GAP_TRACK_P if net == "pairp" else GAP_TRACK_N
            drawing.box("Metal2", x + outward - 0.1, min(via_y, track) - 0.15,
                        x + outward + 0.1, max(via_y, track) + 0.15)
            drawing.square("Via2", x + outward, track, 0.19)

    # tail strips run through the gap and down to the tail bar
    for x, net in zip(strips, rows["T"][3]):
        if net == "tail":
            drawing.box("Metal1", x - 0.08, TAIL_BAR, x + 0.08, ROW_T)
    drawing.box("Metal1", strips[0] - 0.08, TAIL_BAR - 0.15, strips[-1] + 0.08, TAIL_BAR + 0.15)

    # tail device, its drains up to the bar, CLK contacted on the axis
    tail_finger = TAIL["w"] / TAIL["fingers"]
    tail_half = (TAIL["fingers"] * (TAIL["l"] + 0.38) + 0.3) / 2
    strips, gates = drawing.mos("nmos", TAIL["w"], TAIL["l"], TAIL["fingers"], -tail_half, TAIL_BASE)
    top = TAIL_BASE + tail_finger
    for index, x in enumerate(strips):
        if index % 2:
            drawing.box("Metal1", x - 0.08, top - 0.1, x + 0.08, TAIL_BAR)
        else:
            drawing.box("Metal1", x - 0.08, TAIL_BASE + 0.1, x + 0.08, RAIL_WIDTH - 0.1)
    for x in gates:
        drawing.box("GatPoly", x - TAIL["l"] / 2, top, x + TAIL["l"] / 2, top + 0.4)
    drawing.box("GatPoly", gates[0] - TAIL["l"] / 2, top + 0.35, gates[-1] + TAIL["l"] / 2, top + 0.65)
    clock_y = top + 0.5
    gate_contact(drawing, 0, clock_y)
    drawing.stack(0, clock_y, 1, 4)
    drawing.box("Metal4", -0.1, clock_y - 0.15, 0.1, clock_top + 0.15)
    drawing.square("Via3", 0, clock_top, 0.19)

    # the pair's drains cross in the gap and leave sideways on Metal3
    cross = 0.53 + 0.15
    drawing.box("Metal3", -CAP_ISLAND - 0.45, GAP_TRACK_P - 0.15, cross, GAP_TRACK_P + 0.15)
    drawing.box("Metal3", -cross, GAP_TRACK_N - 0.15, CAP_ISLAND + 0.45, GAP_TRACK_N + 0.15)

    # Each input reaches its upper-row gates on its own side and its lower-row gates across the
    # axis. The lower tracks differ in height, so the input whose track is higher takes the
    # difference back in its stub, and both inputs have the same length of each metal.
    low = {"INP": pads[("B", "INP")], "INN": pads[("B", "INN")]}
    contact_b = ROW_B - rows["B"][2]
    contact_t = ROW_T + finger + 0.5
    for net, side, track in (("INP", -1, contact_b), ("INN", 1, contact_b + 0.6)):
        x = low[net]
        drawing.square("Via1", x, contact_b, 0.19)
        drawing.box("Metal2", x - 0.1, contact_b - 0.375, x + 0.1, max(track + 0.15, contact_b + 0.375))
        drawing.square("Via2", x, track, 0.19)
        drawing.box("Metal3", side * (INPUT_SIDE + 0.15), track - 0.15, x - side * 0.15, track + 0.15)
        drawing.stack(side * INPUT_SIDE, track, 2, 3)
        drawing.box("Metal2", side * INPUT_SIDE - 0.1, track - 0.15, side * INPUT_SIDE + 0.1, contact_t + 0.15)
        drawing.stack(side * INPUT_SIDE, contact_t, 2, 3)
        x = pads[("T", net)]
        drawing.stack(x, contact_t, 1, 3)
        drawing.box("Metal3", side * port, contact_t - 0.15, x - side * 0.15, contact_t + 0.15)
        drawing.label("Metal3", net, side * (port - 0.3), contact_t)

    # the drains up past the latch NMOS sources to the precharge
    for side, track in ((-1, GAP_TRACK_P), (1, GAP_TRACK_N)):
        x = side * PAIR_RISER
        drawing.square("Via2", x, track, 0.19)
        drawing.box("Metal2", x - 0.1, track - 0.15, x + 0.1, riser_top + 0.15)


def integration_caps(drawing, strap):
    """The integration MIMs left and right of the pair, top plates on the drains' tracks, bottom plates on VSS."""
    middle = (GAP_TRACK_N + GAP_TRACK_P) / 2
    for side, track in ((-1, GAP_TRACK_P), (1, GAP_TRACK_N)):
        island = side * CAP_ISLAND
        plate_edge = CAP_ISLAND + 0.5 + 0.24
        near = side * (plate_edge + 0.6)
        mim_left = min(near, near + side * CAP)
        drawing.pcell("cmim", {"w": f"{CAP:g}u", "l": f"{CAP:g}u"},
                      db.DCplxTrans(1, 0, False, mim_left, middle - CAP / 2))

        # top plate out on TopMetal1 to a Metal5 island, down onto the drain's track
        drawing.box("Metal5", island - 0.5, middle - 0.55, island + 0.5, middle + 0.55)
        drawing.square("TopVia1", island - side * 0.1, middle, 0.42)
        drawing.box("TopMetal1", near + side * 0.6, middle - 0.82, island - side * 0.75, middle + 0.82)
        drawing.square("Via4", island + side * 0.3, track, 0.19)
        drawing.square("Metal4", island + side * 0.3, track, 0.4)
        drawing.square("Via3", island + side * 0.3, track, 0.19)

        # bottom plate to the VSS strap
        drawing.square("Via4", side * strap, middle - CAP / 2 - 0.3, 0.19)


def draw():
    kit_library()
    drawing = Drawing()
    finger = PAIR["w"] / PAIR["fingers"]
    latch_rail = ROW_T + finger + 0.5 + 0.55
    top = latch_rail + RAIL_WIDTH + 1.5 + max(n[1] / n[3] for n, _ in COLUMNS if n)
    supply_rail = top + GAP + max(p[1] / p[3] for _, p in COLUMNS) + 1.5
    strap = CAP_ISLAND + 0.74 + 0.6 + CAP + 0.6 - 0.3
    centres = column_centres()
    half = max(centres[-1] + extent(COLUMNS[-1][1]) / 2 + 0.9, strap + 0.6)

    rails = {"VSS": latch_rail + RAIL_WIDTH - 0.1, "VDD": supply_rail + 0.1}
    clock_y, riser_top = latch(drawing, top, rails)
    input_pair(drawing, clock_y, riser_top, half)
    integration_caps(drawing, strap)

    # VSS under the core and under the latch NMOS, joined by a Metal4 strap at each side
    for y in (0, latch_rail):
        tie_rail(drawing, -half, half, y, y + RAIL_WIDTH, "p")
        for side in (-1, 1):
            drawing.stack(side * strap, y + RAIL_WIDTH / 2, 1, 4)
    for side in (-1, 1):
        drawing.box("Metal4", side * strap - 0.2, RAIL_WIDTH / 2 - 0.2, side * strap + 0.2,
                    latch_rail + RAIL_WIDTH / 2 + 0.2)
    drawing.label("Metal1", "VSS", 0, RAIL_WIDTH / 2)

    # VDD rail above the PMOS, and the well that holds them
    tie_rail(drawing, -half, half, supply_rail, supply_rail + RAIL_WIDTH, "n")
    drawing.box("NWell", -half - 0.4, top + 1.2, half + 0.4, supply_rail + RAIL_WIDTH + 0.4)
    drawing.label("Metal1", "VDD", 0, supply_rail + RAIL_WIDTH / 2)
    return drawing


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/jorsa_comparator.gds")
    draw().write(target)
