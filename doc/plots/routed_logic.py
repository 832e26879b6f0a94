"""Draws doc/plots/routed_logic.png from the flow's routed GDS (flow/run.sh, then this with klayout)."""
import os
import sys

import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
GDS = os.path.join("results", "asap7", "pll_ctrl", "base", "6_final.gds")
PROPERTIES = os.path.join("platforms", "asap7", "KLayout", "asap7.lyp")

# The cells' own layers and M1 hide the wiring at this size, so only the routing layers are drawn.
COLOURS = {"M2": 0x3070ff, "M3": 0xff4040, "M4": 0x40c040, "M5": 0xffb020, "M6": 0xd050ff,
           "M7": 0x40e0e0, "V1": 0xffffff, "V2": 0xffffff, "V3": 0xffffff, "V4": 0xffffff,
           "V5": 0xffffff, "V6": 0xffffff}


def main(argv):
    work = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "flow", "run")
    out = argv[2] if len(argv) > 2 else os.path.join(HERE, "routed_logic.png")
    gds = os.path.join(work, GDS)
    if not os.path.isfile(gds):
        sys.exit(f"routed_logic: no {gds}; run flow/run.sh first")

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], PROPERTIES))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        words = node.name.split()
        shown = len(words) == 5 and words[3] in COLOURS and words[4] == "drawing"
        node.visible = shown
        if shown:
            node.fill_color = node.frame_color = COLOURS[words[3]]
            node.dither_pattern = 0
        it.next()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(out, 700, 700)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
