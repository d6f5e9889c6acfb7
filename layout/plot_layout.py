"""Draws a PNG of a GDS with KLayout's Python module and the kit's layer colours.

Run with the interpreter that has klayout ($PYTHON_EXE):
  $PYTHON_EXE layout/plot_layout.py build/gds/rect_core.gds docs/plots/rect_core_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=1400, height=1400, box=None):
    view = lay.LayoutView()
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layout(gds)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    args = sys.argv[1:]
    box = [float(v) for v in args[2].split(",")] if len(args) > 2 else None
    main(args[0], args[1], box=box)
