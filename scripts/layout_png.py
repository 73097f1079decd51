"""Layout picture of one drawn block."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a cell's GDS with the PDK's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                     "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    # Check the input
    if not os.path.isfile(args.gds) or os.path.getsize(args.gds) == 0:
        sys.exit(f"no layout in {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"{args.gds} holds no drawn cell")

    # Load the view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if os.path.isfile(args.layers):
        view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell's aspect
    box = top.dbbox()
    height = max(100, int(round(args.width * box.height() / box.width())))
    height = min(height, 2 * args.width)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"{top.name}: {box.width():.1f} x {box.height():.1f} um written to {args.png} "
          f"({os.path.getsize(args.png)} bytes)")


if __name__ == "__main__":
    main()
