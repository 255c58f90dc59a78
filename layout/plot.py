"""Draw the sspd layout as a small PNG for the docs (KLayout's Python module)."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="sspd")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"error: no layout at {args.gds} (run make layout)")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"error: the kit's layer colours are missing at {layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    cellview = view.cellview(0)
    cell = cellview.layout().cell(args.cell)
    if cell is None:
        sys.exit(f"error: {args.gds} has no cell {args.cell}")
    cellview.cell = cell
    view.load_layer_props(layers, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    box = cell.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.cell} {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
