"""Small PNG of a drawn cell: $PYTHON_EXE doc/plot_layout.py build/layout/CELL.gds doc/layout_CELL.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer and datatype, fill colour, in drawing order from the substrate up
LAYERS = [
    ((31, 0), 0xd0d0d0, "NWell"),
    ((1, 0), 0x3cb043, "Activ"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((8, 0), 0x3060d0, "Metal1"),
    ((10, 0), 0xd08020, "Metal2"),
    ((30, 0), 0x20a0a0, "Metal3"),
    ((50, 0), 0xa040c0, "Metal4"),
    ((67, 0), 0x808000, "Metal5"),
]
WIDTH = 1400


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = 0xff000000 | colour
        props.frame_color = 0xff000000 | colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds CELL.png")
    main(sys.argv[1], sys.argv[2])
