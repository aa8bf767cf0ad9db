#!/usr/bin/env python3
"""Makes the PNG of the routed logic (doc/logic_routed.png) from the flow's final GDS, through KLayout."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULTS = "orfs/results/asap7/gt_logic/base"
# Drawn routing layers M2 to M7 only, so that the image shows the wiring and stays small. The kit's
# layer file draws them all in near-white, so each gets a colour here.
SHOWN_LAYERS = {(20, 0): 0x3060c0, (30, 0): 0xc03030, (40, 0): 0x30a040, (50, 0): 0xe08020,
                (60, 0): 0x20a0b0, (70, 0): 0xa030a0}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "flow",
                        help="flow folder of flow/flow.tcl")
    parser.add_argument("--size", type=int, default=640, help="image width and height, pixels")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "logic_routed.png")
    args = parser.parse_args()

    try:
        import klayout.lay as lay
    except ImportError:
        print("no klayout module; run with $PYTHON_EXE", file=sys.stderr)
        return 1

    gds = args.folder / RESULTS / "6_final.gds"
    if not gds.exists():
        print("missing %s; run the flow first" % gds, file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        colour = SHOWN_LAYERS.get((properties.source_layer, properties.source_datatype))
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 0
        view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    view.save_image(str(args.out), args.size, args.size)
    print("wrote %s (%d bytes)" % (args.out, args.out.stat().st_size))
    return 0


if __name__ == "__main__":
    sys.exit(main())
