# Behavioural model

model/aalsig.va is a Verilog-A two-port that stands for the `aalsig` cell between RFIN and RFOUT, with the coils and the test path in their normal state (TEST_EN low). It compiles with OpenVAF and runs in ngspice's .sp, .noise, .ac and transient analyses. model/aalsig_corners.spice holds one `.model` card for each corner of the sign-off configuration, fitted by `make model` to the transistor benches on the extracted core with the specification's lumped coils. model/aalsig_coils_corners.spice holds the cards for the amplifier on the drawn coils' models (signoff/aalsig_coils.toml), fitted the same way, and that configuration's model bench runs with `--parameters model/aalsig_coils_corners.spice`.

## Equations

With x the voltage at RFIN and y the voltage at RFOUT, both against ground:

| Part | Equation | Parameters |
|------|----------|------------|
| Input admittance | I(RFIN) = (gin + jw cin + lin_inv / jw) x | gin, cin, lin_inv |
| Cubic term | z = x + c3 x^3, held at 2 xp / 3 beyond xp = 1 / sqrt(-3 c3) when c3 < 0 | c3 |
| Soft limit | u = vlim tanh(z / vlim) | vlim |
| Band response | t = u / (1 + j qres (f / fres - fres / f)) | fres, qres |
| Transconductance and output admittance | I(RFOUT) = -gm t + (gout + jw cout + lout_inv / jw) y | gm, gout, cout, lout_inv |
| Noise at the input | white in_psd, and coil_psd (fnoise / f)^2 for the loss of the input coil (A^2/Hz) | in_psd, coil_psd, fnoise |
| Noise at the output | white out_psd (A^2/Hz) | out_psd |

The low-level cubic coefficient is c3 - 1 / (3 vlim^2), and it alone sets the two-tone IIP3. The response and the coils are realised with internal nodes (a resonator with unit gain at fres, and one node for each port's coil current), so the model is continuous in time and has no delay, event or transition.

The model is unilateral. Its S12 is zero, so K and B1 are not defined for it, and stability must be judged on the transistors. It holds no supply, so it says nothing about power, start-up or the test mode.

## Using the model

Compile it and load the card of your corner:

```
openvaf model/aalsig.va -o aalsig.osdi
```

```
.include model/aalsig_corners.spice
nlna rfin rfout aalsig_tt
.control
pre_osdi aalsig.osdi
...
.endc
```

The cards describe the cell alone. The benches that the fit reads add 50 fF of pad to each port and load the ports with 50 ohm, so add your own pads and board.

## Fitting

`make model` runs the sparams, nf, iip3 and p1db benches at the four corners on the extracted core (`signoff sim` into build/model/runs), then aalsig/fitmodel.py fits each corner and writes model/aalsig_corners.spice. If any corner lacks a run, no file is written. At each corner:

1. gin, cin and lin_inv come from S11 over 3.0 to 5.0 GHz, less the pad, by least squares with cin and lin_inv not negative. gout, cout and lout_inv come from S22 in the same way.
2. gm, fres and qres come from |S21| over the same points, with the point at 4 GHz weighted five times.
3. The three noise densities come from NF at the 21 points of the nf bench, by non-negative least squares on the relative error of the noise factor. One white source at the input gives a flat NF, while the transistors' NF is about 0.5 dB higher at 3 GHz than at 4.5 GHz. The coil term falls as 1/f^2 and the output term rises where the resonance falls off, and together they follow the transistors within 0.005 dB.
4. The low-level cubic coefficient comes from the transistors' two-tone IIP3 (bench iip3), not from compression, because a cubic fitted to single-tone compression always puts IIP3 9.6 dB above P1dB.
5. vlim is then set so that the model compresses by 1 dB at the transistors' P1dB, with c3 moved to keep the low-level coefficient. The tanh limit can bring P1dB no closer than about 8.9 dB below IIP3. At ss_cold the transistors' P1dB lies 8.1 dB below their IIP3, so there the nearest point is taken and the model's P1dB reads about 0.8 dB low.

## Two-tone bench

benches/iip3.sp drives two tones of equal available power at 3.99 and 4.01 GHz from one 50-ohm source, at -36 and -30 dBm a tone, which is at least 17.7 dB below the least P1dB of the corners (-12.3 dBm at ss_cold). Each run settles for 10 ns and then covers 100 ns, one whole period of both tones, on a uniform 8 ps grid, so the tones and the products at 3.97 and 4.03 GHz fall on exact bins. IIP3 is the mean over the two levels of Pin + (Pout - PIM3) / 2, with both tones and both products averaged in dB, and the post fails if IM3 does not rise by 3 +- 0.3 dB per dB between the levels. The two products differ by 2 to 10 dB, because the output network is not symmetric about 4 GHz. A 2 ps grid moved IIP3 at tt by 0.03 dB and took about 2.5 times as long.

## How the model is judged

The bench `model` is a command that runs at each corner of `signoff run signoff/aalsig.toml`. It compiles model/aalsig.va as committed, runs the transistors through the sparams, nf, iip3 and p1db decks with the configuration's corner header and netlist (the extracted core, the injector and the detector), and runs the committed card through the same decks with the amplifier replaced by the model and the bias check removed. The model's figures therefore come from the same sweeps, windows and post-processing as the transistors'. The bench then fits afresh from its transistor runs and prints how far that fit moves the model's S21, NF, IIP3 and P1dB from the committed card (drift_s21_db, drift_nf_db, drift_iip3_db, drift_p1db_db). The fresh fit judges nothing, and a stale card shows as a drift and as model errors.

Results of the model bench in the CI run of commit ca50f15 (`signoff run signoff/aalsig.toml`), model against the extracted core:

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|--------|-------|----|--------|---------|---------|
| S21 error at 4 GHz (model_s21) | at most 0.5 dB | 0.016 dB | 0.015 dB | 0.014 dB | 0.017 dB |
| Greatest S21 error, 3.0 to 5.0 GHz (model_band_error) | at most 1 dB | 0.10 dB | 0.10 dB | 0.09 dB | 0.09 dB |
| Greatest NF error, 3.0 to 5.0 GHz (model_nf_error) | at most 0.3 dB | 0.005 dB | 0.006 dB | 0.005 dB | 0.004 dB |
| Model IIP3 (iip3_model, stretch) | at least -8 dBm | 0.02 dBm | -0.84 dBm | -0.94 dBm | 1.83 dBm |
| Transistors' IIP3 | none | -0.15 dBm | -1.01 dBm | -1.13 dBm | 1.67 dBm |
| IIP3 error (model_iip3_error) | at most 1 dB | 0.17 dB | 0.17 dB | 0.19 dB | 0.15 dB |
| P1dB error (model_p1db_error) | at most 1 dB | 0.01 dB | 0.01 dB | 0.77 dB | 0.01 dB |

The P1dB error at ss_cold is the tanh family's: its P1dB cannot lie closer than about 8.9 dB below its IIP3, and the retuned transistors compress 8.1 dB below theirs at ss_cold (P1dB -9.21 dBm against IIP3 -1.13 dBm).

The model's simulated IIP3 reads 0.15 to 0.19 dB above the value that it was fitted to. The fit sets the closed-form intercept of the cubic term, while the bench measures both the model and the transistors through the same 8 ps transient and window. One model bench corner takes about 140 s of CPU, most of it in the transistors' two-tone runs.
