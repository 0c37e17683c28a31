# Crossings

CI judges the amplifier at four corners. The ranges of the specification also allow crossings of those corners, where the process of the MOS devices, the corner of the passives, the supply and the temperature meet in other ways. The crossings below are run outside CI by

```
make crossings
```

which runs `signoff sim signoff/crossings/crossings.toml sparams nf testmode package startup` at the seven crossings into build/crossings. The configuration includes signoff/aalsig.toml and adds the crossings as corners, so every bench and row is the same as in CI, with the core, the injector and the detector simulated from their extractions and the pads' diode pairs in place. The test-mode error uses the calibration that CI uses (data/testmode_calibration.toml, made at tt and 27 C).

| Crossing | MOS | Passives | VDD | Temperature |
|----------|-----|----------|-----|-------------|
| tt_lv_cold | tt | typ | 1.08 V | -40 C |
| ss_bcs_cold | ss | bcs | 1.08 V | -40 C |
| ss_bcs_hot | ss | bcs | 1.08 V | 85 C |
| ff_wcs_cold | ff | wcs | 1.32 V | -40 C |
| ff_wcs_hot | ff | wcs | 1.32 V | 85 C |
| ff_lv_hot | ff | bcs | 1.08 V | 85 C |
| ff_bcs_hot | ff | bcs | 1.32 V | 85 C |

## Results

Every figure below comes from one run of `make crossings` at commit 4bd8f9c, whose circuit is the one of this landing. Every row holds at every crossing, so none is listed in signoff/pending. The stretch row of NF at 4 GHz misses at ss_bcs_hot and ff_lv_hot, as it does at ss_hot.

| Figure | Limit | tt_lv_cold | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ff_lv_hot | ff_bcs_hot |
|--------|-------|---|---|---|---|---|---|---|
| S21 at 4 GHz (dB) |  | 13.13 | 12.51 | 13.07 | 14.96 | 15.62 | 13.89 | 14.79 |
| S21, least over the band (dB) | at least 10 | 10.97 | 10.65 | 11.24 | 12.51 | 13.19 | 12.02 | 12.91 |
| S21 ripple (dB) | at most 3 | 2.29 | 1.95 | 1.92 | 2.67 | 2.66 | 1.98 | 2.00 |
| S11, greatest over the band (dB) | at most -7 | -10.75 | -10.54 | -9.36 | -9.90 | -8.81 | -8.68 | -8.14 |
| S22, greatest over the band (dB) |  | -8.23 | -8.01 | -7.84 | -8.00 | -7.77 | -7.46 | -7.22 |
| NF, greatest over the band (dB) | at most 4.5 | 3.26 | 3.35 | 4.18 | 2.93 | 3.71 | 3.92 | 3.77 |
| NF at 4 GHz (dB) | at most 3.5 (stretch) | 2.90 | 2.99 | 3.76 | 2.60 | 3.32 | 3.52 | 3.39 |
| Rollett K, least | above 1 | 11.99 | 14.38 | 11.01 | 9.41 | 7.24 | 9.30 | 8.91 |
| K behind the package, least | at least 1 | 1.38 | 1.37 | 1.24 | 1.23 | 1.11 | 1.15 | 1.08 |
| Supply ringing after the step (mV) | at most 1 | 0.00002 | 0.00001 | 0.00002 | 0.00003 | 0.00005 | 0.00001 | 0.00001 |
| Test-mode gain error (dB) | at most 2.5 | 0.11 | 0.37 | 0.50 | 0.22 | 0.48 | 0.46 | 0.23 |
| VDET step (mV) | at least 10 | 15.1 | 12.3 | 13.6 | 24.8 | 24.6 | 16.6 | 21.5 |
| Start-up current (mA) | at least 4 | 9.04 | 9.37 | 15.12 | 10.51 | 15.97 | 16.98 | 19.64 |
| Start-up time (us) | at most 5 | 0.96 | 1.00 | 0.96 | 0.90 | 0.90 | 0.94 | 0.91 |
| Headroom of VB1 and VB2 (V) | at least 0.15 | 0.39, 0.36 | 0.34, 0.30 | 0.30, 0.25 | 0.67, 0.64 | 0.64, 0.61 | 0.38, 0.34 | 0.59, 0.56 |

The narrowest margins are S21 at 5 GHz at ss_bcs_cold (0.65 dB over its limit), where slow devices run cold at the low supply with low-resistance drain loads, the NF at ss_bcs_hot (0.32 dB), where the slow devices run at their highest current and temperature, and K behind 1.5 nH of supply and 0.2 nH of ground inductance at ff_bcs_hot (1.08), where the gain above the band is highest. The output snubber holds that K; without it the pads' diode pairs took it to 0.95 at this crossing (doc/failures.md). B1 is least at 0.1 GHz at every crossing, for the same reason as at the corners.

At ff_bcs_hot, with fast devices, bcs passives, 1.32 V and 85 C, the amplifier draws 19.6 mA, its greatest current over the operating conditions. Every bench's bias window (5 to 25 mA, VB1 from 0.45 to 0.95 V, VB2 from 0.5 to 1.0 V) holds the bias's range over the corners and crossings (7.6 to 19.6 mA, VB1 0.65 to 0.78 V, VB2 0.68 to 0.83 V) with margin on both sides, so this crossing is measured like the others. CI holds the same current in the project row supply_current_max, at ff_cold's process, passives and supply at 85 C.

## Not run here

Input P1dB and supply power are not run at the crossings. P1dB is -9.9 to -11.4 dBm at the four corners (`make check`), far from its -21 dBm limit, and the supply power is specified at tt only. The start-up current in the table above is the whole amplifier's current at each crossing.
