# Converter model

The Python model in model/ converts with two stages written in the terms of Section 2 of "An Extended Radix-Based Digital Calibration Technique for Multi-Stage ADC",

    Vo = (1 + delta)((2 + alpha) Vi - D (1 + beta) Vref),   D = +1, -1, or 0 for the mid level

and weights the decisions by the equivalent radices r_i = (1 + beta_i)(1 + delta_i)(2 + alpha_(i+1)) / (1 + beta_(i+1)). A block run gives each stage's input gain G_in = (1 + delta)(2 + alpha) and reference gain G_ref = (1 + delta)(1 + beta), so the radices are r_A = G_ref_A G_in_B / G_ref_B and r_B = G_ref_B G_in_A / G_ref_A, whatever the split into the three terms. We take 1 + delta as the closed loop's 1 / (1 + 1/(A f)) with the OTA gain A of the same run and f = 1 / (2 + alpha), which comes to 1 + delta = 1 - G_in / A, so delta is always negative. Alpha and beta take the rest, including the settling error at the 125 ns phase, so they differ by a few tenths of a percent even though the input and the reference see the same Cs and Cf.

## Block runs

benches/stage_block.sp runs one extracted cyc_mdac stage at the corner, loaded by a second stage and a comparator as in settle, at the ordinary 125 ns phases. It starts in the reset and sampling state, warms up for five periods and then spends one period on each of eight cases:

| case | input (V) | reference | residue (V) | used for |
|---|---|---|---|---|
| 0 | 0 | D = +1 | -0.45 | reference gain |
| 1 | +0.25 | mid | +0.475 | input gain, OTA gain |
| 2 | 0 | D = +1 | -0.45 | memory (case 0 after a residue of the other sign) |
| 3 | -0.25 | mid | -0.475 | input gain, OTA gain |
| 4 | 0 | D = -1 | +0.45 | reference gain |
| 5, 6 | +0.125, -0.125 | mid | +0.2375, -0.2375 | OTA gain |
| 7 | 0 | mid | 0 | output offset |

The residue is read as the charge that the next stage holds after its input switches open, so the gains carry the settling error at the real edge. The stage's own held input is read in the same way after its own input switches open, and both gains are taken against it. This matters because the held charge of the stage reads 0.31% above the swing of the 1 kOhm source (0.501566 V for cases 1 and 3 against 0.5 V at tt), while in the converter each stage samples the other's held residue. Taken against the source, the input gain came out at 1.9008 at tt and the radix 0.31% above the one from major-carry jumps. Taken against the held input it is 1.89489.

The OTA's incremental gain between neighbouring mid-level outputs comes from the summing-node error of the same run, as in ota_gain, and gives the model its gain against output swing. A second comparator on the same clock sees a 6 mV differential ramp and gives the comparator threshold at the corner (no mismatch, so this is the systematic part alone). A third sees a 300 mV ramp on the same timing, in steps of 26 mV. Its reading is used only when the threshold lies off the fine ramp, and is then good to 13 mV. This matters for a comparator far out of balance, which would otherwise stop the run with a failed measure instead of giving the model a threshold and the bench a figure. When both probes read, they must agree within one coarse step, and a threshold off the coarse ramp as well still fails the run.

Stages A and B are the same drawn cell, so one run gives both, and the model's r_A and r_B are then both equal to the input gain. The block run does not include cyc_inmux, through which stage A samples stage B's residue. The mux sits in stage B's output path only, and the converter's r_A and r_B differ by 6e-5 relative, which bounds its effect well inside the 0.1% of radix_agreement.

## Noise

Every sampling leaves kT/C on both sides of the 38 units of 52 fF (64 uV rms differential at 27 C). Each amplification adds the stage's own noise in the amplify phase, which benches/ota_noise.sp estimates at the corner. The model bench and the trim bench run it after the stage deck, and it takes about 10 CPU-seconds.

