# Crossings

CI judges the amplifier at four corners. The ranges of the specification also allow crossings of those corners, where the process of the MOS devices, the corner of the passives, the supply and the temperature meet in other ways. The crossings below are run outside CI by

```
make crossings
```

which runs `signoff sim signoff/crossings/crossings.toml sparams nf testmode package startup` at the seven crossings into build/crossings, and the same with signoff/crossings/crossings_coils.toml into build/crossings_coils. The first configuration includes signoff/aalsig.toml (the lumped coils) and the second signoff/aalsig_coils.toml (the drawn coils' fitted models), and each adds the crossings as corners, so every bench and row is the same as in CI, with the core, the injector and the detector simulated from their extractions and the pads' diode pairs in place. The test-mode error uses the calibration that CI uses (data/testmode_calibration.toml, made at tt and 27 C).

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

Every figure below comes from the two commands of `make crossings`, run with `-j 4` at commit 41bcfe9. The coils' leads were modelled after that run (spice/lead.spice, with RR1 and Rdq1 changed to suit), and the crossings were not run again, so these figures are of the circuit without the leads. At the four corners the leads, with those changes, moved NF at ss_hot on the drawn coils from 4.48 to 4.44 dB and the ripple at ss_cold from 2.92 to 2.93 dB (`signoff sim` on the tree of commit c79cdd8).

### Lumped coils

In this run, made without the leads, every row holds at every crossing. With the leads, K behind 1.5 nH of supply and 0.2 nH of ground inductance falls below 1 at ff_bcs_hot, 0.98 (`signoff sim signoff/crossings/crossings.toml package --corner ff_bcs_hot` on commit ce6c8f3), and at ff_wcs_hot, 0.985 near 16.5 GHz (the same command with `--corner ff_wcs_hot` on commit 784a7e1). The table keeps no figure of this run at either crossing, and the item stands in signoff/pending. The stretch row of NF at 4 GHz misses at ss_bcs_hot and ff_lv_hot, as it does at ss_hot.

| Figure | Limit | tt_lv_cold | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ff_lv_hot | ff_bcs_hot |
|--------|-------|---|---|---|---|---|---|---|
| S21 at 4 GHz (dB) |  | 13.33 | 12.55 | 13.10 | 15.42 | 16.10 | 14.14 | 15.09 |
| S21, least over the band (dB) | at least 10 | 11.56 | 10.99 | 11.62 | 13.32 | 14.01 | 12.64 | 13.59 |
| S21 ripple (dB) | at most 3 | 1.83 | 1.59 | 1.51 | 2.21 | 2.21 | 1.54 | 1.55 |
| S11, greatest over the band (dB) | at most -7 | -10.33 | -10.07 | -9.05 | -9.42 | -8.46 | -8.33 | -7.74 |
| S22, greatest over the band (dB) |  | -8.98 | -9.04 | -9.11 | -8.74 | -8.68 | -8.89 | -8.64 |
| NF, greatest over the band (dB) | at most 4.5 | 3.13 | 3.26 | 4.11 | 2.79 | 3.56 | 3.81 | 3.65 |
| NF at 4 GHz (dB) | at most 3.5 (stretch) | 2.91 | 3.01 | 3.83 | 2.60 | 3.34 | 3.56 | 3.41 |
| Rollett K, least | above 1 | 14.52 | 17.72 | 14.06 | 11.21 | 8.91 | 11.96 | 11.46 |
| K behind the package, least | at least 1 | 1.27 | 1.28 | 1.17 | 1.13 | below 1 with the leads (missed) | 1.09 | below 1 with the leads (missed) |
| Supply ringing after the step (mV) | at most 1 | 0.00002 | 0.00001 | 0.00001 | 0.00002 | 0.00004 | 0.00001 | 0.00001 |
| Test-mode gain error (dB) | at most 2.5 | 0.11 | 0.38 | 0.51 | 0.23 | 0.51 | 0.47 | 0.21 |
| VDET step (mV) | at least 10 | 15.7 | 12.4 | 13.6 | 27.6 | 27.2 | 17.5 | 23.1 |
| Start-up current (mA) | at least 4 | 9.73 | 10.12 | 16.35 | 11.35 | 17.21 | 18.46 | 21.46 |
| Start-up time (us) | at most 5 | 0.95 | 1.00 | 0.95 | 0.90 | 0.91 | 0.94 | 0.91 |
| Headroom of VB1 and VB2 (V) | at least 0.15 | 0.42, 0.37 | 0.37, 0.32 | 0.34, 0.27 | 0.70, 0.66 | 0.69, 0.64 | 0.43, 0.37 | 0.65, 0.59 |

K behind the package misses at ff_bcs_hot and ff_wcs_hot with the leads, where fast devices at 1.32 V and 85 C give the most gain above the band. Apart from these, the narrowest margins in this run are S21 at 5 GHz at ss_bcs_cold (0.99 dB over its limit) and NF at ss_bcs_hot (0.39 dB). The output snubber is what keeps K behind the package near 1 at these crossings; without it the pads' diode pairs took it to 0.95 at ff_bcs_hot in an earlier design (doc/failures.md).

### Drawn coils

Every row holds at every crossing but one: the S21 ripple at ff_wcs_cold is 3.02 dB against its 3 dB limit, and the item stands in signoff/pending. With the leads, the sparams bench at ff_wcs_cold alone gives 3.02 dB again (`signoff sim` on commit 315aae0). Fast devices at -40 C with wcs passives give the D1 tank its highest Q, because the coils' metal loses least in the cold, and the extra capacitance of wcs lowers the tank towards the band's lower half. The stretch row of NF at 4 GHz misses at ss_bcs_hot, ff_wcs_hot and ff_lv_hot.

| Figure | Limit | tt_lv_cold | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ff_lv_hot | ff_bcs_hot |
|--------|-------|---|---|---|---|---|---|---|
| S21 at 4 GHz (dB) |  | 13.71 | 13.09 | 13.06 | 15.60 | 15.46 | 14.10 | 15.05 |
| S21, least over the band (dB) | at least 10 | 11.05 | 10.46 | 10.44 | 12.70 | 12.84 | 11.58 | 12.49 |
| S21 ripple (dB) | at most 3 | 2.70 | 2.63 | 2.62 | 3.02 | 2.68 | 2.52 | 2.56 |
| S11, greatest over the band (dB) | at most -7 | -9.42 | -9.27 | -8.67 | -8.60 | -8.20 | -7.99 | -7.37 |
| S22, greatest over the band (dB) |  | -9.20 | -9.10 | -9.24 | -8.92 | -9.17 | -9.02 | -8.79 |
| NF, greatest over the band (dB) | at most 4.5 | 3.17 | 3.25 | 4.39 | 2.86 | 4.00 | 4.07 | 3.90 |
| NF at 4 GHz (dB) | at most 3.5 (stretch) | 2.81 | 2.87 | 3.88 | 2.55 | 3.56 | 3.60 | 3.46 |
| Rollett K, least | above 1 | 13.52 | 15.92 | 14.19 | 10.85 | 10.26 | 12.08 | 11.57 |
| K behind the package, least | at least 1 | 1.25 | 1.31 | 1.24 | 1.13 | 1.08 | 1.15 | 1.08 |
| Supply ringing after the step (mV) | at most 1 | 0.00002 | 0.00001 | 0.00001 | 0.00002 | 0.00003 | 0.00001 | 0.00001 |
| Test-mode gain error (dB) | at most 2.5 | 0.09 | 0.36 | 0.41 | 0.27 | 0.48 | 0.46 | 0.23 |
| VDET step (mV) | at least 10 | 17.3 | 14.1 | 13.8 | 29.0 | 23.6 | 17.3 | 22.8 |
| Start-up current (mA) | at least 4 | 9.95 | 10.46 | 16.28 | 11.52 | 16.58 | 18.37 | 21.34 |
| Start-up time (us) | at most 5 | 0.95 | 1.00 | 0.97 | 0.92 | 0.90 | 0.93 | 0.91 |
| Headroom of VB1 and VB2 (V) | at least 0.15 | 0.42, 0.37 | 0.37, 0.32 | 0.34, 0.27 | 0.70, 0.66 | 0.69, 0.64 | 0.43, 0.37 | 0.65, 0.59 |

The other narrowest margins are S11 at ff_bcs_hot (0.37 dB), S21 at ss_bcs_hot (0.44 dB) and NF at ss_bcs_hot (0.11 dB).

At ff_bcs_hot, with fast devices, bcs passives, 1.32 V and 85 C, the amplifier draws 21.5 mA, its greatest current over the operating conditions. Every bench's bias window (5 to 25 mA, VB1 from 0.45 to 0.95 V, VB2 from 0.5 to 1.0 V) holds the bias's range over the corners and crossings with margin on both sides, so this crossing is measured like the others. CI holds the same current in the project row supply_current_max, at ff_cold's process, passives and supply at 85 C. B1 is least at 0.1 GHz at every crossing, for the same reason as at the corners.

## Not run here

Input P1dB and supply power are not run at the crossings. P1dB is -8.2 to -10.4 dBm at the four corners on the lumped coils and -8.3 to -10.0 dBm on the drawn coils (the CI run of commit a188e39), far from its -21 dBm limit, and the supply power is specified at tt only. The start-up current in the table above is the whole amplifier's current at each crossing.
