"""Picture of one cell of a GDS file, for the documentation."""

import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# (layer, datatype): fill colour, stipple. Wells and implants are left out to keep it readable.
SHOWN = {
    (65, 20): (0x2e8b57, 5),   # diffusion
    (66, 20): (0xd62728, 5),   # poly
    (67, 20): (0x8c564b, 9),   # li
    (68, 20): (0x1f77b4, 9),   # metal 1
    (69, 20): (0xe377c2, 9),   # metal 2
    (70, 20): (0x17becf, 9),   # metal 3
    (71, 20): (0xff7f0e, 9),   # metal 4
    (72, 20): (0xbcbd22, 9),   # metal 5
}


def picture(gds, cell, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} holds no cell {cell}")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in SHOWN:
            continue
        colour, stipple = SHOWN[info.layer, info.datatype]
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    box = layout.cell(cell).dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: picture.py GDS CELL PNG [WIDTH]")
    picture(*sys.argv[1:4], int(sys.argv[4]) if len(sys.argv) == 5 else 1000)
