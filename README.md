# Aalsig

Aalsig is a 3.0 to 5.0 GHz low-noise amplifier for the receive path of a sub-6 GHz 5G radio, built on IHP SG13G2 with sg13_lv MOS. It runs from 1.08 to 1.32 V over -40 to 85 C. A common-gate (CG) stage takes the 50-ohm input at about 40 mS, and its input resistance is brought back towards 50 ohm by the load that the following common-source (CS) stage presents, the loading-effect match. A test mode injects a 4 GHz tone at the CG source, and a detector on the output gives a DC voltage that a production tester reads to predict the gain.

```
                 TESTIN        TEST_EN
                   |              |
            +------+--------------+------+
            | injector: rsil pad, NMOS   |
            +-------------+--------------+
                          | INJ
 RFIN --||--+-------------+---- S1 --+          VDD1         VDD2
       Cin  |                        |         Ld1||Rdq1   Ld2||Rdq2
           Ls1              VB1--Rg1-| M1 (CG)   |            |
            |                   Cg1  |           |            |
           VSS                       +--- D1 ----+--||--+ G2  |
                                             Cmid  Rg2--VB2   |
                                                        | M2 (CS) --- D2 --||-- RFOUT
                                                        Rs2            Cout  |--Rsn--Csn--VSS
                                                        VSS            detector -> VDET
            +---------------------------------------------+
            | bias: beta multiplier, start-up, replicas   | -> VB1, VB2, IDET
            +---------------------------------------------+
```

## Results

Aalsig is signed off in two configurations that share the same drawn core, injector and detector and differ only in their coils. signoff/aalsig.toml holds the specification's locked rows with the specification's lumped coil, an inductance with a Q of 10 at 4 GHz, whose inductance is the drawn coil's effective value at 4 GHz (Ls1 7.62 nH, Ld1 6.55 nH, Ld2 3.84 nH) and whose DC resistance is the drawn coil's. signoff/aalsig_coils.toml holds every row of the specification again, as the project's own with the same limits, on the models fitted to the EM runs of the drawn coils (doc/coils.md). Both run the three drawn blocks from their capacitance extractions: the core and the injector as Magic extracts them, and the detector with each set of parallel fingers merged back into one device (`make fingers`, doc/layout.md). The top level adds the kit's 2 kV diode pairs on the pads, a model of each coil's leads to the core (spice/lead.spice) and the estimated wire loads of the other runs between the blocks and the pads, and the benches add their own pad estimate of 50 fF. The four corners are tt (1.20 V, 27 C), ss_hot (ss, wcs passives, 1.08 V, 85 C), ss_cold (ss, wcs, 1.08 V, -40 C) and ff_cold (ff, bcs, 1.32 V, -40 C).

Every figure below comes from one run of .ci/run (which runs `make check`) in a fresh clone of commit 10104cb, with an empty HOME. It took 62 min 36 s; the run of commit ca50f15, on the same circuit, took 32 min 35 s and gave the same figures. The commits after it changed documents, and the datasheet generator's parsing of values without changing its output.

