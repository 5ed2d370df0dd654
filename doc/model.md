# Converter model

The Python model in model/ converts with two stages written in the terms of Section 2 of "An Extended Radix-Based Digital Calibration Technique for Multi-Stage ADC",

    Vo = (1 + delta)((2 + alpha) Vi - D (1 + beta) Vref),   D = +1, -1, or 0 for the mid level

and weights the decisions by the equivalent radices r_i = (1 + beta_i)(1 + delta_i)(2 + alpha_(i+1)) / (1 + beta_(i+1)). A block run gives each stage's input gain G_in = (1 + delta)(2 + alpha) and reference gain G_ref = (1 + delta)(1 + beta), so the radices are r_A = G_ref_A G_in_B / G_ref_B and r_B = G_ref_B G_in_A / G_ref_A, whatever the split into the three terms. We take 1 + delta as the closed loop's 1 / (1 + 1/(A f)) with the OTA gain A of the same run and f = 1 / (2 + alpha), which comes to 1 + delta = 1 - G_in / A, so delta is always negative. Alpha and beta take the rest, including the settling error at the 125 ns phase, so they differ by a few tenths of a percent even though the input and the reference see the same Cs and Cf. The summing node's own capacitance would lower f and move part of alpha into delta, but it changes neither gain and so no radix. It only shapes the model's compression against output swing.

## Block runs

Each stage has a block run of its own, on the extracted cyc_mdac at the ordinary 125 ns phases, with the loads that the converter gives it. benches/stage_block.sp runs stage A from a 1 kOhm source, loaded by stage B and comparator B. benches/stage_block_b.sp runs stage B fed by stage A, which samples the same source and amplifies it with its mid level, and loaded by the input selector's TR switches into stage A with comparator A on the selector's output, as in spice/cyc_adc.spice. The selector's pins sit at VCM through 1 kOhm with TP and TC open. TR closes with stage A's sampling and opens after stage A's input switches, as the sequencer has it. Both decks start in the reset and sampling state, warm up for three periods and then spend one period on each of eight cases:

| case | input (V) | reference | residue (V) | used for |
|---|---|---|---|---|
| 0 | 0 | D = +1 | -0.45 | reference gain |
| 1 | +0.25 | mid | +0.475 | input gain, OTA gain |
| 2 | 0 | D = +1 | -0.45 | memory (case 0 after a residue of the other sign) |
| 3 | -0.25 | mid | -0.475 | input gain, OTA gain |
| 4 | 0 | D = -1 | +0.45 | reference gain |
| 5, 6 | +0.125, -0.125 | mid | +0.2375, -0.2375 | OTA gain |
| 7 | 0 | mid | 0 | output offset |

The residue is read as the charge that the next stage holds, and the stage's own input as the charge that it holds itself. Both are read 0.5 ns after the summing-node switches open, before the input switches open, because that charge is what the summing node carries into the amplify phase. Both gains are taken against the stage's own held input. In stage B's deck the source is stage A, so the held input of stage B lies within a few millivolts of the planned one rather than exactly on it.

The OTA's incremental gain between neighbouring mid-level outputs comes from the summing-node error of the same run, as in ota_gain, and gives the model its gain against output swing. A second comparator on the same clock sees a 6 mV differential ramp and gives the comparator threshold at the corner (no mismatch, so this is the systematic part alone). A third sees a 300 mV ramp on the same timing, in steps of 26 mV. Its reading is used only when the threshold lies off the fine ramp, and is then good to 13 mV. This matters for a comparator far out of balance, which would otherwise stop the run with a failed measure instead of giving the model a threshold and the bench a figure. When both probes read, they must agree within one coarse step, and a threshold off the coarse ramp as well still fails the run.

adc_trim runs both decks after its converter runs and prints radix_error_pct, the worst stage's distance between its radix from major-carry jumps and the model's equivalent radix, in percent.

## Radix against the transistors

The decks used to read the held charges 1.95 ns after the summing-node switches opened, when the input switches had opened too. At that instant the bottom plates float, and part of the input switches' channel charge sits on them. Both halves of the transmission gate release more charge the higher the input, so the reading grew with the signal. Against the output that the stage drove 1 ns before, the next stage's reading came out 0.235% high at ss_cold, 0.367% at tt and 0.503% at ff_hot. The stage under test sampled from the 1 kOhm source, where its own reading was raised by a different amount. The input gain is the ratio of the two readings, so the model's radix took up their difference, which moves with the corner and with temperature. The summing node's charge, which the amplify phase passes on, is not moved by the input switches at all.

