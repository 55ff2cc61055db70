# ----------------------------------------------------------------------
# plot_layout.py  top cell of a GDS as a PNG
# ----------------------------------------------------------------------
"""Run with the Python that has the klayout module:
plot_layout.py CELL.gds OUT.png [--width 800]"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TALLEST = 2  # image height over width, for tall cells
# Labels are hidden because at 800 pixels they cover the drawing.
SETTINGS = {
    "background-color": "#000000",
    "grid-visible":     "false",
    "text-visible":     "false",
}


class Unusable(ValueError):
    pass


def reason(error):
    """First line of a klayout error, without the method it came from."""
    return re.sub(r" in \w+\.\w+$", "", str(error).splitlines()[0])


def kit_layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unusable("PDK_ROOT is not set, so the kit layer properties cannot be found")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise Unusable(f"no kit layer properties at {path}")
    return path


def render(gds, png, width):
    """Write png and return its height in pixels."""
    properties = kit_layer_properties()
    if not Path(gds).is_file():
        raise Unusable(f"{gds}: no such file")

    # Layout and its one top cell
    view = lay.LayoutView()
    for name, value in SETTINGS.items():
        view.set_config(name, value)
    try:
        layout = view.cellview(view.load_layout(str(gds), True)).layout()
    except RuntimeError as error:
        raise Unusable(f"{gds}: unreadable ({reason(error)})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unusable(f"{gds}: {len(tops)} top cells, one expected")
    box = tops[0].dbbox()
    if box.empty():
        raise Unusable(f"{gds}: top cell {tops[0].name} has no shapes")

    # Kit colours, every level, fitted
    try:
        view.load_layer_props(str(properties), True)
    except RuntimeError as error:
        raise Unusable(f"{properties}: unreadable ({reason(error)})") from None
    view.max_hier()
    view.zoom_fit()

    height = min(TALLEST * width, max(1, round(width * box.height() / max(box.width(), layout.dbu))))
    # No oversampling, because twice the sampling doubles the file size.
    try:
        view.save_image_with_options(str(png), width, height, 0, 1, 0, db.DBox(), False)
    except RuntimeError as error:
        raise Unusable(f"{png}: not written ({reason(error)})") from None
    return height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Top cell of a GDS as a PNG in the kit layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    arguments = parser.parse_args(argv)
    if not 16 <= arguments.width <= 10000:
        parser.error("--width must be 16 to 10000 pixels")

    try:
        height = render(arguments.gds, arguments.png, arguments.width)
    except Unusable as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    size = Path(arguments.png).stat().st_size
    print(f"{arguments.png}: {arguments.width} x {height} px, {size / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
