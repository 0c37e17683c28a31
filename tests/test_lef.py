"""Pin direction and use in the LEF views of the drawn blocks."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout"
CASES = ROOT / "tests" / "cases" / "lef"
BLOCKS = ["aalsig_core", "injector", "detector"]
COILS = ["ls1", "ld1", "ld2"]

DIRECTIONS = {"INPUT", "OUTPUT", "INOUT"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND"}


def read_lef(path):
    """Return the macro name and {pin: {keyword: value}} of a one-macro LEF."""
    macro = None
    pins = {}
    pin = None
    in_port = False
    ended = set()
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        words = line.rstrip(";").split()
        if not words:
            continue
        where = f"{path.name}:{number}"

        # macro and pin blocks
        if words[0] == "MACRO":
            if macro is not None:
                raise ValueError(f"{where}: second MACRO {words[1]}")
            macro = words[1]
        elif words[0] == "PIN":
            if macro is None or pin is not None:
                raise ValueError(f"{where}: PIN outside a macro")
            pin = words[1]
            if pin in pins:
                raise ValueError(f"{where}: pin {pin} given twice")
            pins[pin] = {}
        elif pin is None:
            if words[0] == "END" and words[1:] in ([macro], ["LIBRARY"]):
                ended.add(words[1])
            continue

        # statements inside a pin
        elif words[0] == "PORT":
            in_port = True
        elif words[0] == "END":
            if in_port and len(words) == 1:
                in_port = False
            elif words[1:] == [pin]:
                pin = None
            else:
                raise ValueError(f"{where}: unexpected '{line}' in pin {pin}")
        elif in_port:
            continue
        elif line.endswith(";") and len(words) >= 2:
            pins[pin][words[0]] = " ".join(words[1:])
        else:
            raise ValueError(f"{where}: cannot read '{line}' in pin {pin}")

    if macro is None or pin is not None or ended != {macro, "LIBRARY"}:
        raise ValueError(f"{path.name}: no complete MACRO")
    if not pins:
        raise ValueError(f"{path.name}: macro {macro} has no pins")
    return macro, pins


def pin_faults(pins):
    faults = []
    for name, fields in pins.items():
        if fields.get("DIRECTION") not in DIRECTIONS:
            faults.append(f"{name} has DIRECTION {fields.get('DIRECTION')}")
        if fields.get("USE") not in USES:
            faults.append(f"{name} has USE {fields.get('USE')}")
    return faults


def pin_table():
    """Return {cell: {pin: (DIRECTION, USE)}} from the table in layout/lef.tcl."""
    text = (ROOT / "layout" / "lef.tcl").read_text()
    body = re.search(r"set pin_table \{\n(.*?)\n\}\n", text, re.S)
    if not body:
        raise ValueError("layout/lef.tcl: no pin_table")
    table = {}
    for cell, entries in re.findall(r"^    (\w+) \{\n(.*?)\n    \}", body.group(1), re.S | re.M):
        rows = re.findall(r"^\s+(\w+)\s+\{(\w+) (\w+)\}\s*$", entries, re.M)
        if len(rows) != len(entries.splitlines()):
            raise ValueError(f"layout/lef.tcl: unreadable row in the pins of {cell}")
        table[cell] = {pin: (direction.upper(), use.upper()) for pin, direction, use in rows}
    if not set(BLOCKS + COILS) <= set(table):
        raise ValueError(f"layout/lef.tcl: pin_table lacks {sorted(set(BLOCKS + COILS) - set(table))}")
    return table


def expected_cells():
    """The three blocks always, and each coil whose GDS has been written."""
    return BLOCKS + [coil for coil in COILS if (LAYOUT / f"{coil}.gds").exists()]


def test_every_expected_lef_is_there():
    missing = [f"build/layout/{cell}.lef" for cell in expected_cells()
               if not (LAYOUT / f"{cell}.lef").exists()]
    print(f"expecting {', '.join(expected_cells())}")
    assert not missing, f"missing {', '.join(missing)}; run make layout"


def test_every_pin_has_direction_and_use():
    paths = sorted(LAYOUT.glob("*.lef"))
    assert paths, "no LEF in build/layout; run make layout"
    table = pin_table()
    for path in paths:
        macro, pins = read_lef(path)
        print(f"{path.name}: {len(pins)} pins")
        assert macro == path.stem, f"{path.name} holds macro {macro}"
        assert not pin_faults(pins), f"{path.name}: {'; '.join(pin_faults(pins))}"

        # the LEF must carry what the table asked Magic for
        assert macro in table, f"{macro} is not in the pin table of layout/lef.tcl"
        found = {name: (fields["DIRECTION"], fields["USE"]) for name, fields in pins.items()}
        assert found == table[macro], f"{path.name} differs from layout/lef.tcl"


def test_supplies_are_power_and_ground():
    table = pin_table()
    for cell, pins in table.items():
        for name, (direction, use) in pins.items():
            if name.startswith("VDD"):
                assert use == "POWER", f"{cell} {name}"
            if name == "VSS":
                assert use == "GROUND", f"{cell} {name}"
    assert table["aalsig_core"]["IDET"][0] == "OUTPUT"
    assert table["detector"]["IDET"][0] == "INPUT"


def test_reader_catches_a_pin_without_direction_or_use():
    _, pins = read_lef(CASES / "missing_direction.lef")
    assert pin_faults(pins) == ["RFIN has DIRECTION None", "VSS has USE None"]
    print("missing DIRECTION and USE reported")


def test_reader_refuses_a_garbled_lef():
    with pytest.raises(ValueError, match="cannot read"):
        read_lef(CASES / "garbled.lef")
    with pytest.raises(ValueError, match="no complete MACRO"):
        read_lef(CASES / "truncated.lef")
