"""Picture of the drawn CSA core, rendered by KLayout's Python module from the GDS that layout/csa_core.tcl writes."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour, stipple; drawn bottom to top
LAYERS = [
    ("nwell", 64, 20, 0x8c8cff, 1),
    ("diff", 65, 20, 0x00cc66, 5),
    ("tap", 65, 44, 0x00cc66, 8),
    ("poly", 66, 20, 0xff0000, 5),
    ("li1", 67, 20, 0xffaaff, 9),
    ("met1", 68, 20, 0x0000ff, 3),
    ("met2", 69, 20, 0xff00ff, 2),
    ("met3", 70, 20, 0x00cccc, 1),
    ("capm", 89, 44, 0xff8000, 4),
    ("met4", 71, 20, 0x806000, 2),
    ("via3", 70, 44, 0x000000, 0),
]


def main(source, target):
    view = lay.LayoutView()
    view.load_layout(source, False)
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 700)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
