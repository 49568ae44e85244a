# Generator of the layout pictures in doc/pictures. The PNG files are generated output, made again with
# `make picture` or with `.venv/bin/python doc/render_layout.py GDS PNG [--width PX]`, and are never edited.
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LIMIT = 300_000
MARGIN = 0.03
BACKGROUND = "#ffffff"


class RenderError(RuntimeError):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RenderError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise RenderError(f"layer properties {path} not found")
    return path


def render(gds, png, width, limit=LIMIT):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise RenderError(f"layout {gds} not found")
    properties = layer_properties()

    # layout
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise RenderError(f"layout {gds} is not readable: {error}") from None
    tops = view.cellview(index).layout().top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise RenderError(f"layout {gds} must hold exactly one top cell, it holds {len(tops)} ({names})")
    top = tops[0]
    if top.bbox().empty():
        raise RenderError(f"top cell {top.name} of {gds} is empty")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(properties), True)
    view.max_hier()

    # frame with a margin around the cell
    box = top.dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)

    # picture
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0, box)
    data = pixels.to_png_data()
    if len(data) > limit:
        raise RenderError(f"picture of {top.name} is {len(data)} bytes at {width} px wide, above the limit of "
                          f"{limit} bytes, so a smaller --width is needed")
    png.parent.mkdir(parents=True, exist_ok=True)
    png.write_bytes(data)
    return top.name, width, height, len(data)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="render_layout.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000, help="pixels, default 1000")
    args = parser.parse_args(argv)
    if args.width < 16:
        parser.error("--width must be at least 16 pixels")
    try:
        name, width, height, size = render(args.gds, args.png, args.width)
    except RenderError as error:
        print(f"render_layout: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {name}, {width} x {height} px, {size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
