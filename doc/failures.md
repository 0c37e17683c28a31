# Design failures

Each entry gives what failed, its cause and the fix.

## The CG input could not reach 50 ohm with the planned load

With M1 at 160 um and a 500-ohm Rdq1 the whole amplifier gave S11 of -8.5 dB at 5 GHz at tt, and no combination of the three coils and two drain resistors in a grid of 288 points reached -10 dB. The simulated Re(Zin1) was 25 to 37 ohm. The cause is Rds1: an sg13_lv device at L = 0.13 um and 4 mA has about 765 ohm, not the 250 ohm of the reference design, so 1 + gm1 Rds1 is near 30 and Z2 must be several hundred ohm before the loading effect lifts Re(Zin1) to 50 ohm. The fix was a narrower M1 (120 um, gm1 + gmb1 of 38.6 mS) and Rdq1 of 980 ohm, which gave Z2 = 453 + j136 ohm and S11 of -9.6 dB or better at tt. That is still short of the -10 dB design target. A 100 um M1 reached -10.4 dB, and Ls1 of 5.5 and 6 nH or Rdq1 of 1.1 kohm left the 120 um design at -9.5 to -9.7 dB, so the target stays open in signoff/pending.

## The first tuning was done with ideal parts and drifted on the kit's

The first sizing used ideal capacitors and resistors and fixed gate voltages. With the kit's cap_cmim, rsil and rppd, the wire loads, the pad estimate and the injector in place, the gain peak moved from about 4.5 GHz to 3.6 GHz and S21 at 5 GHz fell from 12.2 to 10.5 dB. The coils were retuned on the whole amplifier with the kit's devices.

## Rs2 of 22 ohm left too little gain at the band edges

With the planned 22-ohm Rs2 the least S21 over the band was 10.7 dB at tt, too close to the 10 dB limit. The input P1dB was near -14 dBm, far above the -21 dBm limit, so Rs2 was cut to 15 ohm, which lifted the band edges by about 1.4 dB.

## The bias replica was sized for the first M1

The bias cell was first trimmed for M1 at 160 um and Rs2 at 22 ohm, so with the final RF cell M1 ran at 3.1 mA. The replica resistors were rescaled to the new finger counts (24 for M1, and 40 times the 15-ohm Rs2) and the feeding PMOS widths were trimmed on the whole amplifier to 4.00 mA and 7.00 mA at tt.

## A 1 us supply ramp starts the bias even without its start-up device

With the start-up device removed, the 1 us ramp still started the beta multiplier at every corner, because the ramp couples charge into the mirror's gate. A slowly rising supply would not. The startup bench therefore makes a second run in which the multiplier is held in its zero-current state for the operating point and released at t = 0 with VDD steady. Without the start-up device that run stays dead at tt, ss_cold and ff_cold (plain ngspice, whole amplifier).

## Bench pitfalls in ngspice control blocks

Three bench failures came from ngspice itself. A vector made in the operating-point plot is gone once an ac or transient run makes a new current plot, so the p1db deck's window start came out empty until it was computed right after `op`. A measure window written as `from=$&t1` is not expanded, so windows are passed through a `set` variable (`from={$start}p`). `.meas` cards print their results but leave no vector for the control block, so the measures that the control block uses are `meas` commands inside it. Also `pi` is not defined in this ngspice's parameter expressions, so the coil model writes 2*pi as a number.

## The bias schematic did not netlist in make

xschem exited with status 10 on the first bias schematic, for two reasons. Its pins were iopins while its symbol declared them as outputs, and the shell's PDK variable named another kit, so the kit's xschemrc failed to source. The schematic now uses opins, and the Makefile exports PDK=ihp-sg13g2 for xschem.

## The layout's capacitance cost the band's upper edge

