# Slice layout picture

import os
import sys

import klayout.lay as lay

if len(sys.argv) < 3:
    sys.exit("usage: $PYTHON_EXE layout/picture.py slice.gds slice.png [width in pixels]")
source, target = sys.argv[1:3]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400

# Draw with KLayout in the kit's colours. Magic's plot pnm has no colour map
# under -dnull and leaves almost every layer white.
view = lay.LayoutView()
view.load_layout(source, False)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# keep the slice's aspect
box = view.active_cellview().cell.dbbox()
height = max(1, round(width * box.height() / box.width()))
print(f"drawing {source} at {width} x {height} px")
view.save_image(target, width, height)
print(f"wrote {target} ({os.path.getsize(target)} bytes)")
