"""Draw the routed pll_ctrl layout to a PNG with KLayout."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

STAGE = Path("asap7") / "pll_ctrl" / "base"
LAYERS = Path("platforms") / "asap7" / "KLayout" / "asap7.lyp"
METALS = {19: 0xc8c8c8, 20: 0x4f7fc0, 30: 0x4aa05a, 40: 0xd05040, 50: 0x9050b0}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's work folder")
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=640)
    arguments = parser.parse_args()

    gds = arguments.work / "results" / STAGE / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"no routed layout at {gds}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / LAYERS).is_file():
        sys.exit("FLOW_HOME is not set or has no asap7 layer properties")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(flow_home) / LAYERS))
    view.max_hier()

    # drawn metal only, M1 to M5; the cells' lower layers hide the routing at this size
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        color = METALS.get(properties.source_layer)
        properties.visible = color is not None and properties.source_datatype == 0
        if properties.visible:
            properties.fill_color = properties.frame_color = color
            properties.dither_pattern = 0
        view.set_layer_properties(layer, properties)
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.pixels, arguments.pixels)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
