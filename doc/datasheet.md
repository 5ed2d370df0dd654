# Cyclic radix trim: datasheet

Cyclic radix trim is a 12-bit, 500 kS/s cyclic ADC hard macro for a sensor-interface chip on IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V analog rail). Two identical flip-over MDAC stages pass the residue back and forth and resolve one bit in every 125 ns half-cycle of a 4 MHz clock, 14 raw decisions a conversion. The stages have a nominal radix of 1.9, so the comparators and OTAs may be off by about 25 mV without a missing decision. The logic block cyc_digital weights the raw bits by running products of the two stages' equivalent radices, which production test measures once from major-carry jumps and stores in fuses as two 16-bit trim words.

The macro is delivered as hand-written SPICE for every analog block, a drawn and extracted MDAC stage (layout/cyc_mdac.py), a sequencer of sg13g2_stdcell gates, and synthesisable SystemVerilog for the logic (rtl/cyc_digital.sv).

## Pins

Converter (cyc_adc):

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | analog rail, 1.14 to 1.26 V |
| INP, INN | input | differential input, 1.0 Vpp full scale around VCM, from up to 1 kOhm a leg |
| VREFP, VREFN | input | references, 0.85 V and 0.35 V |
| VCM | input | common mode, 0.6 V |
| CLK | input | 4 MHz clock |
| RST_N | input | reset, active low; clears the frame counter and the decision latches at once while the phases keep running, and is released on the clock through a synchroniser |
| CAL | input | calibration frame: stage A samples VCM on both plates, 20 decisions |
| FORCE_SEL | input | forced bit in a calibration frame: low for bit 1, high for bit 2 |
| FORCE_VAL | input | value of the forced bit |
| DOUT_A | output | decisions of stage A (D1, D3, ...), each held for a cycle, sampled on the rising edge |
| DOUT_B | output | decisions of stage B (D2, D4, ...), each held for a cycle, sampled on the falling edge |
| SOC | output | high for the cycle in which DOUT_A carries D1 |

Logic (cyc_digital), on the same 4 MHz clock:

| port | direction | function |
|---|---|---|
| clk, rst_n | input | clock and asynchronous reset |
| dout_a, dout_b, soc | input | from the converter's pins of the same names |
| trim_a[15:0], trim_b[15:0] | input | trim words from the fuses, radix = 1 + word / 2^16 |
| cal_start | input | starts a calibration |
| raw[13:0], raw_valid | output | the 14 decisions of a normal frame, D1 in bit 13, valid for one cycle |
| code[12:0], over_range | output | the 13-bit output code and its saturation flag |
| cal, force_sel, force_val | output | drive the converter's CAL, FORCE_SEL and FORCE_VAL during a calibration |
| ra_a[15:0], ra_b[15:0], cal_done | output | measured trim words, valid while cal_done is high |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.14 | 1.2 | 1.26 | V |
| temperature | -40 | 27 | 85 | C |
| clock | | 4 | | MHz |
| sample rate (8 clock cycles a conversion) | | 500 | | kS/s |
| input, differential | -0.5 | | 0.5 | V |
| VREFP, VREFN, VCM, each from a buffer of up to 22.5 Ohm with the package, and 10 pF of decoupling at the macro | | 0.85, 0.35, 0.6 | | V |
| source impedance of each input leg | | | 1 | kOhm |
| load on DOUT_A, DOUT_B and SOC | | | 200 | fF |

## Conversion

After RST_N rises, a flop clocked just after the next falling clock edge takes the release, and the first frame's tracking starts on the seventh rising edge after that falling edge, whatever the phase of RST_N. The cycles before it belong to no frame, and SOC stays low through them. The converter takes CAL, FORCE_SEL and FORCE_VAL as a frame's tracking starts, so the first frame is a calibration frame if CAL is high then, and a normal frame otherwise. A normal frame takes 8 clock cycles (16 phases of 125 ns). Stage A tracks the input for three phases, and comparator A gives D1 as the first phase ends. From then on the stages take turns: the one that samples hands its comparator's decision to the one that amplifies next. A calibration frame takes 11 cycles and gives 20 decisions. DOUT_A changes about 3 ns after a falling clock edge and DOUT_B after a rising edge, so each is sampled in the middle of its window.

The output code of a frame of N decisions is

    D_out = D_N + D_(N-1) r_A + D_(N-2) r_A r_B + ... + D_1 r_A^a r_B^b