On the lumped coils (signoff/aalsig.toml):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|--------|-------|----|--------|---------|---------|
| S21 at 4 GHz | at least 10 dB | 14.68 dB |  |  |  |
| S21, least over 3.0 to 5.0 GHz | at least 10 dB | 12.86 dB | 12.07 dB | 11.19 dB | 13.11 dB |
| S21 ripple over 3.0 to 5.0 GHz | at most 3 dB (project) | 1.90 dB | 2.14 dB | 2.14 dB | 1.63 dB |
| S11, greatest over 3.0 to 5.0 GHz | at most -7 dB | -8.95 dB | -9.68 dB | -10.92 dB | -8.39 dB |
| NF, greatest over 3.0 to 5.0 GHz | at most 4.5 dB | 3.40 dB | 3.98 dB | 3.21 dB | 2.82 dB |
| NF at 4 GHz (stretch) | at most 3.5 dB | 3.18 dB | 3.73 dB | 2.99 dB | 2.62 dB |
| Rollett K, least over 0.1 to 20 GHz | above 1 | 11.27 | 10.39 | 13.50 | 13.47 |
| B1, least over 0.1 to 20 GHz | above 0 | 0.0132 | 0.0166 | 0.0169 | 0.0102 |
| K behind the package, least of the sweep | at least 1 (project) | 1.07 | 1.15 | 1.30 | 1.04 |
| Input P1dB at 4 GHz | at least -21 dBm | -9.6 dBm | -10.5 dBm | -9.2 dBm | -8.3 dBm |
| Test-mode gain error, after calibration at tt | at most 2.5 dB | 0.00 dB | 0.63 dB | 0.09 dB | 0.02 dB |
| VDET step for a -25 dBm tone | at least 10 mV (project) | 22.0 mV | 16.7 mV | 15.5 mV | 22.1 mV |
| Supply power, test mode off | at most 18 mW | 16.55 mW |  |  |  |
| M1's current | 4.85 to 5.37 mA (project) | 5.05 mA |  |  |  |
| Start-up current, 10 us after a 1 us ramp | at least 4 mA | 13.79 mA | 13.00 mA | 8.02 mA | 14.05 mA |
| Start-up time | at most 5 us | 0.94 us | 0.95 us | 1.03 us | 0.92 us |
| Model: S21 at 4 GHz less the transistors' | at most 0.5 dB | 0.016 dB | 0.015 dB | 0.014 dB | 0.017 dB |
| Model: IIP3 (stretch) | at least -8 dBm | 0.02 dBm | -0.84 dBm | -0.94 dBm | 1.83 dBm |

On the drawn coils' models (signoff/aalsig_coils.toml):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|--------|-------|----|--------|---------|---------|
| S21 at 4 GHz | at least 10 dB | 14.68 dB |  |  |  |
| S21, least over 3.0 to 5.0 GHz | at least 10 dB | 12.16 dB | 10.91 dB | 10.55 dB | 12.77 dB |
| S21 ripple over 3.0 to 5.0 GHz | at most 3 dB (project) | 2.56 dB | 2.65 dB | 2.93 dB | 2.47 dB |
| S11, greatest over 3.0 to 5.0 GHz | at most -7 dB | -8.42 dB | -9.14 dB | -9.90 dB | -7.64 dB |
| NF, greatest over 3.0 to 5.0 GHz | at most 4.5 dB | 3.59 dB | 4.44 dB | 3.31 dB | 2.79 dB |
| NF at 4 GHz (stretch) | at most 3.5 dB | 3.20 dB | 3.95 dB | 2.95 dB | 2.49 dB |
| Rollett K, least over 0.1 to 20 GHz | above 1 | 11.33 | 11.87 | 13.14 | 12.12 |
| B1, least over 0.1 to 20 GHz | above 0 | 0.0132 | 0.0193 | 0.0158 | 0.0085 |
| K behind the package, least of the sweep | at least 1 (project) | 1.11 | 1.16 | 1.23 | 1.06 |
| Input P1dB at 4 GHz | at least -21 dBm | -9.5 dBm | -10.1 dBm | -9.0 dBm | -8.5 dBm |
| Test-mode gain error, after calibration at tt | at most 2.5 dB | 0.02 dB | 0.59 dB | 0.05 dB | 0.07 dB |
| Supply power, test mode off | at most 18 mW | 16.55 mW |  |  |  |
| M1's current | 4.85 to 5.37 mA (project) | 5.05 mA |  |  |  |
| Start-up current, 10 us after a 1 us ramp | at least 4 mA | 13.79 mA | 12.60 mA | 8.11 mA | 14.57 mA |
| Start-up time | at most 5 us | 0.94 us | 0.95 us | 1.03 us | 0.92 us |
| Model: S21 at 4 GHz less the transistors' | at most 0.5 dB | 0.015 dB | 0.014 dB | 0.013 dB | 0.016 dB |
| Model: IIP3 (stretch) | at least -8 dBm | 0.04 dBm | -0.53 dBm | -0.66 dBm | 1.52 dBm |

