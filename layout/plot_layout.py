"""Picture of a layout in the kit's layer colours.

Usage: $PYTHON_EXE layout/plot_layout.py LAYOUT PNG [--window X1,Y1,X2,Y2] [--width PIXELS]
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                "sg13g2.lyp")


def main(argv):
    parser = argparse.ArgumentParser(description="Draw a layout to a PNG file.")
    parser.add_argument("layout")
    parser.add_argument("png")
    parser.add_argument("--window", help="x1,y1,x2,y2 in um (default: the whole cell)")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args(argv)

    for path in (arguments.layout, LAYER_PROPERTIES):
        if not os.path.isfile(path):
            print(f"plot_layout: no file at {path}", file=sys.stderr)
            return 2
    view = lay.LayoutView()
    try:
        view.load_layout(arguments.layout, True)
    except RuntimeError as error:
        print(f"plot_layout: cannot read {arguments.layout}: {error}", file=sys.stderr)
        return 2
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    top = view.active_cellview().cell
    if arguments.window:
        x1, y1, x2, y2 = (float(value) for value in arguments.window.split(","))
        window = db.DBox(x1, y1, x2, y2)
    else:
        window = top.dbbox()
    height = max(1, round(arguments.width * window.height() / window.width()))
    view.zoom_box(window)
    view.save_image(arguments.png, arguments.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
