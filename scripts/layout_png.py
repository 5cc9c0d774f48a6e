# ==============================================================================
# layout_png: pump core layout picture from the GDS
# ==============================================================================
"""Render the pump core's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/pump_core.gds")
    parser.add_argument("--cell", default="pump_core")
    parser.add_argument("--out", default="doc/plots/pump_core_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--window", type=float, nargs=4, default=None,
                        metavar=("X1", "Y1", "X2", "Y2"), help="region in um")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no GDS at {args.gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"layout_png: no cell {args.cell} in {args.gds}")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    box = cell.dbbox() if args.window is None else db.DBox(*args.window)
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    view.save_image_with_options(args.out, args.width, height, 0, 0, 0, box, False)
    print(f"layout_png: wrote {args.out} ({args.width} x {height})")


if __name__ == "__main__":
    main()