The transistor radices below are from adc_trim's major-carry jumps (r_A and r_B), from the CI run of commit f9fe78d at the three sign-off corners (on the stage before its cascode bias moved to an IR drop) and from the design review at tt and 85 C. The model's radices are from the stage decks at the same corner, first with the old reading and stage A's terms for both stages, then with the present reading and each stage's own run.

| condition | transistors r_A, r_B | old reading, one stage | present reading, r_A, r_B | worst distance (old, present) |
|---|---|---|---|---|
| tt | 1.89337, 1.89362 | 1.89315 | 1.89342, 1.89338 | 0.025%, 0.013% |
| ss_cold | 1.89419, 1.89417 | 1.89507 | 1.89400, 1.89400 | 0.047%, 0.010% |
| ff_hot | 1.89192, 1.89202 | 1.89037 | 1.89196, 1.89211 | 0.087%, 0.005% |
| tt, 85 C | 1.89296, 1.89322 | | 1.89307, 1.89300 | 0.012% |

With the present decks, `signoff sim signoff/cyclic_adc.toml adc_trim --corner ff_hot` printed radix_error_pct = 0.0048 against 0.0874 before, from the same transistor radices. From 27 C to 85 C at tt the present model's radices fall by 183 and 201 ppm, against 217 and 211 ppm for the transistors (566 ppm with the old reading). Two other differences between the block runs and the converter were tried with the old reading. With the reference switches closing 1.6 ns after the amplify switches, as the sequencer's taps give, in place of 5 ns, the input gain moved by less than 1e-6 at ss_cold and ff_hot. Stage B's own source and load moved its input gain by -287, -373 and +405 ppm from stage A's at tt, ss_cold and ff_hot with the old reading, and by -133, -23 and -81 ppm with the present one.

## Noise

Every sampling leaves kT/C on both sides of the 38 units of 52 fF (64 uV rms differential at 27 C). Each amplification adds the stage's own noise in the amplify phase, which benches/ota_noise.sp estimates at the corner for both stages. The model bench and the trim bench run it beside the stage decks, and it takes 10 to 18 CPU-seconds.