With the drain loads moved to rppd and the resonances spread, the first retune was done on the schematic alone. Once the expected layout capacitance was added (about 80 fF more at D1, 30 fF at S1 and D2, and 50 fF at G2 for the finger-by-finger RF devices), S21 at tt fell from 17.5 to 12.6 dB at 4 GHz and to 7.6 dB at 5 GHz, and no retune of the coils and loads gave more than 10.6 dB over the band with S11 below -10 dB (plain ngspice, tt). The cause is the capacitance at D1, which bounds Z2 over a 2 GHz band, and M2 at 200 um was most of it. The fix was M2 at 100 um, a Cmid of 0.55 pF that divides with the CS input, and a retune on the extracted core, where the finger-by-finger devices add about 38 fF at G2 and 24 fF at D1.

## Flat gain cost noise in the hot corner

The first flat-gain tuning on the extracted core held the ripple under 2.5 dB but gave an NF of 4.6 dB at ss_hot, beyond the 4.5 dB limit, because a lower Z2 lets the load's noise reach the input. Allowing S11 down to -9.5 dB and raising M1 from 3.9 to 4.55 mA (gm1 + gmb1 from 38 to 42 mS), together with the small Cmid, brought the worst NF to 4.07 dB at ss_hot with S11 of -9.6 dB or better at every corner (signoff sim, extracted core).

## One shared decoupling capacitor made the amplifier oscillate behind a package

During the retune the amplifier still had its single 7.4 pF decoupling capacitor. Behind 0.3 nH of supply inductance it had K = -3.2 at tt, and 0.1 nH of supply with 0.1 nH of ground gave K = -0.26 (plain ngspice, package sweep). The bond wire and the shared capacitor formed a tank inside the band that both stages drove. The fix was a filtered supply for each stage (Rf1 with C5, Rf2 with C6), so that each stage's RF current closes on the die, and a damped capacitor (C7 with R8) on VDD. K behind the package is now above 1.13 at every corner.

## A wide PMOS finger gave less current

The first attempt to feed the narrower M2 scaled MPB2 to 464 um in 18 fingers, and M2's current fell from 4.9 mA to 2.0 mA instead of rising. The kit's PMOS model gives much less current per micron in fingers of 25 um than in fingers of 9 um (46 % at the same bias, plain ngspice). The fix was to keep the fingers near the 10 um unit and add fingers instead: MPB2 is 356 um in 39 fingers.

## The start-up fault made the post crash instead of failing a row

With the start-up device's drain cut in the layout, the released run at tt crept up from 0.2 to 0.4 uA over 10 us, so the settling-time code raised an error and the startup post printed no figure at all. The faults check counts a crash as no catch. The post now prints the current at the end of the run whether or not it has settled and leaves out ready_us when it has not, so startup_current fails with 0.0004 mA and startup_time is not measured.

## The testmode bench damped the tone by a different amount at each corner

With a 20 ps step limit, gear integration damped the 4 GHz tone at RFOUT by 2.1 to 3.1 dB in amplitude against the AC result, and by a different amount at each corner, which moved the predicted gain by up to 1 dB between corners. The bench now caps the step at 8 ps (0.2 to 0.4 dB of damping) and shortens the windows to keep a tt run near 30 s.

## Detector offset, gain and settling

Several faults were met while the source-follower detector was designed (plain ngspice and `signoff sim` on the testmode bench):

- The rectifier's current sources were ratioed by width instead of by repeated fingers, which left 5.5 mV of systematic offset. They are now unit fingers.
- The first stage's rsil loads dropped 0.25 V at tt, and because that drop rises as PTAT current times rsil, the input pair fell into triode at ff and 85 C and lost 4 to 6 dB of gain. The loads now drop 0.19 V at tt.
- The first op-amp loop crossed over at 3 MHz with 53 degrees of margin and rang into the read window. A smaller tail, a Miller capacitor, a capacitor across RF and a 2 kohm isolation resistor give about 78 degrees.
- The output swing kicked a shared bias line that recovered over 750 ns, so VDET crept in the read window. The output stage has its own bias line.
- While the stage currents were copies of IDET, the gain moved by 7 % with the supply and 4 % with the MOS corner. The detector now makes its own PTAT current in a weak-inversion beta multiplier with matched cascodes.
- The weak-inversion NMOS mirror dominated the offset until its devices were given 65 mV of source degeneration.
- With 1.7 kohm of degeneration in the second stage the gain fell 0.26 dB over a four-sigma offset at ss_hot. It now has 3.4 kohm and less total gain.
- A steady 0.1 uA kick took 9.5 us to start the detector's multiplier. A switched start-up branch replaced it.

