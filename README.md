# Aalsig

Aalsig is a 3.0 to 5.0 GHz low-noise amplifier for the receive path of a sub-6 GHz 5G radio, built on IHP SG13G2 with sg13_lv MOS. It runs from 1.08 to 1.32 V over -40 to 85 C. A common-gate (CG) stage takes the 50-ohm input at about 40 mS, and its input resistance is brought back towards 50 ohm by the load that the following common-source (CS) stage presents, the loading-effect match. A test mode injects a 4 GHz tone at the CG source, and a detector on the output gives a DC voltage that a production tester reads to predict the gain.

```
                 TESTIN        TEST_EN
                   |              |
            +------+--------------+------+
            | injector: rsil pad, NMOS   |
            +-------------+--------------+
                          | INJ
 RFIN --||--+-------------+---- S1 --+          VDD          VDD
       Cin  |                        |         Ld1||Rdq1   Ld2||Rdq2
           Ls1              VB1--Rg1-| M1 (CG)   |            |
            |                   Cg1  |           |            |
           VSS                       +--- D1 ----+--||--+ G2  |
                                             Cmid  Rg2--VB2   |
                                                        | M2 (CS) --- D2 --||-- RFOUT
                                                        Rs2            Cout  |
                                                        VSS            detector -> VDET
            +---------------------------------------------+
            | bias: beta multiplier, start-up, replicas   | -> VB1, VB2, IDET
            +---------------------------------------------+
```

## Results

Every figure below comes from `signoff run signoff/aalsig.toml` on the schematic netlists (transistors, kit passives, estimated wire loads and the bench's own pad estimate of 50 fF). The core is drawn and passes DRC, LVS and extraction in `signoff run signoff/core.toml` (doc/layout.md), but no figure below is from the extracted layout yet, and the Verilog-A model is not built yet.

| Figure | Limit | tt | Worst of tt, ss_hot, ss_cold, ff_cold |
|--------|-------|----|---------------------------------------|
| S21 at 4 GHz | at least 10 dB | 17.30 dB | |
| S21, least over 3.0 to 5.0 GHz | at least 10 dB | 12.09 dB | 9.70 dB at ss_cold (missed, listed) |
| S11, greatest over 3.0 to 5.0 GHz | at most -7 dB | -9.58 dB | -9.25 dB at ff_cold |
| NF, greatest over 3.0 to 5.0 GHz | at most 4.5 dB | 3.30 dB | 3.81 dB at ss_hot |
| NF at 4 GHz (stretch) | at most 3.5 dB | 2.65 dB | 3.04 dB at ss_hot |
| Rollett K, least over 0.1 to 20 GHz | above 1 | 2.68 | 1.58 at ss_hot |
| B1, least over 0.1 to 20 GHz | above 0 | 0.014 | 0.013 at ff_cold |
| Input P1dB at 4 GHz | at least -21 dBm | -15.8 dBm | -17.0 dBm at ss_cold |
| Test-mode gain error, after calibration at tt | at most 2.5 dB | 0 dB | 1.18 dB at ss_cold |
| Test-mode gain error over 10 mismatch samples | at most 2.5 dB | | 13.5 dB (missed, listed) |
| VDET step for a -25 dBm tone | at least 10 mV (project) | 54.4 mV | 22.3 mV at ss_cold |
| Supply power, test mode off | at most 18 mW | 13.93 mW | |
| Start-up current, 10 us after a 1 us ramp or a release | at least 4 mA | 11.6 mA | 6.80 mA at ss_cold |
| Start-up time | at most 5 us | 0.93 us | 0.96 us at ss_cold |

The rows that are not met yet, and the parts of the specification that are not built yet (the core layout, the extracted-core configuration, the model and the datasheet), are listed in `signoff/pending`.

## Setting up and running

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the pending list. The Python post-processing needs numpy and scikit-rf.

Install the Python packages once with `python3 -m pip install numpy scikit-rf pytest`. Then two commands do the rest. The first runs the main job, the S-parameters of the whole amplifier at tt, and writes build/aalsig_tt.s2p:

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
| `make layout` | draws the core with layout/aalsig_core.tcl into build/layout/aalsig_core.gds |
| `make extract VIEW=core` | draws the core and extracts it with `signoff extract signoff/core.toml` into build/extracted/aalsig_core.spice |
| `make sparams CORNER=ss VDD=1.08 TEMP=-40` | S11, S21, S12 and S22 from 0.1 to 20 GHz with K and B1, and build/aalsig_CORNER.s2p |
| `make nf CORNER=tt` | NF over 3 to 5 GHz from .noise with a noiseless 50-ohm source and load |
| `make p1db FREQ=4e9` | input P1dB from a single-tone sweep |
| `make testmode TONE=-25` | detector step, predicted gain and its error against S21 at 4 GHz |
| `make startup` | supply current, start-up time and bias headroom |
| `make power` | supply power after a supply ramp, test mode off |
| `make calibrate` | runs the testmode bench at tt and writes data/testmode_calibration.toml |
| `make test` | the pytest suite |

CORNER takes tt, ss (ss_hot), ff (ff_cold) or a corner name from the configuration, and VDD and TEMP move its supply and temperature.

## Files

| Folder | Contents |
|--------|----------|
| xschem/ | leaf cells lna_rf, bias, injector and detector, with their symbols |
| spice/ | aalsig_core and aalsig above the leaves, and the coil model |
| benches/ | one ngspice deck for each bench |
| aalsig/ | the Python post-processing of the benches |
| tests/ | pytest suite, test inputs in tests/cases and the planted fault in tests/faults |
| layout/ | the Magic Tcl script that draws the core, and the script that draws doc/layout.png from its GDS |
| signoff/ | the configurations (aalsig.toml for the whole amplifier, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | cell notes, design review and design failures |
| data/ | the test-mode calibration, generated by `make calibrate` |
