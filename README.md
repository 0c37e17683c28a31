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

Every figure below comes from one run of `make check` at commit 6cd2306, which ran `signoff run signoff/aalsig.toml` with the three drawn blocks simulated from their capacitance extractions: the core and the injector as Magic extracts them, and the detector with each set of parallel fingers merged back into one device (`make fingers`, doc/layout.md). The top level adds the kit's 2 kV diode pairs on the pads, the estimated wire loads of the runs between the blocks, the coils and the pads, and the benches add their own pad estimate of 50 fF. The four corners are tt (1.20 V, 27 C), ss_hot (ss, wcs passives, 1.08 V, 85 C), ss_cold (ss, wcs, 1.08 V, -40 C) and ff_cold (ff, bcs, 1.32 V, -40 C). The rows of the model compare model/aalsig.va, with the committed parameters of model/aalsig_corners.spice, with the same transistors at each corner (doc/model.md).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|--------|-------|----|--------|---------|---------|
| S21 at 4 GHz | at least 10 dB | 14.36 dB | 13.88 dB | 13.03 dB | 14.34 dB |
| S21, least over 3.0 to 5.0 GHz | at least 10 dB | 12.21 dB | 11.51 dB | 10.62 dB | 12.44 dB |
| S21 ripple over 3.0 to 5.0 GHz | at most 3 dB (project) | 2.30 dB | 2.55 dB | 2.57 dB | 2.02 dB |
| S11, greatest over 3.0 to 5.0 GHz | at most -7 dB | -9.46 dB | -10.09 dB | -11.55 dB | -9.00 dB |
| S22, greatest over 3.0 to 5.0 GHz | none | -7.87 dB | -8.41 dB | -8.59 dB | -7.46 dB |
| NF, greatest over 3.0 to 5.0 GHz | at most 4.5 dB | 3.55 dB | 4.12 dB | 3.35 dB | 2.95 dB |
| NF at 4 GHz (stretch) | at most 3.5 dB | 3.17 dB | 3.69 dB | 2.98 dB | 2.63 dB |
| Rollett K, least over 0.1 to 20 GHz | above 1 | 9.59 | 8.95 | 12.02 | 11.35 |
| B1, least over 0.1 to 20 GHz | above 0 | 0.0038 | 0.0049 | 0.0049 | 0.0028 |
| K behind the package, least of the sweep | at least 1 (project) | 1.21 | 1.29 | 1.44 | 1.17 |
| Supply ringing after a 0.1 V step | at most 1 mV (project) | 0.00002 mV | 0.00006 mV | 0.00005 mV | 0.00001 mV |
| Input P1dB at 4 GHz | at least -21 dBm | -10.8 dBm | -11.4 dBm | -11.4 dBm | -9.9 dBm |
| Test-mode gain error, after calibration at tt | at most 2.5 dB | 0.00 dB | 0.66 dB | 0.09 dB | 0.00 dB |
| VDET step for a -25 dBm tone | at least 10 mV (project) | 20.6 mV | 15.8 mV | 14.8 mV | 20.5 mV |
| Supply power, test mode off | at most 18 mW | 15.41 mW |  |  |  |
| Start-up current, 10 us after a 1 us ramp or a release | at least 4 mA | 12.85 mA | 12.25 mA | 7.56 mA | 12.93 mA |
| Start-up time | at most 5 us | 0.93 us | 0.96 us | 1.03 us | 0.91 us |
| Detector bias after a ramp or a release, VDD less its mirror gate | at least 0.3 V (project) | 0.57 V | 0.62 V | 0.59 V | 0.51 V |
| Headroom of the VB1 and VB2 replicas | at least 0.15 V (project) | 0.49, 0.45 V | 0.33, 0.30 V | 0.37, 0.33 V | 0.64, 0.60 V |
| Phase margin of the detector's op-amp loop | at least 45 degrees (project) | 71.2 | 72.6 | 67.5 | 68.3 |
| IIP3 at 4 GHz, two tones 20 MHz apart | none | -1.20 dBm | -1.65 dBm | -2.92 dBm | -0.25 dBm |
| Model: S21 at 4 GHz less the transistors' | at most 0.5 dB | 0.012 dB | 0.012 dB | 0.011 dB | 0.013 dB |
| Model: greatest S21 error over 3.0 to 5.0 GHz | at most 1 dB (project) | 0.15 dB | 0.14 dB | 0.13 dB | 0.14 dB |
| Model: greatest NF error over 3.0 to 5.0 GHz | at most 0.3 dB (project) | 0.005 dB | 0.006 dB | 0.005 dB | 0.004 dB |
| Model: IIP3 (stretch) | at least -8 dBm | -1.03 dBm | -1.51 dBm | -2.72 dBm | -0.09 dBm |
| Model: IIP3 less the transistors' | at most 1 dB (project) | 0.17 dB | 0.15 dB | 0.20 dB | 0.16 dB |
| Model: P1dB less the transistors' | at most 1 dB (project) | 0.04 dB | 0.02 dB | 0.36 dB | 0.04 dB |

