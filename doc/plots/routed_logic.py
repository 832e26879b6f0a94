"""Draws doc/plots/routed_logic.png from the flow's routed GDS (flow/run.sh, then this with klayout)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
GDS = os.path.join("results", "asap7", "pll_ctrl", "base", "6_final.gds")
PROPERTIES = os.path.join("platforms", "asap7", "KLayout", "asap7.lyp")

# Cell outlines and wells hide the wiring at this size, so only metals and vias are drawn.
SHOWN = {"M1", "M2", "M3", "M4", "M5", "M6", "M7", "V1", "V2", "V3", "V4", "V5", "V6"}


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
        node.visible = len(words) == 5 and words[3] in SHOWN and words[4] == "drawing"
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(out, 900, 900, 0, 0, 0, db.DBox(), True)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
