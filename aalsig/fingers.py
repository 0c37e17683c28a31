"""Parallel fingers of an extracted netlist, merged."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg]?)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(tokens):
    """Name, terminals, model and parameters of an X line of a kit MOS, or None for any other line."""
    positional = [token for token in tokens if "=" not in token]
    if len(positional) != 6 or not MOS.match(positional[5].lower()):
        return None
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    for key in (*SUMMED, "l"):
        if key not in parameters:
            raise ValueError(f"{tokens[0]} has no {key}")
    return positional[0], positional[1:5], positional[5], parameters


def merge(lines):
    """The lines with each set of parallel MOS fingers as one device, and dummies with one net dropped.

    Fingers are parallel when they share model, length, gate and bulk and join the same two
    nets, in either order. Widths, areas and perimeters add up, seen from the first finger's
    drain, and ng counts the fingers, so the kit model sees the schematic's device.
    """
    merged, groups, dropped, fingers = [], {}, 0, 0
    for line in lines:
        tokens = line.split()
        device = parse_mos(tokens) if tokens and tokens[0][0] in "xX" else None
        if device is None:
            if tokens and tokens[0].lower() == ".ends":
                merged += [format_device(group) for group in groups.values()]
                groups = {}
            merged.append(line)
            continue

        name, (drain, gate, source, bulk), model, parameters = device
        if drain == gate == source == bulk:
            dropped += 1
            continue
        fingers += 1
        key = (model, parameters["l"], gate, bulk, frozenset((drain, source)))
        group = groups.setdefault(key, {"name": name, "drain": drain, "gate": gate, "source": source,
                                        "bulk": bulk, "model": model, "l": parameters["l"], "ng": 0,
                                        **{field: 0.0 for field in SUMMED}})
        flipped = drain != group["drain"]
        group["ng"] += int(value(parameters.get("ng", "1")))
        group["w"] += value(parameters["w"])
        for field, other in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
            group[field] += value(parameters[other if flipped else field])
    if groups:
        raise ValueError("a MOS device lies outside any .subckt")
    return merged, fingers, dropped


def format_device(group):
    sizes = " ".join(f"{field}={group[field]:.6g}" for field in SUMMED)
    return (f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
            f"{group['model']} l={group['l']} ng={group['ng']} {sizes}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalsig.fingers",
                                     description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        lines = args.netlist.read_text().splitlines()
        merged, fingers, dropped = merge(lines)
    except (OSError, ValueError) as error:
        print(f"aalsig.fingers: error: {args.netlist}: {error}", file=sys.stderr)
        return 1
    if not lines or "extracted" not in lines[0]:
        print(f"aalsig.fingers: error: {args.netlist} is not an extracted netlist", file=sys.stderr)
        return 1

    devices = sum(1 for line in merged if line.split() and parse_mos(line.split()))
    merged[0] += ", parallel fingers merged by aalsig/fingers.py"
    args.out.write_text("\n".join(merged) + "\n")
    print(f"aalsig.fingers: {fingers} fingers became {devices} devices, {dropped} shorted dummies dropped; "
          f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
