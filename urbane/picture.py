"""A small PNG of a drawn cell for its datasheet, drawn by klayout.lay.LayoutView without a display."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

from urbane import tech
from urbane.prims.cell import read_top

LAYERS = ("met2", "met3", "capm", "met4")
STYLE = {
    "met2": ("#d08030", 0),
    "met3": ("#3070d0", 1),
    "capm": ("#40b040", 2),
    "met4": ("#c03030", 3),
}


def draw(gds, out, longest=640):
    """Writes a PNG of the top cell of gds, longest pixels on its longer side."""
    _, top = read_top(gds)
    box = top.dbbox()
    if box.empty():
        raise ValueError(f"{gds}: the top cell is empty")
    scale = longest / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for name in LAYERS:
        number, datatype = tech.LAYERS[name]
        colour, pattern = STYLE[name]
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(0.5, 0.5))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    staged = out.with_name(f".{out.name}.part")
    try:
        view.save_image(str(staged), width, height)
        if not staged.is_file() or staged.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
            raise ValueError(f"{out}: LayoutView wrote no PNG")
        os.replace(staged, out)
    finally:
        if staged.exists():
            staged.unlink()
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.picture", description=__doc__)
    parser.add_argument("gds", help="GDS file of one drawn cell")
    parser.add_argument("-o", "--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)
    try:
        print(draw(args.gds, args.out))
    except (ValueError, OSError) as error:
        print(f"python -m urbane.picture: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
