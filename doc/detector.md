# Detector

The detector turns the 4 GHz test tone on RFOUT into a DC step at VDET. A PMOS device (MD) runs in weak inversion with its gate coupled to RFOUT through a 150 fF cap_cmim (CC) and biased through a 50 kohm rppd (RG1). The tone raises its mean drain current in proportion to the tone power. A replica (MR) carries the same bias and sees no tone. Both currents flow into 45 kohm rsil loads to VSS, so OUT_DET and OUT_REP differ only by the rectified step. Two degenerated PMOS pairs with NMOS mirror loads amplify that difference by about 30, and a PMOS source follower drives VDET. The follower output resistance (about 2 kohm) and the 10 pF tester load form the output RC filter.

To measure the gain, you read VDET once with the tone off and once with it on. The step dV = VDET(on) - VDET(off) is positive and scales with the square of the tone amplitude A. The conversion k = dV / A^2 is calibrated once at tt and 27 C.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| VDD | inout | 1.08 to 1.32 V supply |
| VSS | inout | ground |
| RFOUT | in | LNA output at 0 V DC, loaded by 17 fF and 19 uS at 4 GHz |
| IDET | in | 20 uA bias current flowing into the pin, node at 0.36 to 0.49 V |
| VDET | out | DC output for the tester, 0.52 to 0.90 V over corners and tone levels |

## Bias and current

IDET is taken into the diode MB0. MB1 copies it 1:1 into the PMOS diode MP0, which biases the four 40 uA tail sources and the 20 uA follower source. MB2 copies a quarter of IDET into MP1, which is the same device as MD and MR. Note that MD and MR carry about 6.7 uA rather than 5 uA, because their source-drain voltage is higher than that of the diode MP1 and the 0.2 um channel shows some DIBL. The cell draws 239 uA from VDD at tt, excluding IDET.

Because IDET comes from an rppd beta multiplier, every current in the cell rises about as T^1.5.

## Temperature behaviour

The tone reaching RFOUT falls by about 2.9 dB from -40 to 85 C, since it is injected through an rsil resistor. The detector is meant to rise by the same amount, so the target for k is taken as that 2.9 dB spread in proportion to 20 log10 of the rsil resistance (-1.69 dB at -40 C and +1.21 dB at 85 C relative to 27 C). The LNA's own gain drift is left for the prediction to see.

The rectified step at OUT_DET is nearly flat over temperature. The weak-inversion gain falls about as 1/T^2, which the T^1.5 bias and the rsil load (+3100 ppm/K) almost cancel. The rest of the slope comes from the two pairs. Their transconductance rises with the bias current, and the second stage has an rsil output resistor (RO2) against rhigh degeneration (RS2).

## Results

All figures come from plain ngspice on the schematic netlist. The testbench drives RFOUT from a 4 GHz sine through 25 ohm at 0 V DC, feeds IDET from an ideal 20 uA source scaled as (T / 300.15 K)^1.5, and loads VDET with 1 Mohm in parallel with 10 pF. The transient uses `.option method=gear reltol=1e-4` and a 10 ps maximum step. The tone starts at 5 ns and stops 400 ns later, and settling is the last time VDET is more than 0.1 mV from its final value after each edge.

Amplitude sweep (plain ngspice, schematic, tt, 1.20 V, 27 C):

| A (mV peak) | dV (mV) | k relative to 9 mV |
|-------------|---------|--------------------|
| 6 | 18.95 | 0.00 dB |
| 9 | 42.66 | 0.00 dB |
| 12 | 75.79 | 0.00 dB |

Corners at A = 9 mV (plain ngspice, schematic). The error column is k minus the temperature target.