in which every weight is the running product of the radices of the stages that amplified the bits below it. cyc_digital scales D_out of a normal frame to 13 bits (8192 over the sum of the 14 weights), rounds it and saturates it to 0 and 8191 with over_range. Linearity is stated in 12-bit LSB of 1.0 V / 4096 = 244 uV.

## Trim procedure

Production test runs the calibration once a part, at 27 C and 1.2 V, through cyc_digital:

1. Power the macro up with RST_N low and the clock running, and keep it so for at least 2 us, so that the references, the bias and the common-mode feedback settle. Release RST_N.
2. Raise cal_start. On the edge where the next frame completes, cyc_digital drives CAL high with FORCE_SEL low and FORCE_VAL high. The converter takes its frame inputs when a frame's tracking starts, so every change of the three pins takes effect one frame later, and cyc_digital changes them only on the edge where a frame completes.
3. cyc_digital takes 256 calibration frames of 20 decisions for each forcing, in this order: bit 1 forced to 1, bit 1 forced to 0, bit 2 forced to 1, bit 2 forced to 0. It accepts only a frame that was taken with the current forcing and carries its forced value, so the one frame already under way when the forcing changes is dropped, and so is a frame that SOC starts again. For each forced bit and each decision it keeps the count of ones in the forced-1 frames minus the count in the forced-0 frames. Once all 1,024 frames are in, it drives CAL, FORCE_SEL and FORCE_VAL low again.
4. The major-carry jump of a bit, D_out(forced 1) - D_out(forced 0) with bit 1 left out of both codes when bit 2 is forced, is linear in the decisions, so its mean over the frames is the counts weighted by the running products of the radices and divided by 256. Starting from radices of 1.9, cyc_digital updates r_A from bit 1 and r_B from bit 2 in turn, r[n+1] = r[n] - 2^-20 (mcj[n] - 1), 1,024 times in all, with 24 fractional bits and the jump in units of the weight of D20. The counts are kept and reused for every update.
5. It presents the trim words (r - 1) 2^16 on ra_a and ra_b and raises cal_done, 507,952 clock cycles (127 ms at 4 MHz) after a request that comes in the middle of a normal frame: about 11,300 cycles of calibration frames and 496,600 of updates (the trim run of `make trim` in Icarus).
6. Test writes ra_a and ra_b into the fuses. In operation the fuses drive trim_a and trim_b. cyc_digital rebuilds its 14 code weights within about 800 cycles of reset or of a change of the words, into a second set, and takes the new set between two frames, so every code is weighted wholly by the old words or wholly by the new.

Averaging over 256 frames keeps the trimmed radices within about 41 ppm rms of a noiseless trim at every sign-off corner, where one frame a forcing left them 450 to 620 ppm off at ff_hot. The words serve the whole temperature and supply range. The stages' radix drifts from the test condition by up to 393 ppm in the model, at fast transistors, 85 C and 1.14 V, and SNDR after one trim is lowest there, 66.04 dB against the 66 dB limit (Performance). If no frame completes (no SOC, or DOUT stuck), cal_done never rises. `make trim` runs the same procedure with the logic in Icarus on the model of the test condition at each process and passive corner, and measures SNDR at the corner.

## Performance

Every figure below comes from the CI run of the commit named under the table, from the bench that each row names, unless a row names another command. "Extracted" means the MDAC stage's drawn layout with its extracted wiring, "schematic" a block's SPICE with estimated wire loads, and "model" the Python model built from block runs of the extracted stage at the same corner. A limit is the specification's, except the sequencer's, which are the project's own.

