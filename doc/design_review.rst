Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. The table keeps each fault that they showed, its fix, and the test or run that covers it, with the result of that run. Results name their run: ``signoff run signoff/aalsig.toml`` at the four corners, with the drawn core simulated from its extraction and the injector and detector as schematics, unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - M1 at 40 um and 4 mA runs at about 25 mS, so Re(Zin1) rises to about 68 ohm and S21 and NF miss at ss_hot.
     - high
     - M1 widened. The design uses 120 um (38 uA/um), giving gm1 = 37.9 mS plus 4.1 mS of body transconductance at 4.55 mA on the extracted core.
     - Rows s21_band, s11_band and nf_band: S21 at least 11.60 dB, S11 -9.59 dB or better and NF 4.07 dB or better at every corner. W1, Id1 and gm1 at tt are recorded in the RF cell's notes.
   * - R2
     - The VB2 replica stack runs out of headroom at ss_hot, so Id2 follows VDD.
     - high
     - M2 at 100 um with an rppd Rs2 of 4.6 ohm. The narrower M2 raises VGS2, and the small Rs2 takes most of that back, so VB2 stays near 0.78 V at ss_hot.
     - Project rows vb1_headroom and vb2_headroom at every corner: at least 0.335 V and 0.297 V (ss_hot). The crossing of slow devices with bcs passives at 85 C gives 0.296 V and 0.250 V (doc/crossings.md).
   * - R3
     - The terminated pad halves the tone, which leaves a detector step of about 0.26 mV.
     - high
     - 60-ohm shunt and 200-ohm series rsil in the injector. Weak-inversion detector with a tone-free replica and a two-stage difference amplifier.
     - Project row testmode_step: at least 17.9 mV (ss_cold), 24.1 mV at tt, and at least 14.2 mV at the crossings.
   * - R4
     - A strong-inversion detector cannot follow the temperature drift of the tone, and the plan's budget summed correlated terms as root-sum-square.
     - high
     - Weak-inversion source-follower rectifier, and gain stages whose gain goes as rsil over rppd with a PTAT bias of the detector's own (doc/detector.md). Corner terms added linearly.
     - Row testmode_error: at most 0.67 dB (ss_hot). Row testmode_mismatch: at most 0.17 dB over ten samples.
   * - R5
     - The switch's on-resistance was missing from the budget and moves the injected current by up to 0.7 dB.
     - medium
     - Switch on the pad side of the series resistor, 40 um wide (15.6 ohm at tt).
     - Row testmode_error (as above) and row nf_band. The off-state injector cost 0.05 dB of NF at 4 GHz in the first landing (plain ngspice, tt).
   * - R6
     - With RFIN and RFOUT open the prediction depends on Zin1 and the output load.
     - medium
     - Test mode is defined with RFIN and RFOUT terminated in 50 ohm.
     - The testmode bench terminates both, and the test-mode procedure of the datasheet (doc/datasheet.md) puts RFIN and RFOUT in 50 ohm.
   * - R7
     - The nf bench counted the load's noise at the corner temperature, and a matched 3 dB pad would read wrong.
     - medium
     - Both terminations are noiseless (noisy=0).
     - pytest tests/test_nf_deck.py runs benches/nf.sp on a 3 dB pad: 3.0 dB at 290 K and 3.48 dB at 85 C, both passed.
   * - R8
     - Two rows pass on a dead bias: power at 0.02 mW and a p1db sweep that never compresses.
     - medium
     - Every deck writes its data only while VB1, VB2 and the supply current are in their windows. The P1dB code fails without 1 dB of compression or with a gain more than 0.5 dB from the deck's own S21. Power comes from a transient after a supply ramp.
     - Planted layout fault tests/faults/open_startup_layout.patch fails row startup_current (caught), and the startup post prints the dead bias's current rather than failing to run. pytest cases for the P1dB code with no compression and with a 0.6 dB gain mismatch, both passed.
   * - R9
     - The M1 replica diode sits at a lower VDS than M1, which adds about 20 % to Id1.
     - low
     - The feeding PMOS was trimmed on the whole amplifier at tt, with the replica at its own VDS.
     - M1 at 4.55 mA and M2 at 7.21 mA at tt (plain ngspice operating point, whole amplifier with the extracted core, doc/bias.md). Row power_tt: 15.41 mW.

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - S1
     - The binding rows are judged on the schematic, although the requirements hold them on the extracted core. 80 fF more at D1 from the layout would move the interstage peak down and cost S21 at 5 GHz.
     - high
     - A configuration of kind analog for aalsig_core runs the sparams, nf, startup, testmode and power rows with the extracted core inside the amplifier.
     - Built: the whole-amplifier configuration simulates the extracted core in every row, and signoff/core.toml of kind analog passes DRC, LVS and extraction with its own row. s21_band at least 11.60 dB on the extracted core.
   * - S2
     - A 1 us supply ramp can start the beta multiplier even when its start-up device is open, while a supply that rises over milliseconds leaves it dead.
     - high
     - The startup bench makes a second run in which the multiplier is held in its zero-current state for the operating point and released at t = 0 with VDD steady. It reports the lower current and the longer time of the two runs.
     - Project row startup_released and row startup_current: at least 7.56 mA at every corner. With the start-up device cut in the layout the released run stays near zero at tt, ss_cold and ff_cold for 10 us, and the planted fault is caught.

