import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layers shown, bottom up: (layer, datatype, colour, dither pattern)
LAYERS = [
    (64, 20, 0x805000, 9),    # nwell
    (65, 20, 0x00cc66, 5),    # diff
    (65, 44, 0x339966, 5),    # tap
    (66, 20, 0xff3333, 2),    # poly
    (67, 20, 0x9966ff, 3),    # li1
    (68, 20, 0x3366ff, 7),    # met1
    (69, 20, 0xff66cc, 8),    # met2
    (70, 20, 0x00ccff, 9),    # met3
    (89, 44, 0xcc9900, 10),   # capm
    (71, 20, 0x66ff66, 11),   # met4
    (86, 20, 0xffaa00, 1),    # xhigh_po implant
]


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit("usage: picture.py GDS CELL PNG [WIDTH]")
    gds, cell, png = argv[1:4]
    width = int(argv[4]) if len(argv) == 5 else 1200
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        sys.exit(f"picture.py: cannot read {gds}: {error}")
    if not layout.has_cell(cell):
        sys.exit(f"picture.py: cell {cell} is not in {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(cell)
    for number, datatype, colour, dither in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