Every row of the specification now holds on both coil models at every corner. On the lumped coils the least S21 has 1.19 dB left at ss_cold, and on the drawn coils 0.55 dB, short of the 1 dB that was aimed for. The drawn coils' NF at ss_hot (4.44 dB) and ripple at ss_cold (2.93 dB) are met with little margin. They were met by drawing Ld1 6 um wide, which cut its DC resistance from 10.3 to 6.8 ohm, and by a second retune: M1 at 5.05 mA instead of 4.53 mA, M2 at about 7.6 mA instead of 8.3 mA, Rdq1 287 ohm, Rdq2 280 ohm, Cmid 0.36 pF and Cout 2.63 pF, with the coils' leads modelled from their length (doc/failures.md, doc/lna_rf.md, doc/layout.md). Against the landing before it (the run of `make check` at commit fc243b4), on the lumped coils: least S21 11.19 dB against 11.24 dB, ripple 2.14 dB against 2.37 dB, NF at ss_hot 3.98 dB against 4.08 dB, input P1dB -10.5 dBm or better against -10.7 dBm, power at tt 16.55 mW against 16.76 mW, and the greatest supply current, with fast devices, bcs passives, 1.32 V and 85 C, 21.29 mA against 21.63 mA (project row supply_current_max, at most 22 mA). The model's P1dB error is largest at ss_cold, 0.77 dB against its 1 dB limit, because the tanh family of the model sits furthest from the transistors' compression there.

Over ten mismatch samples at tt, S21 from 3.0 to 5.0 GHz stays at or above 12.72 dB on the lumped coils and 12.00 dB on the drawn coils, and the test-mode gain error at or below 0.21 dB. The package sweep puts 0.1 to 1.5 nH of supply inductance (with 0.1 ohm) and 0 to 0.2 nH of ground inductance between the die and the board, with the ports and the tester's terminations of the test pins on the board's ground (doc/datasheet.md, Package). Both configurations keep the output snubber (Rsn and Csn), which holds K behind the package above 1 at the four corners. Without it, on the drawn coils of the first retune, K at ff_cold fell to 0.997 (doc/failures.md). The crossings of the corners, outside CI, were run on both configurations (doc/crossings.md): every row holds at every crossing except the drawn coils' ripple at ff_wcs_cold, 3.02 dB, and, on the lumped coils with the leads, K behind 1.5 nH of supply and 0.2 nH of ground inductance at ff_bcs_hot, 0.98 (`signoff sim` of the package bench on commit ce6c8f3), and at ff_wcs_hot, 0.985 (the same on commit 784a7e1). Both stand in signoff/pending.

`signoff run signoff/aalsig.toml` ends SIGNOFF PASS, and its four planted faults are caught: the start-up device cut in the core's layout (startup_current), the injector's R2 drawn at half its length (testmode_error), Ld1 given the value of Ld2 (s21_band), and the wire load at RFOUT written in picofarad in the top level (s21_band). `signoff run signoff/aalsig_coils.toml` ends SIGNOFF PASS. Each drawn block and each coil has a configuration of its own (core, injector, detector, ls1, ld1 and ld2), which passes DRC, LVS, capacitance extraction and the LEF check and holds one row on that block alone. The stretch row of NF at 4 GHz stays open as before, 3.73 dB at ss_hot on the lumped coils and 3.95 dB on the drawn coils.

The datasheet, doc/datasheet.md, is generated by `make datasheet` from the two whole runs of `make check`, on the lumped coils and on the drawn coils' models, and adds the coils' sizes and their figures from the committed models in spice/drawn and the area of the whole IP. It was generated from a run of `make check` on commit 37896f6, whose tables give the same figures as the CI run of commit 10104cb.

