#!/usr/bin/env python3
"""Makes the PNG of the routed logic (doc/logic_routed.png) from the flow's final GDS, through KLayout."""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULTS = "orfs/results/asap7/gt_logic/base"
# Routing layers only, so that the image shows the wiring and stays small
SHOWN_LAYERS = {"M2", "M3", "M4", "M5", "M6", "M7"}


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
    layer_file = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    if layer_file.exists():
        view.load_layer_props(str(layer_file))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        name = properties.source_name or properties.name or ""
        properties.visible = any(name.startswith(layer) and not name[len(layer):len(layer) + 1].isalnum()
                                 for layer in SHOWN_LAYERS)
        view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    view.save_image(str(args.out), args.size, args.size)
    print("wrote %s (%d bytes)" % (args.out, args.out.stat().st_size))
    return 0


if __name__ == "__main__":
    sys.exit(main())
