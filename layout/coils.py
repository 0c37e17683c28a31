# Aalsig coils

import math
import os
import sys
from pathlib import Path

# Sizes in um, d being the inner diameter across the flats of the innermost turn.
# Ld1 and Ld2 take wide spacings, because the turn-to-turn capacitance of the
# symmetric spiral, more than the oxide under it, sets their self-resonance.
COILS = {
    "ls1": {"w": 6.0, "s": 2.1, "d": 114.0, "nr_r": 5},
    "ld1": {"w": 6.0, "s": 5.0, "d": 266.0, "nr_r": 3},
    "ld2": {"w": 5.0, "s": 5.0, "d": 175.0, "nr_r": 3},
}

LEAD_EXTENSION = 40.0

ROOT = Path(__file__).resolve().parent.parent
OUT_DIR = ROOT / "build" / "layout"

KLAYOUT_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT_TECH))
sys.path.insert(0, str(KLAYOUT_TECH / "python"))
sys.path.insert(0, str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401
from coil_layers import (IND, RING_GAP, RING_WIDTH, SLIT, TOPMETAL1, TOPMETAL1_PIN,  # noqa: E402
                         TOPMETAL1_TEXT, TOPMETAL2, TOPVIA2)

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)

# sheet and via resistances of the kit's typical corner, in ohm
TOPMETAL1_SHEET = 0.018
TOPMETAL2_SHEET = 0.011
TOPVIA2_EACH = 1.1

CONT_SIZE = 0.16
CONT_PITCH = 0.36
CONT_INSET = 0.5
CONT_ROW_PITCH = 4.0
# Magic reads a tie's Activ back with 0.13 um around it, so pSD takes the same margin
# to keep the LEF outline on the GDS outline
PSD_ENCLOSURE = 0.13


def current_sheet_l(w, s, d, turns):
    """Inductance of an octagonal spiral by the current-sheet expression, in H."""
    outer = d + 2 * turns * w + 2 * (turns - 1) * s
    mean = (d + outer) / 2
    fill = (outer - d) / (outer + d)
    mu0 = 4e-7 * math.pi
    return mu0 * turns**2 * mean * 1e-6 * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill**2), outer


def dc_resistance(layout, top, w):
    """Resistance from A to B, counting squares as area over width squared."""
    def area(spec):
        region = pya.Region(top.shapes(layout.layer(*spec)))
        region.merge()
        return region.area() * layout.dbu**2, region.count()

    topmetal2, _ = area(TOPMETAL2)
    topmetal1, _ = area(TOPMETAL1)
    _, vias = area(TOPVIA2)

    # The kit puts an n x n array of TopVia2 at every change of level
    per_array = round((w + 0.06) / 1.96 - 0.5) ** 2
    arrays = vias / per_array
    resistance = topmetal2 / w**2 * TOPMETAL2_SHEET + topmetal1 / w**2 * TOPMETAL1_SHEET
    return resistance + arrays * TOPVIA2_EACH / per_array, int(arrays), per_array


def snap(value, grid=0.005):
    return round(value / grid) * grid


def box(x1, y1, x2, y2):
    return pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def contact_rows(shapes, x1, y1, x2, y2):
    # Spread rows along a strip, at most CONT_ROW_PITCH apart, to hold LU.d1
    horizontal = (x2 - x1) >= (y2 - y1)
    length, across = (x2 - x1, y2 - y1) if horizontal else (y2 - y1, x2 - x1)
    count = int((length - 2 * CONT_INSET - CONT_SIZE) / CONT_PITCH) + 1
    span = across - 2 * CONT_INSET - CONT_SIZE
    rows = math.ceil(span / CONT_ROW_PITCH) + 1
    for row in range(rows):
        offset = CONT_INSET + snap(span * row / (rows - 1))
        for index in range(count):
            along = CONT_INSET + index * CONT_PITCH
            if horizontal:
                x, y = x1 + along, y1 + offset
            else:
                x, y = x1 + offset, y1 + along
            shapes.insert(box(x, y, x + CONT_SIZE, y + CONT_SIZE))