The deck holds the extracted stage in its amplify phase with decision 1 and a residue of zero. Cf is flipped around the OTA, Cs sits on the references, and the residue is loaded by a second stage that samples it and by a comparator in reset, as in ota_loop. A .noise run from 100 Hz (about the tone record's lowest bin) to 10 GHz gives the density of the differential charge that the next stage holds, source by source. The model integrates every source except those of the next stage, because they make up its sampling noise, which the model already counts as kT/C. The result is the noise that each amplification adds to the residue. The model bench prints it referred to the stage's held input (divided by the input gain) as ota_noise_uv, the figure that the architecture budgets at 60 uV, and the left-out part as next_stage_noise_uv.

The figure is an estimate. It is a linear .noise at the amplify phase's operating point, not the noise of the switched-capacitor stage with its folding and sampling, for which ngspice has no periodic analysis. The summing nodes and CMC have no DC path in this phase, so the deck holds them through noiseless 10 MOhm resistors at the levels of the stage's own reset and CMFB references. Below about 16 kHz these resistors lower the noise gain, so part of the OTA's flicker noise is left out. With 100 MOhm the figure rose by 1.4% on the schematic at tt, but leakage moved the output common mode by 30 mV. The noise is drawn from numpy's generator with a fixed seed.

| corner | ota_noise_uv (uV, referred to the input) | residue_noise_uv (uV, with kT/C) | next_stage_noise_uv (uV) | sndr_db |
|---|---|---|---|---|
| tt | 77.1 | 159.7 | 49.1 | 67.776 |
| ss_cold | 61.2 | 129.3 | 52.6 | 69.071 |
| ff_hot | 90.9 | 185.7 | 54.4 | 66.652 |

The rows come from `signoff sim signoff/cyclic_adc.toml model --corner CORNER` on the extracted stage, one corner at a time, with the OTA as resized for noise. The amplify-phase noise is still 1.0 to 1.5 times the 60 uV of the budget, and it is mostly thermal noise of the OTA over the closed loop's bandwidth. On the extracted stage at tt the input pair gives 100 uV at the residue, the folding sinks 57 uV, the first stage's PMOS loads 50 uV, the zero resistors 48 uV and the output drivers 41 uV, from the same run's spectrum with each source placed by its terminals in the merged netlist. The first cut of the OTA gave 100.9, 80.1 and 118.3 uV with the same command, and 116, 96 and 87 uV at the residue from its pair, sinks and loads at tt. Its trimmed SNDR of 65.265 dB at ff_hot missed sndr_trimmed, and with the budget in place of the noise run the last CI run (commit 558b6bf) had given 68.73 dB at tt ("Design notes", OTA noise above its budget).

## Model bench

`signoff sim signoff/cyclic_adc.toml model --corner CORNER` runs the stage deck and the noise deck, builds both stages, calibrates on the model's own four forced frames of 20 decisions with noise, and converts a -1 dBFS coherent tone of 409 cycles in 4,096 samples (49.9 kHz at 500 kS/s) into 13-bit codes of 14 decisions. It prints sndr_db with the trimmed radices and sndr_untrimmed_db with both radices at 1.9.

| corner | input gain | reference gain | delta | OTA gain, lowest (dB) | comparator threshold (mV) | sndr_db | sndr_untrimmed_db |
|---|---|---|---|---|---|---|---|
| tt | 1.89315 | 0.89861 | -0.00024 | 77.60 | -0.26 | 67.776 | 55.151 |
| ss_cold | 1.89508 | 0.89782 | -0.00020 | 78.48 | -0.26 | 69.071 | 57.946 |
| ff_hot | 1.89035 | 0.89900 | -0.00053 | 70.26 | -0.26 | 66.652 | 52.270 |

All rows are from the extracted stage with the OTA as resized for noise, from `signoff sim signoff/cyclic_adc.toml model --corner CORNER`. The untrimmed figure is low because the radix lies 0.26% to 0.51% below 1.9. With the first cut of the OTA the input gain was 1.89489, 1.89660 and 1.89264, and the untrimmed SNDR 57.393, 60.582 and 54.421 dB.

The model's radix is the input gain, since both stages are the same cell. With the first cut of the OTA, against the radices that adc_trim found from major-carry jumps in the last CI run, before the stage deck took its gains against the held input, it lay within 0.003% at tt (1.89495 and 1.89483), 0.069% high at ss_cold (1.89542 and 1.89529) and 0.081% low at ff_hot (1.89418 and 1.89408). Note that the block run moves three times as much across the corners as the converter does, so the margin to the 0.1% of radix_agreement is thin at the outer corners. The cause of that spread has not been found yet.

The block run took 280 to 320 CPU-seconds a corner with KLU at reltol 3e-5, and the noise run takes 6 to 11. With the third comparator it took 311 and 285 CPU-seconds in two runs of `signoff sim signoff/cyclic_adc.toml model --corner tt`, each of which printed sndr_db = 68.72 and the other terms of the tt row below. The deck now runs at reltol 1e-4, which took a quarter off and moved the input gain by 1.7e-5 relative at tt, far inside the 0.1% of radix_agreement, and the model calibrates its own radices. The rows below were run at 3e-5.

adc_trim runs the same stage deck after its converter runs and prints radix_error_pct, the worst stage's distance between its radix from major-carry jumps and the model's equivalent radix, in percent.

## Proof

benches/proof.py repeats the published case of Section 3 of the same paper: two stages, nominal radix 1.95, 40 dB loop gain and 1% capacitor mismatch. The paper's closed-form radices come out exactly with Cs/Cf of 0.94 for the first stage and 0.96 for the second (0.95 less and plus 1% of Cf) and 1 + delta = 0.99, that is delta = -1/T for a loop gain T of 100. We place the mismatch in this way. The calibration starts both radices at 1.95 and runs 1,024 updates with a step of 2^-20 on frames of 24 decisions, with the comparators at zero threshold. Frames of 20 decisions quantize each jump too coarsely and leave r_B about 8 ppm off, and 22 decisions give 1.4 ppm.

| radix | closed form (paper) | extracted (paper, 128 iterations) | closed form (ours) | extracted (ours, `signoff sim signoff/cyclic_adc.toml proof`) |
|---|---|---|---|---|
| first stage | 1.899975 | 1.899969 | 1.8999750 | 1.8999743 |
| second stage | 1.961464 | 1.961468 | 1.9614638 | 1.9614658 |

The largest difference is 1.9 ppm (radix_error_ppm), against 6 ppm in the paper's own extraction.
