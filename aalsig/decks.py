"""Decks that command benches write and run."""

import re
import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
TOP = REPOSITORY / "spice" / "aalsig.spice"
COILS = REPOSITORY / "spice" / "coils.spice"
LEAD = REPOSITORY / "spice" / "lead.spice"
COIL_CELLS = ("ls1", "ld1", "ld2")


def top_subcircuit():
    """The .subckt aalsig block of spice/aalsig.spice with the coils' lead model; its cells come from the netlist."""
    match = re.search(r"^\.subckt aalsig .*?^\.ends aalsig$", TOP.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"{TOP}: no .subckt aalsig block")
    return [f".include {LEAD}"] + match.group(0).splitlines()


def coil_include(netlist):
    """The lumped coils, unless the configuration's netlist brings the drawn coils as cells."""
    text = Path(netlist).read_text()
    drawn = [cell for cell in COIL_CELLS if re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
    if not drawn:
        return [f".include {COILS}"]
    if len(drawn) != len(COIL_CELLS):
        raise ValueError(f"{netlist} brings only the coils {', '.join(drawn)}")
    return []


def run_ngspice(directory, lines, name="run"):
    """Write NAME.sp in the folder, run it in batch mode and fail on any error or a dead bias."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck} (status {status}); see {log}")
    if "bias outside its windows" in text:
        raise RuntimeError(f"bias outside its windows in {deck}")
    return text
