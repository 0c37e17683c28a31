Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. The table keeps each fault that they showed, its fix, and the test or run that covers it, with the result of that run. Results name their run: ``signoff run signoff/aalsig.toml`` on the schematic netlists at the four corners, unless stated.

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
     - M1 widened. The design uses 120 um (33 uA/um), giving gm1 = 34.8 mS plus 3.8 mS of body transconductance at 4.00 mA.
     - Rows s21_band, s11_band and nf_band. S11 is -9.3 dB or better and NF 3.81 dB or better at every corner. s21_band misses at ss_cold (9.70 dB) and is listed in signoff/pending. W1, Id1 and gm1 at tt are recorded in the RF cell's notes.
   * - R2
     - The VB2 replica stack runs out of headroom at ss_hot, so Id2 follows VDD.
     - high
     - M2 at 200 um (35 uA/um) with an rppd Rs2 of 15 ohm, so VB2 stays near 0.76 V at ss_hot.
     - Project rows vb1_headroom and vb2_headroom at every corner: at least 0.390 V and 0.316 V (ss_hot). The crossing of slow devices with bcs passives gives 0.355 V and 0.277 V (plain ngspice, whole amplifier, run outside CI).
   * - R3
     - The terminated pad halves the tone, which leaves a detector step of about 0.26 mV.
     - high
     - 60-ohm shunt and 200-ohm series rsil in the injector. Weak-inversion detector with a tone-free replica and a two-stage difference amplifier.
     - Project row testmode_step: at least 22.3 mV (ss_cold), 54.4 mV at tt.
   * - R4
     - A strong-inversion detector cannot follow the temperature drift of the tone, and the plan's budget summed correlated terms as root-sum-square.
     - high
     - Weak-inversion detector biased from the rppd beta multiplier, rsil loads and an rsil-loaded second stage. Corner terms added linearly.
     - Row testmode_error: at most 1.18 dB (ss_cold). Row testmode_mismatch misses (13.5 dB in one of ten samples) because the detector's offset saturates its second stage; it is listed in signoff/pending.
   * - R5
     - The switch's on-resistance was missing from the budget and moves the injected current by up to 0.7 dB.
     - medium
     - Switch on the pad side of the series resistor, 40 um wide (15.6 ohm at tt).
     - Row testmode_error (as above) and row nf_band. The off-state injector costs 0.05 dB of NF at 4 GHz (plain ngspice, tt).
   * - R6
     - With RFIN and RFOUT open the prediction depends on Zin1 and the output load.
     - medium
     - Test mode is defined with RFIN and RFOUT terminated in 50 ohm.
     - The testmode bench terminates both. The datasheet is not written yet.
   * - R7
     - The nf bench counted the load's noise at the corner temperature, and a matched 3 dB pad would read wrong.
     - medium
     - Both terminations are noiseless (noisy=0).
     - pytest tests/test_nf_deck.py runs benches/nf.sp on a 3 dB pad: 3.0 dB at 290 K and 3.48 dB at 85 C, both passed.
   * - R8
     - Two rows pass on a dead bias: power at 0.02 mW and a p1db sweep that never compresses.
     - medium
     - Every deck writes its data only while VB1, VB2 and the supply current are in their windows. The P1dB code fails without 1 dB of compression or with a gain more than 0.5 dB from the deck's own S21. Power comes from a transient after a supply ramp.
     - Planted fault tests/faults/open_startup.patch fails row startup_current (caught). pytest cases for the P1dB code with no compression and with a 0.6 dB gain mismatch, both passed.
   * - R9
     - The M1 replica diode sits at a lower VDS than M1, which adds about 20 % to Id1.
     - low
     - The feeding PMOS was trimmed on the whole amplifier at tt, with the replica at its own VDS.
     - M1 at 4.00 mA and M2 at 7.00 mA at tt (plain ngspice operating point, whole amplifier). Row power_tt: 13.93 mW.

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
     - Not built yet: the core layout and that configuration are listed in signoff/pending.
   * - S2
     - A 1 us supply ramp can start the beta multiplier even when its start-up device is open, while a supply that rises over milliseconds leaves it dead.
     - high
     - The startup bench makes a second run in which the multiplier is held in its zero-current state for the operating point and released at t = 0 with VDD steady. It reports the lower current and the longer time of the two runs.
     - Project row startup_released and row startup_current: at least 6.80 mA at every corner. With the start-up device open the released run stays dead at tt, ss_cold and ff_cold (plain ngspice), and the planted fault is caught.
