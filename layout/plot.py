"""Small PNG views of the drawn macro, its column, replica column, decoder and bitcell, for the docs.

Run with the Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE layout/plot.py build/gds doc
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill, frame and dither pattern, drawn bottom to top
LAYERS = (
    ("nwell", (64, 20), 0xd8d8ff, 0x8080c0, 3),
    ("diffusion", (65, 20), 0x40c040, 0x008000, 5),
    ("tap", (65, 44), 0x40c040, 0x008000, 2),
    ("poly", (66, 20), 0xff3030, 0x900000, 5),
    ("li", (67, 20), 0xffb030, 0xa06000, 9),
    ("metal1", (68, 20), 0x3070ff, 0x0000a0, 10),
    ("metal2", (69, 20), 0xc040c0, 0x800080, 11),
    ("metal3", (70, 20), 0x30c0c0, 0x008080, 12),
    ("metal4", (71, 20), 0x909020, 0x505000, 13),
)

VIEWS = (
    ("column", "layout_column.png", 360, 1600, ("nwell", "diffusion", "tap", "poly", "li", "metal1", "metal2", "metal3", "metal4")),
    ("replica", "layout_replica.png", 360, 2200, ("nwell", "diffusion", "tap", "poly", "li", "metal1", "metal2", "metal3", "metal4")),
    ("bitcell", "layout_bitcell.png", 900, 560, ("nwell", "diffusion", "tap", "poly", "li", "metal1", "metal2", "metal3")),
    ("rowdec", "layout_rowdec.png", 440, 1600, ("nwell", "diffusion", "tap", "poly", "li", "metal1", "metal2", "metal3")),
    ("sram16x16", "layout_macro.png", 700, 880, ("nwell", "diffusion", "tap", "poly", "li", "metal1", "metal2", "metal3", "metal4")),
)


def render(gds, png, width, height, shown):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for name, (layer, datatype), fill, frame, dither in LAYERS:
        if name not in shown:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    if len(sys.argv) != 3:
        print("usage: layout/plot.py GDS_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    for cell, png, width, height, shown in VIEWS:
        gds = source / f"{cell}.gds"
        if not gds.is_file():
            print(f"error: {gds} is missing; run make layout first", file=sys.stderr)
            return 1
        render(gds, target / png, width, height, shown)
        print(f"wrote {target / png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