| Corner | MOS, passives, VDD, T | VDET off (V) | VDET on (V) | dV (mV) | k (dB) | Error (dB) | Settling on/off (ns) |
|--------|-----------------------|--------------|-------------|---------|--------|------------|----------------------|
| tt | tt, typ, 1.20 V, 27 C | 0.672 | 0.715 | 42.7 | 0.00 | 0.00 | 186 / 185 |
| tt_cold | tt, typ, 1.20 V, -40 C | 0.723 | 0.754 | 30.9 | -1.40 | +0.28 | 165 / 160 |
| tt_hot | tt, typ, 1.20 V, 85 C | 0.626 | 0.680 | 54.6 | +1.08 | -0.14 | 214 / 214 |
| ss_hot | ss, wcs, 1.08 V, 85 C | 0.727 | 0.785 | 58.4 | +1.36 | +0.15 | 233 / 232 |
| ss_cold | ss, wcs, 1.08 V, -40 C | 0.821 | 0.854 | 33.2 | -1.09 | +0.59 | 181 / 174 |
| ff_cold | ff, bcs, 1.32 V, -40 C | 0.631 | 0.659 | 28.5 | -1.75 | -0.06 | 152 / 147 |
| ss_bcs | ss, bcs, 1.08 V, 27 C | 0.772 | 0.807 | 35.0 | -0.86 | -0.86 | 170 / 167 |
| ss_bcs_hot | ss, bcs, 1.08 V, 85 C | 0.727 | 0.772 | 45.2 | +0.25 | -0.96 | 191 / 190 |
| ss_bcs_cold | ss, bcs, 1.08 V, -40 C | 0.821 | 0.846 | 25.2 | -2.29 | -0.61 | 159 / 151 |
| ff_wcs | ff, wcs, 1.32 V, 27 C | 0.579 | 0.627 | 48.9 | +0.59 | +0.59 | 202 / 201 |
| ff_wcs_hot | ff, wcs, 1.32 V, 85 C | 0.531 | 0.592 | 61.8 | +1.61 | +0.40 | 233 / 234 |
| ff_wcs_cold | ff, wcs, 1.32 V, -40 C | 0.631 | 0.666 | 35.6 | -0.79 | +0.90 | 173 / 170 |
| ff_hot_lv | ff, typ, 1.08 V, 85 C | 0.520 | 0.572 | 51.6 | +0.83 | -0.39 | 214 / 214 |

Edge cases (plain ngspice, schematic):

| Check | Corner | Result |
|-------|--------|--------|
| Smallest step, A = 6 mV | ss_bcs_cold | dV = 11.2 mV |
| Highest VDET, A = 14 mV | ss_cold | 0.901 V |
| Largest step, A = 14 mV | ff_wcs_hot | dV = 148 mV, settles in 262 ns |
| 8 GHz ripple at VDET, A = 9 mV | all | below 1 uV peak to peak |
| Supply ramp 0 to 1.2 V in 1 us | tt | settles at the DC operating point |
| CPU time of one 805 ns transient | tt | 13 s |

MOS corners alone move k by less than 0.05 dB and the supply by about 0.25 dB. The passive corners move it by about 0.5 dB, mostly through the rsil loads.

## Mismatch

Mismatch is not absorbed by this first cut, and you must treat it as open. The offset between OUT_DET and OUT_REP is about 7 mV (1 sigma, 12 seeds at tt with the mismatch model sections). Offsets above about 8 mV drive the second stage out of its linear range, and the step then collapses to about 9 mV. In a transient run with mismatch at tt, three of six seeds gave dV near 9 mV instead of 40 mV. The ratio of rectified step to offset is set by A^2 / (4 n UT) against the threshold mismatch of MD and MR, so larger gain cannot fix it. An offset trim on the replica current or an offset-cancelling loop is needed before the cell can be used in production.

## Layout notes

RD1 and RD2 are 3.28 mm of 0.5 um rsil each and RO2 is 1.89 mm. They must be meandered. MD and MR, RD1 and RD2, and the two halves of each pair should be placed as common-centroid groups, because their matching sets the offset. MA, MB, MC, ME and the follower MS1 sit in their own n-wells with the body tied to the source.
