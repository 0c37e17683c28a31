# RF cell

The `lna_rf` cell holds the two RF transistors and the passives around them. M1 is a common-gate (CG) stage that takes the 50-ohm input at its source S1, and M2 is a common-source (CS) stage that drives the 50-ohm output. The three coils (Ls1 from S1 to VSS, Ld1 from VDD1 to D1 and Ld2 from VDD2 to D2) are outside the cell and outside the drawn core. Each is a spiral of the kit's inductor2, drawn as a block of its own and simulated from a model fitted to an EM run (doc/coils.md). signoff/aalsig.toml keeps the specification's lumped coil instead, an inductance with a Q of 10 at 4 GHz, whose inductance is the drawn coil's effective value at 4 GHz and whose DC resistance is the drawn coil's.

## Ports

| Port | Direction | Function |
|------|-----------|----------|
| VDD | inout | supply, 1.08 V to 1.32 V |
| VSS | inout | ground and substrate |
| RFIN | in | 50-ohm input, through Cin to S1 |
| RFOUT | out | 50-ohm output, through Cout from D2 |
| S1 | inout | source of M1, to Ls1 and the test injector |
| D1 | inout | drain of M1, to Ld1 |
| D2 | inout | drain of M2, to Ld2 |
| VB1 | in | gate bias of M1 from the bias cell |
| VB2 | in | gate bias of M2 from the bias cell |
| VDD1 | inout | filtered supply of the CG stage, where Ld1 returns |
| VDD2 | inout | filtered supply of the CS stage, where Ld2 returns |

## Loading-effect match

M1 runs at about 40 mS, well above the 20 mS that a plain 1/gm match would allow, because a larger gm1 lowers the noise of the CG stage. Its input resistance is brought back up towards 50 ohm by the impedance Z2 that the drain node D1 presents, which is Ld1, Rdq1 and the input of the CS stage through Cmid:

Re(Zin1) = ((Rds1 + R2)^2 + X2^2) / ((1 + gm1 Rds1)(Rds1 + R2)), with Z2 = R2 + jX2.

The numbers below are at tt and 4 GHz on the extracted core. They come from plain ngspice on the tt deck that `signoff sim signoff/aalsig.toml sparams --corner tt` writes. The 24 fingers of M1 were probed for gm, gmb and gds at the operating point. They describe the design before the retunes for the drawn coils, with M1 at 4.55 mA, and were not measured again. After the second retune the fingers give gm1 + gmb1 of 45 mS at 5.11 mA (the nf deck of `signoff sim signoff/aalsig_coils.toml --corner tt` at commit 4621822, probed at its operating point). Z2 was read with an AC current into D1 and the fingers of M1 removed, so it holds no capacitance of M1. Zin1 was read with an AC current into S1, with Ls1 replaced by a 1 H choke in series with the coil's 17.6 ohm, which keeps the bias, and with RFIN left open.

| Quantity | Value |
|----------|-------|
| Id1 | 4.55 mA |
| gm1 | 37.9 mS, plus 4.1 mS of body transconductance |
| Rds1 | 665 ohm |
| Z2 at D1 | 168 + j13 ohm |
| Re(Zin1) from the formula, with gm1 + gmb1 | 28.8 ohm |
| Zin1 simulated at S1 | 31.7 - j4.2 ohm |
| 1/(gm1 + gmb1), the plain CG value | 23.8 ohm |

The formula leaves out the capacitance at S1 (Cgs1, the junctions, Cin and the wiring), the injector's off-state path and the capacitance of M1 at D1, so it differs from the simulated value by a few ohm. Ls1 resonates the capacitance at S1 near the bottom of the band, and the match that results is S11 of -10.4 dB or better over 3.0 to 5.0 GHz at tt.

Rds1 of an sg13_lv device at L = 0.13 um is about 665 ohm, nearly three times the 250 ohm of the reference design, so 1 + gm1 Rds1 is near 29 and the loading effect can lift Re(Zin1) only by as much as Z2 allows. Without M1, Z2 peaks at 174 ohm near 4.6 GHz with a Q of about 1.3, and the flat-gain requirement below keeps it there. The loading effect then takes Re(Zin1) from 23.8 ohm to about 29 ohm, and Ls1 and Cin do the rest of the match.

## Flat gain

