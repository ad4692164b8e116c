"""Draw a cell of a GDS file into a PNG with the kit's layer colours.

    python layout/plot_layout.py build/layout/qp_core.gds doc/plots/core_layout.png
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw; the top cell by default")
    parser.add_argument("--width", type=int, default=1600, help="image width in pixels")
    args = parser.parse_args()

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for path in (args.gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"plot_layout: no cell {args.cell} in {args.gds}")
        view.select_cell(cell.cell_index(), index)
    else:
        cell = layout.top_cell()
    view.load_layer_props(properties)
    view.max_hier()

    # Markers and fill-exclusion layers would hide the devices under a flat colour
    hidden = {(189, 4), (111, 0), (8, 25), (67, 25), (126, 25), (63, 0)}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        if (props.source_layer, props.source_datatype) in hidden:
            props.visible = False
            view.set_layer_properties(node, props)
        node.next()

    box = cell.dbbox()
    height = max(200, round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"{args.png}: {cell.name}, {box.width():.1f} x {box.height():.1f} um, {args.width} x {height} px")


if __name__ == "__main__":
    main()
