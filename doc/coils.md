# Drawn coils

Aalsig's three coils are spirals of the kit's inductor2 PCell: Ls1 from S1 to VSS, Ld1 from VDD1 to D1 and Ld2 from VDD2 to D2. Each is a block of its own outside the core, drawn by layout/coils.py through the klayout module of `$PYTHON_EXE`. The spiral is TopMetal2 with TopMetal1 underpasses joined by TopVia2 arrays, and its two TopMetal1 leads run 40 um past the PCell's pins to the pins A and B on the block's lower edge. A substrate-tie ring on Metal1, 15 um wide and 25 um outside the IND boundary, is the pin VSS. It is cut by a 10 um slit between the leads, so it is no shorted turn.

Each coil is simulated once as a two-port with gds2palace and Palace, and a model of two pi sections is fitted to the result. The model stands for the coil in every simulation and is the coil's extracted netlist in its sign-off configuration.

| Coil | Connects | w (um) | s (um) | d (um) | Turns | Outer diameter (um) | Block (um) | DC resistance (ohm) |
|------|----------|--------|--------|--------|-------|---------------------|------------|---------------------|
| Ls1 | S1 to VSS | 6 | 2.1 | 114 | 5 | 190.8 | 331.16 x 332.03 | 6.73 (1.22 in vias) |
| Ld1 | VDD1 to D1 | 4 | 8 | 245 | 3 | 301.0 | 441.32 x 442.19 | 10.10 (1.65 in vias) |
| Ld2 | VDD2 to D2 | 4 | 3 | 148 | 3 | 184.0 | 324.32 x 325.19 | 7.08 (1.65 in vias) |

The sizes are the COILS table of layout/coils.py, and d is the inner diameter across the flats of the innermost turn. The DC resistance is computed from the layout as described under the model below.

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

Every figure in this section comes from `make coilfit` at commit cd3d1a8, on build/em/ls1.s2p of `make em` at commit 9ea5295 and on build/em/ld1.s2p and build/em/ld2.s2p of `make em` at commit 481c03e. L and Q are seen from A with B on VSS. The capacitance at A is Im(Y11 + Y21)/ω and the one at B Im(Y22 + Y12)/ω, so it is the shunt branch of each end in the pi equivalent of the whole coil. The EM runs start at 0.5 GHz, and the model's DC row gives its limit as the frequency falls. A negative L above the self-resonance means that the coil looks capacitive from A.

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
| DC | | 4.877 | | 0 | | 39.6 | | 39.4 |
| 1 GHz | 5.022 | 4.858 | 4.54 | 2.96 | 61.7 | 39.5 | 62.2 | 39.3 |
| 3 GHz | 5.368 | 5.245 | 9.80 | 8.00 | 41.4 | 38.9 | 41.7 | 38.8 |
| 4 GHz | 5.725 | 5.635 | 10.20 | 9.40 | 38.9 | 38.4 | 39.1 | 38.4 |
| 5 GHz | 6.271 | 6.231 | 9.52 | 9.64 | 37.6 | 37.9 | 37.9 | 38.1 |
| 10 GHz | 19.672 | 16.735 | 0.65 | 0.46 | 36.6 | 35.6 | 36.8 | 36.6 |
| 20 GHz | -0.372 | -0.420 | -1.11 | -1.53 | 41.9 | 39.9 | 42.3 | 26.7 |

![Ld1, L and Q from A with B on VSS, EM run and fit](coils/L_ld1.png)

### Ld2

| Frequency | L EM (nH) | L fit (nH) | Q EM | Q fit | C at A EM (fF) | C at A fit (fF) | C at B EM (fF) | C at B fit (fF) |
|-----------|-----------|------------|------|-------|----------------|-----------------|----------------|-----------------|
| DC | | 3.094 | | 0 | | 25.6 | | 24.6 |
| 1 GHz | 3.152 | 3.083 | 3.85 | 2.71 | 36.3 | 25.2 | 36.6 | 24.9 |
| 3 GHz | 3.226 | 3.198 | 9.47 | 7.79 | 26.0 | 24.8 | 26.3 | 24.7 |
| 4 GHz | 3.325 | 3.307 | 11.19 | 9.89 | 24.5 | 24.5 | 24.7 | 24.5 |
| 5 GHz | 3.467 | 3.459 | 12.12 | 11.45 | 23.6 | 24.3 | 23.9 | 24.2 |
| 10 GHz | 5.633 | 5.708 | 8.11 | 8.46 | 22.5 | 22.8 | 22.7 | 23.1 |
| 20 GHz | -1.694 | -1.810 | -6.43 | -7.44 | 23.0 | 20.7 | 23.4 | 22.1 |

