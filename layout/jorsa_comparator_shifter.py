"""Jorsa comparator output level shifter, drawn with klayout.db into build/layout/jorsa_comparator_shifter.gds."""

import sys
from pathlib import Path

import klayout.db as db

import kit_drawing
from kit_drawing import LAYERS, kit_library


# D side left of the axis, DB side its mirror, each a pull-down under its pull-up, at the
# schematic's sizes; heights above the DVSS rail's lower edge (um)
DOWN = dict(w=1.2, l=0.13)
UP = dict(w=0.3, l=0.13)
COLUMN = 0.6
DOWN_BASE = 2.1
CROSS = (4.4, 4.9)
UP_BASE = 6.03
HALF = 2.0



class Drawing(kit_drawing.Drawing):
    def __init__(self):
        super().__init__("jorsa_comparator_shifter")

    def mos(self, kind, size, x, y, flipped):
        """A single-finger MOS PCell with its lower left active corner at (x, y)."""
        params = {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "ng": 1}
        self.place(kind, params, db.DCplxTrans(1, 0, flipped, x, y))


def tie_rail(drawing, y, kind):
    """A substrate (p) or well (n) tie under a Metal1 rail across the cell."""
    drawing.box("Activ", -HALF, y + 0.05, HALF, y + 0.55)
    if kind == "p":
        drawing.box("pSD", -HALF - 0.1, y - 0.05, HALF + 0.1, y + 0.65)
    drawing.box("Metal1", -HALF, y, HALF, y + 0.6)
    for step in range(int((2 * HALF - 0.3) / 0.36)):
        drawing.square("Cont", -HALF + 0.3 + step * 0.36, y + 0.3, 0.16)


def half(drawing, side):
    """One side's pull-down and pull-up, with the pull-up's gate taken across to the other column."""
    width = UP["l"] + 0.68
    inner, outer = side * COLUMN, side * (COLUMN + 0.51)
    left = min(inner, outer) - 0.15
    pad = side * (COLUMN + 0.51 + 0.15 + 0.38)

    # pull-down
    drawing.mos("nmos", DOWN, left, DOWN_BASE, False)
    top = DOWN_BASE + DOWN["w"]
    drawing.box("GatPoly", pad + side * 0.15, top + 0.18, side * (COLUMN + 0.255) - side * DOWN["l"] / 2, top + 0.48)
    drawing.square("Cont", pad, top + 0.33, 0.16)
    drawing.box("Metal1", pad - 0.13, top + 0.08, pad + 0.13, top + 0.58)
    drawing.box("Metal1", outer - 0.08, DOWN_BASE + 0.1, outer + 0.08, 0.5)

    # pull-up
    drawing.mos("pmos", UP, left, UP_BASE, True)
    bottom = UP_BASE - UP["w"]
    drawing.box("GatPoly", pad + side * 0.15, bottom - 0.48, side * (COLUMN + 0.255) - side * UP["l"] / 2, bottom - 0.18)
    drawing.square("Cont", pad, bottom - 0.33, 0.16)
    drawing.box("Metal1", pad - 0.13, bottom - 0.58, pad + 0.13, bottom - 0.08)
    drawing.box("Metal1", outer - 0.08, UP_BASE - 0.1, outer + 0.08, UP_BASE + 1.6)

    # drains joined in the column
    drawing.box("Metal1", inner - 0.08, top - 0.1, inner + 0.08, bottom + 0.1)

    # The pull-up's gate crosses to the other column on Metal2, the D side's on the higher wire.
    cross = CROSS[1] if side < 0 else CROSS[0]
    drawing.square("Via1", pad, bottom - 0.33, 0.19)
    drawing.box("Metal2", pad - 0.1, cross - 0.1, pad + 0.1, bottom - 0.33 + 0.15)
    drawing.box("Metal2", pad + side * 0.1, cross - 0.1, -inner - side * 0.15, cross + 0.1)
    drawing.box("Metal1", -inner - 0.15, cross - 0.2, -inner + 0.15, cross + 0.2)
    drawing.square("Via1", -inner, cross, 0.19)
    return pad, top + 0.33


def draw():
    kit_library()
    drawing = Drawing()
    for side, (gate, drain) in ((-1, ("D", "XB")), (1, ("DB", "X"))):
        pad, pad_y = half(drawing, side)
        drawing.label("Metal1", gate, pad, pad_y)
        drawing.label("Metal1", drain, side * COLUMN, DOWN_BASE + DOWN["w"] + 0.3)

    tie_rail(drawing, 0, "p")
    drawing.label("Metal1", "DVSS", 0, 0.3)
    rail = UP_BASE + 1.5
    tie_rail(drawing, rail, "n")
    drawing.label("Metal1", "DVDD", 0, rail + 0.3)
    drawing.box("NWell", -HALF - 0.4, UP_BASE - UP["w"] - 0.8, HALF + 0.4, rail + 1.0)
    return drawing


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/jorsa_comparator_shifter.gds")
    draw().write(target)
