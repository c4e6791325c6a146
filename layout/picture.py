# Layout picture for the documents

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layers shown, drawn purposes only; implants and markers would hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (125, 44)}


def main(gds, png, width=1200, region=None):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))

    # hide every layer that is not listed
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        entry.next()

    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # frame the cell, or the region asked for, with a small margin, at its own aspect ratio
    box = view.active_cellview().cell.dbbox() if region is None else db.DBox(*region)
    box = box.enlarged(0.02 * box.width(), 0.02 * box.height())
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    print(f"picture: {gds} -> {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 7):
        sys.exit("usage: picture.py GDS PNG [X0 Y0 X1 Y1]")
    main(sys.argv[1], sys.argv[2], region=[float(value) for value in sys.argv[3:]] or None)
