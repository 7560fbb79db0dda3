#!/usr/bin/env python3
"""Renders a GDS cell to a small PNG for the documents."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# fill colours and patterns of the drawn layers, lowest first
STYLE = [
    ((31, 0), 0xd0d0a0, 1),   # NWell
    ((14, 0), 0xe8c0e8, 1),   # pSD
    ((1, 0), 0x40b040, 0),    # Activ
    ((5, 0), 0xd03030, 0),    # GatPoly
    ((6, 0), 0x000000, 0),    # Cont
    ((8, 0), 0x3050d0, 5),    # Metal1
    ((10, 0), 0xd08020, 9),   # Metal2
    ((30, 0), 0x20a0a0, 9),   # Metal3
    ((19, 0), 0x602060, 0),   # Via1
    ((29, 0), 0x206060, 0),   # Via2
]


def render(gds, cell, png, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    layout = view.cellview(0).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"render: {gds} has no cell {cell}")
    view.active_cellview().cell = top
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args(argv)
    render(args.gds, args.cell, args.png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
