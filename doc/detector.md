# Detector

The detector turns the 4 GHz test tone on RFOUT into a DC step at VDET. A PMOS source follower in weak inversion (MD) rectifies the tone, and a tone-free replica (MR) gives the reference. Two PMOS pairs amplify the difference between their sources, and a transimpedance amplifier drives the tester's DC channel. The gain after the rectifier is set by rsil resistors against rppd resistors and a PTAT current from the cell's own beta multiplier, so it carries the temperature slope that the injected tone needs. Nothing in the cell is trimmed or switched.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| VDD | inout | 1.08 to 1.32 V supply |
| VSS | inout | ground |
| RFOUT | in | LNA output at 0 V DC, loaded by 31 fF and 1 uS at 4 GHz |
| IDET | in | about 20 uA flowing into the pin, node at 0.37 to 0.49 V |
| VDET | out | DC output for the tester, 0.42 to 0.57 V with the tone off over corners |

## Reading the detector

You read VDET once with the tone off and once with it on. The step dV = VDET(on) - VDET(off) is positive and grows as the square of the tone amplitude at RFOUT, so the gain is predicted as 10 log10(dV) - P_tone + C, with C from one calibration at tt and 27 C (`make calibrate`). The static offset of the replica and of every stage after it drops out of the difference, because each stage stays linear over four sigma of that offset.

The conversion is square law from -30 to -20 dBm of tone. Over that range the prediction at tt moves by 0.06 dB, and at -20 dBm the step reaches 160 mV at ff with wcs passives and 85 C. At -30 dBm the step at ss_cold is 5.9 mV, so a 0.1 mV resolution of the tester's reading costs about 0.07 dB there. VDET's own low-frequency noise weighs more. The flicker noise of the detector's MOS devices and of its rsil and rppd resistors falls as 1/f, so a longer average of each reading hardly shrinks it, and below -25 dBm one off/on pair of readings can put the prediction more than 2.5 dB from S21 at ss_hot. The test tone therefore stays at -25 dBm, and with a quieter tone the tester averages the prediction over several alternating off/on pairs (doc/datasheet.md, Tone level).

RFOUT must sit at 0 V DC during the test. It is AC-coupled inside the LNA and held at 0 V by the tester's 50-ohm termination, and the gate of MD is tied to it directly.

## Signal path

MD carries 1.3 uA from MCD, and CD holds its source at 4 GHz. Because its current is fixed, the tone moves its source down by n UT ln I0(A / n UT), about A^2 / (4 n UT) for a tone of amplitude A. This step depends on neither the current nor the threshold of MD. Its n-well is tied to its source, so the body does not divide the tone. MR is four MD fingers at four times the current, with its gate at VSS, so it matches MD's gate-source voltage with half the mismatch of a single copy. For a 13.4 mV tone (tt, -25 dBm) the step between RECTIFIER and REPLICA is 0.88 mV.

The first stage is a PMOS pair (MA, MB) in weak inversion with one 26 uA tail and 15 kohm rsil loads to VSS. Its gain is gm RL, about 5.0 at tt. Its input offset of four sigma is 4.3 mV, and the pair is linear over that range without degeneration. The rsil loads drop only 0.19 V at tt, because the drop rises as PTAT current times rsil and must leave MA in saturation at 85 C with fast devices.

The second stage is a PMOS pair (MC, ME) with separate 51 uA tails and 3.4 kohm of rppd degeneration between them. ME feeds the mirror diode ML1, and ML2 returns its current to the node SUM, where MC delivers its own. Each mirror device has 65 mV of rppd degeneration, which keeps the mirror's mismatch small against the pair's. The op-amp (M1 to M7) holds SUM at the mirror node MIRROR, so both mirror devices see the same drain voltage, and sends the difference current through RF (22 kohm rsil) to AMP_OUT. RSH from SUM to VSS lifts VDET to about 0.5 V. RISO (2 kohm) isolates the 10 pF of the tester from the loop, and CF across RF keeps the loop stable. The bench loop breaks the loop between the op-amp's output and RF with CF, where every path from SUM back to AMP_OUT passes, and combines a voltage and a current injection there by Middlebrook's formula. With the tester's 10 pF on VDET and the extracted detector it gives a loop gain of 45 to 47 dB, a crossover of 10 to 17 MHz and a phase margin of 67.5 to 72.6 degrees over the four corners, against the project row detector_phase_margin of at least 45 degrees (`make check`). The probe finds RF and CF by their nets and kinds, so it works on the extraction, where RF is ten bars. A break at the gate of M1 alone is not valid here, because SUM also reaches the op-amp's other input through MC, the second stage's degeneration and the mirror.