Over ten mismatch samples at tt, S21 from 3.0 to 5.0 GHz stays at or above 12.04 dB and the test-mode gain error at or below 0.22 dB. The supply current is greatest with fast devices, bcs passives, 1.32 V and 85 C: 19.64 mA, or 25.92 mW, which the project row supply_current_max holds at no more than 22 mA. The package sweep puts 0.1 to 1.5 nH of supply inductance (with 0.1 ohm) and 0 to 0.2 nH of ground inductance between the die and the board, with the ports and tester pins on the board's ground. B1 is least at 0.1 GHz, where Cin and Cout make both ports nearly total reflections. The crossings of the corners, outside CI, are in doc/crossings.md, the new crossing of fast devices, bcs passives, 1.32 V and 85 C included.

Against the landing before the test path was drawn, the least S21 over the band is 0.8 to 1.0 dB lower at the four corners. Rg2 in rsil, as the specification's bias asks, costs about 0.35 dB, the pads' diode pairs about 0.1 dB, and the output snubber about 0.45 dB. The snubber holds K behind the package above 1, which the pads' diodes had taken to 0.94 at the hot fast crossings (doc/failures.md).

The transistors' IIP3 is measured inside the model bench, with the two-tone deck of `make iip3`, and no row holds it. The signoff run therefore leaves the iip3 bench itself out and says so.

`signoff run signoff/aalsig.toml` ends SIGNOFF PASS, and its four planted faults are caught: the start-up device cut in the core's layout (startup_current), the injector's R2 drawn at half its length (testmode_error), Ld1 given the value of Ld2 (model_s21), and the wire load at RFOUT written in picofarad in the top level (s21_band). Each drawn block has a configuration of its own, signoff/core.toml, signoff/injector.toml and signoff/detector.toml, which passes DRC, LVS, capacitance extraction and the LEF check, holds one row on that block alone (core_vb2_headroom, injector_tone_current and detector_step), and catches a layout fault (the cut start-up device, the short R2, and the drains of MC and ME swapped). The one open item is the stretch row of NF at 4 GHz, 3.69 dB at ss_hot, which gates nothing and is listed in `signoff/pending` with its three attempts in doc/failures.md.

The datasheet, doc/datasheet.md, is generated by `make datasheet` from the whole run of `make check`. It adds the plots, the pins, the drawn blocks and their areas, the pads' protection, the greatest supply current, the package that the stability rows assume and the test-mode procedure.

## The drawn IP

Aalsig is placed on a chip as three blocks and three coils, each with a GDS and a LEF view that `make layout` writes into build/layout:

| Block | Size (um) | Contents |
|-------|-----------|----------|
| aalsig_core | 300 x 300 | both RF stages, the bias, the coupling and decoupling capacitors and the output snubber |
| injector | 17.58 x 64.80 | the test pad's termination, the switch and the series resistor into S1 |
| detector | 263.39 x 147.10 | the rectifier, its replica, the difference stages, the op-amp and the output filter |
| ls1 | 331.16 x 332.03 | Ls1, the kit's inductor2 of five turns, 6 um wide, with its substrate-tie ring |
| ld1 | 445.32 x 446.19 | Ld1, three turns, 4 um wide and 5 um apart, with its ring |
| ld2 | 365.32 x 366.19 | Ld2, three turns, 5 um wide and 5 um apart, with its ring |

The three blocks take 0.130 mm2 and the coils 0.442 mm2, so the whole IP takes 0.573 mm2. The injector sits above the core's S1 pin and the detector right of its RFOUT pin. S1, D1 and D2 leave the core's upper edge, and the coils stand in a row above it, Ls1 over S1, Ld1 over D1 and Ld2 over D2, with their pins A and B on their lower edges (doc/layout.md, doc/coils.md). The pads and the runs between the blocks and coils are modelled in spice/aalsig.spice. RFIN, RFOUT, TESTIN, TEST_EN and VDET each carry the kit's diodevdd_2kv and diodevss_2kv pair, about 55 fF a pad. The chip's supply clamp between VDD and VSS is outside the IP, and the integrator provides it.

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
| `make model` | fits the Verilog-A model at the four corners from the sparams, nf, iip3 and p1db benches and writes model/aalsig_corners.spice (doc/model.md) |
| `make modelbench CORNER=tt` | runs the committed model against the transistors at one corner |
| `make crossings` | the benches at the crossings of signoff/crossings/crossings.toml, outside CI, into build/crossings |
| `make calibrate` | runs the testmode bench at tt and writes data/testmode_calibration.toml |
| `make tonesweep` | runs the testmode bench at tt with tones from -35 to -10 dBm, outside CI, and writes data/testmode_tone_sweep.csv |
| `make datasheet` | writes doc/datasheet.md and its plots in doc/datasheet from the last whole run of `make check`, and refuses a run that is partial, failed, incomplete or older than the tree |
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
| signoff/ | the configurations (aalsig.toml for the whole amplifier, and core.toml, injector.toml and detector.toml for the drawn blocks), the locked limits, the pending list, and the crossings configuration in signoff/crossings |
| doc/ | the datasheet, cell and model notes, design review and design failures |
| data/ | the test-mode calibration, generated by `make calibrate`, and the tone sweep, generated by `make tonesweep` |
