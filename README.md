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

Every figure below comes from one run of `make check`, which ran `signoff run signoff/aalsig.toml` with the drawn core simulated from its capacitance extraction (build/layout/aalsig_core.gds, extracted by Magic), the injector and the detector as schematics, the estimated wire loads of the runs from the core's edge to the coils, and the bench's own pad estimate of 50 fF. The four corners are tt (1.20 V, 27 C), ss_hot (ss, wcs passives, 1.08 V, 85 C), ss_cold (ss, wcs, 1.08 V, -40 C) and ff_cold (ff, bcs, 1.32 V, -40 C). The rows of the model compare model/aalsig.va, with the committed parameters of model/aalsig_corners.spice, with the same transistors at each corner (doc/model.md).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|--------|-------|----|--------|---------|---------|
| S21 at 4 GHz | at least 10 dB | 15.31 dB | 14.86 dB | 14.07 dB | 15.27 dB |
| S21, least over 3.0 to 5.0 GHz | at least 10 dB | 13.16 dB | 12.55 dB | 11.60 dB | 13.21 dB |
| S21 ripple over 3.0 to 5.0 GHz | at most 3 dB (project) | 2.19 dB | 2.35 dB | 2.51 dB | 2.08 dB |
| S11, greatest over 3.0 to 5.0 GHz | at most -7 dB | -10.38 dB | -11.20 dB | -12.93 dB | -9.59 dB |
| S22, greatest over 3.0 to 5.0 GHz | none | -8.56 dB | -8.72 dB | -8.54 dB | -8.33 dB |
| NF, greatest over 3.0 to 5.0 GHz | at most 4.5 dB | 3.50 dB | 4.07 dB | 3.31 dB | 2.90 dB |
| NF at 4 GHz (stretch) | at most 3.5 dB | 3.07 dB | 3.57 dB (missed) | 2.87 dB | 2.54 dB |
| Rollett K, least over 0.1 to 20 GHz | above 1 | 7.77 | 7.15 | 9.32 | 9.26 |
| B1, least over 0.1 to 20 GHz | above 0 | 0.0035 | 0.0045 | 0.0045 | 0.0026 |
| K behind the package, least of the sweep | at least 1 (project) | 1.18 | 1.27 | 1.45 | 1.15 |
| Supply ringing after a 0.1 V step | at most 1 mV (project) | 0.00002 mV | 0.00005 mV | 0.00005 mV | 0.00001 mV |
| Input P1dB at 4 GHz | at least -21 dBm | -11.5 dBm | -12.0 dBm | -12.3 dBm | -10.7 dBm |
| Test-mode gain error, after calibration at tt | at most 2.5 dB | 0 dB | 0.67 dB | 0.06 dB | 0.00 dB |
| VDET step for a -25 dBm tone | at least 10 mV (project) | 24.1 mV | 18.7 mV | 17.9 mV | 23.9 mV |
| Supply power, test mode off | at most 18 mW | 15.41 mW | | | |
| Start-up current, 10 us after a 1 us ramp or a release | at least 4 mA | 12.8 mA | 12.3 mA | 7.56 mA | 12.9 mA |
| Start-up time | at most 5 us | 0.93 us | 0.96 us | 1.03 us | 0.92 us |
| Detector bias after a ramp or a release, VDD less its mirror gate | at least 0.3 V (project) | 0.57 V | 0.62 V | 0.59 V | 0.51 V |
| Headroom of the VB1 and VB2 replicas | at least 0.15 V (project) | 0.49, 0.45 V | 0.33, 0.30 V | 0.37, 0.33 V | 0.64, 0.60 V |
| Phase margin of the detector's op-amp loop | at least 45 degrees (project) | 74.8 | 75.8 | 71.5 | 72.4 |
| IIP3 at 4 GHz, two tones 20 MHz apart | none | -2.05 dBm | -2.48 dBm | -3.89 dBm | -1.19 dBm |
| Model: S21 at 4 GHz less the transistors' | at most 0.5 dB | 0.013 dB | 0.013 dB | 0.013 dB | 0.014 dB |
| Model: greatest S21 error over 3.0 to 5.0 GHz | at most 1 dB (project) | 0.13 dB | 0.13 dB | 0.12 dB | 0.13 dB |
| Model: greatest NF error over 3.0 to 5.0 GHz | at most 0.3 dB (project) | 0.004 dB | 0.005 dB | 0.004 dB | 0.003 dB |
| Model: IIP3 (stretch) | at least -8 dBm | -1.88 dBm | -2.32 dBm | -3.69 dBm | -1.02 dBm |
| Model: IIP3 less the transistors' | at most 1 dB (project) | 0.17 dB | 0.17 dB | 0.20 dB | 0.17 dB |
| Model: P1dB less the transistors' | at most 1 dB (project) | 0.01 dB | 0.07 dB | 0.51 dB | 0.03 dB |

Over ten mismatch samples at tt, S21 from 3.0 to 5.0 GHz stays at or above 12.92 dB and the test-mode gain error at or below 0.17 dB. The package sweep puts 0.1 to 1.5 nH of supply inductance (with 0.1 ohm) and 0 to 0.2 nH of ground inductance between the die and the board, with the ports and tester pins on the board's ground. B1 is least at 0.1 GHz, where Cin and Cout make both ports nearly total reflections. The crossings of the corners, outside CI, are in doc/crossings.md.

The transistors' IIP3 is measured inside the model bench, with the two-tone deck of `make iip3`, and no row holds it. The signoff run therefore leaves the iip3 bench itself out and says so.

`signoff run signoff/aalsig.toml` ends SIGNOFF PASS, and the three planted faults are caught: the start-up device cut in the layout, the injector resistor at half its length, and Ld1 given the value of Ld2, which fails model_s21. `signoff run signoff/core.toml` passes DRC, LVS and capacitance extraction of the core (300 x 300 um, doc/layout.md), and its row core_vb2_headroom on the extracted core alone. The one open item is the stretch row of NF at 4 GHz, 3.57 dB at ss_hot, which gates nothing and is listed in `signoff/pending` with its three attempts in doc/failures.md.

The datasheet, doc/datasheet.md, is generated by `make datasheet` from the whole run of `make check`. It adds the plots, the pins, the package that the stability rows assume and the test-mode procedure.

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
| `make layout` | draws the core, the injector and the detector with their scripts in layout/ into build/layout/CELL.gds, and writes each LEF view beside its GDS |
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
| spice/ | aalsig_core and aalsig above the leaves, and the coil model |
| benches/ | one ngspice deck for each bench |
| aalsig/ | the Python post-processing of the benches, the model's fit and the datasheet generator |
| model/ | the Verilog-A model and its parameters at each corner, generated by `make model` |
| tests/ | pytest suite, test inputs in tests/cases and the planted faults in tests/faults |
| layout/ | the Magic Tcl scripts that draw the core, the injector and the detector, their shared procedures (common.tcl), the LEF writer (lef.tcl), and the script that draws the pictures of doc/layout.md from each GDS |
| signoff/ | the configurations (aalsig.toml for the whole amplifier, and core.toml, injector.toml and detector.toml for the drawn blocks), the locked limits, the pending list, and the crossings configuration in signoff/crossings |
| doc/ | the datasheet, cell and model notes, design review and design failures |
| data/ | the test-mode calibration, generated by `make calibrate`, and the tone sweep, generated by `make tonesweep` |
