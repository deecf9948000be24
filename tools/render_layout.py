# Layout pictures for the datasheet

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=600):
    """Draw the GDS's top cell with the kit's layer colours into a PNG about width pixels wide."""
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise SystemExit(f"render_layout: {gds}: no such file")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("render_layout: PDK_ROOT is not set, so the kit's layer properties can't be found")
    properties = Path(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not properties.is_file():
        raise SystemExit(f"render_layout: {properties}: no such file")

    # Load the layout and the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect ratio that of the cell
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"render_layout: {gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0:
        raise SystemExit(f"render_layout: {gds} draws nothing")
    height = max(200, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({width} x {height}) of {tops[0].name}, {box.width():.1f} x {box.height():.1f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS top cell to a PNG with KLayout's Python module.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