![Ld2, L and Q from A with B on VSS, EM run and fit](coils/L_ld2.png)

### Self-resonance and fit error

The self-resonance is seen from A with B on VSS. The Y error is the norm of the difference between the fitted and simulated Y matrices over the norm of the simulated one, and the L and Q errors are relative.

| Coil | Self-resonance EM (GHz) | Self-resonance fit (GHz) | Worst Y error 3 to 5 GHz | Worst Y error 10 to 20 GHz | Worst L and Q error 3 to 5 GHz |
|------|-------------------------|--------------------------|--------------------------|----------------------------|--------------------------------|
| Ls1 | 6.93 | 6.92 | 0.72 % | 5.83 % at 14.6 GHz | 0.56 % and 1.9 % |
| Ld1 | 10.34 | 10.25 | 4.16 % | 13.11 % at 19.8 GHz | 2.29 % and 18.4 % |
| Ld2 | 14.08 | 14.10 | 2.71 % | 7.16 % at 16.8 GHz | 0.86 % and 17.8 % |

The EM runs put less resistance in the metal than it has. At 0.5 GHz their series resistance (the real part of -1/Y21) is 5.29, 6.58 and 4.89 ohm for Ls1, Ld1 and Ld2, against 6.73, 10.10 and 7.08 ohm of metal at DC. The 'surface' conductor model is not valid where the skin depth is near the metal's thickness (3.7 um at 0.5 GHz against 3 um of TopMetal2), and the narrow coils Ld1 and Ld2 lose most by it. The fit holds the DC resistance, so its Q is lower than the EM run's below the band and in its lower half, by up to 18 % at 3 GHz for Ld1 and Ld2. gds2palace's notes put the peak Q of 'surface' 18 to 30 % high on coils like these, so the fitted Q is the more cautious of the two.

The same conflict costs Ld1 and Ld2 their substrate dispersion. The EM runs give 62 fF (Ld1) and 36 fF (Ld2) at each end at 1 GHz, falling to 39 and 25 fF at 4 GHz, while the fit holds the 4 GHz value down to DC. A substrate network that followed the fall would add loss below the band, where the fit's Q is already low, and the fit gives it up to hold the band. At 1 GHz, therefore, Ld1 carries 22 fF and Ld2 11 fF less at each end than its EM run, and the difference is gone by 4 GHz.

Several elements settle on their bounds (1 mohm, 0.001 fF or 5 pF). Such a branch then plays no part, and the two sections are not equal halves of the spiral. The element values are a fit, not a description of the layout.

The fitted elements at the typical corner, as spice/drawn/COIL.spice holds them:

| Element | Ls1 | Ld1 | Ld2 |
|---------|------|------|------|
| r1 (ohm) | 3.363 | 5.052 | 3.538 |
| r2 (ohm) | 3.363 | 5.052 | 3.538 |
| l1 (nH) | 1.431 | 2.407 | 1.69 |
| lskin1 (nH) | 8.708 | 200 | 200 |
| rskin1 (ohm) | 1420 | 0.001 | 0.001 |
| cs1 (fF) | 0.001 | 47.68 | 48.1 |
| l2 (nH) | 4.001 | 2.47 | 1.405 |
| lskin2 (nH) | 176.6 | 200 | 200 |
| rskin2 (ohm) | 0.001 | 0.001 | 0.001 |
| cs2 (fF) | 106.8 | 0.001 | 0.001 |
| cox_a (fF) | 46.64 | 34.66 | 21.46 |
| rsub_a (ohm) | 879.4 | 42.99 | 55.69 |
| csub_a (fF) | 53.54 | 0.001 | 0.001 |
| cox_m (fF) | 36.4 | 9.835 | 8.193 |
| rsub_m (ohm) | 3.916e+04 | 2158 | 1968 |
| csub_m (fF) | 0.001 | 0.001 | 0.001 |
| cox_b (fF) | 47.17 | 34.53 | 20.52 |
| rsub_b (ohm) | 813.3 | 26.85 | 13.32 |
| csub_b (fF) | 51.75 | 0.001 | 0.001 |

## Mesh

Ld1 was run again at a 3 um mesh (`make em-fine`, build/em/ld1_fine.s2p of `make em-fine` at commit 481c03e) to see how far the 5 um mesh of the other runs can be trusted. Both runs are read the same way as the results above, by `python3 -m aalsig.coilreport`.