## The drawn IP

Aalsig is placed on a chip as three blocks and three coils, each with a GDS and a LEF view that `make layout` writes into build/layout:

| Block | Size (um) | Contents |
|-------|-----------|----------|
| aalsig_core | 300 x 300 | both RF stages, the bias, the coupling and decoupling capacitors and the output snubber |
| injector | 17.58 x 64.80 | the test pad's termination, the switch and the series resistor into S1 |
| detector | 263.39 x 147.10 | the rectifier, its replica, the difference stages, the op-amp and the output filter |
| ls1 | 331.16 x 332.03 | Ls1, the kit's inductor2 of five turns, 6 um wide, with its substrate-tie ring |
| ld1 | 462.32 x 463.19 | Ld1, three turns, 6 um wide and 5 um apart, with its ring |
| ld2 | 365.32 x 366.19 | Ld2, three turns, 5 um wide and 5 um apart, with its ring |

The sizes are those of the GDS drawn by `make layout` in the CI run of commit 10104cb, measured by layout/plot_layout.py for the datasheet. The three blocks take 0.130 mm2 and the coils 0.458 mm2, so the whole IP takes 0.588 mm2. The injector sits above the core's S1 pin and the detector right of its RFOUT pin. S1, D1 and D2 leave the core's upper edge, and the coils stand in a row above it, Ls1 over S1, Ld1 over D1 and Ld2 over D2, with their pins A and B on their lower edges (doc/layout.md, doc/coils.md). The pads and the runs between the blocks and coils are modelled in spice/aalsig.spice. RFIN, RFOUT, TESTIN, TEST_EN and VDET each carry the kit's diodevdd_2kv and diodevss_2kv pair, about 55 fF a pad. The chip's supply clamp between VDD and VSS is outside the IP, and the integrator provides it.

## Logic

Aalsig has no logic. TEST_EN is a static pin that the tester holds high for the test mode and low otherwise, and nothing in the IP is clocked, stored or trimmed. The detector needs no offset trim, because the tester's two readings of VDET, with the tone off and on, remove its offset (doc/detector.md).

## Setting up and running

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, OpenVAF and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the pending list. The Python post-processing needs numpy, scipy and scikit-rf, and the datasheet's plots need matplotlib and, for the layout picture, the klayout module of `$PYTHON_EXE`.

Install the Python packages once with `python3 -m pip install numpy scipy scikit-rf matplotlib pytest`. Then two commands do the rest. The first runs the main job, the S-parameters of the whole amplifier at tt, and writes build/aalsig_tt.s2p:

```
make sparams
```

The second passes the tests:

```
make check
```

`make check` netlists the schematics, runs the pytest suite and runs `signoff run` on every configuration in `signoff/`. CI runs it through `.ci/run`.

## Make targets

