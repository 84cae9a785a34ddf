"""Draw one cell of a GDS as a PNG with the kit's layer colours (KLayout in batch)."""
import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        raise SystemExit(f"{args.gds} has no cell {args.cell}")
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's aspect, with a margin for the fit
    box = cell.dbbox()
    height = max(200, int(args.width * box.height() / box.width() * 1.05))
    view.save_image(args.png, args.width, height)
    print(f"{args.cell}: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2, {args.png}")


if __name__ == "__main__":
    main()
