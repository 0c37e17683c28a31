# Test-tone injector

The `injector` cell brings the tester's 4 GHz tone into the source of the CG stage. TESTIN is terminated by a 60-ohm rsil shunt to VSS. An NMOS switch on the pad side connects the pad to a 200-ohm rsil series resistor that ends on S1. In normal mode TEST_EN is low, the switch is off, and the 200-ohm resistor isolates the switch's capacitance from the input. In test mode TEST_EN is high, and because 220 ohm is large against the 25 to 40 ohm at S1 the tone enters nearly as a current, so the prediction barely depends on Zin1 (design review R3, R5 and R6).

## Ports

| Port | Direction | Function |
|------|-----------|----------|
| TESTIN | in | test pad, terminated in about 60 ohm |
| TEST_EN | in | CMOS level, high selects test mode |
| INJ | out | to S1, the source of M1 |
| VSS | inout | ground |

## Devices

| Device | Size | Reason |
|--------|------|--------|
| R1 | rsil w=4u l=33u, 60 ohm | terminates the pad |
| M1 | sg13_lv_nmos w=40u l=0.13u ng=8 | switch, 15.6 ohm on at tt |
| R2 | rsil w=2u l=56u, 200 ohm | series feed into S1, keeps the off-state load small |

## Layout

The injector is drawn by layout/injector.tcl from the kit's Magic device generators, and `make build/layout/injector.gds build/layout/injector.lef` writes its GDS and LEF. It is 17.58 x 64.80 um, 1,139 um2 as `signoff run signoff/injector.toml` measures it (injector.area_um2), and is placed above the core, so that INJ meets S1 on the core's top edge.

The switch M1 is placed at the top, beside the TESTIN strap. R1 hangs from M1's pad-side band in the left column and ends on the VSS ring, and R2 hangs from the SW band in the right column. INJ leaves the lower end of R2 on TopMetal1 and runs straight down to the lower edge, so the INJ wiring itself carries only 2.0 fF to VSS in the extraction that `signoff run` writes to build/signoff/injector/netlists/injector.spice. TESTIN rises on TopMetal1 from the top of R1 to the top edge, and TEST_EN enters on Metal4 to the gate bar. An edge ring of ptap with Metal1 to Metal3 on it holds VSS and the substrate of all three devices. Every size is a variable at the top of the script, and the height follows from the longer of the two resistor columns.

| Port | Layer | Edge |
|------|-------|------|
| TESTIN | TopMetal1 | top |
| TEST_EN | Metal4 | left |
| INJ | TopMetal1 | bottom |
| VSS | Metal3 | right, on the edge ring |

`signoff run signoff/injector.toml` checks DRC, LVS, the capacitance extraction and the LEF, and holds the row injector_tone_current on the extracted injector alone. The bench benches/injector_tone.sp drives TESTIN from a 50-ohm source with a -25 dBm tone at 4 GHz, holds TEST_EN high through the tester's 1 kohm driver, and loads INJ with 25 ohm in place of S1. A second copy of the injector, with TEST_EN low, gives the capacitance that INJ puts on S1 in normal mode.

| Figure | View | tt | ss_hot | ss_cold | ff_cold |
|--------|------|----|--------|---------|---------|
| Tone current into 25 ohm, peak (uA) | extracted | 71.2 | 62.2 | 72.9 | 80.4 |
| Tone current into 25 ohm, peak (uA) | schematic | 71.1 | 62.0 | 72.7 | 80.2 |
| Capacitance at INJ at 4 GHz, TEST_EN low (fF) | extracted | 44.1 | 43.4 | 44.7 | 44.6 |
| Capacitance at INJ at 4 GHz, TEST_EN low (fF) | schematic | 35.6 | 35.6 | 36.0 | 35.5 |

These come from `signoff sim signoff/injector.toml injector_tone --corner tt,ss_hot,ss_cold,ff_cold -j 2`, with `--schematic` for the schematic rows. The spread of the tone current over the corners follows the temperature coefficient of rsil. The row holds it between 55 and 90 uA, about 10% outside the schematic's spread on each side. Most of the 8.5 fF that the extraction adds at INJ sits behind R2, where the interleaved TESTIN and SW strips of the switch couple by 6.5 fF in the same netlist.

The planted fault tests/faults/short_injector_resistor.patch draws R2 at half its length. In the faults check of `signoff run` the row then reads 100 to 122 uA and fails at every corner. `signoff extract signoff/injector.toml` on the patched layout reports the length of R2 as well.

## Results

| Figure | Value | Run |
|--------|-------|-----|
| Switch on-resistance, VGS = 1.2 V | 15.6 ohm | plain ngspice, tt |
| NF at 4 GHz without and with the injector | 2.60 and 2.65 dB | plain ngspice, whole amplifier, schematic, tt |
