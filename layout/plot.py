# ============================================================================
# plot.py   PNG of a drawn cell from its GDS
# ============================================================================

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour
LAYERS = (
    (64, 20, 0xbfbfbf),
    (65, 20, 0x2f9e44),
    (65, 44, 0x1c7c34),
    (66, 20, 0xd9480f),
    (66, 13, 0x862e9c),
    (67, 20, 0x9c36b5),
    (68, 20, 0x1971c2),
    (69, 20, 0xe67700),
    (70, 20, 0x0c8599),
    (89, 44, 0xf08c00),
    (71, 20, 0xc92a2a),
)


def main():
    parser = argparse.ArgumentParser(description="PNG of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        print("plot: %s holds no cell" % args.gds, file=sys.stderr)
        return 1
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = "%d/%d@%d" % (layer, datatype, index + 1)
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if layer < 70 else 9
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    if args.window:
        view.zoom_box(db.DBox(*args.window))
    else:
        view.zoom_fit()
    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
