# Layout

Aalsig is placed on a chip as three drawn blocks: the core, the test-tone injector and the detector. Each is drawn by a short Magic Tcl script in layout/ from the kit's Magic device generators, with the drawing procedures that the three share in layout/common.tcl. `make layout` writes each block's GDS and its LEF view into build/layout, and each block has its own configuration in signoff/ that checks DRC, LVS, the capacitance extraction, the LEF and one row on that block alone. The amplifier's configuration, signoff/aalsig.toml, then simulates every row on the three extractions together.

| Block | Script | Configuration | Size (um) | Area (um2) |
|-------|--------|---------------|-----------|------------|
| aalsig_core | layout/aalsig_core.tcl | signoff/core.toml | 300 x 300 | 90,000 |
| injector | layout/injector.tcl | signoff/injector.toml | 17.58 x 64.80 | 1,139 |
| detector | layout/detector.tcl | signoff/detector.toml | 263.39 x 147.10 | 38,745 |

The three blocks take 129,884 um2, or 0.130 mm2. The sizes are the figures CELL.area_um2 of `signoff run` on each configuration and the sizes that layout/plot_layout.py prints from each GDS. The coils ls1 (331.16 x 332.03 um), ld1 (462.32 x 463.19 um) and ld2 (365.32 x 366.19 um) are blocks of their own, drawn by layout/coils.py, and take 0.458 mm2 more, so the whole IP takes 0.588 mm2. The pads with their ESD diodes and the runs between the blocks lie outside these areas.

## Placing the blocks

The injector sits above the core, with its INJ pin on its lower edge over the core's S1 pin on the core's top edge, and TESTIN on its top edge towards the test pad. The detector sits right of the core, with its RFOUT pin on its left edge near the top, level with the core's RFOUT pin on the core's right edge. VDET and IDET leave the detector's lower edge, and IDET runs to the core's IDET pin on the core's lower edge. S1, D1 and D2 leave the core's top edge at x = 70, 84 and 130 um, and the coils stand in a row above the core, Ls1 over S1, Ld1 over D1 and Ld2 over D2, each with its pins A and B on its lower edge and its ring's VSS pin beside B. Each coil's two pins are joined to the core by a pair of TopMetal2 leads, 6 um wide and 10 um apart. With Ld1 centred over D1 and Ls1 and Ld2 on either side of it, the leads are about 430 um long to Ls1, 80 um to Ld1 and 420 um to Ld2. spice/lead.spice models each pair from its length: the loop inductance of the pair (0.83 pH/um) and the metal of both lines (3.67 mohm/um at 11 mohm/sq) in series with the coil, and the signal line's capacitance to the substrate from the kit's TopMetal2 extraction values (81.8 aF/um), split between its ends. Ls1's lead therefore adds 0.36 nH, 1.58 ohm and 35 fF. The lead's DC resistance adds to Ls1's, and RR1 copies both. spice/aalsig.spice joins the blocks and carries the leads, the estimated capacitance of the other runs (10 to 20 fF a net, the kit's cparasitic), the three coils and the pads' diode pairs, so that every bench sees them. The leads and the row of coils are not drawn in a top-level GDS.

Each LEF view (build/layout/aalsig_core.lef, injector.lef and detector.lef) is written by Magic from the block's GDS with layout/lef.tcl, with every pin on its own metal and the rest of the metal as obstruction. Place and route tools take the blocks from these views, and signoff's lef item checks each against its layout.

Every pin carries a DIRECTION and a USE, which lef.tcl sets from its own table of blocks and pins (the pin tables below give them). The table also holds the coils ls1, ld1 and ld2, whose pins A and B are analog inout and whose VSS is ground. lef.tcl stops without writing the LEF when the block has a pin that the table does not list, or lacks one that it does, so a new pin must be entered in the table first. Note that a net can change direction between blocks: RFOUT is an output of the core and an input of the detector, and so is IDET. tests/test_lef.py reads every LEF in build/layout and fails on a pin without direction or use, on a pin that differs from the table, and on a missing LEF of a block or of a coil whose GDS has been written.

## Core

The core (lna_rf and bias) is drawn by layout/aalsig_core.tcl. It is 300 x 300 um. The coupling and decoupling capacitors take most of it, and the three coils attach to pins on its edge.

![Core layout](layout.png)

### Floorplan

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

### Pins

| Port | Layer | Edge | Direction | Use |
|------|-------|------|-----------|-----|
| RFIN | TopMetal1 | left | input | analog |
| RFOUT | TopMetal1 | right | output | analog |
| S1, D1, D2 | TopMetal1 | top | inout | analog |
| VDD1 | TopMetal1 | left, on C5 | inout | power |
| VDD2 | TopMetal1 | right, on C6 | inout | power |
| VDD | Metal4 | left | inout | power |
| VSS | Metal3 | left, on the edge ring | inout | ground |
| IDET | Metal4 | bottom | output | analog |

The bias nets that the benches probe are labelled in the top cell, so that they keep their names in the extracted netlist whether or not it matches the schematic:

| Net | Name inside the extracted core |
|-----|--------------------------------|
| VB1 | vb1 |
| VB2 | vb2 |
| pgate of bias | xbias_pgate |
| ngate of bias | xbias_ngate |

A bench that instantiates the core as xcore in xdut therefore probes v(xdut.xcore.vb1) and sets .ic on v(xdut.xcore.xbias_pgate).

