"""Makes doc/unit_array.png, a picture of build/layout/unit_array.gds.

Run from the repository root after `make layout`: $PYTHON_EXE layout/render_png.py
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/unit_array.gds")
PNG = Path("doc/unit_array.png")
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# metal4 and metal5 cover the array as the VDDA mesh and would hide everything
# below them, so they and their vias are left out of the picture, as is the
# tap-density marker (81/14) that Magic writes over the top cell
HIDDEN = {(71, 20), (71, 44), (72, 20), (70, 44), (81, 14)}


def main():
    if not GDS.is_file():
        print(f"{GDS} is missing; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(str(PNG), 1000, 900)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
