"""Loop gain of the detector's op-amp, one corner."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .benchfiles import read_columns
from .decks import coil_include, run_ngspice, top_subcircuit

# The feedback is found by nets and device kinds, which the extraction keeps, not by
# instance names: every element from AMP_OUT that also reaches SUM (CF and any coupling
# between the two), and every rsil piece on AMP_OUT (RF, whole or folded into bars).
OUTPUT, SUMMING, LOOP = "amp_out", "sum", "LOOP_R"
PROBE = ["vloop LOOP_R AMP_OUT dc 0 ac {loop_v}", "iloop 0 LOOP_R dc 0 ac {loop_i}"]

BENCH = """
.param loop_v=1 loop_i=0
xdut rfin rfout testin test_en vdet vdd 0 aalsig

* supply, terminations and the tester's DC channel
vdd vdd 0 {vdd}
rsrc rfin 0 50
rload rfout 0 50
vten ten_drive 0 0
rten ten_drive test_en 1k
rtest testin 0 50
rdet vdet 0 1meg
cdet vdet 0 10p

.control
op
let vb1 = v(xdut.xcore.vb1)
let vb2 = v(xdut.xcore.vb2)
let idd = -i(vdd)
echo "bias: vb1 $&vb1 V, vb2 $&vb2 V, idd $&idd A"
let inside = (vb1 gt 0.45) and (vb1 lt 0.95) and (vb2 gt 0.5) and (vb2 lt 1.0) and (idd gt 5e-3) and (idd lt 25e-3)
if inside
  * voltage injection, then current injection, combined by Middlebrook's formula
  ac dec 40 1e3 10e9
  let tv = -v(xdut.xdet.amp_out)/v(xdut.xdet.loop_r)
  alterparam loop_v=0
  alterparam loop_i=1
  reset
  ac dec 40 1e3 10e9
  let probe = i(v.xdut.xdet.vloop)
  let ti = probe/(1 - probe)
  let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  wrdata loop.txt real(loop) imag(loop)
else
  echo "bias outside its windows: no figures"
end
.endc
"""


def progress(message):
    print(f"aalsig.loopbench: {message}", flush=True)


def element_nodes(tokens):
    """Node positions of a SPICE element line: X takes all up to its model, others two."""
    if tokens[0][0] in "xX":
        positional = [k for k, token in enumerate(tokens[1:], 1) if "=" not in token]
        return positional[:-1], tokens[positional[-1]].lower()
    return [1, 2], tokens[0][0].lower()


def probed_netlist(netlist):
    """The cells with the loop broken between the op-amp's output and RF with CF, and a probe there."""
    lines = Path(netlist).read_text().splitlines()
    inside, moved, probed = False, {"rsil": 0, "sum": 0}, []
    for line in lines:
        if re.match(r"^\.subckt\s+detector\s", line, re.IGNORECASE):
            inside = True
        elif inside and re.match(r"^\.ends", line, re.IGNORECASE):
            inside = False
            probed += PROBE
        tokens = line.split()
        if inside and tokens and tokens[0][0] in "xXrRcC":
            positions, kind = element_nodes(tokens)
            nodes = [tokens[k].lower() for k in positions]
            if OUTPUT in nodes and (SUMMING in nodes or kind == "rsil"):
                moved["sum" if SUMMING in nodes else "rsil"] += 1
                tokens = [LOOP if k in positions and token.lower() == OUTPUT else token
                          for k, token in enumerate(tokens)]
                line = " ".join(tokens)
        probed.append(line)
    if moved["sum"] == 0 or moved["sum"] + moved["rsil"] < 2:
        raise ValueError(f"{netlist}: expected RF and CF between SUM and AMP_OUT in the detector, "
                         f"found {moved['sum']} elements from AMP_OUT to SUM and {moved['rsil']} other rsil pieces")
    return probed


def margins(freq, loop):
    """Low-frequency gain, crossover, phase margin and gain margin of a loop gain."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 0:
        raise ValueError(f"loop gain at {freq[0]:g} Hz is {magnitude[0]:.1f} dB, below unity")
    if abs(phase[0]) > 30:
        raise ValueError(f"loop phase at {freq[0]:g} Hz is {phase[0]:.0f} degrees, so the feedback is not negative")
    below = np.flatnonzero(magnitude < 0)
    if below.size == 0:
        raise ValueError("the loop gain never falls below unity")
    i = below[0]
    fraction = magnitude[i - 1] / (magnitude[i - 1] - magnitude[i])
    crossover = math.exp(math.log(freq[i - 1]) + fraction * math.log(freq[i] / freq[i - 1]))
    margin = 180 + phase[i - 1] + fraction * (phase[i] - phase[i - 1])

    # The gain margin is read where the phase first reaches -180 degrees, if it does.
    lagging = np.flatnonzero(phase <= -180)
    gain_margin = -float(magnitude[lagging[0]]) if lagging.size else None
    return float(magnitude[0]), crossover, float(margin), gain_margin


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist, vdd = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
    except KeyError as missing:
        print(f"aalsig.loopbench: error: {missing.args[0]} is not set; run it from signoff", file=sys.stderr)
        return 1

    try:
        cells = directory / "cells_probed.spice"
        cells.write_text("\n".join(probed_netlist(netlist)) + "\n")
        progress(f"running {directory / 'loop.sp'}")
        run_ngspice(directory, ["* Aalsig detector loop gain", f".include {header}", f".include {cells}",
                                *coil_include(netlist), *top_subcircuit(), BENCH, f".param vdd={vdd}", ".end"],
                    name="loop")
        table = read_columns(directory / "loop.txt", 4)
        gain, crossover, margin, gain_margin = margins(table[:, 0], table[:, 1] + 1j * table[:, 3])
    except (OSError, ValueError, RuntimeError) as error:
        print(f"aalsig.loopbench: error: {error}", file=sys.stderr)
        return 1

    progress(f"loop gain {gain:.1f} dB, crossover {crossover / 1e6:.2f} MHz, phase margin {margin:.1f} degrees")
    print(f"loop_gain_db = {gain:.6g}")
    print(f"crossover_mhz = {crossover / 1e6:.6g}")
    print(f"phase_margin_deg = {margin:.6g}")
    if gain_margin is not None:
        print(f"gain_margin_db = {gain_margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
