# =============================================================================
# layout_png.py -- picture of a drawn layout from its GDS
# =============================================================================
# Draws the whole hierarchy with the kit's KLayout layer colours, metal
# layers and the MIM above the devices. Needs the klayout module
# ($PYTHON_EXE on the project's machines).

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# ---------------------------------------------------------------- arguments
parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds", help="layout to draw")
parser.add_argument("png", help="picture to write")
parser.add_argument("--width", type=int, default=900, help="pixels across")
args = parser.parse_args()

# ---------------------------------------------------------------- drawing
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(args.width * box.height() / box.width())
view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
print(f"wrote {args.png}: {args.width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")
