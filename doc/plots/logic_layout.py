"""Routed layout of the logic from a flow run: $PYTHON_EXE doc/plots/logic_layout.py RUN_FOLDER [PNG]"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYER_PROPERTIES = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"
SIZE = 800
# Routing metals M2 to M7 only. The wells, implants, cell outlines and die area of the kit's
# layer file cover the whole core and hide the routing.
SHOWN = {(20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0)}


def main():
    if len(sys.argv) < 2:
        raise SystemExit("logic_layout: give the flow's run folder (build/flow, or the flow bench's folder)")
    gds = Path(sys.argv[1]) / "results/asap7/metra_logic/base/6_final.gds"
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/img/logic_layout.png"
    for path in (gds, LAYER_PROPERTIES):
        if not path.is_file():
            raise SystemExit(f"logic_layout: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), SIZE, SIZE)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