def draw(name, size):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layer = {spec: layout.layer(*spec) for spec in (ACTIV, PSD, CONT, METAL1, METAL1_PIN, METAL1_TEXT,
                                                   TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT, TOPVIA2, TOPMETAL2, IND)}
    top = layout.create_cell(name)

    # Instantiate the kit's spiral and flatten it
    parameters = {"w": size["w"] * 1e-6, "s": size["s"] * 1e-6, "d": size["d"] * 1e-6, "nr_r": size["nr_r"]}
    spiral = layout.create_cell("inductor2", "SG13_dev", parameters)
    if spiral is None:
        sys.exit(f"coils: the kit gave no inductor2 for {name}")
    top.insert(pya.CellInstArray(spiral.cell_index(), pya.Trans()))
    top.flatten(True)

    # Snap the kit's texts to the 5 nm grid, since Magic rescales its whole grid for one that is off it
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(pya.Shapes.STexts):
            text = shape.dtext
            text.x, text.y = snap(text.x), snap(text.y)
            shape.dtext = text

    ind = top.dbbox_per_layer(layer[IND])
    if ind.empty():
        sys.exit(f"coils: {name} has no IND boundary")

    # Find the two leads from the kit's pin boxes, left one A and right one B
    leads = sorted((shape.dbox for shape in top.shapes(layer[TOPMETAL1_PIN]).each()), key=lambda b: b.center().x)
    if len(leads) != 2:
        sys.exit(f"coils: {name} has {len(leads)} TopMetal1 pin boxes, expected 2")
    top.shapes(layer[TOPMETAL1_PIN]).clear()

    # Extend the leads down past the ring and pin them at their ends
    lead_end = leads[0].bottom - LEAD_EXTENSION
    for pin_name, lead in zip(("A", "B"), leads):
        top.shapes(layer[TOPMETAL1]).insert(box(lead.left, lead_end, lead.right, lead.top))
        pin = box(lead.left, lead_end, lead.right, lead_end + 1.0)
        top.shapes(layer[TOPMETAL1_PIN]).insert(pin)
        top.shapes(layer[TOPMETAL1_TEXT]).insert(pya.DText(pin_name, pya.DTrans(pin.center().x, pin.center().y)))
    merged = pya.Region(top.shapes(layer[TOPMETAL1]))
    merged.merge()
    top.shapes(layer[TOPMETAL1]).clear()
    top.shapes(layer[TOPMETAL1]).insert(merged)

    resistance, arrays, per_array = dc_resistance(layout, top, size["w"])

    # Draw the substrate tie as four strips, the bottom one cut under the leads
    inner = ind.enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    middle = (leads[0].right + leads[1].left) / 2
    if leads[1].left - leads[0].right < SLIT + 2.0:
        sys.exit(f"coils: {name} leads are too close for the ring's slit")
    strips = [
        (outer.left, outer.bottom, middle - SLIT / 2, inner.bottom),
        (middle + SLIT / 2, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, outer.right, inner.top),
    ]
    for x1, y1, x2, y2 in strips:
        top.shapes(layer[ACTIV]).insert(box(x1, y1, x2, y2))
        top.shapes(layer[METAL1]).insert(box(x1, y1, x2, y2))
        top.shapes(layer[PSD]).insert(box(x1 - PSD_ENCLOSURE, y1 - PSD_ENCLOSURE, x2 + PSD_ENCLOSURE, y2 + PSD_ENCLOSURE))
        contact_rows(top.shapes(layer[CONT]), x1, y1, x2, y2)
    for spec in (ACTIV, METAL1, PSD):
        merged = pya.Region(top.shapes(layer[spec]))
        merged.merge()
        top.shapes(layer[spec]).clear()
        top.shapes(layer[spec]).insert(merged)

    # Pin VSS on the ring's outer edge, right of lead B
    x = leads[1].right + 5.0
    pin = box(x, outer.bottom, x + 4.0, outer.bottom + 1.0)
    top.shapes(layer[METAL1_PIN]).insert(pin)
    top.shapes(layer[METAL1_TEXT]).insert(pya.DText("VSS", pya.DTrans(pin.center().x, pin.center().y)))

    # Move the lower left corner of the block to the origin
    bbox = top.dbbox()
    top.transform(pya.DTrans(-snap(bbox.left), -snap(bbox.bottom)))
    bbox = top.dbbox()

    path = OUT_DIR / f"{name}.gds"
    layout.write(str(path))
    estimate, outer_diameter = current_sheet_l(size["w"], size["s"], size["d"], size["nr_r"])
    print(f"coils: {name} w {size['w']} s {size['s']} d {size['d']} turns {size['nr_r']}, "
          f"outer {outer_diameter:.1f} um, current sheet {estimate * 1e9:.2f} nH, "
          f"block {bbox.width():.2f} x {bbox.height():.2f} um")
    print(f"coils: {name} DC resistance {resistance:.2f} ohm, {arrays} TopVia2 arrays of {per_array}")
    print(f"coils: wrote {path.relative_to(ROOT)}")
    return {"coil": name, **size, "outer_um": round(outer_diameter, 2), "l_estimate_nh": round(estimate * 1e9, 3),
            "r_dc_ohm": round(resistance, 3), "width_um": round(bbox.width(), 2), "height_um": round(bbox.height(), 2)}


def main():
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    names = sys.argv[1:] or list(COILS)
    rows = []
    for name in names:
        if name not in COILS:
            sys.exit(f"coils: no coil {name}; choose from {', '.join(COILS)}")
        rows.append(draw(name, COILS[name]))

    # Record the sizes and DC resistances for the fit
    if not sys.argv[1:]:
        table = OUT_DIR / "coils.csv"
        with open(table, "w") as file:
            file.write(",".join(rows[0]) + "\n")
            for row in rows:
                file.write(",".join(str(value) for value in row.values()) + "\n")
        print(f"coils: wrote {table.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
