"""Makes doc/CELL.png, a picture of build/layout/CELL.gds, for the unit array or the driver row.

Run from the repository root after `make layout`: $PYTHON_EXE layout/render_png.py [CELL]
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# metal4 and metal5 cover the array as the VDDA mesh and the row as its supply straps,
# and would hide everything below them, so they and their vias are left out of the
# picture, as is the tap-density marker (81/14) that Magic writes over the top cell
HIDDEN = {(71, 20), (71, 44), (72, 20), (70, 44), (81, 14)}

# picture size in pixels, in the proportions of each block
SIZES = {"unit_array": (1000, 900), "driver_row": (1600, 360)}


def main(argv):
    cell = argv[1] if len(argv) > 1 else "unit_array"
    if cell not in SIZES:
        print(f"no picture size for {cell}; known cells: {', '.join(SIZES)}", file=sys.stderr)
        return 2
    gds = Path(f"build/layout/{cell}.gds")
    png = Path(f"doc/{cell}.png")
    if not gds.is_file():
        print(f"{gds} is missing; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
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
    view.save_image(str(png), *SIZES[cell])
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