The gain from the replica gate to VDET is 40.5 at tt, 28.6 at ss_cold and 57.3 at ss_hot.

## Bias and supply current

The detector makes its own bias current. MQ1 and MQ2 (ratio 4) run in weak inversion, and RQ carries UT ln 4, which makes 2.6 uA proportional to absolute temperature and inverse to rppd. MQ3 and MQ4 hold the drains of MQ2 and MQ1 at the same voltage, so the current moves by about 1.5 % over the MOS corners and 0.6 % over the supply. IDET serves only the start-up branch and the op-amp's output stage. MNC pulls START low until the multiplier runs, MPK then feeds MQ4, and MPC lifts START to within 0.05 V of VDD in operation, which leaves MPK off. MB0 sinks IDET and holds the pin at 0.37 to 0.49 V. MP7 is a separate line for M7, because the output swing coupled through M7's gate capacitance into BIAS_P and took about 750 ns to recover there.

Branch currents at tt, 1.20 V, 27 C (plain ngspice operating point, the bias cell feeding IDET):

| Branch | Current (uA) |
|--------|--------------|
| MP0 bias diode and MPB copy | 2.6 + 2.6 |
| MCD and MCR rectifier sources | 1.3 + 5.2 |
| MT1 first-stage tail | 25.6 |
| MTC and MTE second-stage tails | 51.3 + 51.3 |
| MT5 op-amp tail | 12.7 |
| M7 output stage | 40.6 |
| MB7 output line, MNC start-up | 5.4 + 0.25 |
| Total from VDD, IDET excluded | 199 |

The total is 132 uA at ss_cold, 188 uA at ff_cold and 200 uA at ss_hot, with 249 uA at most (ss with bcs passives at 85 C).

## Temperature and process tracking

The injected tone does not follow S21 exactly, because the injector's rsil resistors and switch change its level. An AC analysis of the whole amplifier (S21 against the transfer from TESTIN to RFOUT with TEST_EN high) gives the conversion k = dV / A^2 that a perfect detector needs, relative to tt:

| Condition | Needed k (dB) |
|-----------|---------------|
| tt, -40 C | -0.67 |
| tt, 85 C | +0.60 |
| tt, wcs passives | +0.46 |
| tt, bcs passives | -0.48 |
| tt, 1.08 V | +0.09 |
| ss or ff devices | within 0.03 |

The follower's step falls as 1/T, which adds 1.1 dB at -40 C and takes 0.8 dB at 85 C. Both gain stages scale as rsil over rppd, because gm = I / (n UT) with I proportional to UT over RQ, and because the second stage's degeneration is also rppd. Their product falls 1.75 dB at -40 C and rises 1.20 dB at 85 C, and rises 0.35 dB with wcs passives. The sum follows the table within 0.3 dB over temperature at tt. The prediction reads low at 85 C, by 0.26 dB at tt and by 0.4 to 0.5 dB at the slow, low-supply and passive corners. Near 85 C the stages move towards moderate inversion and their gain rises less than rsil over rppd, and over the resistor corners rsil spreads only about 4 % more than rppd while the injected tone moves by about 1 dB.

## Devices

