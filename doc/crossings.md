# Crossings

CI judges the amplifier at four corners. The ranges of the specification also allow crossings of those corners, where the process of the MOS devices, the corner of the passives, the supply and the temperature meet in other ways. The crossings below are run outside CI by

```
make crossings
```

which runs `signoff sim signoff/crossings/crossings.toml sparams nf testmode package startup` at the six crossings into build/crossings. The configuration includes signoff/aalsig.toml and adds the crossings as corners, so every bench and row is the same as in CI, with the drawn core simulated from its extraction. The test-mode error uses the calibration that CI uses (data/testmode_calibration.toml, made at tt and 27 C).

| Crossing | MOS | Passives | VDD | Temperature |
|----------|-----|----------|-----|-------------|
| tt_lv_cold | tt | typ | 1.08 V | -40 C |
| ss_bcs_cold | ss | bcs | 1.08 V | -40 C |
| ss_bcs_hot | ss | bcs | 1.08 V | 85 C |
| ff_wcs_cold | ff | wcs | 1.32 V | -40 C |
| ff_wcs_hot | ff | wcs | 1.32 V | 85 C |
| ff_lv_hot | ff | bcs | 1.08 V | 85 C |

## Results

Every figure below comes from one run of `make crossings` on the design of this landing. Every row holds at every crossing, so none is listed in signoff/pending.

| Figure | Limit | tt_lv_cold | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ff_lv_hot |
|--------|-------|------------|-------------|------------|-------------|------------|-----------|
| S21 at 4 GHz (dB) | | 14.10 | 13.41 | 13.92 | 16.03 | 16.63 | 14.76 |
| S21, least over the band (dB) | at least 10 | 11.85 | 11.24 | 11.87 | 13.70 | 14.46 | 12.84 |
| S21 ripple (dB) | at most 3 | 2.28 | 2.17 | 2.06 | 2.38 | 2.24 | 1.94 |
| S11, greatest over the band (dB) | at most -7 | -11.94 | -11.70 | -10.38 | -10.67 | -9.60 | -9.56 |
| S22, greatest over the band (dB) | | -8.84 | -8.99 | -9.02 | -8.00 | -8.08 | -8.61 |
| NF, greatest over the band (dB) | at most 4.5 | 3.21 | 3.29 | 4.12 | 2.89 | 3.66 | 3.86 |
| Rollett K, least | above 1 | 9.57 | 11.69 | 9.18 | 7.33 | 5.80 | 7.79 |
| K behind the package, least | at least 1 | 1.36 | 1.37 | 1.24 | 1.18 | 1.07 | 1.16 |
| Supply ringing after the step (mV) | at most 1 | 0.00002 | 0.00001 | 0.00001 | 0.00003 | 0.00004 | 0.00001 |
| Test-mode gain error (dB) | at most 2.5 | 0.10 | 0.39 | 0.52 | 0.27 | 0.48 | 0.51 |
| VDET step (mV) | at least 10 | 17.8 | 14.2 | 15.5 | 30.3 | 29.3 | 18.9 |
| Start-up current (mA) | at least 4 | 9.04 | 9.37 | 15.13 | 10.51 | 15.97 | 16.98 |
| Start-up time (us) | at most 5 | 0.95 | 0.99 | 0.96 | 1.00 | 0.90 | 0.93 |
| Headroom of VB1 and VB2 (V) | at least 0.15 | 0.39, 0.36 | 0.34, 0.30 | 0.30, 0.25 | 0.67, 0.64 | 0.64, 0.61 | 0.38, 0.34 |

The narrowest margins are the NF at ss_bcs_hot (0.38 dB), where the slow devices run at their highest current and temperature, and K behind 1.5 nH of supply and 0.2 nH of ground inductance at ff_wcs_hot (1.07), where the gain is highest. B1 is least at 0.1 GHz at every crossing (0.0026 to 0.0045), for the same reason as at the corners.

## Not run here

Input P1dB and supply power are not run at the crossings. P1dB is -10.7 to -12.3 dBm at the four corners, far from its -21 dBm limit, and the supply power is specified at tt only. The whole amplifier's current at each crossing is in the bias cell's notes.
