"""Layout pictures"""

# Generates doc/quad.png and doc/lo_chain.png from the GDS that make layout writes.

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
BLOCKS = ("quad", "lo_chain")
WIDTH = 900


def snapshot(block):
    gds = f"build/gds/{block}.gds"
    if not os.path.isfile(gds):
        raise SystemExit(f"snapshot: {gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    out = f"doc/{block}.png"
    view.save_image(out, WIDTH, height)
    print(f"snapshot: {out}, {os.path.getsize(out) // 1024} kB")


if __name__ == "__main__":
    for name in sys.argv[1:] or BLOCKS:
        snapshot(name)