The deck holds each extracted stage in its amplify phase with decision 1 and a residue of zero. Cf is flipped around the OTA, Cs sits on the references, and the residue is loaded as in the stage decks: stage A's by stage B sampling and by comparator B in reset, stage B's through the selector's closed TR switches by stage A and comparator A. Each stage has its own reference and VCM resistors, so that neither stage's noise reaches the other. Two .noise runs from 100 Hz (about the tone record's lowest bin) to 10 GHz give the density of the differential charge that the next stage holds, source by source. The model integrates every source except those of the next stage and, for stage B, of the TR switches, because they make up the next stage's sampling noise, which the model already counts as kT/C. The result is the noise that each amplification adds to the residue. The model bench prints it referred to the stage's held input (divided by the input gain) as ota_noise_uv_a and ota_noise_uv_b, the figure that the architecture budgets at 60 uV, and the left-out part as next_stage_noise_uv_a and next_stage_noise_uv_b.

The figure is an estimate. It is a linear .noise at the amplify phase's operating point, not the noise of the switched-capacitor stage with its folding and sampling, for which ngspice has no periodic analysis. The summing nodes and CMC have no DC path in this phase, so the deck holds them through noiseless 10 MOhm resistors at the levels of the stage's own reset and CMFB references. Below about 16 kHz these resistors lower the noise gain, so part of the OTA's flicker noise is left out. With 100 MOhm the figure rose by 1.4% on the schematic at tt, but leakage moved the output common mode by 30 mV. The noise is drawn from numpy's generator with fixed seeds.

On the extracted stage at tt, before its cascode bias moved to an IR drop, the input pair gave 100 uV at the residue, the folding sinks 57 uV, the first stage's PMOS loads 50 uV, the zero resistors 48 uV and the output drivers 41 uV, from the spectrum with each source placed by its terminals in the merged netlist. The amplify-phase noise is 0.9 to 1.5 times the 60 uV of the budget, and it is mostly thermal noise of the OTA over the closed loop's bandwidth.

| corner | ota_noise_uv_a, ota_noise_uv_b (uV, referred to the input) | residue_noise_uv_a, residue_noise_uv_b (uV, with kT/C) | next_stage_noise_uv_a, next_stage_noise_uv_b (uV) |
|---|---|---|---|
| tt | 77.1, 73.7 | 159.9, 154.1 | 49.0, 52.7 |
| ss_cold | 61.3, 56.4 | 129.5, 121.3 | 52.7, 55.0 |
| ff_hot | 90.6, 87.6 | 185.8, 180.4 | 54.4, 57.9 |
| ff_hot at 1.14 V | 90.1, 86.4 | 184.8, 178.3 | 55.4, 60.0 |

## Model bench

`signoff sim signoff/cyclic_adc.toml model --corner CORNER` repeats what production test does to a part of that corner. Test trims every part once at 27 C and 1.2 V and stores the words in fuses, so the bench runs the two stage decks and the noise deck twice, once at the corner and once on a header for the test condition. That header is the corner's own with only .temp and .param vdd changed, so process, resistors and capacitors stay at the corner's. At tt the corner is the test condition, and one set of runs serves both.

The bench calibrates on the test condition's model. Each of the four forcings takes FRAMES_PER_FORCING (256, from model/engine.py) frames of 20 decisions, each with its own sampling and amplify noise, and each major-carry jump is the mean over those frames. The radices go into 16-bit trim words, and the model of the corner converts a -1 dBFS coherent tone of 409 cycles in 4,096 samples (49.9 kHz at 500 kS/s) into 13-bit codes of 14 decisions with those words. This is repeated for 16 fixed seeds, each of which draws new calibration and record noise.

| figure | meaning |
|---|---|
| sndr_db | worst SNDR of the 16 seeds, for sndr_trimmed |
| sndr_median_db | median SNDR of the 16 seeds |
| sndr_untrimmed_db | SNDR at the corner with both radices at 1.9 |
| radix_drift_ppm | worst stage's equivalent radix at the corner against the test condition's, unsigned |
| radix_noise_ppm | worst stage's rms distance of the 16 trimmed radices from a trim on noiseless frames |
| r_a_model, r_b_model | equivalent radices at the corner |
| r_a_test, r_b_test | equivalent radices at the test condition |
| spice_cpu_seconds | CPU time of the ngspice runs |

| corner | r_A, r_B at the corner | radix_drift_ppm | radix_noise_ppm | sndr_db | sndr_median_db | sndr_untrimmed_db |
|---|---|---|---|---|---|---|
| tt | 1.89623, 1.89614 | 0.0 | 40.9 | 67.710 | 67.917 | 59.737 |
| ss_cold | 1.89660, 1.89652 | 59.6 | 37.7 | 69.132 | 69.295 | 60.717 |
| ff_hot | 1.89514, 1.89525 | 306.0 | 40.5 | 66.295 | 66.485 | 57.844 |
| ff_hot at 1.14 V | 1.89498, 1.89501 | 393.3 | 40.5 | 66.038 | 66.209 | 57.523 |

The rows are from the model bench in the CI run of commit 0cfc5a5, on the extracted stage; the last row is sndr_trimmed_low_supply's run, ff_hot with the supply at 1.14 V. The 256 frames matter. Replayed on the ff_hot runs of the stage before its cascode bias moved to an IR drop with one frame per forcing, the trimmed radices spread by 661 ppm and the 16 seeds gave 63.64 to 66.97 dB, six of them below 66 dB. With 256 frames the spread is 44 ppm and the seeds give 66.18 to 66.65 dB. A noiseless trim on the corner's own model gave 66.64 dB there, so the drift from the test condition cost up to about 0.4 dB at ff_hot.

Each condition takes about 150 to 190 CPU-seconds of ngspice (52 to 62 for stage A, 76 to 100 for stage B and 10 to 18 for the noise), and the 16 trims and records take a few seconds of Python. The three runs of a condition run side by side. The whole bench took 189 CPU-seconds at tt, where one condition serves, 357 at ff_hot, 299 at ff_hot with 1.14 V and 374 at ss_cold in the CI run of commit 0cfc5a5, against 64 at tt and 67 at ff_hot when it ran stage A's deck alone at the corner.

## Proof

benches/proof.py repeats the published case of Section 3 of the same paper: two stages, nominal radix 1.95, 40 dB loop gain and 1% capacitor mismatch. The paper's closed-form radices come out exactly with Cs/Cf of 0.94 for the first stage and 0.96 for the second (0.95 less and plus 1% of Cf) and 1 + delta = 0.99, that is delta = -1/T for a loop gain T of 100. We place the mismatch in this way. The calibration starts both radices at 1.95 and runs 1,024 updates with a step of 2^-20 on frames of 24 decisions, one noiseless frame per forcing, with the comparators at zero threshold. Frames of 20 decisions quantize each jump too coarsely and leave r_B about 8 ppm off, and 22 decisions give 1.4 ppm.

| radix | closed form (paper) | extracted (paper, 128 iterations) | closed form (ours) | extracted (ours, `signoff sim signoff/cyclic_adc.toml proof`) |
|---|---|---|---|---|
| first stage | 1.899975 | 1.899969 | 1.8999750 | 1.8999743 |
| second stage | 1.961464 | 1.961468 | 1.9614638 | 1.9614658 |

The largest difference is 1.9 ppm (radix_error_ppm), against 6 ppm in the paper's own extraction.