## Layout script pitfalls

- Magic writes rppd without its EXTBlock layer, so LVS found no rppd. The script writes a small GDS cell of EXTBlock boxes, reads it back with `gds readonly true` and places it in the top cell.
- Devices made by `gencell` without a box, then edited after placing, lost their port labels. They are placed with `gencell_makecell` and `getcell ... child 0 0 parent x y`.
- A test of moved sizes showed Rg2 running into Rs2, a TopMetal1 short between RFIN and VDD1 and a Metal3 clash when Cg1 shrank. Positions are now derived from the sizes and from the bias extent.
- Magic exits with status 0 after a script error, so an old GDS could survive a failed run. The make rule deletes it first and fails when no new one appears.

## The loop probe at the op-amp's input read a positive loop

The first loop-gain bench broke the detector's op-amp loop at the gate of M1 with a series AC source and read -V(SUM)/V(gate). It gave -187 at 1 kHz, a positive loop, although a current step into SUM settled as a stable transimpedance should. SUM also reaches the op-amp's other input through MC, the degeneration between the second-stage tails, ME and the mirror, and that path stayed closed around the break. The bench now breaks the loop between the op-amp's output and RF with CF, where every path passes, and combines a voltage and a current injection by Middlebrook's formula, which matched the closed-form return ratio of a small op-amp circuit. It reads 74.8 degrees at tt.

## The model bench stopped on the model's K

The model is unilateral, so its S12 is zero and the sparams post, which computes K and B1, failed on the model's run. The model bench now reads the model's S-parameters without the stability figures, and K and B1 are judged on the transistors only.

## The two-tone bench at a 2 ps step

With a 2 ps step the two-tone run took about 100 s a level at tt. At 8 ps it takes about 40 s, and IIP3 moves by 0.03 dB.

## NF at 4 GHz misses its stretch row at ss_hot

NF at 4 GHz is 3.57 dB at ss_hot against the stretch limit of 3.5 dB. A noise summary of the nf bench at ss_hot and 4 GHz (plain ngspice on the deck of `signoff sim`) puts Rdq1 first among the single sources, ahead of the loss of Ld1 and of Ls1, with the 24 fingers of M1 together about as large. Lowering it means raising Rdq1, which raises the gain of the D1 tank, and that gain sets K behind the package at the crossing of fast devices, wcs passives, 1.32 V and 85 C, where a 0.2 nH ground wire and 1 to 1.5 nH of supply wire close a loop near 3.1 GHz. Three attempts, each run with the sparams, nf and package decks of `signoff sim` in plain ngspice, the last two with the changes applied to the extracted netlist:

1. Rdq1 at 365 ohm, drawn and run through every bench: NF at 4 GHz 3.39 dB at ss_hot and 3.44 dB at ss_bcs_hot, with every row met at the four corners, but K behind the package 0.94 at ff_wcs_hot (`make crossings`), which fails the project row k_package there.
2. Rdq1 at 340 ohm: NF 3.47 dB at ss_hot, K behind the package 0.996 at ff_wcs_hot.
3. Rdq1 at 365 ohm with Rs2 raised by half to take back gain: K 1.10 at ff_wcs_hot and NF 3.43 dB at ss_hot, but the S21 ripple at ss_cold reaches 2.99 dB against its limit of 3 dB. The middle point (352 ohm, Rs2 up by a quarter) leaves NF 3.45 dB at ss_hot and 3.50 dB at ss_bcs_hot, K 1.05 and ripple 2.84 dB, so no margin is left on any of the three.