| Figure | 5 um mesh | 3 um mesh |
|--------|-----------|-----------|
| L at 1 GHz (nH) | 5.022 | 5.051 |
| Q at 1 GHz | 4.54 | 4.57 |
| L at 4 GHz (nH) | 5.725 | 5.743 |
| Q at 4 GHz | 10.20 | 10.34 |
| L at 10 GHz (nH) | 19.672 | 21.748 |
| Q at 10 GHz | 0.65 | 0.85 |
| C at A at 1 GHz (fF) | 61.7 | 60.9 |
| Self-resonance (GHz) | 10.34 | 10.45 |

The Y matrices of the two runs differ by at most 0.48 % from 3 to 5 GHz, 3.0 % at 10 GHz and 13.2 % at 20 GHz, so the coarse mesh holds the band well and the region near and above the self-resonance only to the fit's own accuracy. The finer mesh moves the self-resonance up by 1 % and Q at 4 GHz up by 1.4 %.

Palace's own log gives the cost of each run, which make em copies into build/em/COIL.json. The machine was shared with other jobs during the runs, so the wall times are upper bounds.

| Run | Mesh (um) | Processes | Wall time (min) | Peak memory (GB) |
|-----|-----------|-----------|-----------------|------------------|
| build/em/ls1.s2p | 5 | 4 | 13.5 | 4.90 |
| build/em/ld1.s2p | 5 | 4 | 18.4 | 5.50 |
| build/em/ld2.s2p | 5 | 4 | 10.4 | 3.50 |
| build/em/ld1_fine.s2p | 3 | 4 | 31.5 | 9.60 |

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

`signoff run signoff/COIL.toml` at commit 4f0d957 ends SIGNOFF PASS for each coil. DRC finds no violation, LVS matches one inductor2 and the three ports, pex takes the model with 199.1 fF (Ls1), 69.19 fF (Ld1) and 41.98 fF (Ld2) of wiring, which is the sum of the end capacitors at A and B, and the LEF passes its three items. The bench gives:

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|--------|-------|----|--------|---------|---------|
| Ls1, L at 4 GHz (nH) | 6.86 to 8.38 | 7.61 | 7.90 | 7.93 | 7.34 |
| Ls1, Q at 4 GHz | none | 8.85 | 7.23 | 9.56 | 10.82 |
| Ld1, L at 4 GHz (nH) | 5.15 to 6.30 | 5.64 | 5.71 | 5.73 | 5.55 |
| Ld1, Q at 4 GHz | none | 9.40 | 6.66 | 10.45 | 14.78 |
| Ld2, L at 4 GHz (nH) | 2.99 to 3.66 | 3.31 | 3.33 | 3.33 | 3.28 |
| Ld2, Q at 4 GHz | none | 9.89 | 7.06 | 11.39 | 15.50 |

L moves by a few percent with cap_cpara, which shifts the self-resonance. Q follows the series resistance, which rises by 39 % at ss_hot (wcs and 85 C) and falls by 36 % at ff_cold (bcs and -40 C).

The LVS deck recognises the spiral by its IND marker and joins TopMetal1 and TopMetal2 wherever they overlap in the plane, so it cannot see an open winding. The planted fault tests/faults/ld1_underpass_left_out.patch leaves the lowest TopMetal1 underpass of Ld1 out in layout/coils.py. With it, DRC reports nothing new and LVS still matches one inductor2. tests/test_coil_layout.py therefore traces each spiral from A to B through TopMetal1, TopVia2 and TopMetal2 in the GDS (aalsig/coiltrace.py), and the fault's entry in signoff/ld1.toml runs that test, which fails with 'A and B are not connected'.

## Running the flow

The EM runs take minutes each and are not part of CI. To refresh the models:

1. Run `make em` and `make em-fine`, one solve at a time.
2. Run `make coilfit`, which draws the coils if needed, fits each one and writes spice/drawn/COIL.spice and doc/coils/L_COIL.png. It never starts an EM run. Set EM_RUN if the runs in build/em did not come from the last commit of layout/coils.py and layout/em_coils.py.
3. Run `python3 -m aalsig.coilreport` for the tables of this page, from build/coilfit and build/em.
4. Commit the models and plots, never the Touchstone files.

`python3 -m pytest tests/test_coilfit.py` checks the fit on a known model, the passivity check, the written models in ngspice against the fit's own Y parameters (within 1e-4 of the matrix norm), and the refusal of missing and garbled Touchstone files.