Cases from the review of the first landing
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - L1
     - s21_band was 9.70 dB at ss_cold, and S21 was one 17.7 dB peak at 3.8 GHz with 5.6 dB less at both band edges. The rsil drain loads made the gain rise 3.4 dB from -40 to 85 C against an rppd reference.
     - high
     - Drain loads and Rs2 in rppd, like the reference. M2 halved to 100 um, Cmid cut to 0.55 pF, and the D1 and output tanks spread over the band. Tuned on the extracted core.
     - Row s21_band and project row s21_ripple on the extracted core: s21_band at least 11.60 dB (ss_cold) and s21_ripple at most 2.51 dB (ss_cold) at the four corners; at least 11.24 dB and at most 2.38 dB at the six crossings (doc/crossings.md). S21 at 4 GHz at tt moves from 14.10 dB at 1.08 V and -40 C to 16.63 dB with fast devices at 85 C.
   * - L2
     - testmode_mismatch was 13.5 dB, because the common-source rectifier's offset was about five times its step and saturated the stage after it.
     - high
     - Source-follower rectifier with a tone-free replica, and a gain chain that stays linear over its offset, so the tester's two readings remove it (doc/detector.md).
     - Row testmode_mismatch: at most 0.17 dB over 10 samples at tt. 30 samples at each of tt, ss_cold and ff_cold give at most 0.38 dB (doc/detector.md, with the LNA of the first landing).
   * - L3
     - K > 1 held only with an ideal supply and ground. 0.3 nH of supply gave K = -1.7.
     - high
     - Separate RC supply filters for the two stages with on-die return capacitors, and a damped capacitor on VDD, drawn in the core.
     - Bench package, project rows k_package, b1_package and ring_mv: K behind the package at least 1.15 (ff_cold) at the corners and 1.07 (ff with wcs at 85 C) at the crossings; B1 above 0; supply ringing below 0.0001 mV.
   * - L4
     - S22 was -4.5 dB at 3.5 GHz at ss_hot, and no row bounds it.
     - low
     - Output stage retuned with the rest (Rdq2 210 ohm, Ld2 3.6 nH, Cout 1.4 pF).
     - README table: S22 is -8.33 dB or better at the four corners and -8.00 dB or better at the crossings.

