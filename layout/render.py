"""Render build/gds/ota.gds to doc/ota_layout.png with the kit's KLayout layer colours. Run with $PYTHON_EXE."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# implants and markers hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (125, 44), (86, 20), (95, 20), (66, 13), (235, 4)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/ota.gds")
    parser.add_argument("--out", default="doc/ota_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "2")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
