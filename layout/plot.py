"""Picture of a cint1 GDS: python3 layout/plot.py GDS PNG "caption".

Adds the caption (which GDS, from which run) as polygon text under the drawing, in a copy
written to build/gds/, and renders it with KLayout's viewer and the kit's layer colours.
"""
import os
import sys

import gdstk
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOW = {1, 5, 8, 10, 30, 50, 67, 31, 19, 29}   # Activ, GatPoly, Metal1-5, NWell, Via1-2
CAPTION_LAYER = 63                          # TEXT.drawing


def main(gds, png, caption):
    lib = gdstk.read_gds(gds)
    top = lib.top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    size = (x1 - x0) / 45
    lines = caption.split("\\n")
    for i, line in enumerate(lines):
        for p in gdstk.text(line, size, (x0, y0 - (i + 1.6) * 1.5 * size), layer=CAPTION_LAYER):
            top.add(p)
    tmp = os.path.join(ROOT, "build", "gds", "plot_" + os.path.basename(gds))
    lib.write_gds(tmp)
    view = lay.LayoutView()
    view.load_layout(tmp, True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = node.source_layer in SHOW or node.source_layer == CAPTION_LAYER
        if node.source_layer == CAPTION_LAYER:
            node.fill_color = node.frame_color = 0x000000
            node.dither_pattern = 0
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    (bx0, by0), (bx1, by1) = top.bounding_box()
    h = 900
    w = int(h * (bx1 - bx0) / (by1 - by0)) + 40
    view.save_image(png, w, h)
    os.remove(tmp)
    print(f"wrote {png} ({w} x {h})")


if __name__ == "__main__":
    main(*sys.argv[1:4])
