"""Core layout picture.

Generates doc/layout.png from build/layout/aalsig_core.gds. Run it with
$PYTHON_EXE, whose Python has the klayout module.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/aalsig_core.gds"
PNG = ROOT / "doc/layout.png"
PIXELS = 900

# Layers drawn, bottom to top: NWell, Activ, GatPoly, Metal1 to Metal5, MIM, TopMetal1, and the label texts
SHOWN = [(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0),
         (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]


def main():
    if not GDS.exists():
        sys.exit(f"plot_layout: no {GDS.relative_to(ROOT)}; run make layout first")
    print(f"plot_layout: reading {GDS.relative_to(ROOT)}")
    layout = db.Layout()
    layout.read(str(GDS))

    # keep the texts of the top cell only, the ports and probe labels
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)]
                for shape in texts:
                    cell.shapes(index).erase(shape)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

    # hide cuts, fill and markers so that the floorplan stays readable
    shown = {layout.find_layer(*pair) for pair in SHOWN} - {None}
    for props in view.each_layer():
        props.visible = props.layer_index() in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    PNG.parent.mkdir(exist_ok=True)
    view.save_image(str(PNG), PIXELS, PIXELS)
    print(f"plot_layout: wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