| Device | Size (W/L, fingers) | Reason |
|--------|---------------------|--------|
| MB0 | 4u/1u, 4 | IDET sink, pin inside its 0.3 V window |
| MNC | 0.5u/20u | about 0.25 uA pulls START low while the multiplier is off |
| MPC | 1u/4u | one bias unit, lifts START once the multiplier runs |
| MPK | 0.5u/4u | start-up current into MQ4, off in operation |
| MP0, MPB | 4u/4u, 4 each | bias diode and its copy, four 0.64 uA units of 1u/4u |
| MQ1, MQ4 | 20u/1u, 4 each | weak inversion at 2.6 uA, MQ4 matches the cascode MQ3 |
| MQ2 | 80u/1u, 16 | four MQ1, the ratio behind UT ln 4 |
| MQ3 | 20u/1u, 4 | cascode, holds MQ2's drain at MQ1's |
| RQ | rppd 0.5u/31u | 16 kohm, sets 2.6 uA |
| MCD, MCR | 1u/4u units, 2 and 8 | rectifier sources in the ratio 1:4 of MD and MR |
| MD | 12u/0.5u, 2 | weak inversion at 1.3 uA, 31 fF on RFOUT, 0.5 um for matching |
| MR | 48u/0.5u, 8 | four MD fingers, gate at VSS |
| CD, CR | cap_cmim 18u x 18u, 36u x 36u | 0.49 and 1.94 pF hold the sources, same settling time |
| MT1 | 1u/4u units, 40 | 26 uA first-stage tail |
| MA, MB | 200u/0.5u, 16 each | weak inversion at 13 uA, 0.22 mV sigma each |
| RLA, RLB | rsil 0.5u/1072u | 15 kohm loads, first temperature slope |
| MTC, MTE | 1u/4u units, 80 each | 51 uA tails |
| MC, ME | 120u/0.5u, 16 each | near weak inversion at 51 uA |
| RS2 | rppd 1u/13u | 3.4 kohm, linear over four sigma at the stage input |
| ML1, ML2 | 40u/2u, 4 each | mirror into SUM |
| RM1, RM2 | rppd 2u/9.6u | 1.25 kohm, 65 mV of degeneration for matching |
| RSH | rppd 0.5u/150u | 78 kohm, sets VDET near 0.5 V |
| MT5 | 1u/4u units, 20 | 13 uA op-amp tail |
| M1, M2 | 20u/1u, 2 each | op-amp input pair in its own well |
| M3, M4 | 10u/2u | op-amp mirror load |
| M6 | 16u/0.5u, 4 | output stage |
| M7 | 1u/4u units, 60 | 41 uA output source on its own line |
| MB7, MP7 | 1u/1u and 1u/4u units, 8 | 5.4 uA line for M7 from IDET |
| RZ, CC | rppd 1u/8u, cap_cmim 15u x 15u | 2.1 kohm and 0.34 pF Miller compensation |
| RF | rsil 0.5u/1550u | 22 kohm, second temperature slope |
| CF | cap_cmim 25u x 25u | 0.94 pF across RF, phase margin |
| RISO | rppd 1u/7.7u | 2 kohm, isolates the 10 pF tester load |

## Results

Every figure below comes from the schematic with the kit's models, and they were made with the LNA of the first landing (S21 of 17.3 dB at 4 GHz at tt, schematic core). The figures of the detector in the final amplifier, with the extracted core and the flatter LNA, are in the README and in doc/crossings.md. The whole-amplifier figures come from the testmode bench after `make calibrate`, and the signed error is the predicted gain less S21.

Corners (`signoff sim signoff/aalsig.toml testmode --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3`):

| Corner | VDET off (V) | dV (mV) | S21 (dB) | Error (dB) |
|--------|--------------|---------|----------|------------|
| tt | 0.493 | 35.7 | 17.30 | 0.00 |
| ss_hot | 0.557 | 37.3 | 17.99 | -0.50 |
| ss_cold | 0.506 | 19.0 | 14.61 | -0.04 |
| ff_cold | 0.429 | 23.2 | 15.38 | +0.03 |

Temperature at tt (`signoff sim signoff/aalsig.toml testmode --corner tt --at temp=-40,85 --samples 0 -j 3`):

| Condition | VDET off (V) | dV (mV) | S21 (dB) | Error (dB) |
|-----------|--------------|---------|----------|------------|
| tt, 1.20 V, -40 C | 0.466 | 21.9 | 15.07 | +0.11 |
| tt, 1.20 V, 85 C | 0.518 | 44.1 | 18.47 | -0.26 |

Crossings (`signoff sim` on a copy of the project configuration with these six corners added, `--samples 0 -j 3`):

| Devices, passives, VDD, T | VDET off (V) | dV (mV) | S21 (dB) | Error (dB) |
|---------------------------|--------------|---------|----------|------------|
| tt, typ, 1.08 V, -40 C | 0.465 | 17.9 | 14.38 | -0.09 |
| ss, bcs, 1.08 V, -40 C | 0.513 | 15.1 | 13.92 | -0.36 |
| ss, bcs, 1.08 V, 85 C | 0.574 | 34.5 | 17.58 | -0.43 |
| ff, wcs, 1.32 V, -40 C | 0.420 | 29.2 | 16.14 | +0.27 |
| ff, wcs, 1.32 V, 85 C | 0.459 | 50.7 | 19.24 | -0.43 |
| ff, bcs, 1.08 V, 85 C | 0.473 | 35.1 | 17.73 | -0.51 |

