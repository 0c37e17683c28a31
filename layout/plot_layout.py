"""Layout picture of a drawn block.

Generates doc/layout.png from build/layout/aalsig_core.gds, or the picture of another block with --gds and --out.
Run it with $PYTHON_EXE, whose Python has the klayout module.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/aalsig_core.gds"
PNG = ROOT / "doc/layout.png"
PIXELS = 900

# Layers drawn, bottom to top: NWell, Activ, GatPoly, the resistors, Metal1 to Metal5, MIM, TopMetal1,
# TopMetal2 (the coils' spirals), and the label texts. A resistor's body is PolyRes, not GatPoly, with
# RES over rsil and SalBlock over rppd.
SHOWN = [(31, 0), (1, 0), (5, 0), (128, 0), (24, 0), (28, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (134, 0), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]


def shown_path(path):
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the layout of a drawn block into a PNG.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=PNG)
    parser.add_argument("--pixels", type=int, default=PIXELS)
    args = parser.parse_args(argv)

    if not args.gds.exists():
        sys.exit(f"plot_layout: no {shown_path(args.gds)}; run make layout first")
    print(f"plot_layout: reading {shown_path(args.gds)}")
    layout = db.Layout()
    layout.read(str(args.gds))

    # report the size of the top cell
    top = layout.top_cell()
    box = top.dbbox()
    print(f"plot_layout: cell {top.name} is {box.width():.2f} x {box.height():.2f} um")

    # keep the texts of the top cell only, the ports and probe labels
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

    # leave a margin so that the pin names on the edges stay inside the picture
    margin = 0.04 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))

    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.pixels, args.pixels)
    print(f"plot_layout: wrote {shown_path(args.out)} ({args.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
