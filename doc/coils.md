# Drawn coils

Aalsig's three coils are spirals of the kit's inductor2 PCell: Ls1 from S1 to VSS, Ld1 from VDD1 to D1 and Ld2 from VDD2 to D2. Each is a block of its own outside the core, drawn by layout/coils.py through the klayout module of `$PYTHON_EXE`. The spiral is TopMetal2 with TopMetal1 underpasses joined by TopVia2 arrays, and its two TopMetal1 leads run 40 um past the PCell's pins to the pins A and B on the block's lower edge. A substrate-tie ring on Metal1, 15 um wide and 25 um outside the IND boundary, is the pin VSS. It is cut by a 10 um slit between the leads, so it is no shorted turn.

Each coil is simulated once as a two-port with gds2palace and Palace, and a model of two pi sections is fitted to the result. The model stands for the coil in every simulation and is the coil's extracted netlist in its sign-off configuration.

| Coil | Connects | w (um) | s (um) | d (um) | Turns | Outer diameter (um) | Block (um) | DC resistance (ohm) |
|------|----------|--------|--------|--------|-------|---------------------|------------|---------------------|
| Ls1 | S1 to VSS | 6 | 2.1 | 114 | 5 | 190.8 | 331.16 x 332.03 | 6.73 (1.22 in vias) |
| Ld1 | VDD1 to D1 | 6 | 5 | 266 | 3 | 322.0 | 462.32 x 463.19 | 6.77 (0.73 in vias) |
| Ld2 | VDD2 to D2 | 5 | 5 | 175 | 3 | 225.0 | 365.32 x 366.19 | 6.80 (1.65 in vias) |

The sizes are the COILS table of layout/coils.py, and d is the inner diameter across the flats of the innermost turn. The DC resistance is computed from the layout as described under the model below.

## Sizes

In the kit's symmetric spiral the neighbouring turns belong to opposite halves of the winding, so the capacitance between them carries much of the coil's voltage and sets the self-resonance more than the oxide does. Ld1 and Ld2 therefore have three turns 5 um apart, which puts Ld1's self-resonance at 8.7 GHz and Ld2's at 13.0 GHz. Ld1 is 5.4 nH at 1 GHz so that, with its own capacitance added to that of D1, the D1 tank stays near 4 GHz. A first Ld1 of 4.7 nH took the tank to about 4.6 GHz and NF at 3 GHz up by 0.6 dB. Ld1 is 6 um wide, which gives it 6.8 ohm at DC instead of the 10.3 ohm of a 4 um winding and brought NF at ss_hot under its limit. An 8 um winding had no better Q from one end, because its capacitance to the substrate grows with it (doc/failures.md). Ls1 keeps five turns 2.1 um apart. Its 6.9 GHz self-resonance only adds to the capacitance at S1, which Ls1 resonates near the band's lower edge. A sizing estimate calibrated on the EM runs puts the best Q seen from one end of a 5.5 nH inductor2 near 9.5, against 8.9 for this one, so Ls1 was not drawn again. Two Ls1 of four and of three turns 5 um apart were run in the second retune, and neither gave a lower NF (doc/failures.md).

Each configuration carries its own inductances. The lumped coil of signoff/aalsig.toml (spice/coils.spice) takes the drawn coil's effective inductance at 4 GHz seen from A with B grounded, its own capacitance included, and the drawn coil's DC resistance, so that both put their tanks at the same frequency at 4 GHz:

| Coil | Drawn, L at 1 GHz (nH) | Drawn, effective L at 4 GHz (nH) | Lumped L (nH) | DC resistance of both (ohm) |
|------|------------------------|----------------------------------|---------------|-----------------------------|
| Ls1 | 5.62 | 7.62 | 7.62 | 6.73 |
| Ld1 | 5.42 | 6.55 | 6.55 | 6.77 |
| Ld2 | 3.58 | 3.84 | 3.84 | 6.80 |