| figure | bench | source | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| DC error from the best-fit line, eight inputs (LSB) | adc_trim | transistors, extracted stage | at most 2 | 0.4027 | 0.3653 | 0.3590 |
| power (mW) | adc_trim | transistors, extracted stage | at most 1.1 at tt | 0.975 | 0.582 | 1.503 |
| radix, model against major-carry jumps, worst stage (%) | adc_trim | model and transistors | at most 0.1 | 0.0217 | 0.0159 | 0.0073 |
| SNDR after one production trim at 27 C and 1.2 V, -1 dBFS tone near fs/10, worst of 16 seeds (dB) | model | model | at least 66 | 67.71 | 69.13 | 66.30, 66.04 at 1.14 V |
| the same, median of the 16 seeds (dB) | model | model | | 67.92 | 69.30 | 66.49, 66.21 at 1.14 V |
| radix drift from 27 C and 1.2 V, worst stage (ppm) | model | model | | 0 | 60 | 306, 393 at 1.14 V |
| SNDR with both radices at 1.9 (dB) | model | model | printed | 59.74 | 60.72 | 57.84 |
| OTA noise in the amplify phase, stage A and B, referred to the input (uV) | model | model, .noise of the extracted stage | | 77.1, 73.7 | 61.3, 56.4 | 90.6, 87.6 |
| published proof case, radix error (ppm) | proof | model | at most 10 | 1.93 | | |
| residue settling at the end of the 125 ns amplify phase, worst of both loading paths (uV) | settle | extracted | at most 120 | 15.9 | 40.8 | 24.7 |
| residue settling at 1 MS/s (uV, stretch) | settle_fast | extracted | at most 120 | 347.5 | 6651 | 138.5 |
| lowest OTA DC gain over the 1.0 V swing (dB) | ota_gain | extracted | at least 66 | 77.4 | 70.9 | 70.7 |
| phase margin in the amplify-phase network, worst of both loading paths (deg) | ota_loop | extracted | at least 60 | 74.0 | 71.8 | 72.1 |
| unity-gain frequency of that loop (MHz) | ota_loop | extracted | | 21.2 | 15.7 | 26.5 |
| output common mode 2 us after power-up (mV) | cmfb_start | extracted | at most 20 | 5.48 | 1.74 | 11.73 |
| bias current after supply ramps (%) | bias_start | schematic | at most 5 | 0.0001 | 0 | 0 |
| comparator offset, sigma of 30 samples (mV) | comp_offset | schematic | at most 6 | 3.49 | | |
| phase non-overlap (ns) | seq_timing | schematic | at least 1.5 | 2.090 | 2.325 | 1.899 |
| bottom-plate lead (ns) | seq_timing | schematic | at least 0.5 | 1.058 | 1.131 | 0.951 |
| decision to reference switch (ns) | seq_timing | schematic | at most 5 | 2.072 | 2.512 | 1.753 |
| logic bench failures, unknown outputs after reset | rtl | RTL | 0 | 0, 0 | | |
| route violations, worst setup and hold slack (ns) | flow | layout of cyc_digital, slow and fast corners | 0, at least 0, at least 0 | 0, 73.68, 0.097 | | |

The table is the CI run of commit 0cfc5a5 (`.ci/run` on a clean clone), which ended SIGNOFF PASS. The figures at 1.14 V are ff_hot's process, passives and temperature with the supply at 1.14 V, the project's row sndr_trimmed_low_supply. That is the lowest SNDR after one trim of the twelve crossings of process, -40 and 85 C, and 1.14 and 1.26 V (doc/crossings.md). The trim words that the converter measured on itself at tt were 58723 and 58756 (r_A = 1.89605, r_B = 1.89655). At the crossings outside CI, the converter also converted at ss_hot (0.42 LSB) and ff_hot_low (0.36 LSB) with every frame marked, on the stage before its cascode bias moved to an IR drop (doc/crossings.md).

Not met yet: the typical SNDR stretch row (67.71 dB against 68), the 1 MS/s stretch row, the stage's 1 mV offset aim (1.30 mV sigma at tt), the model's radix drift against the transistors' from 27 C to 85 C, and the aim of 150 ppm of radix drift over supply and temperature (393 ppm at fast transistors, 85 C and 1.14 V). `signoff/pending` lists each with its figure.

## Curves

![Spectra before and after trim](spectrum.png)

The model's tone record at ff_hot, with both radices at 1.9 and with the words that cyc_digital measured in one production trim at 27 C and 1.2 V (`make trim`, then `python3 plots/spectrum.py`, on the decks and model code of commit 0cfc5a5).

![DC error of the transistor converter](dc_error.png)

Error of the eight DC inputs of adc_trim from their best-fit line at each corner, in 12-bit LSB, with the radices that the converter measured on itself (`python3 plots/dc_error.py`, from the logs of the CI run of commit 0cfc5a5).

![Residue settling](settling.png)

Residue error of each case of the settle bench at the end of the 125 ns amplify phase, on the extracted stage, into stage B and through the input selector into stage A (`python3 plots/settling.py`, from the same CI run).

![Layout of the MDAC stage](cyc_mdac_layout.png)

The drawn MDAC stage, 66,748 um2 (`make layout-png`).
