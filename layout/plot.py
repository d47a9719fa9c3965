"""PNG of a drawn cell from its GDS, in the kit's layer colours (make layout-plot)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# nwell, diffusion and tap, poly, li, met1 to met4, MIM top plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, cell, target, width):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SystemExit(f"{gds} cannot be read: {error}")
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} holds no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise SystemExit(f"{cell} in {gds} is empty")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.active_cellview().cell_name = cell
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = round(width * (box.height() + 2) / (box.width() + 2))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    if not layer_properties().is_file():
        raise SystemExit(f"the kit's layer properties are missing: {layer_properties()}")
    if not Path(args.gds).is_file():
        raise SystemExit(f"no GDS at {args.gds}; run make layout")
    render(args.gds, args.cell, args.png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
