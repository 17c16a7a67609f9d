"""Pictures of the drawn blocks for the documents, in doc/plots/."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS_FILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {
    "cdac": {"1/0", "30/0", "67/0", "36/0", "126/0", "134/0"},
    "bootstrap": {"1/0", "5/0", "8/0", "30/0", "31/0", "32/0", "36/0", "126/0"},
    "comparator": {"1/0", "5/0", "8/0", "10/0", "30/0", "31/0", "36/0", "50/0", "126/0"},
    "drivers": {"1/0", "5/0", "8/0", "10/0", "30/0", "31/0", "50/0"},
}


def plot(gds, png, shown, width=900, height=560):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS_FILE))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0] in shown
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    block, gds, png = sys.argv[1:4]
    plot(Path(gds), Path(png), SHOWN[block])