## Electromagnetic runs

`make em` runs layout/em_coils.py on each coil's GDS, outside CI. It keeps the coil's TopMetal2, TopVia2 and TopMetal1, puts a ground ring on gds2palace's SUBGND layer in the footprint of the drawn substrate tie, and places a 50-ohm via port from the ring up to each lead over the middle of the ring (port 1 at A, port 2 at B). The stackup is gds2palace's SG13G2_FEM_200um.xml. The runs use the conductor model 'surface', order 2, a refined mesh of 5 um, 50 um of margin and of air with absorbing boundaries on all six sides, and an adaptive sweep from 0.5 to 30 GHz in 0.1 GHz steps. `make em-fine` repeats Ld1 at a 3 um mesh. Each run writes build/em/COIL.s2p and its cost in build/em/COIL.json. The ring and the ports define what L, Q and the end capacitances below mean.

## Model

Each section of the model is a series resistor r and inductor l, with a skin branch (rskin in series with lskin) across l, and a capacitor cs across the whole section. The three nodes A, M (between the sections) and B each have an oxide capacitor cox to a substrate node, which returns to VSS through rsub in parallel with csub. Every element is bounded positive, from 1 pH, 1 mohm and 1 aF upwards.

The two series resistors are not fitted. Each holds half of the coil's DC resistance, which aalsig/coilfit.py computes from the coil's GDS as the squares of each metal (its area over the drawn width squared) times its sheet resistance, plus each TopVia2 array as 1.1 ohm divided by its via count. The sheet resistances are 11 mohm/sq for TopMetal2 and 18 mohm/sq for TopMetal1, from the SG13G2 process specification (rev. 1.2, section 2.13). The count of squares is exact for the straight runs and slightly high where TopMetal1 and TopMetal2 overlap at a via array.