The design keeps Rdq1 at 310 ohm, with K behind the package at least 1.07 at the crossings, and the stretch row stays open in signoff/pending. On the drawn IP it reads 3.69 dB at ss_hot, because Rg2 in rsil and the output snubber took some gain (`make check`).

## The pads' ESD diodes took K behind the package below 1

With the kit's 2 kV diode pairs on the pads, K behind 1.5 nH of supply and 0.2 nH of ground inductance fell to 0.94 at 16.8 GHz with fast devices at 85 C (wcs and bcs passives), and to 1.004 at ff_cold, against 1.07 before (`signoff sim` of the package bench). The diode pairs on the test pads alone gave 1.05, the pairs on the RF pads with only the VDD diode 1.004 and with only the VSS diode 0.978. The cause is a loop through the ground bond. The output current returns to the board through it, the die's VSS moves, and the CG gate, held to that VSS by Cg1, takes the movement as input, while the diodes add about 55 fF from each RF pad to the die and strengthen the coupling. The amplifier still had about 0 dB of gain at 15 GHz. Three remedies were simulated on the extracted netlist at ff_wcs_hot with that package (plain ngspice):

1. A series resistor at the gate of M2: 30, 60 and 100 ohm gave K of 0.92, 0.95 and 1.03, at a cost of 0.9, 1.7 and 2.7 dB of S21 at 4 GHz, because it also slows the CS input in the band.
2. An RC snubber at D1 (100 ohm, 0.1 pF): K 1.11, but S21 fell 2.5 dB at 4 GHz, because D1 is the high-impedance node of the technique.
3. An RC snubber at D2 or at RFOUT. At RFOUT, 150 ohm with 0.1 pF gave K 1.12 for about 0.45 dB of S21 in the band and needed no retune of Ld2.

The snubber at RFOUT was drawn into the core (Rsn and Csn). With it the least K of the package sweep is 1.09 at the worst crossing and 1.18 at ff_cold. A shorter Ld2 (3.0 nH) that would have lifted S21 at 5 GHz by 0.16 dB at ss_cold took K back to 0.93 and was not kept.

## Rg2 in rsil costs gain

Rg2 is now 726 um of 0.5 um rsil in eleven bars, as the specification's bias asks. rsil's 13.5 ohm/um with about 0.1 fF/um to the substrate makes a distributed line that loads G2 at 4 GHz like 3.4 kohm in parallel with 12 fF, and S21 fell about 0.35 dB, with 0.05 dB more NF at ss_hot. Neither another value (5 to 20 kohm) nor a wider bar won it back, so the loss is carried in the gain budget.

## Injector layout

- The first floorplan took R1's length from R2's, so the planted half-length R2 pushed R1 into the ring and LVS lost R1. The longer of the two resistor columns now sets the block's height, and the fault changes R2 alone.
- With no pin on its right edge the cell's outline shrank to the inner ring and the LEF did not match the drawn size. The VSS pin now sits on the right edge.

## The first planted slip of the top level was no catch

The first circuit fault planted in spice/aalsig.spice returned Ls1 to VDD1 instead of VSS. It cut M1 off and took S21 far below its limit at tt, ss_hot and ff_cold, but at ss_cold the supply current fell to about 3 mA, outside every bench's bias window, so the sparams bench gave no figure there and the faults check counted no catch. The planted slip is now a wire load written in picofarad (10 pF at RFOUT), which leaves the bias alone and takes S21 to -9.6 to -5.9 dB at the four corners (`signoff sim` of the sparams bench).

## Detector layout