Cases from the review of the plan for corners and the drawn core
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - P1
     - One package inductance cannot show stability, because K is not monotonic in it, and a high-Q decoupling tank makes a mode that K cannot see.
     - high
     - The package bench sweeps 0.1 to 1.5 nH of supply and 0 to 0.2 nH of ground, and steps the board supply in normal and test mode at 1.5 nH and 0.2 nH. C7 is damped by R8.
     - Project rows k_package, b1_package and ring_mv: as L3, at every corner and crossing.
   * - P2
     - A source-follower rectifier's step rises 1.1 dB from 27 to -40 C and the rsil tone 1.7 dB, so a flat gain after it gives about +2.8 dB of error in the cold.
     - high
     - The gain after the rectifier carries the temperature slope through its bias (doc/detector.md).
     - Row testmode_error at every corner and the crossings at -40 C: testmode_error at most 0.67 dB (ss_hot) at the corners and 0.52 dB at the crossings, the two at -40 C included.
   * - P3
     - About 80 fF of layout at D1 and RF devices extracted finger by finger can cost 2 to 4 dB at 5 GHz.
     - high
     - RF devices and routes drawn first, the interstage tuned on the extracted core. The estimates of the undrawn runs from the core's edge to the coils stay in spice/aalsig.spice.
     - Rows s21_band and s21_ripple on the extracted core: s21_band at least 11.60 dB and s21_ripple at most 2.51 dB on the extracted core, as L1. The extraction adds about 24 fF at D1, 38 fF at G2 and 22 fF at S1 through the finger-by-finger RF devices (doc/layout.md).
   * - P4
     - The planted fault edited bias.sch, which no longer reaches the simulation once the core is extracted, and only nets labelled in the core's top cell can be probed under a layout fault.
     - high
     - The open start-up device is a patch to the layout script (tests/faults/open_startup_layout.patch). VB1, VB2 and the bias nets xbias_pgate and xbias_ngate are labelled in the top cell. A circuit fault in the injector, which stays schematic (tests/faults/short_injector_resistor.patch).
     - Faults check of the whole-amplifier configuration, and LVS in the core configuration: both planted faults caught in `signoff run signoff/aalsig.toml`: the layout fault fails startup_current, the injector fault fails testmode_error. LVS in `signoff run signoff/core.toml` reports the layout fault as an open.
   * - P5
     - Gain, and the risk to K, is highest with fast devices, wcs passives and 85 C, and a +-4 sigma offset after the detector's gain may clip at 1.08 V and -40 C.
     - medium
     - Crossings run outside CI, ff with wcs passives at 85 C included; 30 mismatch samples at tt, ss_cold and ff_cold and a forced +-4 sigma offset recorded.
     - doc/crossings.md and doc/detector.md: K behind the package 1.07 and start-up 15.97 mA in 0.90 us with fast devices, wcs passives and 85 C. The forced +-4 sigma offset at 1.08 V and -40 C moves the prediction by 0.07 dB at most (doc/detector.md).

Cases from the review of the plan for the model and the datasheet
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - M1
     - A model fitted from the .sp data that model_s21 then reads gives an error near zero whatever the circuit does, so an Ld1 slip that costs several dB would be refitted and pass. The committed parameters, which an integrator uses, would never be simulated.
     - high
     - The model bench compiles model/aalsig.va and runs the committed card of model/aalsig_corners.spice against the transistors at each corner. A fresh fit from the same runs only prints its drift (doc/model.md).
     - Row model_s21 and the project rows model_band_error, model_nf_error, model_iip3_error and model_p1db_error at the four corners: at most 0.014 dB, 0.13 dB, 0.005 dB, 0.20 dB and 0.51 dB (ss_cold). The planted Ld1 fault is caught by model_s21 (M2).
   * - M2
     - A fault planted in the model cannot stand for the circuit fault that must move a model figure, a dropped cubic term moves only the stretch row, and a patch to the .va reaches ngspice only if the build recompiles it.
     - high
     - The fault is a slip in undrawn SPICE: tests/faults/ld1_takes_ld2_value.patch gives Ld1 the 3.6 nH of Ld2 in spice/aalsig.spice, with fails = "spec:model_s21". The model bench compiles the .va on every run.
     - Faults check of the whole-amplifier configuration: the patch fails model_s21 (caught).
   * - M3
     - A cubic fitted to single-tone compression always gives IIP3 = P1dB + 9.6 dB, so iip3_model would read about -2 dBm at tt with no two-tone data, while the devices' low-level cubic term moves differently with the corner.
     - high
     - The low-level cubic term comes from the two-tone bench iip3 (3.99 and 4.01 GHz, -36 and -30 dBm a tone, one whole 100 ns period), and the soft limit is then set from P1dB.
     - Bench iip3 and row model_iip3_error: the transistors' IIP3 lies 8.4 dB (ss_cold) to 9.6 dB (ss_hot) above their P1dB, and the model's two-tone IIP3 is within 0.20 dB of the transistors' at every corner.
   * - M4
     - One white noise source at the input gives a flat NF, while the transistors' NF rises towards 3 GHz, so the model would read 0.65 to 0.77 dB low at the band edge.
     - medium
     - Three noise sources: white at the input, a 1/f^2 term for the loss of the input coil, and white at the output after the response, fitted by non-negative least squares over the nf bench's points.
     - Row model_nf_error, judged at the worst of the 21 points from 3.0 to 5.0 GHz: at most 0.005 dB at the four corners. A fit of the same data with the two white sources alone was off by 0.19 to 0.24 dB.
   * - M5
     - Every make target runs `signoff sim`, which rewrites spec/values.csv with one bench at one corner, so a datasheet made after `make model` would print one bench at one corner, and a partial, schematic or stale run would pass as well.
     - medium
     - `make datasheet` reads only the report of a whole `signoff run signoff/aalsig.toml`, refuses a partial, incomplete or stale one or one from a changed tree, stamps the commit and labels each figure's view.
     - `make datasheet` accepted the whole run of `make check` (verdict PASS) and wrote doc/datasheet.md with the commit and each figure's view. pytest tests/test_datasheet.py refuses a missing, partial, failed, stale, changed or incomplete run, and its 17 cases passed.

