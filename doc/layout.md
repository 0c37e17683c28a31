# Core layout

The core (lna_rf and bias) is drawn by one Magic Tcl script, layout/aalsig_core.tcl, from the kit's Magic device generators. It is 300 x 300 um. The coupling and decoupling capacitors take most of it, and the three coils attach to pins on its edge.

![Core layout](layout.png)

## Floorplan

The RF row runs along the top edge from left to right: Cin, M1, Cmid, M2 and Cout, with RFIN on the left edge and RFOUT on the right edge. The coil pins S1, D1 and D2 leave the top edge straight above the devices that they serve. A VSS rail on Metal2 and Metal3 crosses the core under the RF row, and Rdq1, Rs2 and Rdq2 sit between the rail and the row.

Under the rail lie C5 on the left, with the VDD1 pin beside it on the left edge, Cg1 under M1, and C6 on the right, with the VDD2 pin beside it on the right edge. Rg2 stands right of Cg1 as eleven rsil bars, with VB2 entering at the bottom of the right bar, and G2 leaves the top of the left bar on Metal4, over the rail, to the tab left of M2. Rf1 and Rf2 feed C5 and C6 from a VDD bus on Metal4 that enters on the left edge. The bias takes the lower left quarter, away from the RF row, and C7 with its damping resistor R8 the lower right.

Every net of the RF path (RFIN, S1, D1, G2, D2, RFOUT) runs on TopMetal1. An edge ring of ptap with Metal1 to Metal3 on it holds VSS, and each RF device and the bias NMOS have their own ptap ring.

| Group | Devices | Drawn as |
|-------|---------|----------|
| M1, M2 | 24 and 20 fingers of 5 um | one generator device each, a tied-off dummy finger at each end, drains and sources strapped on Metal2 to Metal5 |
| PMOS mirror | MP1, MP2, MPD, MPB1, MPB2 | one row of units (two fingers for MPB1, three for MPB2) interleaved as `pmos_row` lists them, dummies at the ends |
| NMOS pair | MN1, MN2 | MN1 between the two halves of MN2, dummies at the ends |
| Replicas | MR1, MR2 | side by side between dummies |
| Capacitors | Cin, Cg1, Cmid, Cout, C5, C6, C7 | one cap_cmim plate each (the largest is 75 x 75 um, 5,625 um2) |
| Resistors | Rg1 (rsil), all others but Rg2 (rppd) | straight bars |
| Folded resistor | Rg2 (rsil) | its l split evenly over `rg2_bars` bars (eleven of 66 um) at a pitch of 0.8 um, joined end to end on Metal2, so that each bar is extracted as its own device |

Every device size is a variable at the top of the script, and the positions follow from the sizes, so a change of a capacitor side, a resistor's w or l or the width of MPB1 and MPB2 moves the rest without breaking the wiring. The number of MPB1 and MPB2 fingers is fixed by `pmos_row`, and the script stops if the row and the finger counts disagree.

## Pins

| Port | Layer | Edge |
|------|-------|------|
| RFIN | TopMetal1 | left |
| RFOUT | TopMetal1 | right |
| S1, D1, D2 | TopMetal1 | top |
| VDD1 | TopMetal1 | left, on C5 |
| VDD2 | TopMetal1 | right, on C6 |
| VDD | Metal4 | left |
| VSS | Metal3 | left, on the edge ring |
| IDET | Metal4 | bottom |

The bias nets that the benches probe are labelled in the top cell, so that they keep their names in the extracted netlist whether or not it matches the schematic:

| Net | Name inside the extracted core |
|-----|--------------------------------|
| VB1 | vb1 |
| VB2 | vb2 |
| pgate of bias | xbias_pgate |
| ngate of bias | xbias_ngate |

A bench that instantiates the core as xcore in xdut therefore probes v(xdut.xcore.vb1) and sets .ic on v(xdut.xcore.xbias_pgate).

## Building and checking

```
make layout                      # build/layout/aalsig_core.gds
make extract VIEW=core           # build/extracted/aalsig_core.spice
signoff run signoff/core.toml    # DRC, LVS, capacitance extraction, the core_bias row and the layout fault
$PYTHON_EXE layout/plot_layout.py   # doc/layout.png
```

The LVS netlist, build/netlist/aalsig_core.spice, is made by `make netlist` from the lna_rf and bias netlists and the core level in spice/aalsig_core.spice, which holds no wire loads. The core_bias bench runs the extracted core with the project's coils, 50 ohm terminations and the detector's input device on IDET, and prints the supply current and the headroom VDD - VB2. The planted fault tests/faults/open_startup_layout.patch leaves the drain of MS unconnected, and LVS must report it.

## Notes

- Magic writes rppd without its EXTBlock layer, so the script writes a small GDS cell with an EXTBlock box over every rppd, reads it back with `gds readonly true` and places it in the top cell.
- cap_cmim above 30 um a side is drawn by the kit's generator with its size limit raised to 75 um.
- Magic extracts M1 and M2 finger by finger, which adds about 24 fF at D1 and 38 fF at G2 over the schematic's single device with ng.