- Magic names a generated cell by a short hash of its parameters, and an MB7 unit hashed like an MQ3 unit, so both were drawn from one cell without a warning. The script now makes each kit cell once and gives a colliding one an extra tag parameter.
- The kit's rsil snake (nx with snake 1) was extracted with both ends on one net and a negative width, so the long resistors are series bars joined on Metal1 and Metal2.
- A via stack of 1.2 um up to TopMetal1 left RFOUT open with only a "no room for contacts" warning, and DRC passed. Every such stack is now at least 1.8 um wide.
- A via stack of 1.8 um on Metal4 shorted REPLICA, RECTIFIER and TAIL1, and the ptap strips of two NMOS rows reached VSS only through the substrate. The stack follows the column's width, and the strips run out to the edge ring.
- Magic extracted every finger as its own device, 436 in all, and one test-mode transient of the whole amplifier took about 7 minutes, which would have put CI far past 30 minutes. `make fingers` merges parallel fingers back into one device each and keeps the extracted capacitance, and a run takes about 3 minutes.

## The lumped coil's loss set M1's current

The specification's coil put its whole 4 GHz loss in a series resistor, 17.6 ohm for Ls1, and the VB1 replica copied that DC drop with RR1 = 24 x 17.6 ohm. With the drawn coil's few ohms at DC (3 ohm in a first trial) and RR1 unchanged, M1 drew 7.56 mA instead of 4.55 mA at tt and the supply 15.9 mA instead of 12.9 mA, and K behind the package fell to 0.69 at ff_cold (`signoff sim` of the power and package benches). The lumped coil now keeps the drawn coil's DC resistance in series and puts the rest of its loss in a resistor across the inductance, sized for a Q of 10 at 4 GHz, and RR1 follows Ls1's DC resistance. The row m1_current holds M1's current at tt in both configurations.

## The first drawn coils had their self-resonance in the band's neighbourhood

The first coils were sized for inductance with the kit's usual 2.1 um spacing: Ls1 of four turns, 10 um wide, 181 um inside, gave 5.8 nH at 1 GHz but 8.7 nH at 4 GHz seen from one end, a Q of 8.2 there, and its self-resonance at 6.2 GHz (`make em`, 5 um mesh). In the kit's symmetric spiral the neighbouring turns belong to opposite halves of the winding, so the capacitance between them carries a large part of the coil's voltage and dominates the 114 fF that the resonance implies. The drain coils were redrawn with three turns and 5 um between them, which took the self-resonance of a 4.7 nH coil to 10.3 GHz and of a 3.6 nH coil to 13.0 GHz.

## A small Ld1 raised the noise figure at the band's lower edge

Sized for self-resonance alone, a drawn Ld1 of 4.7 nH put the D1 tank near 4.6 GHz, because the coil's own 45 fF joins the capacitance of D1. The CG stage then had little gain at 3 GHz, and NF at 3 GHz, ss_hot, rose from 3.93 to 4.57 dB with the other parts unchanged (plain ngspice on the tt-to-ss_hot decks of the sparams and nf benches). Ld1 was redrawn at about 5.5 nH with the same spacing, which keeps its self-resonance near 9 GHz and brings the tank back to about 4.1 GHz.

## NF and ripple on the drawn coils' models

The first retune held every row of the specification on the lumped coils, with 1.24 dB of S21 left at ss_cold, but two rows of the configuration on the drawn coils stayed open. The committed models carry TopMetal2's 3800 ppm/K and the kit's rsil corner factor, so Ld1's 10.3 ohm becomes 14.3 ohm at ss_hot, and its loss at D1 sets the noise there. Its own capacitance raises the Q of the D1 tank at the same time, and most at -40 C, where the metal loses least. The attempts were simulated on the decks of `signoff sim signoff/aalsig_coils.toml` with the extracted core (plain ngspice, the changed values written into the decks):