The other 17 elements are fitted by least squares (scipy's least_squares, trust region, on the logarithm of each element) to the simulated Y parameters from 0.5 to 30 GHz. At every frequency the residuals are:

- the error of Y11, Y21 and Y22, each divided by the norm of the simulated Y matrix,
- the error of the shunt admittance at each end (Y11 + Y21 and Y22 + Y12), divided by its own size, with a weight of 0.3,
- the error of the reactance seen from each end with the other end on VSS, divided by the simulated impedance, and the error of the resistance, divided by the simulated resistance, both at frequencies below 0.8 times that end's self-resonance.

Each frequency carries a weight of 3 from 3.0 to 5.0 GHz, 1 elsewhere up to 20 GHz, and 0.3 from 20 to 30 GHz. The fit starts from eight fixed points derived from the simulated Y parameters at their lowest frequencies, first with the two sections and the two ends held equal, then with every element free from the two best of those. The optimiser is limited to 4,000 evaluations of the residuals in all, and the result does not depend on anything but its inputs.

The fit fails unless the Hermitian part of the fitted Y matrix has no negative eigenvalue at any frequency of the sweep, which also keeps the real part of every eigenvalue of Y non-negative. It also fails on a missing or garbled Touchstone file, on a sweep that does not cover 0.5 to 20 GHz, and on any |S| above 1.05.

`make coilfit` writes each model as spice/drawn/COIL.spice, with the plots doc/coils/L_COIL.png. The file's first line names the EM run and the commit that made it. signoff takes an extracted netlist of kit devices, resistors and capacitors only, so the coil's subcircuit (pins A, B and VSS) holds the kit's inductor2 device with the drawn w, s, d and nr_r and its fitted elements as parameters, and the substrate networks of A and B as ordinary resistors and capacitors. spice/drawn/inductor2.spice is the model of that device: the two sections and the middle node's substrate network, built from the parameters. Include both files wherever a coil is simulated, as the coils' configurations do through `[spice] include`. The model's resistors make the coil's noise.

### Corners and temperature

The model is fitted to one EM run at typical. At the slow and fast corners every resistance scales by rsh_rsil/7.0 and every capacitance by cap_cpara, both read inside the subcircuit from the kit's corner libraries. cornerRES.lib sets rsh_rsil to 7.0, 6.02 and 7.98 at typ, bcs and wcs, so resistances move by -14 % and +14 %. cornerCAP.lib sets cap_cpara, the kit's wiring capacitance factor, to 1.0, 0.9 and 1.1. The kit gives no corner for its top metals, and rsh_rsil is the nearest factor it has. Note that the process specification allows 7.5 to 14.5 mohm/sq for TopMetal2, a wider spread than this scaling covers.

The four series resistors carry tc1 = 3800 ppm/K (TC1RSTM2 of the process specification, referred to 27 C), which raises them by 22 % at 85 C and lowers them by 25 % at -40 C. The skin-branch resistors get the same coefficient, although a skin resistance follows only the square root of the metal's resistivity. The substrate resistors carry no temperature coefficient.

## Results

Every figure in this section comes from `make coilfit` at commit 8027b00, on build/em/ls1.s2p of `make em` at commit 9ea5295, on build/em/ld2.s2p of a run of layout/em_coils.py on the sizes that commit 1d618fe sets, and on build/em/ld1.s2p of a run on the sizes that commit e919e59 sets, both with the same script and settings as `make em`. L and Q are seen from A with B on VSS. The capacitance at A is Im(Y11 + Y21)/ω and the one at B Im(Y22 + Y12)/ω, so it is the shunt branch of each end in the pi equivalent of the whole coil. The EM runs start at 0.5 GHz, and the model's DC row gives its limit as the frequency falls. A negative L above the self-resonance means that the coil looks capacitive from A.

### Ls1

| Frequency | L EM (nH) | L fit (nH) | Q EM | Q fit | C at A EM (fF) | C at A fit (fF) | C at B EM (fF) | C at B fit (fF) |
|-----------|-----------|------------|------|-------|----------------|-----------------|----------------|-----------------|
| DC | | 5.432 | | 0 | | 64.8 | | 65.4 |
| 1 GHz | 5.623 | 5.449 | 5.74 | 4.82 | 44.9 | 42.1 | 45.7 | 42.5 |
| 3 GHz | 6.450 | 6.414 | 9.78 | 9.60 | 29.8 | 30.8 | 30.3 | 31.5 |
| 4 GHz | 7.619 | 7.609 | 8.92 | 8.85 | 28.0 | 28.6 | 28.4 | 29.1 |
| 5 GHz | 10.123 | 10.153 | 6.58 | 6.68 | 27.0 | 27.5 | 27.5 | 27.7 |
| 10 GHz | -3.117 | -3.128 | -7.42 | -10.69 | 25.7 | 25.6 | 26.3 | 25.5 |
| 20 GHz | 0.829 | 0.834 | 3.78 | 3.31 | 27.3 | 25.1 | 26.9 | 24.9 |

![Ls1, L and Q from A with B on VSS, EM run and fit](coils/L_ls1.png)

### Ld1

| Frequency | L EM (nH) | L fit (nH) | Q EM | Q fit | C at A EM (fF) | C at A fit (fF) | C at B EM (fF) | C at B fit (fF) |
|-----------|-----------|------------|------|-------|----------------|-----------------|----------------|-----------------|
| DC | | 5.229 | | 0 | | 69.9 | | 73.7 |
| 1 GHz | 5.423 | 5.230 | 6.31 | 4.67 | 67.2 | 61.4 | 67.9 | 59.1 |
| 3 GHz | 5.949 | 5.826 | 11.46 | 10.52 | 44.6 | 44.8 | 45.0 | 46.1 |
| 4 GHz | 6.546 | 6.467 | 10.80 | 10.66 | 41.9 | 42.6 | 42.2 | 43.9 |
| 5 GHz | 7.547 | 7.547 | 9.01 | 9.21 | 40.5 | 41.5 | 40.8 | 42.4 |
| 10 GHz | -11.541 | -10.439 | -2.86 | -2.65 | 39.4 | 39.7 | 39.8 | 38.0 |
| 20 GHz | 0.781 | 1.280 | 1.13 | 2.02 | 45.9 | 36.4 | 45.4 | 38.1 |

![Ld1, L and Q from A with B on VSS, EM run and fit](coils/L_ld1.png)

### Ld2

| Frequency | L EM (nH) | L fit (nH) | Q EM | Q fit | C at A EM (fF) | C at A fit (fF) | C at B EM (fF) | C at B fit (fF) |
|-----------|-----------|------------|------|-------|----------------|-----------------|----------------|-----------------|
| DC | | 3.502 | | 0 | | 34.4 | | 35.1 |
| 1 GHz | 3.579 | 3.489 | 4.28 | 3.18 | 47.0 | 34.0 | 47.6 | 34.8 |
| 3 GHz | 3.703 | 3.653 | 10.20 | 8.90 | 32.3 | 32.1 | 32.6 | 32.7 |
| 4 GHz | 3.843 | 3.808 | 11.62 | 10.93 | 30.3 | 31.1 | 30.6 | 31.6 |
| 5 GHz | 4.046 | 4.026 | 12.07 | 12.10 | 29.3 | 30.3 | 29.6 | 30.7 |
| 10 GHz | 7.620 | 7.864 | 5.94 | 6.04 | 28.0 | 28.0 | 28.3 | 28.1 |
| 20 GHz | -1.330 | -1.390 | -5.42 | -4.16 | 29.5 | 26.7 | 30.0 | 26.6 |

![Ld2, L and Q from A with B on VSS, EM run and fit](coils/L_ld2.png)

### Self-resonance and fit error

The self-resonance is seen from A with B on VSS. The Y error is the norm of the difference between the fitted and simulated Y matrices over the norm of the simulated one, and the L and Q errors are relative.

| Coil | Self-resonance EM (GHz) | Self-resonance fit (GHz) | Worst Y error 3 to 5 GHz | Worst Y error 10 to 20 GHz | Worst L and Q error 3 to 5 GHz |
|------|-------------------------|--------------------------|--------------------------|----------------------------|--------------------------------|
| Ls1 | 6.93 | 6.92 | 0.72 % | 5.83 % at 14.6 GHz | 0.56 % and 1.9 % |
| Ld1 | 8.68 | 8.56 | 2.32 % | 21.40 % at 20.0 GHz | 2.07 % and 8.2 % |
| Ld2 | 13.03 | 12.95 | 2.34 % | 8.86 % at 20.0 GHz | 1.35 % and 12.8 % |

The EM runs put less resistance in the metal than it has. At 0.5 GHz their series resistance (the real part of -1/Y21) is 5.29, 4.90 and 4.99 ohm for Ls1, Ld1 and Ld2, against 6.73, 6.77 and 6.80 ohm of metal at DC. The 'surface' conductor model is not valid where the skin depth is near the metal's thickness (3.7 um at 0.5 GHz against 3 um of TopMetal2), and the narrow Ld2 loses most by it. The fit holds the DC resistance, so its Q is lower than the EM run's below the band and in its lower half, by up to 8 % at 3 GHz for Ld1 and 13 % for Ld2. gds2palace's notes put the peak Q of 'surface' 18 to 30 % high on coils like these, so the fitted Q is the more cautious of the two.

The same conflict costs Ld1 and Ld2 their substrate dispersion. The EM runs give 67 fF (Ld1) and 47 fF (Ld2) at each end at 1 GHz, falling to 42 and 30 fF at 4 GHz. The fit of Ld2 holds the 4 GHz value down to DC, because a substrate network that followed the fall would add loss below the band, where the fit's Q is already low. At 1 GHz, therefore, Ld2 carries 13 fF less at each end than its EM run, and Ld1 6 to 9 fF less, and the difference is gone by 4 GHz.

Several elements settle on their bounds (1 mohm, 0.001 fF or 5 pF). Such a branch then plays no part, and the two sections are not equal halves of the spiral. The element values are a fit, not a description of the layout.

The fitted elements at the typical corner, as spice/drawn/COIL.spice holds them:

| Element | Ls1 | Ld1 | Ld2 |
|---------|------|------|------|
| r1 (ohm) | 3.363 | 3.387 | 3.402 |
| r2 (ohm) | 3.363 | 3.387 | 3.402 |
| l1 (nH) | 1.431 | 2.248 | 1.765 |
| lskin1 (nH) | 8.708 | 200 | 200 |
| rskin1 (ohm) | 1420 | 0.001 | 0.001 |
| cs1 (fF) | 0.001 | 0.001 | 0.001 |
| l2 (nH) | 4.001 | 2.981 | 1.736 |
| lskin2 (nH) | 176.6 | 200 | 200 |
| rskin2 (ohm) | 0.001 | 0.001 | 0.001 |
| cs2 (fF) | 106.8 | 64.42 | 48.14 |
| cox_a (fF) | 46.64 | 39.28 | 26.46 |
| rsub_a (ohm) | 879.4 | 13.5 | 13.7 |
| csub_a (fF) | 53.54 | 0.001 | 0.001 |
| cox_m (fF) | 36.4 | 61.21 | 15.96 |
| rsub_m (ohm) | 3.916e+04 | 2019 | 2137 |
| csub_m (fF) | 0.001 | 0.001 | 0.001 |
| cox_b (fF) | 47.17 | 43.11 | 27.11 |
| rsub_b (ohm) | 813.3 | 90.89 | 41.89 |
| csub_b (fF) | 51.75 | 120.4 | 0.001 |

## Mesh

Ld1 was run again at a 3 um mesh (`make em-fine` at commit 41bcfe9). In the band the two meshes agree closely, and they part only near 20 GHz, where the coil is past its self-resonance and its admittance is small:

| Figure | 5 um mesh | 3 um mesh |
|--------|-----------|-----------|
| L at 1 GHz (nH) | 5.423 | 5.447 |
| L at 4 GHz (nH) | 6.546 | 6.541 |
| Q at 4 GHz | 10.80 | 11.03 |
| C at A at 1 GHz (fF) | 67.2 | 66.5 |
| Self-resonance (GHz) | 8.68 | 8.81 |
| Worst Y difference, 3 to 5 GHz | 0.50 % | |
| Worst Y difference, to 20 GHz | 25.5 % at 17.6 GHz | |

The Ld1 of the first retune (4 um wide, 261 um inside) gave the same picture: 0.42 % in the band, 25.2 % at 18.7 GHz, and Q at 4 GHz 9.88 against 10.06.

The cost of each run, read from Palace's own log, with the machine shared by other work:

| Run | Mesh | Processes | Wall time | Peak memory |
|-----|------|-----------|-----------|-------------|
| Ls1 | 5 um | 4 | 813 s | 4.9 GB |
| Ld1 | 5 um | 4 | 1076 s | 5.9 GB |
| Ld2 | 5 um | 3 | 1101 s | 4.5 GB |
| Ld1 | 3 um | 4 | 1429 s | 10.4 GB |
| Ld1 of the first retune | 3 um | 4 | 1440 s | 9.6 GB |

The 5 um run of Ld2 was made with layout/em_coils.py at the sizes of commit 1d618fe, and that of Ld1 at the sizes of commit e919e59, with the script and settings of `make em`.

## Sign-off

Each coil has a configuration of kind analog, signoff/ls1.toml, signoff/ld1.toml and signoff/ld2.toml, at the four corners of signoff/core.toml. The cell is the coil's GDS and LEF from `make layout`, its schematic is xschem/COIL.sch (the kit's inductor symbol with device=inductor2 and the drawn w, s, d and nr_r, netlisted by `make netlist`), and its extracted netlist is spice/drawn/COIL.spice with spice/drawn/inductor2.spice included.

