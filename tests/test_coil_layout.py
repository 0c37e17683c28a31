"""Drawn coil connectivity."""

from pathlib import Path

import pytest

from aalsig import coiltrace

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout"


def built(name):
    gds = LAYOUT / f"{name}.gds"
    assert gds.is_file(), f"{gds} is missing; make layout draws it"
    return gds


@pytest.mark.parametrize("name", ["ls1", "ld1", "ld2"])
def test_spiral_joins_a_to_b(name):
    joined, count = coiltrace.check(built(name), name)
    print(f"{name}: A reaches B through {joined} of {count} pieces of metal")
    assert joined == count


def cut(source, target, name, with_vias):
    """Copy of a coil with its lowest underpass removed."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(name)
    cell.flatten(-1, True)
    metal = layout.find_layer(*coiltrace.TOPMETAL1)
    vias = layout.find_layer(*coiltrace.TOPVIA2)
    underpasses = [shape for shape in cell.shapes(metal).each() if shape.is_polygon()]
    assert underpasses, f"{name} has no underpass"
    victim = min(underpasses, key=lambda shape: shape.bbox().bottom)
    if with_vias:
        area = kdb.Region(victim.polygon)
        for via in [via for via in cell.shapes(vias).each() if not (kdb.Region(via.polygon) & area).is_empty()]:
            cell.shapes(vias).erase(via)
    cell.shapes(metal).erase(victim)
    layout.write(str(target))
    return target


@pytest.mark.parametrize("with_vias", [False, True])
def test_missing_underpass_is_found(tmp_path, with_vias):
    gds = cut(built("ld1"), tmp_path / "ld1.gds", "ld1", with_vias)
    print(f"ld1 with its lowest underpass removed, vias {'removed' if with_vias else 'kept'}")
    with pytest.raises(ValueError, match="A and B are not connected"):
        coiltrace.check(gds, "ld1")


def test_missing_label_fails(tmp_path):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(built("ld2")))
    cell = layout.cell("ld2")
    text = layout.find_layer(*coiltrace.TOPMETAL1_TEXT)
    for shape in [shape for shape in cell.shapes(text).each() if shape.is_text() and shape.text.string == "B"]:
        cell.shapes(text).erase(shape)
    layout.write(str(tmp_path / "ld2.gds"))
    with pytest.raises(ValueError, match="no TopMetal1 label B"):
        coiltrace.check(tmp_path / "ld2.gds", "ld2")


@pytest.mark.parametrize("name", ["ls1", "ld1", "ld2"])
def test_schematic_has_the_drawn_size(name):
    import re

    from aalsig.coilfit import drawn_sizes

    text = (ROOT / "xschem" / f"{name}.sch").read_text()
    line = next(line for line in text.splitlines() if "sg13g2_pr/inductor.sym" in line)
    found = dict(re.findall(r"\b(w|s|d|nr_r)=(\S+?)[ }]", line))
    size = drawn_sizes()[name]
    print(f"{name}: schematic {found}, layout {size}")
    assert "device=inductor2" in line
    for key in ("w", "s", "d"):
        assert float(found[key]) == pytest.approx(size[key] * 1e-6, rel=1e-9), key
    assert int(found["nr_r"]) == size["nr_r"]
