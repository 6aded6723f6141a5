"""Draw one cell of a GDS file to a small PNG with the KLayout module.

usage: $PYTHON_EXE flow/layout_png.py LAYOUT.gds CELL OUT.png [--width PIXELS]
       [--window X1,Y1,X2,Y2] [--omit LAYER ...]
"""

import argparse

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 GDS layers in drawing order, with colour and KLayout dither pattern (0 solid, 1 hollow)
LAYERS = [
    ((31, 0), "NWell", 0xe8e8c0, 0),
    ((1, 0), "Activ", 0x60c060, 0),
    ((5, 0), "GatPoly", 0xd03030, 0),
    ((128, 0), "PolyRes", 0xe07050, 0),
    ((67, 0), "Metal5", 0xf0c8a0, 0),
    ((8, 0), "Metal1", 0x3050c0, 2),
    ((10, 0), "Metal2", 0xc8a000, 0),
    ((30, 0), "Metal3", 0x20a060, 0),
    ((50, 0), "Metal4", 0x8040c0, 0),
    ((126, 0), "TopMetal1", 0x606060, 1),
    ((134, 0), "TopMetal2", 0xe04060, 0),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--window", help="part of the cell to draw, x1,y1,x2,y2 in um")
    parser.add_argument("--omit", nargs="*", default=[], help="layer names to leave out")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        raise SystemExit(f"{args.gds}: no cell {args.cell}")
    view.select_cell(cell.cell_index(), index)

    view.clear_layers()
    for (number, datatype), name, color, pattern in LAYERS:
        if name in args.omit:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    box = cell.dbbox()
    if args.window:
        box = db.DBox(*(float(value) for value in args.window.split(",")))
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main()