signoff checks the coils as follows.

| Check | What it does with a coil |
|-------|--------------------------|
| drc | the kit's KLayout deck on the whole block |
| lvs | the kit's KLayout deck extracts the spiral as one inductor2 device with its w, s, d and nr_r, and netgen matches it and the three ports to the schematic |
| pex | takes spice/drawn/COIL.spice, which must hold at least half of the capacitance that Magic finds in the block |
| lef | checks build/layout/COIL.lef, which layout/lef.tcl writes from the GDS |
| spec | runs the row below on the model |

The bench benches/coil_COIL.sp drives A with an AC current at 4 GHz, with B and VSS grounded, and prints the effective inductance l_nh and the Q seen from A. The row holds l_nh within 10 % of the EM run's value at 4 GHz at every corner. Q is printed and held by no row.

`signoff run signoff/COIL.toml` in the CI run of commit a188e39 ends SIGNOFF PASS for each coil. DRC finds no violation, LVS matches one inductor2 and the three ports, pex takes the model with 199.1 fF (Ls1), 202.8 fF (Ld1) and 53.6 fF (Ld2) of wiring, which is the sum of the end capacitors at A and B, and the LEF passes its three items. The bench gives:

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|--------|-------|----|--------|---------|---------|
| Ls1, L at 4 GHz (nH) | 6.86 to 8.38 | 7.61 | 7.90 | 7.93 | 7.34 |
| Ls1, Q at 4 GHz | none | 8.85 | 7.23 | 9.56 | 10.82 |
| Ld1, L at 4 GHz (nH) | 5.89 to 7.20 | 6.47 | 6.61 | 6.63 | 6.34 |
| Ld1, Q at 4 GHz | none | 10.66 | 8.29 | 11.83 | 14.18 |
| Ld2, L at 4 GHz (nH) | 3.46 to 4.23 | 3.81 | 3.84 | 3.84 | 3.78 |
| Ld2, Q at 4 GHz | none | 10.93 | 7.87 | 12.49 | 16.93 |