1. The first retune, around coils estimated from a trial run and then a Ld1 of 4.7 nH, reached S21 of 10.6 dB at ss_cold with a ripple under 3 dB, but NF at ss_hot was 4.57 to 4.76 dB (see the note on the small Ld1).
2. With Ld1 at 5.5 nH and Rdq1, Rdq2, Cmid, Cout and both bias currents searched by Nelder-Mead against fits without the metal's temperature coefficient, NF was 4.41 dB and the ripple 2.84 dB. On the committed models the same circuit gives NF 4.62 dB at ss_hot and a ripple of 3.11 dB at ss_cold, which is the landed design.
3. More current in M1 (12 to 15 %) with less in M2 (7 %), Rdq1 of 320 to 330 ohm and Cmid of 15.0 to 15.4 um reached NF of 4.39 to 4.46 dB, but the ripple at ss_cold rose to 3.07 to 3.20 dB, S11 at ff_cold to -7.5 dB, and K behind the package at ff_cold fell to 0.92. Rdq1 alone at 330 ohm gave NF 4.47 dB with a ripple of 3.48 dB.

4. A wider Ld1 closed both rows, barely. At 6 um wide and 266 um inside, its DC resistance is 6.8 ohm instead of 10.3 ohm, while its effective inductance at 4 GHz (6.55 nH) and its self-resonance (8.7 GHz) hardly move (`make em`, 5 um mesh, 1076 s and 5.9 GB). With the old circuit it lowered NF at ss_hot only to 4.53 dB and raised the ripple at ss_cold to 3.29 dB, because the wider metal has more capacitance to the substrate and its single-ended Q at 4 GHz rose only from 9.9 to 10.8. A noise breakdown at 3 GHz, ss_hot, showed Rdq1 as the largest contributor (29 % of the output noise), Ld1 next (9.5 %) and Ls1 third (3 %). Nelder-Mead over Rdq1, Rdq2, Cmid, Cout and both bias currents on both coil models then gave the landed retune: Rdq1 278 ohm, Rdq2 280 ohm, Cmid 0.36 pF, Cout 2.63 pF, M1 at 5.11 mA and M2 at about 7.6 mA. `signoff sim` at commit 4621822 gives, on the drawn coils, NF 4.48 dB at ss_hot, a ripple of 2.92 dB at ss_cold, least S21 10.53 dB and S11 -7.45 dB at ff_cold, and K behind the package 1.12 at ff_cold.

Three other coils were run and not taken. Ld1 at 8 um (5.2 ohm) had the same single-ended Q of 10.7, more capacitance and a self-resonance of 8.2 GHz, and its ripple was 0.25 dB worse. Ls1 of four turns at 5 um spacing reached 9.9 nH at 4 GHz with its self-resonance at 6.8 GHz, and Ls1 of three turns, 305 um inside, gave 8.2 nH and Q 9.1 at 4 GHz with the resonance at 7.6 GHz but no lower NF. Both Ls1 runs kept the coil's L rising as steeply towards 4 GHz as the landed five-turn Ls1. The margins left are thin (0.02 dB of NF and 0.08 dB of ripple), so a further step needs damping of D1 that does not add noise.

The crossings then showed the ripple on the drawn coils at 3.02 dB at ff_wcs_cold, where fast devices at -40 C meet the wcs passives' larger capacitance and the coils' least loss (`make crossings` at commit 41bcfe9). It stays in signoff/pending. Lowering Rdq1 flattens the response but costs NF at ss_hot, which has only 0.02 dB left: on the plain ngspice decks of attempt 4, Rdq1 at 1.75 um instead of 1.99 um cut the ripple at ss_cold by 0.32 dB and raised NF at ss_hot by 0.15 dB.

## The coils' leads were a short-run estimate

