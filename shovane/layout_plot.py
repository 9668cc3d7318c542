"""PNG of a drawn cell, with the kit's layer colours. Needs the klayout module."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE_PX = 900


def plot(gds, png, layer_properties):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = SIZE_PX / max(box.width(), box.height())
    width_px = max(1, round(scale * box.width()))
    height_px = max(1, round(scale * box.height()))
    view.save_image(str(png), width_px, height_px)


def main(argv):
    if len(argv) != 3:
        print("usage: python -m shovane.layout_plot CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"no layout at {gds}; run make layout first", file=sys.stderr)
        return 1
    layer_properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layer_properties.is_file():
        print(f"no layer properties at {layer_properties}", file=sys.stderr)
        return 1
    plot(gds, png, layer_properties)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
