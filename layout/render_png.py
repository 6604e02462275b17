#!/usr/bin/env python3
"""Render the drawn gouri_iarray to doc/gouri_iarray.png, the layout picture that is committed.

Usage: $PYTHON_EXE layout/render_png.py [GDS] [PNG]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# drawn layers, bottom up, with the colours of the usual sky130 palette
STYLE = [
    ((65, 20), 0x00cc66, "diff"), ((65, 44), 0x99ff99, "tap"), ((66, 20), 0xff0000, "poly"),
    ((67, 20), 0xffbb00, "li1"), ((68, 20), 0x0055ff, "met1"), ((69, 20), 0xff44ff, "met2"),
    ((70, 20), 0x22dddd, "met3"), ((71, 20), 0x9966ff, "met4"),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/gouri_iarray.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/gouri_iarray.png")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), colour, name in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = props.frame_color = colour
        # the VSS plane covers everything, so it is drawn as an outline only
        props.dither_pattern = 1 if name == "met3" else 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image_with_options(png, 800, 700, 0, 2, 0, db.DBox(), False)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
