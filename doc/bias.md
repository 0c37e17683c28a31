# Bias cell

The `bias` cell sets the DC currents of the two RF devices and feeds the detector. A beta multiplier (constant-gm reference) makes a reference current of about 20 uA. PMOS copies of that current drive two diode-connected replicas of the RF devices, whose gate voltages become VB1 and VB2, and a third copy leaves the cell as IDET. Every device is sg13_lv, and every resistor is rppd.

## Ports

| Port | Direction | Function |
|------|-----------|----------|
| VDD | inout | supply, 1.08 V to 1.32 V |
| VSS | inout | ground |
| VB1 | out | gate bias of the common-gate device M1 (w=120u l=0.13u ng=24) |
| VB2 | out | gate bias of the common-source device M2 (w=100u l=0.13u ng=20) |
| IDET | out | about 20 uA sourced into the detector, which must hold the node between 0.3 V and VDD - 0.3 V |

VB1 and VB2 carry no DC current. They must reach the RF gates through the series rsil resistors of the RF cell, Rg1 (2 kohm) and Rg2 (10 kohm).

## Design

The multiplier is MP1/MP2 (1:1 PMOS mirror) over MN1 (diode) and MN2 (four fingers of MN1) with RB in the MN2 source. The NMOS pair uses L = 1 um for matching. The PMOS devices use L = 0.5 um and 10 um fingers, with two fingers per unit, so that their saturation voltage stays low enough for the replica stacks at 1.08 V. RB is an rppd of about 5.3 kohm because its low temperature coefficient (+170 ppm/K) keeps the reference close to constant gm.

The replica for M1 is MR1, a single 5 um finger of M1 (N1 = 24) at L = 0.13 um, with RR1 in its source for the DC drop of Ls1 and its lead, 24 times the drawn coil's 6.73 ohm and the lead's 1.58 ohm. The replica for M2 is MR2, a single M2 finger (N2 = 20), with RR2 = 20 x Rs2 in rsil like Rs2. The drop across Ls1 is only about 30 mV, so RR1 stays an rppd although the coil's metal has a temperature coefficient. Each replica runs at VDS = VGS while its RF device sits near 1.1 V, so the feeding PMOS (MPB1, MPB2) was trimmed on the whole amplifier with the extracted core until M1 and M2 gave 4.55 mA and 7.2 mA at tt (design review R9). This is why MPB1 and MPB2 use 11.2 um and 9.13 um fingers instead of the 10 um unit. Fingers much wider than the unit must be avoided, because the kit's PMOS model gives less current per micron there: at the same bias, 18 fingers of 25.75 um carried only 46 % of what 50 fingers of 9.27 um did.

The start-up circuit is MPW, MNS and MS. MPW is a long, weak PMOS that pulls the node `start` up to VDD. MNS copies the MN1 current and pulls `start` down once the multiplier conducts. While the multiplier is in its zero state, `start` is high, and MS conducts from `pgate` to `ngate`, which turns on both the PMOS mirror and the NMOS pair. In operation MS sits at a VGS of -0.35 V to -0.47 V and carries less than 0.1 pA at every corner. The only standing start-up current is the MPW pull-up (0.5 uA to 1.35 uA).

| Device | Size | Reason |
|--------|------|--------|
| MP1, MP2 | pmos w=20u l=0.5u ng=2 | mirror unit, wide for low VDSAT |
| MN1 | nmos w=4u l=1u ng=1 | diode side, long for matching |
| MN2 | nmos w=16u l=1u ng=4 | K = 4 |
| RB | rppd w=1u l=20.5u | sets 20 uA at tt |
| MPW | pmos w=0.5u l=20u | weak pull-up, under 1.4 uA |
| MNS | nmos w=2u l=1u | senses MN1 current, overrides MPW |
| MS | nmos w=1u l=1u | start-up device, off in operation |
| MPB1 | pmos w=184.24u l=0.5u ng=16 | sets M1 to 5.11 mA at tt |
| MR1 | nmos w=5u l=0.13u ng=1 | one M1 finger, N1 = 24 |
| RR1 | rppd w=2u l=1.53u | about 233 ohm with its contacts, for 24 x (Ls1's 6.73 ohm + its lead's 1.58 ohm) at DC |
| MPB2 | pmos w=369.72u l=0.5u ng=39 | sets M2 to about 7.6 mA at tt |
| MR2 | nmos w=5u l=0.13u ng=1 | one M2 finger, N2 = 20 |
| RR2 | rsil w=2.5u l=0.5u | about 5 ohm, 20 x Rs2 |
| MPD | pmos w=20u l=0.5u ng=2 | one unit, 20 uA into IDET |

