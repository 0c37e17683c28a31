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

## Results

| Figure | Value | Run |
|--------|-------|-----|
| Switch on-resistance, VGS = 1.2 V | 15.6 ohm | plain ngspice, tt |
| NF at 4 GHz without and with the injector | 2.60 and 2.65 dB | plain ngspice, whole amplifier, schematic, tt |
