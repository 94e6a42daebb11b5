#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# plot_layout.py  Picture of the routed control logic
# ------------------------------------------------------------------------------------------
# Draws docs/plots/logic_layout.png from the flow's 6_final.gds with the klayout module of
# $PYTHON_EXE. The GDS holds layer numbers only: its colours come from the platform's layer
# properties (asap7.lyp), read beside it. A GDS streamed again from the DEF needs the
# platform's .lyt, whose LEF paths count from the DEF's folder; streamed from elsewhere, it
# loses its vias with only a warning. This script reads the flow's own GDS and needs no .lyt.
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "hurdle_ctrl" / "base" / "6_final.gds"
PNG = ROOT / "docs" / "plots" / "logic_layout.png"

# Layers drawn, asap7 GDS numbers, with colours stronger than the platform's pale ones
SHOWN = {
    (100, 0): "#9e9e9e",   # cell boundaries
    (19, 0):  "#1f5fbf",   # M1
    (20, 0):  "#c62828",   # M2
    (30, 0):  "#2e7d32",   # M3
    (40, 0):  "#ef6c00",   # M4
    (50, 0):  "#6a1b9a",   # M5
    (60, 0):  "#00838f",   # M6
    (70, 0):  "#5d4037",   # M7
    (21, 0):  "#000000",   # V1
    (25, 0):  "#000000",   # V2
    (35, 0):  "#000000",   # V3
    (45, 0):  "#000000",   # V4
    (55, 0):  "#000000",   # V5
    (65, 0):  "#000000",   # V6
}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Picture of the routed control logic")
    ap.add_argument("--gds", type=Path, default=GDS, help="the flow's 6_final.gds")
    ap.add_argument("--png", type=Path, default=PNG, help="picture to write")
    ap.add_argument("--pixels", type=int, default=900, help="width and height in pixels")
    args = ap.parse_args(argv)

    import klayout.lay as lay

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("plot_layout: FLOW_HOME names the OpenROAD-flow-scripts flow folder")
        return 1
    lyp = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (args.gds, lyp):
        if not path.is_file():
            print(f"plot_layout: missing {path}")
            return 1

    # View with the platform's colours
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(lyp))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # Only the routing layers, vias and cell boundaries
    wanted = {f"{layer}/{datatype}": colour for (layer, datatype), colour in SHOWN.items()}
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        colour = wanted.get(props.source.split("@")[0])
        props.visible = colour is not None
        if colour is not None:
            shown += 1
            props.fill_color = props.frame_color = int(colour[1:], 16)
            props.dither_pattern = 1 if colour == "#9e9e9e" else 5
        view.set_layer_properties(it, props)
        it.next()
    if shown != len(SHOWN):
        print(f"plot_layout: the layer properties name {shown} of the {len(SHOWN)} layers drawn")
        return 1

    view.zoom_fit()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.pixels, args.pixels)
    print(f"plot_layout: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
