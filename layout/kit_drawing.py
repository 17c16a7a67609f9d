"""Layers, kit PCells and plain shapes shared by the block layout scripts."""

import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = 25


def kit_library():
    """The kit's PCells, which register themselves with KLayout on import."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(LAYERS[layer][0], TEXT)).insert(db.DText(text, x, y))

    def place(self, name, params, transform):
        """One kit PCell, placed; returns the cell."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return cell

    def pcell(self, name, params, transform):
        """One kit PCell, placed; returns its shapes by layer in the top cell's frame."""
        cell = self.place(name, params, transform)
        shapes = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            boxes = [item.shape().dbox.transformed(item.dtrans()).transformed(transform)
                     for item in cell.begin_shapes_rec(index).each() if item.shape().is_box()]
            if boxes:
                shapes[(info.layer, info.datatype)] = boxes
        return shapes


    def write(self, path):
        """Flattened, as Magic extracts it, into path."""
        self.top.flatten(True)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