## Injector

![Injector layout](layout_injector.png)

The switch sits at the top beside the TESTIN strap, and R1 (the wider column, on the left) and R2 hang from it in two columns. INJ leaves the lower end of R2 on TopMetal1 straight to the lower edge, so its own wiring adds about 2 fF to S1. The injector needs no matching. The cell's notes (doc/injector.md) give its floorplan and row in full.

| Port | Layer | Edge | Direction | Use |
|------|-------|------|-----------|-----|
| TESTIN | TopMetal1 | top | input | analog |
| TEST_EN | Metal4 | left | input | signal |
| INJ | TopMetal1 | bottom | output | analog |
| VSS | Metal3 | right, on the edge ring | inout | ground |

## Detector

![Detector layout](layout_detector.png)

The PMOS current sources fill the upper right in one n-well, ten rows of 1u/4u units. The rectifier with CD and CR sits in the upper left, where RFOUT arrives on TopMetal1, and the pairs, the mirror, the op-amp and the bias NMOS stand in two rows under the array with a Metal3 channel between them. The long rsil resistors lie along the lower edge as series bars. The cell's notes (doc/detector.md) give the floorplan in full.

| Group | Matching drawn |
|-------|----------------|
| MD, MR (1:4) | one row, MR in two halves either side of MD, dummies at the ends |
| MA/MB, MTC/MTE, MC/ME, ML1/ML2, M1/M2, M3/M4 | common centroid (ABBA), dummies at the ends |
| RM1/RM2 | ABBA bars with dummy bars |
| RLA/RLB | eight series bars each, interleaved, with dummy bars |
| MQ1, MQ2 (1:4) | MQ1 between the halves of MQ2, dummies at the ends |

| Port | Layer | Edge | Direction | Use |
|------|-------|------|-----------|-----|
| RFOUT | TopMetal1 | left, 5 um below the top | input | analog |
| VSS | Metal3 | left, on the edge ring | inout | ground |
| VDD | Metal4 | top | inout | power |
| IDET | Metal4 | bottom | input | analog |
| VDET | Metal4 | bottom | output | analog |

Magic extracts every finger of the detector as a device of its own, 436 in all, which made one test-mode transient of the whole amplifier take about 7 minutes. `make fingers` therefore runs `signoff extract` on the detector and merges each set of parallel fingers back into one device with the summed width, junction areas and ng (aalsig/fingers.py), keeping every extracted capacitance. The result, build/extracted/detector_fingers.spice, is the detector's netlist in both signoff/detector.toml and signoff/aalsig.toml, through their `extracted` key, and signoff checks that it matches the schematic and holds the extracted capacitance. It holds 32 MOS devices, as the schematic does.

## Building and checking

```
make layout                          # build/layout/CELL.gds and CELL.lef for the three blocks
make fingers                         # build/extracted/detector_fingers.spice
make extract VIEW=core               # build/extracted/aalsig_core.spice (also injector, detector)
signoff run signoff/core.toml        # DRC, LVS, extraction, LEF, the core_bias row and the layout fault
signoff run signoff/injector.toml    # the same for the injector, with its tone-current row
signoff run signoff/detector.toml    # the same for the detector, with its step row
$PYTHON_EXE layout/plot_layout.py --gds build/layout/CELL.gds --out doc/PICTURE.png
```

The pictures of this page were drawn from the GDS of each block by layout/plot_layout.py (doc/layout.png at its default size, doc/layout_injector.png at 400 and doc/layout_detector.png at 800 pixels). They show NWell, Activ, GatPoly, the metals, MIM and the top cell's pin names. A poly resistor's body is drawn on PolyRes rather than GatPoly, so PolyRes is shown too, with the RES marker over rsil and SalBlock over rppd.

The LVS netlist of the core, build/netlist/aalsig_core.spice, is made by `make netlist` from the lna_rf and bias netlists and the core level in spice/aalsig_core.spice, which holds no wire loads. The core_bias bench runs the extracted core with the project's coils, 50 ohm terminations and the detector's input device on IDET, and prints the supply current and the headroom VDD - VB2. Each block has a planted layout fault: tests/faults/open_startup_layout.patch leaves the drain of MS in the core unconnected and LVS reports it, tests/faults/swap_second_stage_drains.patch swaps the drains of MC and ME in the detector and LVS reports it, and tests/faults/short_injector_resistor.patch draws the injector's R2 at half its length, which the injector's row and the amplifier's testmode_error row catch.

## Notes

- Magic writes rppd without its EXTBlock layer, so the script writes a small GDS cell with an EXTBlock box over every rppd, reads it back with `gds readonly true` and places it in the top cell.
- Magic names a generated device cell by a short hash of its parameters, and two different sets can hash alike (an MQ3 unit and an MB7 unit of the detector do). The second set would then be drawn on top of the first one's cell. `device` in common.tcl therefore adds a tag parameter, which no generator reads, until the set has a cell of its own, and prints each tag it adds.
- Magic writes the GDS even when its output reports a problem, for example a via stack too small for one cut, which leaves the cut out. write_layout then deletes the GDS and exits with status 1, so `make layout` stops, and the feedback is printed with its position.
- cap_cmim above 30 um a side is drawn by the kit's generator with its size limit raised to 75 um.
- Magic extracts M1 and M2 finger by finger, which adds about 24 fF at D1 and 38 fF at G2 over the schematic's single device with ng.