Cases found in this work
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - F1
     - The phase margin of the detector's op-amp loop was shown only outside CI, and a loop probe at the gate of M1 read a positive loop, because SUM also reaches the op-amp's other input through MC, the second stage's degeneration and the mirror.
     - medium
     - Bench loop breaks the loop between the op-amp's output and RF with CF and combines a voltage and a current injection by Middlebrook's formula. pytest checks the margins against a two-pole loop.
     - Project row detector_phase_margin: 71.5 to 75.8 degrees at the four corners (at least 45).
   * - F2
     - Rdq1 raised to 365 ohm met the stretch NF at 4 GHz at every corner, but took K behind the package to 0.94 with fast devices, wcs passives, 1.32 V and 85 C.
     - high
     - Rdq1 kept at 310 ohm. The stretch row stays open with its three attempts (doc/failures.md).
     - `make crossings` on the kept design: K behind the package at least 1.07 (doc/crossings.md). Stretch row nf_4g: 3.57 dB at ss_hot, listed in signoff/pending.
   * - F3
     - The model is unilateral, so the sparams post, which computes K, stopped on the model's run.
     - low
     - The model bench reads the model's S-parameters without the stability figures, and K is judged on the transistors.
     - Bench model at the four corners in `make check`: every model row measured.
   * - F4
     - The loading-effect table of the RF cell's notes gave Z2 = 235 + j36 ohm, which its stated method did not reproduce on the landed design.
     - low
     - The table was measured again with the method written beside it: Z2 = 168 + j13 ohm with M1 removed, and Zin1 = 31.7 - j4.2 ohm with Ls1 replaced by a choke that keeps the bias.
     - doc/lna_rf.md, plain ngspice on the tt deck of `signoff sim` at the landed design.

Cases from the review of the landing that met the specification
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - Q1
     - With fast MOS, bcs passives, 1.32 V and 85 C the amplifier draws 19.6 mA, and every bench whose window ended at 18 mA printed "bias outside its windows: no figures", so that legal crossing went unmeasured.
     - medium
     - The windows were set from the bias's own range over the four corners and the seven crossings (7.6 to 19.6 mA, VB1 0.65 to 0.78 V, VB2 0.68 to 0.83 V): 5 to 25 mA, VB1 0.45 to 0.95 V, VB2 0.5 to 1.0 V. A dead bias draws under 1 mA and still gives no figure. The crossing ff_bcs_hot was added to signoff/crossings, and the project row supply_current_max holds the greatest supply current for the datasheet.
     - `make crossings`: every bench gives its figures at ff_bcs_hot, S21 least 12.91 dB, S11 -8.14 dB, NF 3.77 dB, K behind the package 1.08, test-mode error 0.23 dB and start-up current 19.64 mA. Row supply_current_max: 19.64 mA at ff, bcs, 1.32 V, 85 C (at most 22 mA).
   * - Q2
     - The specification's bias feeds both gates through rsil resistors, but Rg2 (10 kohm) was rppd.
     - medium
     - Rg2 is 726 um of 0.5 um rsil in eleven folded bars beside Cg1. The line loads G2 like 3.4 kohm in parallel with 12 fF at 4 GHz and costs about 0.35 dB of S21, which no other value or width won back (doc/failures.md).
     - LVS of `signoff run signoff/core.toml`: match, PASS. Rows s21_band and nf_band still met at every corner (README).
   * - Q3
     - Size notes gave history instead of reasons, such as M2's "half the old width halves its load on D1".
     - low
     - Each note in lna_rf and bias, and the size tables of their notes, gives the reason for the size as the design stands.
     - Reading of xschem/lna_rf.sch, xschem/bias.sch, doc/lna_rf.md and doc/bias.md.
   * - Q4
     - The datasheet generator was the project's largest file, with a 252-line writer.
     - low
     - The generator is split into the run it reads (datasheet_data.py), its plots (datasheet_plots.py) and its text (datasheet_text.py), with one short function for each section or table.
     - pytest tests/test_datasheet.py: its cases pass, and before the content changed the split wrote the same datasheet as the old generator, commit hashes aside, on the test case.

