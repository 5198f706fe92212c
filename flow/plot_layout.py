"""PNG of the routed logic from the flow's GDS, metal layers only."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {"M1": 0x3060ff, "M2": 0xe03030, "M3": 0x30b040, "M4": 0xf0a020, "M5": 0x30c0d0,
           "M6": 0xc040c0, "M7": 0xe0e040}


def main(gds, png, size=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/asap7/KLayout/asap7.lyp"))

    # metal drawing layers only, each in a colour of its own, hatched so lower layers show through
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        words = props.name.split()
        metal = words[3] if len(words) > 4 and words[-1] == "drawing" else None
        props.visible = metal in COLOURS
        if props.visible:
            props.fill_color = props.frame_color = COLOURS[metal]
            props.dither_pattern = 5
        layer.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, size, size, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py 6_final.gds OUTPUT.png")
    main(*sys.argv[1:3])
