"""Spiral connectivity in a coil's GDS."""

import sys
from pathlib import Path

TOPMETAL2 = (134, 0)
TOPVIA2 = (133, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    return [] if index is None else list(cell.shapes(index).each())


def region(layout, cell, spec):
    import klayout.db as kdb

    index = layout.find_layer(*spec)
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index))


def trace(gds, name, pins=("A", "B")):
    """Pieces of TopMetal1 and TopMetal2 joined through TopVia2, from each pin's label.

    Returns the pieces that each pin reaches and the vias that miss a metal. The two
    metals are never joined where they only overlap, because the underpasses and the
    leads cross beneath the turns."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {name}")
    cell.flatten(-1, True)

    # pieces of metal, numbered
    pieces = [("TopMetal2", kdb.Region(p)) for p in region(layout, cell, TOPMETAL2).merged().each()]
    pieces += [("TopMetal1", kdb.Region(p)) for p in region(layout, cell, TOPMETAL1).merged().each()]
    parent = list(range(len(pieces)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    # join the pieces above and below every via
    floating = []
    for via in region(layout, cell, TOPVIA2).merged().each():
        via_region = kdb.Region(via)
        upper = [i for i, (layer, piece) in enumerate(pieces)
                 if layer == "TopMetal2" and not (piece & via_region).is_empty()]
        lower = [i for i, (layer, piece) in enumerate(pieces)
                 if layer == "TopMetal1" and not (piece & via_region).is_empty()]
        if not upper or not lower:
            floating.append(via.bbox().center().to_dtype(layout.dbu))
            continue
        for i in upper + lower:
            parent[root(i)] = root(upper[0])

    # pieces under each pin's label
    labels = {shape.text.string: shape.text.trans.disp
              for shape in shapes(layout, cell, TOPMETAL1_TEXT) if shape.is_text()}
    reached = {}
    for pin in pins:
        if pin not in labels:
            raise ValueError(f"{gds}: cell {name} has no TopMetal1 label {pin}")
        point = kdb.Region(kdb.Box(labels[pin] - kdb.Vector(1, 1), labels[pin] + kdb.Vector(1, 1)))
        under = [i for i, (layer, piece) in enumerate(pieces) if layer == "TopMetal1" and not (piece & point).is_empty()]
        if not under:
            raise ValueError(f"{gds}: label {pin} of {name} lies on no TopMetal1")
        reached[pin] = root(under[0])
    groups = {}
    for i in range(len(pieces)):
        groups.setdefault(root(i), []).append(i)
    return {pin: groups[group] for pin, group in reached.items()}, floating, len(pieces)


def check(gds, name):
    """Fail unless A reaches B through the spiral and every via lands on both metals."""
    reached, floating, count = trace(gds, name)
    if reached["A"] != reached["B"]:
        raise ValueError(f"{name}: A and B are not connected through the spiral: A reaches {len(reached['A'])} "
                         f"and B {len(reached['B'])} of {count} pieces of TopMetal1 and TopMetal2")
    if floating:
        places = ", ".join(f"({point.x:.2f}, {point.y:.2f})" for point in floating[:3])
        raise ValueError(f"{name}: {len(floating)} TopVia2 miss TopMetal1 or TopMetal2, at {places}")
    return len(reached["A"]), count


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    status = 0
    for name in argv or ["ls1", "ld1", "ld2"]:
        gds = Path("build/layout") / f"{name}.gds"
        try:
            joined, count = check(gds, name)
            print(f"aalsig.coiltrace: {name}: A reaches B through {joined} of {count} pieces of metal")
        except (OSError, ValueError) as error:
            print(f"aalsig.coiltrace: error: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