Until the second retune, spice/aalsig.spice carried 10 fF on S1, D1 and D2 for the runs to the coils, an estimate for a short run, while the coils stand in a row above the core with leads of 80 to 430 um. spice/lead.spice now models each lead pair from its length. On the decks of `signoff sim signoff/aalsig_coils.toml` (plain ngspice), the leads took NF at ss_hot on the drawn coils from 4.49 to 4.53 dB and lowered the ripple at ss_cold from 2.92 to 2.87 dB, and the lead's 1.6 ohm at DC took M1 from 5.11 to 4.85 mA at tt, because RR1 did not copy it. RR1 now copies the lead's resistance as well (1.53 um instead of 1.24 um), and Rdq1 went from 278 to 287 ohm, which gives NF 4.44 dB at ss_hot and a ripple of 2.93 dB at ss_cold (`signoff sim` on the tree of commit c79cdd8). The first lead model wrote the loop inductance as 0.83e-15 H/um, a thousand times too small, and the figures were wrong by 0.05 dB of NF and 0.25 dB of ripple until the unit was corrected.

## The output snubber stays

With the drawn coils, removing Rsn and Csn raised the least S21 by only 0.15 dB, raised the ripple at ss_cold from 3.12 to 3.38 dB, and took K behind the package to 0.997 at ff_cold (plain ngspice on the decks of the sparams and package benches). The snubber therefore stays. The separate ground for the CG stage that would remove its cause was not drawn.

## K behind the package at ff_bcs_hot and ff_wcs_hot with the leads

On the lumped coils, K behind 1.5 nH of supply and 0.2 nH of ground inductance was 1.02 at the crossing ff_bcs_hot before the coils' leads were modelled (`make crossings` at commit 41bcfe9), where fast devices at 85 C give the most gain above the band. With the leads it is 0.982 (`signoff sim signoff/crossings/crossings.toml package --corner ff_bcs_hot` on commit ce6c8f3). That run was made at ff_bcs_hot alone, and the documents then named it as the one failing crossing. The same bench at ff_wcs_hot, which held at 1.03 before the leads, gives 0.985 near 16.5 GHz (on commit 784a7e1). No circuit was changed for either; both stand in signoff/pending. The four corners of CI hold the row.

## The coils' drawing and sign-off

- The substrate tie around each coil first broke LU.d1 of the kit's deck, with its Activ more than 6 um from a contact. Contact rows at most 4 um apart cure it.
- Magic read the tie's Activ back 0.13 um larger, so the LEF outline missed the GDS by 0.03 um. pSD now encloses Activ by 0.13 um.
- The kit's parameter text sits off the 5 nm grid, and Magic rescaled its whole grid when it read the coil. layout/coils.py snaps the texts to the grid.
- At w = 3 um the PCell puts a single 1.1 ohm TopVia2 at each change of level. The coils are at least 4 um wide, which gives two by two vias.
- signoff refuses an extracted netlist with inductors in it ("l1 is no kit device, resistor or capacitor") and counts the kit's inductor2 device. Each coil's netlist now holds the inductor2 instance with its fitted elements as parameters, and spice/drawn/inductor2.spice, included through `[spice] include`, is its model. signoff also wants numeric values, so the corner factors are written as `scale=`, and it wants at least half of Magic's capacitance in the cell, so the substrate networks of both ends stay at cell level.
- The kit's LVS deck joins TopMetal1 and TopMetal2 wherever they overlap in the plane, so a coil with its underpass left out still matches, and DRC is clean too. tests/test_coil_layout.py traces each spiral from A to B in the GDS, and the planted fault of signoff/ld1.toml runs it.

## Smaller slips of this work

- RR1 at 1.241 um put the edge of its EXTBlock off the 5 nm grid, which the kit's DRC refused in the core. RR1 is now 1.24 um.
- The tone-sweep collector refused its result because two documents were edited while the sweep ran. The collector was run again on the same simulations with the tree at the sweep's commit.
- The first CI run with the coils' leads failed twice. The datasheet named Ls1's far end S1_COIL instead of the core pin S1, which a datasheet test caught, and the model and loop benches, which take only the aalsig block of spice/aalsig.spice, lacked the lead model and stopped on an unknown subcircuit. The datasheet now strips the lead's suffix, and aalsig/decks.py includes spice/lead.spice with the block.