Tone level (`signoff sim` with `--corner tt,ss_cold,ff_wcs_hot --at tone=-30,-20` on the configuration copy with the crossings):

| Corner | dV at -30 dBm (mV) | dV at -20 dBm (mV) | Error at -30 / -20 dBm (dB) |
|--------|--------------------|--------------------|-----------------------------|
| tt | 11.2 | 112 | -0.05 / -0.02 |
| ss_cold | 5.9 | 60.3 | -0.16 / -0.04 |
| ff, wcs, 1.32 V, 85 C | 15.8 | 160 | -0.49 / -0.44 |

### Mismatch

Ten samples at tt (`signoff sim signoff/aalsig.toml testmode --corner tt --samples 10 -j 3`) give dV of 33.9 to 39.8 mV and an error of 0.24 dB at most. Thirty samples at each of three corners (`--corner tt --samples 30`, and the same with ss_cold and ff_cold):

| Corner | VDET off, mean and sigma (V) | VDET off range (V) | dV mean and sigma (mV) | dV range (mV) | Error mean and sigma (dB) | Error range (dB) |
|--------|------------------------------|--------------------|------------------------|---------------|---------------------------|------------------|
| tt | 0.508, 0.044 | 0.413 to 0.594 | 36.0, 1.6 | 32.4 to 39.8 | 0.00, 0.11 | -0.25 to +0.20 |
| ss_cold | 0.516, 0.030 | 0.453 to 0.579 | 19.2, 1.3 | 16.0 to 22.3 | -0.04, 0.14 | -0.38 to +0.21 |
| ff_cold | 0.438, 0.026 | 0.384 to 0.492 | 23.3, 1.2 | 20.6 to 26.1 | +0.03, 0.13 | -0.27 to +0.25 |

The spread of VDET with the tone off, divided by the gain from the replica gate, gives an input-referred offset of 1.07 mV (one sigma) at tt and 1.05 mV at ss_cold and ff_cold. The error spread also carries the LNA's own mismatch, because S21 moves with it.

### Forced offset of four sigma

A DC source of -4.4, 0 and +4.4 mV was placed in series with the gate of MR in a copy of the bench's netlist, which stands for four sigma of threshold mismatch between MD and MR. The bench ran as it is otherwise (plain ngspice on the deck that signoff wrote).

| Corner | Offset (mV) | VDET off (V) | dV (mV) | Error (dB) |
|--------|-------------|--------------|---------|------------|
| tt, typ, 1.08 V, -40 C | -4.4 | 0.347 | 18.07 | -0.04 |
| tt, typ, 1.08 V, -40 C | 0 | 0.465 | 18.06 | -0.04 |
| tt, typ, 1.08 V, -40 C | +4.4 | 0.582 | 17.78 | -0.11 |
| ss_cold | -4.4 | 0.380 | 19.28 | +0.01 |
| ss_cold | 0 | 0.506 | 19.28 | +0.01 |
| ss_cold | +4.4 | 0.631 | 18.95 | -0.06 |

The same run at ss_hot with the tone at -20 dBm and +4.4 mV puts VDET at 0.808 V off and 0.925 V on, and moves the prediction by 0.09 dB.

A DC sweep of that source (plain ngspice, detector with the bias cell, RFOUT through 25 ohm) shows how the small-signal gain from the replica gate to VDET changes over +-4.4 mV. The change is 0.14 dB at most in the gain itself, or 0.07 dB in the prediction:

| Corner | Gain at 0 mV | VDET at -4.4 / +4.4 mV (V) | Gain change (dB) |
|--------|--------------|------------------------------|------------------|
| tt | 40.5 | 0.315 / 0.671 | -0.09 |
| ss_hot | 57.3 | 0.304 / 0.808 | -0.09 |
| ss_cold | 28.6 | 0.380 / 0.631 | -0.14 |
| ff_cold | 24.6 | 0.320 / 0.536 | -0.12 |
| tt, typ, 1.08 V, -40 C | 26.7 | 0.347 / 0.582 | -0.13 |
| ss, bcs, 1.08 V, -40 C | 23.6 | 0.409 / 0.617 | -0.13 |
| ss, bcs, 1.08 V, 85 C | 47.5 | 0.365 / 0.782 | -0.09 |
| ff, wcs, 1.32 V, -40 C | 29.8 | 0.289 / 0.550 | -0.12 |
| ff, wcs, 1.32 V, 85 C | 56.3 | 0.212 / 0.707 | -0.06 |
| ff, bcs, 1.08 V, 85 C | 51.0 | 0.238 / 0.686 | -0.07 |