| Target | What it does |
|--------|--------------|
| `make netlist` | netlists the xschem leaf cells into build/netlist |
| `make layout` | draws the core, the injector and the detector with their scripts in layout/ into build/layout/CELL.gds, draws the coils Ls1, Ld1 and Ld2 from the kit's inductor2 with `$PYTHON_EXE` into ls1.gds, ld1.gds and ld2.gds, and writes each LEF view beside its GDS |
| `make em` | the electromagnetic runs of the three coils with gds2palace and Palace, outside CI, into build/em/COIL.s2p with each run's figures, time and memory in build/em/COIL.json; it makes its own venv in build/emvenv unless `EMVENV` names one |
| `make em-fine` | Ld1 again at a 3 um mesh, into build/em/ld1_fine.s2p |
| `make coilfit` | fits a model of two pi sections to each coil's EM run in build/em, without starting one, and writes spice/drawn/COIL.spice and the plots doc/coils/L_COIL.png (doc/coils.md) |
| `make fingers` | extracts the detector and merges each set of parallel fingers into one device, into build/extracted/detector_fingers.spice, the detector's netlist in every simulation |
| `make extract VIEW=core` | draws the blocks and extracts one with `signoff extract signoff/VIEW.toml` into build/extracted (VIEW is core, injector or detector) |
| `make sparams CORNER=ss VDD=1.08 TEMP=-40` | S11, S21, S12 and S22 from 0.1 to 20 GHz with K and B1, and build/aalsig_CORNER.s2p |
| `make nf CORNER=tt` | NF over 3 to 5 GHz from .noise with a noiseless 50-ohm source and load |
| `make p1db FREQ=4e9` | input P1dB from a single-tone sweep |
| `make iip3` | IIP3 from two tones at 3.99 and 4.01 GHz, at -36 and -30 dBm a tone |
| `make testmode TONE=-25` | detector step, predicted gain and its error against S21 at 4 GHz |
| `make startup` | supply current, start-up time and bias headroom |
| `make power` | supply power after a supply ramp, test mode off |
| `make package` | K and B1 over the package sweep and the supply ringing after a step |
| `make model` | fits the Verilog-A model at the four corners from the sparams, nf, iip3 and p1db benches, on the lumped coils into model/aalsig_corners.spice and on the drawn coils' models into model/aalsig_coils_corners.spice (doc/model.md) |
| `make modelbench CORNER=tt` | runs the committed model against the transistors at one corner |
| `make crossings` | the benches at the crossings of signoff/crossings/crossings.toml and, on the drawn coils, crossings_coils.toml, outside CI, into build/crossings and build/crossings_coils |
| `make calibrate` | runs the testmode bench at tt and writes data/testmode_calibration.toml |
| `make tonesweep` | runs the testmode bench at tt with tones from -35 to -10 dBm, outside CI, and writes data/testmode_tone_sweep.csv |
| `make datasheet` | writes doc/datasheet.md and its plots in doc/datasheet from the last whole runs of signoff/aalsig.toml and signoff/aalsig_coils.toml by `make check`, and refuses either run when it is missing, partial, failed, incomplete or older than the tree |
| `make test` | the pytest suite |

CORNER takes tt, ss (ss_hot), ff (ff_cold) or a corner name from the configuration, and VDD and TEMP move its supply and temperature. A measurement target ends with status 0 once its runs have given their figures, and names any row that missed at that corner. It fails only when a figure could not be measured. `make check` is the sign-off.

## Files

| Folder | Contents |
|--------|----------|
| xschem/ | leaf cells lna_rf, bias, injector and detector, with their symbols |
| spice/ | aalsig_core and aalsig above the leaves, the lumped coil model, and the drawn coils' fitted models in spice/drawn |
| benches/ | one ngspice deck for each bench |
| aalsig/ | the Python post-processing of the benches, the model's fit and the datasheet generator |
| model/ | the Verilog-A model and its parameters at each corner, generated by `make model` |
| tests/ | pytest suite, test inputs in tests/cases and the planted faults in tests/faults |
| layout/ | the Magic Tcl scripts that draw the core, the injector and the detector, their shared procedures (common.tcl), the LEF writer (lef.tcl), the coils' script (coils.py) and their EM runs (em_coils.py), and the script that draws the pictures of doc/layout.md from each GDS |
| signoff/ | the configurations (aalsig.toml for the whole amplifier on the lumped coils, aalsig_coils.toml on the drawn coils' models, core.toml, injector.toml and detector.toml for the drawn blocks, and ls1.toml, ld1.toml and ld2.toml for the coils), the locked limits, the pending list, and the crossings configurations in signoff/crossings |
| doc/ | the datasheet, cell and model notes, design review and design failures |
| data/ | the test-mode calibration, generated by `make calibrate`, and the tone sweep, generated by `make tonesweep` |