Cases from the review of the plan for the drawn test path
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - H3
     - Once the injector is drawn, a planted slip in injector.sch no longer reaches the simulation, so testmode_error stays met and the faults check fails.
     - medium
     - The half-length R2 is planted in layout/injector.tcl (tests/faults/short_injector_resistor.patch, built by `make layout`). The second circuit fault is a slip in the undrawn top level: tests/faults/rfout_wire_load_in_picofarad.patch writes the wire load at RFOUT as 10 pF instead of 10 fF. A first choice, Ls1 returned to VDD1, left ss_cold's bias outside the windows and so gave no figure there (doc/failures.md).
     - Faults check of `signoff run signoff/aalsig.toml`: both caught, the short R2 by testmode_error and the wire load by s21_band at every corner. The injector's own configuration catches the R2 slip with its row injector_tone_current.
   * - H4
     - The loop bench found the detector's feedback by the schematic's instance names, which the extraction renames, and RF is split into bars there.
     - medium
     - The probe finds the feedback by net and device kind: every element from AMP_OUT that also reaches SUM (CF and any coupling capacitance) and every rsil piece on AMP_OUT (RF's first bar) moves to the probe's node. Labels keep AMP_OUT and SUM in the extraction.
     - Row detector_phase_margin on the extracted detector: 67.5 to 72.6 degrees at the four corners (at least 45). pytest tests/test_loopbench.py checks the probe on a netlist in the extraction's form.

Cases found in drawing the IP
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - D1
     - The pads' 2 kV diode pairs add about 55 fF from each RF port to the die, and K behind 1.5 nH of supply and 0.2 nH of ground inductance fell to 0.94 at 16.8 GHz with fast devices at 85 C, because the output current returns through the ground bond and moves the VSS that holds the CG gate. The design review of the plan had checked the diodes on the bench without the package.
     - high
     - An RC snubber at RFOUT (Rsn 150 ohm rppd, Csn 0.1 pF) absorbs the amplifier's gain above the band, for about 0.45 dB of S21 in the band. A gate stopper on M2 and a snubber at D1 were tried and cost more (doc/failures.md).
     - Row k_package: 1.17 to 1.44 at the four corners (1.17 at ff_cold); `make crossings`: 1.08 to 1.38 at the seven crossings (1.08 at ff_bcs_hot).
   * - D2
     - Magic extracts every finger of the detector as its own device (436), and one test-mode transient of the whole amplifier took about 7 minutes, which would have put CI far past its 30 minutes.
     - medium
     - `make fingers` merges each set of parallel fingers into one device with the summed width, junction areas and ng, keeping every extracted capacitance, and both configurations simulate that netlist through their `extracted` key. The step row of the detector moved by 0.5 %.
     - pex of `signoff run signoff/detector.toml`: the merged netlist matches the schematic and holds the extraction's capacitance, PASS. pytest tests/test_fingers.py.

Cases from the review of the landing that drew the whole IP
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - V1
     - The least S21 had 0.62 dB left at ss_cold with ideal coils, and with the capacitance that a kit spiral carries the amplifier missed 10 dB of S21 and the 3 dB ripple.
     - high
     - The coils are drawn from the kit's inductor2 (layout/coils.py), simulated by `make em` and fitted by `make coilfit` (doc/coils.md). The amplifier was retuned around them: Rs2 and its replica in rsil, M2's current up by about 15 %, Rdq1 294 ohm, Rdq2 234 ohm, Cmid 0.38 pF and Cout 1.64 pF. A second retune drew Ld1 6 um wide (6.8 ohm at DC instead of 10.3 ohm) and set M1 to 5.11 mA, M2 to about 7.6 mA, Rdq1 to 278 ohm, Rdq2 to 280 ohm, Cmid to 0.36 pF and Cout to 2.63 pF. signoff/aalsig_coils.toml holds every row of the specification on the drawn coils' models.
     - CI run of commit ca50f15, with the coils' leads modelled: ``signoff run signoff/aalsig.toml`` PASS, least S21 11.19 dB at ss_cold. ``signoff run signoff/aalsig_coils.toml`` PASS, least S21 10.55 dB at ss_cold, NF 4.44 dB at ss_hot, ripple 2.93 dB at ss_cold. `make crossings` at commit 41bcfe9: the drawn coils' ripple at ff_wcs_cold is 3.02 dB and stands in signoff/pending.
   * - V2
     - The output snubber costs about 0.45 dB of S21 to damp a loop through the ground bond shared by the output current, Ls1 and Cg1.
     - medium
     - Not drawn: the CG stage is not isolated, so it has no ground of its own. Without the snubber and with the drawn coils, S21 rose by only 0.15 dB and K behind the package fell to 0.997 at ff_cold, so the snubber stays (doc/failures.md).
     - Row k_package in both configurations.
   * - V3
     - The LEF pins had no DIRECTION and no USE.
     - low
     - One table in layout/lef.tcl gives every pin of the blocks and the coils its direction and use, and lef.tcl stops on a pin that the table does not name.
     - pytest tests/test_lef.py reads every LEF in build/layout and fails on a pin without them.
   * - V4
     - A via stack too small for its cut passed with a CIF warning, and the core's device procedure could draw two devices of equal parameter hash into one cell.
     - low
     - write_layout in layout/common.tcl deletes the GDS and stops on any feedback after `gds write`, and every block takes the tagged kit_cell of common.tcl.
     - `make layout`: the three blocks drew the same GDS before and after (flattened XOR empty) and their extractions were identical.
   * - V5
     - The injector's picture showed neither R1 nor R2.
     - low
     - layout/plot_layout.py draws PolyRes, RES and SalBlock.
     - The pictures of doc/layout.md, drawn again.

Cases from the review of the plan for the drawn coils
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - C1
     - The bias replica copied the lumped coil's 4 GHz loss as a DC drop, so a drawn coil of a few ohms would raise M1's current by up to 2.6 mA.
     - high
     - The coil's DC resistance is computed from its metal and held in the fit. The lumped coil keeps that resistance in series and the rest of its Q of 10 in a resistor across the inductance, and RR1 follows Ls1's 6.73 ohm and, since its lead is modelled, the lead's 1.58 ohm. With the old RR1 M1 drew 7.56 mA (doc/failures.md).
     - Row m1_current in both configurations, 4.85 to 5.37 mA at tt around the second retune's 5.11 mA: 5.05 mA in the CI run of commit ca50f15, with the lead's drop copied by RR1.
   * - C2
     - Coils of 7 nH would resonate near the band's top edge, and one set of L values cannot centre both coil models.
     - high
     - Ld1 and Ld2 take three turns 5 um apart (self-resonance 8.7 and 13.0 GHz). Ls1 keeps five turns at 2.1 um, whose 6.9 GHz self-resonance only adds to the capacitance at S1. Each configuration has its own L values: the lumped L is the drawn coil's effective inductance at 4 GHz (7.62, 6.55 and 3.84 nH).
     - Both configurations, at the four corners.
   * - C3
     - A one-section pi model shows none of the resonances above self-resonance, where K was lowest.
     - medium
     - EM runs to 30 GHz, and a model of two pi sections with every element positive and passive over the sweep.
     - doc/coils.md states the fit's worst error from 10 to 20 GHz; rows k_min and k_package on the drawn coils in the CI run of commit ca50f15: K at least 11.3 on the bench and 1.06 behind the package.
   * - C4
     - The kit's extraction makes the substrate one node, so a separate CG ground would come out joined.
     - medium
     - No split ground was drawn (V2), so no row relies on one.
     - Row k_package, one ground.
   * - C5
     - Documents overstated K behind the package (0.982 at ff_bcs_hot and 0.985 at ff_wcs_hot with the leads), omitted the test pins' terminations it needs, and gave a noiseless tone range.
     - medium
     - Documents corrected; both crossings listed in signoff/pending.
     - Package bench at ff_bcs_hot, commit ce6c8f3, and at ff_wcs_hot, commit 784a7e1.