### Settling, start-up and load

The bench turns the tone on at 60 ns and reads VDET over 380 to 410 ns. Run on to 1 us, VDET moves by a further 19 uV at tt and 18 uV at ss_cold, which is 0.004 dB at most. One tt run takes 30.5 s of CPU.

After a 1 us supply ramp from 0 V, VDET is within 1 mV of its final value 4.1 to 6.2 us after the start of the ramp at tt, ss_cold, ff_cold, ss_hot, ff with bcs at 1.08 V and 85 C, and tt at 1.08 V and -40 C (plain ngspice, detector with the bias cell). The ramp alone starts the multiplier in simulation too, so the start-up branch is there for a slow supply. The startup bench of the whole amplifier therefore also holds this multiplier in its zero-current state for the operating point of its second run (BIAS_P at VDD, BIAS_C and BIAS_Q1 at 0 V) and releases it with VDD steady, and the project row detector_startup requires BIAS_P to sit at least 0.3 V below VDD at the end of both runs. With MPK removed, a trial in plain ngspice on the tt deck left BIAS_P 0.02 V below VDD after the release and 0.08 V after the ramp.

RFOUT sees 31 fF and 1 uS at 4 GHz (30 to 33 fF over tt, ss_cold and ff_cold). S21 at 4 GHz in the testmode bench is 17.30 dB against 17.32 dB with the previous detector.

## Testbench timing

The testmode bench caps the transient step at 8 ps. With a 20 ps step, gear integration damped the 4 GHz tone at RFOUT by 2.1 to 3.1 dB in amplitude against the AC result, by a different amount at each corner, which moved the predicted gain by up to 1 dB between corners. At 8 ps the damping is 0.22 to 0.41 dB. To keep the run near 30 s, the tone starts at 60 ns and the windows are 30 to 60 ns and 380 to 410 ns. The detector's DC state does not depend on TEST_EN, and VDET moves by less than 3 uV after its edge.

## Layout

The detector is drawn by layout/detector.tcl from the kit's Magic device generators. `make build/layout/detector.gds` writes the GDS, `make build/layout/detector.lef` its abstract, and `signoff run signoff/detector.toml` checks DRC, LVS, the capacitance extraction, the LEF and one row on the extracted block. The block is 263.5 x 147.1 um, 38,745 um2 by the sign-off run's figure detector.area_um2, with an edge ring of ptap and Metal1 to Metal3 on VSS.

### Floorplan

The PMOS current sources fill the upper right in one n-well at VDD. They are ten rows of two-finger 1u/4u units, and each row has its well tap and VDD strap above it and a Metal3 track for every drain net below it. The tracks leave the array on Metal4 columns, to the left for the rectifier sources and the four tails and to the right for BIAS_C, START and AMP_OUT. Two columns inside the array carry the gate lines BIAS_P and BIAS_OUT.

The rectifier sits in the upper left corner. RFOUT arrives on TopMetal1 from the left edge and drops straight onto the gate of MD, so the wire adds only about 4 fF to the 31 fF of the gate. CR and CD lie side by side under the rectifier, and CF, CC, RZ, RISO and RS2 under them.

Under the array, the PMOS pairs (MA and MB, MC and ME, M1 and M2) and the NMOS of the bias (MB7, MB0, MNC, MQ1 to MQ4) stand in one row above a channel of Metal3 tracks, nine levels that the nets share where they do not overlap. Under the channel, M6, M3 and M4, and ML1 and ML2 stand in a second row, with RM1 and RM2 beneath them, and RLA, RLB, RF and RSH lie to their right along the lower edge. Each PMOS pair has its own wells with the bodies tied to the sources, and each NMOS row has a ptap strip that runs out to the edge ring. RQ lies over MQ1 and MQ2.

### Matching