The gain of the CG stage is set by Z2, and the capacitance at D1 limits the bandwidth over which Z2 can stay high. That capacitance is the drain of M1, the input of M2 with its Miller part, Cmid's plates and the wiring, and it grows once the RF devices are extracted finger by finger. Three choices keep the gain within 3 dB from 3.0 to 5.0 GHz at every corner:

- M2 is 100 um wide, which keeps its gate and Miller capacitance on D1 small. At 7.2 mA it still leaves VB2 at least 0.25 V below VDD at the slow crossings.
- Cmid is only 0.55 pF. In series with the input of M2 (about 0.3 pF with its Miller part and wiring) it costs about 4 dB of swing at G2, but D1 then sees only about 0.2 pF of the CS stage, so Rdq1 can stay at 310 ohm and keep the load's noise down.
- Ld1 (6.7 nH) and Rdq1 give the D1 tank a low Q (about 1.3, peaking near 4.6 GHz without the capacitance of M1), and the output stage (Ld2 3.6 nH, Rdq2 210 ohm, Cout 1.4 pF) rises towards 5 GHz, so the two responses spread over the band.

The drain loads Rdq1 and Rdq2 and the source resistor Rs2 are rppd, like the resistor of the bias cell's constant-gm reference. Their product with gm then stays nearly constant over temperature and over the resistor corners, where the rsil loads of the first design gave 3.4 dB of gain change from -40 to 85 C.

## Gate bias resistors

VB1 and VB2 reach the gates through rsil resistors, Rg1 (2 kohm) to G1 and Rg2 (10 kohm) to G2. Rg2 is 726 um of rsil at the minimum width of 0.5 um, drawn as eleven 66 um bars in series. At 4 GHz a bar this long is a distributed RC line rather than a resistor, because its capacitance to the substrate (about 0.1 fF per um) lies behind its own resistance (about 13.5 ohm per um). G2 therefore sees about 2.4 kohm at -46 degrees, which is 3.4 kohm in parallel with 12 fF, where an rppd bar of the same value would show 10 kohm and 1 fF. The line's effect reaches only about 250 um into the bar, so 5 kohm or 20 kohm of the same bar moves S21 at 4 GHz by less than 0.05 dB. The minimum width gives the least capacitance for each ohm.

The cost was measured on signoff's decks of the extracted core by replacing Rg2 and nothing else:

| Rg2 in the tt deck | S21 at 4 GHz | NF at 4 GHz, ss_hot |
|--------------------|--------------|---------------------|
| rppd 0.5 x 19 um, beside M2 | 15.31 dB | 3.57 dB |
| ideal 10 kohm, beside M2 | 15.33 dB | 3.58 dB |
| ideal 10 kohm, with the present wiring | 15.25 dB | 3.58 dB |
| eleven rsil bars, as extracted | 14.90 dB | 3.63 dB |
| the same line in 44 pieces | 14.91 dB | 3.63 dB |
| one rsil device of 726 um, as in the schematic | 14.71 dB | 3.60 dB |

The line costs about 0.35 dB of S21 at 4 GHz and 0.05 dB of NF, and the Metal4 run of about 60 um from the bars to the G2 tab costs another 0.07 dB. Because each bar is extracted as its own device, the extracted core models the line closely. The schematic's single device of 726 um puts half of its capacitance on G2 and reads S21 about 0.2 dB low.

## Output snubber

Rsn (150 ohm) and Csn (0.1 pF) in series from RFOUT to VSS damp the output above the band. Csn is 400 ohm at 4 GHz, so the snubber costs about 0.45 dB of S21 in the band, and 100 ohm at 16 GHz, where it absorbs the gain that the amplifier still has there. That gain is what the ground bond turns into a loop. The output current returns to the board through the ground inductance, the die's VSS then moves, and the CG gate, which Cg1 holds to that VSS, sees the movement as input. The pads' ESD diodes add about 55 fF from each RF port to the die, which strengthens the path, and without the snubber K behind 1.5 nH of supply and 0.2 nH of ground inductance fell to 0.94 at 16.8 GHz with fast devices at 85 C. With it the least K of the package sweep is 1.09 at that crossing and 1.18 at ff_cold (`signoff sim signoff/crossings/crossings.toml package` before the drawn detector).

## Supply filtering and decoupling