L moves by a few percent with cap_cpara, which shifts the self-resonance. Q follows the series resistance, which rises by 39 % at ss_hot (wcs and 85 C) and falls by 36 % at ff_cold (bcs and -40 C).

The LVS deck recognises the spiral by its IND marker and joins TopMetal1 and TopMetal2 wherever they overlap in the plane, so it cannot see an open winding. The planted fault tests/faults/ld1_underpass_left_out.patch leaves the lowest TopMetal1 underpass of Ld1 out in layout/coils.py. With it, DRC reports nothing new and LVS still matches one inductor2. tests/test_coil_layout.py therefore traces each spiral from A to B through TopMetal1, TopVia2 and TopMetal2 in the GDS (aalsig/coiltrace.py), and the fault's entry in signoff/ld1.toml runs that test, which fails with 'A and B are not connected'.

## Running the flow

The EM runs take minutes each and are not part of CI. To refresh the models:

1. Run `make em` and `make em-fine`, one solve at a time.
2. Run `make coilfit`, which draws the coils if needed, fits each one and writes spice/drawn/COIL.spice and doc/coils/L_COIL.png. It never starts an EM run. Set EM_RUN if the runs in build/em did not come from the last commit of layout/coils.py and layout/em_coils.py.
3. Run `python3 -m aalsig.coilreport` for the tables of this page, from build/coilfit and build/em.
4. Commit the models and plots, never the Touchstone files.

`python3 -m pytest tests/test_coilfit.py` checks the fit on a known model, the passivity check, the written models in ngspice against the fit's own Y parameters (within 1e-4 of the matrix norm), and the refusal of missing and garbled Touchstone files.