| Group | Drawn as |
|-------|----------|
| MD, MR | one row, MR in two halves of four fingers either side of MD, each in its own well with a tap, a dummy at each end |
| MCD, MCR, MP0, MPB | one array row, MCR's units either side of MCD with MP0 and MPB placed symmetrically, a dummy at each end |
| MTC, MTE | five array rows of 16 units in ABBA order, reversed on every other row, a dummy at each end |
| MA, MB | 16 two-finger units in ABBA order in one well, a dummy at each end |
| MC, ME | 16 two-finger units in the order CC EEEE CCCC EEEE CC, in five wells since their bodies differ, a dummy at each end |
| M1, M2 | single fingers in ABBA order in one well, mirrored, a dummy at each end |
| M3, M4 | each as two 5 um fingers in ABBA order, mirrored, a dummy at each end |
| ML1, ML2 | two-finger units in ABBA order, a dummy at each end |
| MQ1, MQ2 | MQ1's four fingers between two pairs of MQ2's four-finger units, a dummy at each end |
| RM1, RM2 | each as two 1 um bars in parallel, in ABBA order, a dummy bar at each end |
| RLA, RLB | eight 134 um rsil bars each in series, interleaved, a dummy bar at each end |
| RF | ten 155 um rsil bars in series, a dummy bar at each end |

The rsil bars in series join at alternate ends on Metal1 and Metal2, and LVS adds their lengths. Each joint adds the end resistance of two contacts, about 18 ohm, so RLA and RLB come out 0.9 % and RF 0.8 % above the schematic. This accounts for most of the difference between the schematic and the extraction in the table below.

### Pins

| Port | Layer | Edge |
|------|-------|------|
| RFOUT | TopMetal1 | left, 5 um below the top |
| VSS | Metal3 | left, on the edge ring |
| VDD | Metal4 | top, at the right end of the array |
| IDET | Metal4 | bottom |
| VDET | Metal4 | bottom |

The nets that the benches probe are labelled in the top cell, so they keep their names in the extraction: BIAS_P, BIAS_C, BIAS_Q1, AMP_OUT, SUM and MIRROR. A bench that holds the detector as xdet in xdut probes them as v(xdut.xdet.bias_p), in lower case.

### Sign-off row

The configuration signoff/detector.toml holds one row, detector_step, on the extracted detector alone. Its bench, benches/detector_step.sp, drives RFOUT through 25 ohm (the LNA's 50-ohm termination in parallel with its output) with an 11 mV peak tone at 4 GHz, which is what the amplifier delivers at tt for the -25 dBm test tone. It feeds IDET with 20 uA at 0.4 V from VDD, loads VDET with the tester's 1 Mohm and 10 pF, and reads VDET with the tone off and on over the windows of the testmode bench. The row holds dV between 15 and 37 mV, about 20 % outside the span of the schematic's corners, so a slip that moves the detector's gain by 2 dB either way fails.

| Corner | dV, schematic (mV) | dV, extraction (mV) | VDET off, extraction (V) |
|--------|--------------------|---------------------|--------------------------|
| tt | 25.12 | 25.58 | 0.492 |
| ss_hot | 30.60 | 31.04 | 0.556 |
| ss_cold | 24.09 | 24.46 | 0.506 |
| ff_cold | 18.83 | 19.25 | 0.428 |

The schematic column comes from `signoff sim signoff/detector.toml detector_step --corner tt,ss_hot,ss_cold,ff_cold -j 2 --schematic`, and the extraction columns from `signoff run signoff/detector.toml` in `make check`, which ends SIGNOFF PASS. Magic's own extraction, finger by finger, read 0.4 to 0.6 % higher than the merged netlist. Magic extracts every finger as its own device (436 of them), and that netlist ran more than 15 times slower than the schematic, about 7 minutes a corner. Both configurations therefore simulate build/extracted/detector_fingers.spice, which `make fingers` makes from Magic's extraction by merging each set of parallel fingers back into one device with the summed width, junction areas and ng (aalsig/fingers.py). It keeps every extracted capacitance, and a corner then takes about 20 s.

The planted fault tests/faults/swap_second_stage_drains.patch swaps the drains of MC and ME in the script, and LVS reports it.

### Notes

- Magic names a generated cell by a short hash of its parameters, and two different devices can hash alike (here an MB7 and an MQ3 unit). The second is then drawn into the first one's cell without any warning, so the script makes each kit cell once and gives a colliding one an extra tag parameter, which no generator reads.
- The kit's rsil generator draws a snake (nx with snake 1), but Magic extracts it with both ends on one net and a negative width, so the long resistors are straight bars in series.
- Magic draws a via stack that is too small for its cut with only a CIF warning in the log ("no room for contacts") and no cut in the GDS, and DRC does not see the open. Every stack up to TopMetal1 is therefore at least 1.8 um wide.