## Results on the whole amplifier

The operating points below come from plain ngspice on the tt-deck copies of the sparams bench that `signoff sim signoff/crossings/crossings.toml sparams` writes for each corner and crossing, with the extracted core in the whole amplifier. The supply current is the whole amplifier's, test mode off, and M1 and M2 are read as the currents of Ls1 and Ld2.

| Corner | MOS, passives, VDD, T | M1 (mA) | M2 (mA) | VB1 (V) | VB2 (V) | VDD - VB1 (V) | VDD - VB2 (V) | Supply (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, typ, 1.20 V, 27 C | 4.55 | 7.21 | 0.714 | 0.749 | 0.486 | 0.451 | 12.89 |
| ss_hot | ss, wcs, 1.08 V, 85 C | 4.45 | 6.79 | 0.745 | 0.783 | 0.335 | 0.297 | 12.27 |
| ss_cold | ss, wcs, 1.08 V, -40 C | 2.74 | 4.19 | 0.712 | 0.746 | 0.368 | 0.334 | 7.56 |
| ff_cold | ff, bcs, 1.32 V, -40 C | 4.47 | 7.36 | 0.683 | 0.718 | 0.637 | 0.602 | 13.01 |
| tt_lv_cold | tt, typ, 1.08 V, -40 C | 3.21 | 5.06 | 0.687 | 0.722 | 0.393 | 0.358 | 9.06 |
| ss_bcs_cold | ss, bcs, 1.08 V, -40 C | 3.26 | 5.27 | 0.740 | 0.778 | 0.340 | 0.302 | 9.38 |
| ss_bcs_hot | ss, bcs, 1.08 V, 85 C | 5.26 | 8.51 | 0.784 | 0.830 | 0.296 | 0.250 | 15.15 |
| ff_wcs_cold | ff, wcs, 1.32 V, -40 C | 3.80 | 5.88 | 0.652 | 0.682 | 0.668 | 0.638 | 10.57 |
| ff_wcs_hot | ff, wcs, 1.32 V, 85 C | 5.78 | 8.93 | 0.682 | 0.713 | 0.638 | 0.607 | 16.05 |
| ff_lv_hot | ff, bcs, 1.08 V, 85 C | 5.86 | 9.62 | 0.696 | 0.736 | 0.384 | 0.344 | 17.04 |

The startup bench (`signoff run signoff/aalsig.toml`, extracted core) shows the start-up at the four corners in two runs: a 1 us supply ramp from 0 V, and a run in which the multiplier is held in its zero-current state for the operating point and released at t = 0 with VDD steady. With the start-up device open (the planted layout fault in tests/faults/open_startup_layout.patch) the released run stays near zero at tt, ss_cold and ff_cold for the 10 us of the run, and at ss_hot the junction leakage alone starts it after about 6.8 us.

## Supply and temperature

These figures come from the first-cut harness (plain ngspice, schematic, ideal coil resistances, M1 at 160 um), so they show the cell's trends rather than the final currents. At tt, M1 moves from 3.64 mA at 1.08 V to 4.33 mA at 1.32 V (-8.9 % and +8.3 %), and M2 from 6.40 mA to 7.55 mA (-8.6 % and +7.9 %). Most of this comes from the RF devices' own drains, which follow VDD, and the rest from the multiplier (IDET moves -6.9 % and +6.3 %). This is inside the +-12 % that the match and power budgets carry.

At 1.20 V and typical process, M1 is 3.13 mA at -40 C and 4.88 mA at 85 C (-22 % and +22 %). The currents therefore rise about as T^1.0, not T^1.5, because MN1 and MN2 run in moderate inversion. The gm of M1 goes from 34.5 mS to 40.4 mS over the same range (38.2 mS at tt).

## Limitations

You should be aware of the following before using the cell:

- The constant-gm reference lets the RF currents fall to about 60 % of their tt value at ss with wcs passives and -40 C (M1 2.74 mA, M2 4.19 mA). The RF cell's rppd loads keep the gain there within about 1.3 dB of tt at 4 GHz.
- If the coil model is given a metal temperature coefficient, RR1 should become an rsil, because an rppd replica would then let M1 drift by about 12 % over temperature.
- The bias mismatch is seen only through the mismatch rows of the whole amplifier (s21_mismatch and testmode_mismatch, 10 samples each at tt).

## Rerunning

`make startup CORNER=tt` runs the startup bench and prints the supply current, the settling time and both headrooms. `make power` gives the supply power at tt.
