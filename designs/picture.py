import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Metal5, the Miller capacitor's layers and the implants hide the devices in a picture of the whole cell,
# so they are drawn as outlines; the rest keeps the kit's colours.
OUTLINED = ("Metal5", "MIM", "TopMetal1", "TopVia1", "Vmim", "pSD", "nSD", "nBuLay", "NWell")


def render(gds, png, width, height):
    layer_properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not layer_properties.is_file():
        raise FileNotFoundError(f"no layer properties at {layer_properties}")
    layout = db.Layout()
    layout.read(str(gds))
    if len(layout.top_cells()) != 1:
        raise ValueError(f"{gds} has {len(layout.top_cells())} top cells, not one")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_properties))
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current().dup()
        if properties.name.split(".")[0] in OUTLINED:
            properties.dither_pattern = 1
            view.set_layer_properties(entry, properties)
        entry.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="a PNG of a cell's layout, with the kit's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=900)
    arguments = parser.parse_args(argv)
    try:
        render(arguments.gds, arguments.png, arguments.width, arguments.height)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"picture.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
