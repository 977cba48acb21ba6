# ----------------------------------------------------------------------------
# plot.py  PNG views of the drawn stage cells
# ----------------------------------------------------------------------------
"""Run as `$PYTHON_EXE layout/plot.py GDS... OUTPUT_FOLDER` (KLayout's module)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
PIXELS_PER_UM = 8
MAX_PIXELS = 900


def plot(gds, output):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    scale = min(PIXELS_PER_UM, MAX_PIXELS / max(box.width(), box.height()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))
    width = int((box.width() + 2) * scale)
    height = int((box.height() + 2) * scale)
    view.save_image(str(output / f"{top.name}.png"), width, height)
    return top.name, box


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: layout/plot.py GDS... OUTPUT_FOLDER")
    output = Path(sys.argv[-1])
    output.mkdir(parents=True, exist_ok=True)
    for path in sys.argv[1:-1]:
        if not Path(path).is_file():
            sys.exit(f"plot: no layout {path}")
        name, box = plot(path, output)
        print(f"{name}: {box.width():.2f} by {box.height():.2f} um")
