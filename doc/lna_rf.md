# RF cell

The `lna_rf` cell holds the two RF transistors and the passives around them. M1 is a common-gate (CG) stage that takes the 50-ohm input at its source S1, and M2 is a common-source (CS) stage that drives the 50-ohm output. The three coils (Ls1 from S1 to VSS, Ld1 and Ld2 from VDD to the drains) are outside the cell and outside the drawn core. They are the project's lumped model, an inductance with a series resistance that gives Q = 10 at 4 GHz.

## Ports

| Port | Direction | Function |
|------|-----------|----------|
| VDD | inout | supply, 1.08 V to 1.32 V |
| VSS | inout | ground and substrate |
| RFIN | in | 50-ohm input, through Cin to S1 |
| RFOUT | out | 50-ohm output, through Cout from D2 |
| S1 | inout | source of M1, to Ls1 (5 nH) and the test injector |
| D1 | inout | drain of M1, to Ld1 (5.5 nH) |
| D2 | inout | drain of M2, to Ld2 (2.5 nH) |
| VB1 | in | gate bias of M1 from the bias cell |
| VB2 | in | gate bias of M2 from the bias cell |

## Loading-effect match

M1 runs at about 40 mS, well above the 20 mS that a plain 1/gm match would allow, because a larger gm1 lowers the noise of the CG stage. Its input resistance is brought back up towards 50 ohm by the impedance Z2 that the drain node D1 presents, which is Ld1, Rdq1 and the input of the CS stage through Cmid:

Re(Zin1) = ((Rds1 + R2)^2 + X2^2) / ((1 + gm1 Rds1)(Rds1 + R2)), with Z2 = R2 + jX2.

The numbers at tt and 4 GHz come from an operating point and two ac probes of the whole amplifier (plain ngspice on the schematic netlists, bias cell in place):

| Quantity | Value |
|----------|-------|
| Id1 | 4.00 mA |
| gm1 | 34.8 mS, plus 3.8 mS of body transconductance |
| Rds1 | 765 ohm |
| Z2 at D1 | 453 + j136 ohm |
| Re(Zin1) from the formula, with gm1 + gmb1 | 40.5 ohm |
| Zin1 simulated at S1, M1 alone | 39.7 - j12.0 ohm |
| 1/(gm1 + gmb1), the plain CG value | 26 ohm |

Rds1 of an sg13_lv device at L = 0.13 um and 4 mA is about three times the 250 ohm of the reference design, so 1 + gm1 Rds1 is large and Z2 must be large too. Rdq1 (980 ohm) is therefore much higher than a plain broadband load would use. The price is a peaked gain (17 dB at 4 GHz, 12 dB at the band edges), and Re(Zin1) falls to about 28 to 32 ohm at 3 and 5 GHz, which sets the worst S11 of about -9.6 dB at tt.

## Devices

| Device | Size | Reason |
|--------|------|--------|
| M1 | sg13_lv_nmos w=120u l=0.13u ng=24 | 4 mA at 33 uA/um gives gm1 near 40 mS with body effect |
| M2 | sg13_lv_nmos w=200u l=0.13u ng=40 | 7 mA at 35 uA/um keeps VGS2 and VB2 low at ss and 1.08 V |
| C1 (Cin) | cap_cmim 58 x 58 um, 5 pF | 8 ohm at 4 GHz |
| C2 (Cg1) | cap_cmim 58 x 58 um, 5 pF | grounds the CG gate |
| C3 (Cmid) | cap_cmim 36.5 x 36.5 um, 2 pF | well above the CS input capacitance |
| C4 (Cout) | cap_cmim 45 x 45 um, 3 pF | output coupling |
| C5 | cap_cmim 70 x 70 um, 7.4 pF | supply decoupling where the coils return |
| R1 (Rg1), R2 (Rg2) | rsil w=0.5u l=142u, 2 kohm | gate feeds that carry no DC current and load D1 lightly |
| R3 (Rdq1) | rsil w=1u l=140u, 980 ohm | sets Z2 for the loading-effect match |
| R4 (Rdq2) | rsil w=2u l=28u, 100 ohm | output match with Ld2 |
| R5 (Rs2) | rppd w=20u l=0.9u, 15 ohm | degeneration for linearity; rppd keeps it flat over temperature |

## Notes

- The resistor bodies are tied to VSS in the schematic, so simulation and LVS both see the substrate there.
- A 100 um M1 (gm1 plus gmb1 of about 34.6 mS) with a 5.5 nH Ls1 reaches S11 of -10.4 dB at tt for 0.1 dB more NF. The 120 um device was kept, because it stays closer to the 40 mS that the loading-effect technique is built on.
- The gain peak at 4 GHz leaves a large margin on input P1dB, so Rs2 was lowered from the planned 22 ohm to 15 ohm to lift the band edges.