Each stage has its own filtered supply. Rf1 (10 ohm) feeds VDD1 and Rf2 (5 ohm) feeds VDD2, and each node holds 8.4 pF of cap_cmim (C5, C6), so the RF currents of a stage close their loop on the die and the stages couple only weakly through VDD. C7 (8.4 pF) with R8 (3 ohm) in series damps the resonance of the die's capacitance with the bond wire of the supply. The package bench sweeps 0.1 to 1.5 nH of supply and 0 to 0.2 nH of ground inductance: K stays above 1 at every corner, and the die's supply settles within a microvolt after a 0.1 V step of the board supply. The first design shared one 7.4 pF capacitor between both stages and had K = -1.7 behind 0.3 nH of supply inductance (design review, case L3).

## Retune for the drawn coils

The drawn coils bring 30 to 40 fF of their own to S1, D1 and D2, which raises the Q of both tanks and takes gain from the band's edges, and Ld1's metal loads D1. The amplifier was retuned on both coil models at once: Rs2 and its replica RR2 became rsil, which removes M2's degeneration, M2's current rose from 7.2 to 8.3 mA, Rdq1 fell to 294 ohm, Rdq2 rose to 234 ohm, Cmid fell to 0.38 pF and Cout rose to 1.64 pF. With Ld1 drawn 6 um wide, a second retune moved M1 from 4.53 to 5.11 mA and M2 from 8.3 to about 7.6 mA, set Rdq1 to 278 ohm and Rdq2 to 280 ohm, Cmid to 0.36 pF and Cout to 2.63 pF. The coils' leads, modelled after that (doc/layout.md), cost 0.05 dB of NF at ss_hot, and Rdq1 went up to 287 ohm to win it back. Rdq1 is the largest source of noise at the band's lower edge, so the wider coil's lower loss was spent on a little more damping of D1 and a lower ripple. The figures of both configurations are in the README.

## Devices

| Device | Size | Reason |
|--------|------|--------|
| M1 | sg13_lv_nmos w=120u l=0.13u ng=24 | 5.11 mA gives gm1 + gmb1 of 45 mS, the CG stage of the technique |
| M2 | sg13_lv_nmos w=100u l=0.13u ng=20 | 7.6 mA for gm2, and 100 um keeps its gate and Miller load on D1 small enough for flat gain |
| C1 (Cin) | cap_cmim 58 x 58 um, 5 pF | 8 ohm at 4 GHz |
| C2 (Cg1) | cap_cmim 58 x 58 um, 5 pF | grounds the CG gate |
| C3 (Cmid) | cap_cmim 15.45 x 15.45 um, 0.36 pF | divides with the CS input to unload D1 |
| C4 (Cout) | cap_cmim 41.84 x 41.84 um, 2.63 pF | series arm of the output match |
| C5, C6 | cap_cmim 75 x 75 um, 8.4 pF each | return of each stage's RF current on the die |
| C7 | cap_cmim 75 x 75 um, 8.4 pF | supply decoupling, damped by R8 |
| R1 (Rg1) | rsil w=0.5u l=142u, 2 kohm | isolates VB1 from G1 |
| R2 (Rg2) | rsil w=0.5u l=726u, 10 kohm, eleven bars | keeps its noise off D1, and the narrowest rsil loads G2 least |
| R3 (Rdq1) | rppd w=2u l=1.95u, 287 ohm | sets Re(Z2) and the Q of the D1 tank |
| R4 (Rdq2) | rppd w=2u l=1.89u, 280 ohm | output match with Ld2 and Cout |
| R5 (Rs2) | rsil w=50u l=0.5u, 0.25 ohm | M2's source contact without degeneration, which the drawn coils' capacitance leaves no gain for |
| R6 (Rf1) | rppd w=20u l=0.5u, 10 ohm | filter of the CG stage's supply, 4.6 mA |
| R7 (Rf2) | rppd w=40u l=0.5u, 5 ohm | filter of the CS stage's supply, 7.2 mA |
| R8 | rppd w=70u l=0.5u, 3 ohm | damps C7 against the bond wire |
| R9 (Rsn) | rppd w=8u l=4.4u, 150 ohm | with C8, damps the output above the band; rppd keeps it flat over temperature |
| C8 (Csn) | cap_cmim 8.2 x 8.2 um, 0.1 pF | 400 ohm at 4 GHz, 100 ohm at 16 GHz |

## Notes

- The resistor bodies are tied to VSS in the schematic, so simulation and LVS both see the substrate there.
- The figures of the whole amplifier are in the README, each with its run. The tuning was done on the extracted core, because the finger-by-finger extraction of M1 and M2 adds about 24 fF at D1, 38 fF at G2 and 22 fF at S1 over the schematic's single devices.
