# Crossings

The three sign-off corners pair slow transistors with cold, low supply and worst-case passives, and fast transistors with hot, high supply and best-case passives (ss_cold, ff_hot, with tt between). A block can also fail where the specification's ranges cross the other way: supply 1.14 to 1.26 V, -40 to 85 C, MOS corners tt ss ff sf fs, and passives (res, cap, hbt) typical, bcs or wcs. We run each block's shortest testbench once at the nine crossings below, outside CI. The stage's benches (settle, ota_gain, ota_loop, cmfb_start) were run again on the extracted netlist of the drawn stage with its IR-referenced cascode bias (commit 0cfc5a5), with settle and ota_loop carrying both loading paths. comp_offset and bias_start ran on the same blocks as now. seq_timing's column is from the sequencer before its reset synchroniser.

## Crossings

| crossing | MOS | supply (V) | temperature (C) | passives | case |
|---|---|---|---|---|---|
| ss_hot | ss | 1.14 | 85 | wcs | slow and hot |
| ss_bcs | ss | 1.14 | -40 | bcs | slow transistors, best-case passives |
| ff_cold | ff | 1.26 | -40 | bcs | fast and cold |
| ff_hot_low | ff | 1.14 | 85 | bcs | fast and hot at low supply |
| ff_wcs | ff | 1.14 | 85 | wcs | fast transistors, worst-case passives |
| sf_cold | sf | 1.14 | -40 | typical | slow NMOS, fast PMOS |
| sf_hot | sf | 1.14 | 85 | typical | slow NMOS, fast PMOS |
| fs_cold | fs | 1.14 | -40 | typical | fast NMOS, slow PMOS |
| fs_hot | fs | 1.14 | 85 | typical | fast NMOS, slow PMOS |

ss_hot keeps the passives of ss_cold, and ff_cold and ff_hot_low keep those of ff_hot, so each differs from its sign-off corner in temperature or supply alone. The two passive crossings turn the passives over instead, each at the temperature and supply that we expect to hurt it most:

- ss_bcs is ss_cold with best-case passives. The bias is a constant-gm reference on rppd, so the low resistance raises every bias current, and slow transistors then need the most gate drive from the lowest supply while cold raises their threshold further. The low MIM capacitance also leaves the least Miller and load capacitance against a slow output stage.
- ff_wcs is ff_hot_low with worst-case passives. The high resistance gives the lowest bias current and gm, the high MIM capacitance the heaviest load, and rppd's positive temperature coefficient (170 ppm/K) lowers gm further when hot, where the OTA's gain is also lowest. Low supply leaves the least output swing.

The skewed corners use typical passives, because the NMOS-PMOS skew is what they add, and 1.14 V, where the CMOS switches conduct least at mid-rail. The hbt corner is set with the other passives, but the design contains no HBT. No case was dropped, since the whole sweep takes about 190 CPU-minutes, a little over an hour on three cores.

## Running

`make crossings` runs every bench at every crossing, three single-thread runs at a time with the fixed default seed, and prints the figures. A run that has finished is not repeated. The configuration, crossings/crossings.toml, declares the crossing corners with the cells, benches, options and reference levels (VREFP 0.85 V, VREFN 0.35 V, VCM 0.6 V) of signoff/cyclic_adc.toml. It has no rows and includes no locked limits, because included files cannot drop the sign-off corners, and adc_trim would then run at every crossing. It is kept out of signoff/ so that CI, which runs `signoff run` on each configuration there, never judges it.

The benches are settle, ota_gain and ota_loop for the stage (cyc_mdac with cyc_ota), cmfb_start, bias_start, comp_offset without mismatch for the comparator's threshold and decision time, and seq_timing. Three more runs cover the sequencer's reset and the whole converter (see Reset release and the whole converter). seq_reset sweeps the release of RST_N at the three sign-off corners, ss_hot and ff_hot_low, and seq_states starts the frame counter in each of its states at tt. adc_trim runs at ss_hot and ff_hot_low, one corner at a time after the other runs, because each of its runs uses two ngspice processes. The configuration copies tt, ss_cold and ff_hot for the sweep. tolerance is not run here.

## Results

Every figure in the column of crossing C and the row of bench B was printed by

    signoff sim crossings/crossings.toml B --corner C -j 1 --out build/crossings/B/C

A figure that misses its row is in bold.

| bench | figure | limit (row) | ss_hot | ss_bcs | ff_cold | ff_hot_low | ff_wcs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| settle | error_uv (uV), worst of both paths | at most 120 (residue_settling) | 24.4 | 14.9 | 16.0 | 21.5 | 18.8 | 8.2 | 13.5 | 20.6 | 18.7 |
| settle | error_into_b_uv, error_into_a_uv (uV) | none | 12.2, 24.4 | 7.6, 14.9 | 10.0, 16.0 | 21.5, 18.6 | 13.3, 18.8 | 5.2, 8.2 | 13.5, 10.8 | 13.0, 20.6 | 7.2, 18.7 |
| ota_gain | min_gain_db (dB) | at least 66 (ota_dc_gain) | 74.9 | 79.3 | 79.3 | 69.6 | 71.9 | 78.9 | 72.4 | 79.1 | 73.0 |
| ota_loop | phase_margin_deg (deg), worst of both paths | at least 60 (ota_phase_margin) | 75.2 | 65.3 | 71.8 | 71.9 | 77.8 | 74.3 | 74.2 | 73.1 | 73.8 |
| ota_loop | ugf_mhz (MHz) | none | 16.5 | 20.2 | 27.4 | 24.4 | 19.6 | 20.0 | 20.2 | 20.2 | 20.1 |
| ota_loop | cm_phase_margin_deg (deg) | none | 73.3 | 61.7 | 71.5 | 69.4 | 76.6 | 71.8 | 71.9 | 72.4 | 72.4 |
| cmfb_start | cm_error_mv (mV) | at most 20 (cmfb_startup) | 5.97 | 1.02 | 8.49 | 10.41 | 9.32 | 4.89 | 8.75 | 1.90 | 5.83 |
| bias_start | current_error_pct (%) | at most 5 (bias_startup) | 0 | 0 | 0 | 0 | 0.0001 | 0.0004 | 0 | 0 | 0 |
| bias_start | ibias_ua (uA) | none | 10.25 | 8.15 | 9.22 | 13.92 | 10.89 | 7.51 | 11.98 | 7.41 | 11.79 |
| comp_offset | offset_mv (mV) | none | -0.078 | -0.082 | -0.086 | -0.082 | -0.082 | -0.084 | -0.080 | -0.084 | -0.080 |
| comp_offset | delay_ns (ns) | none | 1.08 | 0.86 | 0.56 | 0.81 | 0.81 | 0.76 | 0.93 | 0.73 | 0.93 |
| seq_timing | nonoverlap_ns (ns) | at least 1.5 (phase_nonoverlap) | 2.812 | 2.338 | 1.521 | 2.187 | 2.136 | 2.047 | 2.467 | 2.021 | 2.475 |
| seq_timing | sr_lead_ns (ns) | at least 0.5 (bottom_plate_lead) | 0.903 | 0.721 | **0.482**, 0.743 after the fix | 0.699 | 0.694 | 0.656 | 0.806 | 0.623 | 0.783 |
| seq_timing | ref_delay_ns (ns) | at most 5 (decision_to_reference) | 2.768 | 2.325 | 1.400 | 1.956 | 1.909 | 1.963 | 2.301 | 1.997 | 2.343 |
| seq_timing | errors | 0 (sequencer_errors) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

settle's first path is the stage driving a copy of itself and comparator B, as stage A drives stage B. Its second path drives the input selector's TR switches into a copy of the stage and comparator A, as stage B drives stage A. Each path has references and switch drivers of its own, and the held charge is read before the loading stage's input switches open (design notes). ota_loop probes both paths in the same AC runs. The path into stage A settles more slowly at most crossings, because the TR switch sits in series with the loading stage's sampling capacitors inside the OTA's loop.

At ff_wcs, seq_timing stopped with "timestep too small" at 1.64 us (on a node of the testbench's reset buffer) under the configuration's default options. Its figures at ff_wcs come from the same command with `-D options="method=gear reltol=1e-4"`, which `make crossings` passes for that run alone.

Without mismatch the comparator's threshold is within 0.09 mV of zero at every crossing. Its decision time for 1 mV beyond the threshold is at most 1.08 ns (ss_hot), well inside the nine taps (about 3 ns) after which the sequencer's decision latch shuts. The bias current spans 7.4 to 13.9 uA, against 9.95 uA at tt, and the stage still settles and keeps its gain over that span.

## SNDR after one trim over supply and temperature

Production test trims every part once, at 27 C and 1.2 V, so the crossings that matter for SNDR are those of supply and temperature on each process. `make model-crossings` runs the model bench at the twelve crossings of tt, ss and ff (each with its sign-off corner's passives), -40 and 85 C, and 1.14 and 1.26 V, three at a time. Each run trims on the model of 27 C and 1.2 V and converts the tone at the crossing, and prints the worst of 16 seeds (the sndr_trimmed figure) and the worst stage's radix drift.

| process | temperature (C) | supply (V) | sndr_db, worst of 16 (dB) | median (dB) | radix drift (ppm) |
|---|---|---|---|---|---|
| tt | -40 | 1.14 | 68.706 | 68.953 | 84.4 |
| tt | -40 | 1.26 | 68.689 | 68.856 | 123.2 |
| tt | 85 | 1.14 | 66.807 | 66.991 | 206.0 |
| tt | 85 | 1.26 | 66.917 | 67.070 | 145.2 |
| ss | -40 | 1.14 | 69.132 | 69.295 | 59.6 |
| ss | -40 | 1.26 | 69.057 | 69.207 | 73.2 |
| ss | 85 | 1.14 | 67.180 | 67.350 | 174.1 |
| ss | 85 | 1.26 | 67.194 | 67.400 | 89.0 |
| ff | -40 | 1.14 | 68.391 | 68.569 | 132.5 |
| ff | -40 | 1.26 | 68.289 | 68.477 | 205.0 |
| ff | 85 | 1.14 | 66.038 | 66.209 | 393.3 |
| ff | 85 | 1.26 | 66.295 | 66.485 | 306.0 |

The row of process P, temperature T and supply V comes from `signoff sim signoff/cyclic_adc.toml model --corner C --at temp=T --at vdd=V`, with C the sign-off corner of that process, on commit 0cfc5a5. ss at -40 C and 1.14 V is ss_cold and ff at 85 C and 1.26 V is ff_hot. Fast transistors at 85 C and 1.14 V are the worst crossing, and signoff/cyclic_adc.toml holds them to 66 dB in the project's row sndr_trimmed_low_supply. There the OTA's gain over the swing is lowest of the twelve. The radix drift left there is the OTA's gain falling with temperature (design notes).

## Open items and repairs

The lead at ff_cold was mended in the sequencer, and the CMFB's common mode at ff_cold is closed on the drawn stage.

**CMFB common mode at ff_cold (closed).** On the schematic stage before the OTA was resized for noise, cmfb_start read 30.9 mV against the 20 mV of cmfb_startup at ff_cold. The start-up itself worked, since the starts from VDD, from VSS and from the supply ramp ended within 0.8 mV of each other. The switched-capacitor CMFB holds the output common mode at VCM + (CMC - VB), so any gap between the replica level VB in cyc_ota and the CMC that the tail really needs reaches the output one to one, and cold and high supply each widened the gap. The OTA resized for noise moved the tail's balance ("Design notes", OTA noise above its budget), and on the drawn stage ff_cold now reads 8.49 mV (`signoff sim crossings/crossings.toml cmfb_start --corner ff_cold -j 1 --out build/crossings/cmfb_start/ff_cold`). The IR-referenced cascode bias lowered the output common mode by a few millivolts, and the worst crossing is now ff_hot_low at 10.41 mV.

**Phase margin at ss_bcs.** The drawn stage keeps 65.3 degrees at ss_bcs (61.7 in common mode), against 81.8 on the schematic stage before the OTA was resized for noise. It meets the 60 degrees of ota_phase_margin, but it is the thinnest margin of the stage at any crossing, because the low MIM capacitance at best-case passives lightens the Miller capacitors against a slow output stage.

**Bottom-plate lead at ff_cold (mended).** seq_timing read sr_lead_ns = 0.482 ns against the 0.5 ns of bottom_plate_lead, with phase_nonoverlap at 1.521 ns, only 0.021 ns above its 1.5 ns. Both margins are counted in dlygate4sd3 taps of the clock delay line (SR from t0, SI from t2, six taps of non-overlap), and the taps are shortest when fast, cold and at 1.26 V. ff_hot is the fastest sign-off corner but is hot, so it does not show this. cyc_seq now has a third tap between t0 and t2. Every later tap moves with it, so the non-overlap and the decision-to-reference time stay as they were. After the change, `signoff sim crossings/crossings.toml seq_timing --corner ff_cold` gave sr_lead_ns = 0.743, nonoverlap_ns = 1.518, ref_delay_ns = 1.400 and no errors. The non-overlap at this crossing is met by 18 ps, so it is the sequencer's tightest margin. The other columns of seq_timing are from the sequencer before the change.

## Reset release and the whole converter

cyc_seq releases its reset through a synchroniser. RST_N asserts the reset at once, but a flop clocked by the fall of t12 (the tap that clocks the frame counter and p01) takes its release. Every flop then leaves reset about 120 ns before its next clock edge, and every latch with a reset is shut at that moment. The release is taken at the first fall of t12 after RST_N has risen, about 5 ns after a falling clock edge, and tracking starts on the seventh rising edge after that falling edge. For example, the trim bench's forced run raises RST_N at 0.4325 us, in the middle of a low clock phase. The fall of t12 after the falling edge at 0.625 us takes it, and the first tracking starts at 2.25 us. A release within a few nanoseconds of the fall of t12 can be taken one cycle either way, so the benches keep their releases at least 15 ns (trim bench) or 7.8 ns (sweep) from it.

Before the synchroniser, RST_N went straight to the flops. At ss_hot the trim bench released it while t12 was high, and in one run the counter and p01 left their reset values with no edge of t12, while the same deck cut short kept them. The first case put every later frame four cycles after the schedule.

The counter's trk now decodes feed, s1 and s0, so it also fires in the all-zero state, where the LFSR would otherwise stay for good. From that state and the four other states outside the sequence (1, 2, 4 and 8), the counter is back in sequence within four cycles.

### Sweep of the reset release

seq_reset releases RST_N at 16 instants 15.625 ns apart over one clock period, one sequencer run each, in normal frames. It reads SOC at every rising edge up to 2.76 us (phase boundary 22). Every instant lies between two falls of t12 (the first 7.8 ns after one, the last 7.8 ns before the next), so every run must mark the frame whose D1 cycle starts at boundary 20 and no other edge. The runs stop there to keep the sweep short, since the frames after the first follow from the counter alone, which seq_timing and seq_states cover.

| corner | frames marked | SOC errors | CPU-minutes |
|---|---|---|---|
| tt | 16 of 16 | 0 | 26.8 |
| ss_cold | 16 of 16 | 0 | not timed |
| ff_hot | 16 of 16 | 0 | not timed |
| ss_hot | 16 of 16 | 0 | not timed |
| ff_hot_low | 16 of 16 | 0 | not timed |

The row of corner C comes from `make build/crossings/seq_reset/C.log`, which runs `signoff sim crossings/crossings.toml seq_reset --corner C -j 1 --out build/crossings/seq_reset/C`. The four other corners ran side by side, beside a sign-off run, so their CPU time was not taken. Their first tries stopped at the bench's default limit of 30 minutes of wall time, and seq_reset now has 90.

### Counter from every state

seq_states sets the counter to each of its 16 states through initial conditions on the flops, with the reset already released, and follows ten rising edges. At tt (`signoff sim crossings/crossings.toml seq_states --corner tt`, 22.1 CPU-minutes) every state was in sequence by the fourth edge at the latest (worst_entry = 4), every later step followed the sequence, SOC at every edge matched trk two cycles before (10 marks in all), and errors = 0. States 0 and 8 take longest. State 0 loads 1 in a calibration frame (5 in a normal one), and both then run 1, 2 and 4 into 9, the first cycle of a calibration frame. Note that state 0 fires trk, so SOC marks the cycle after it although no frame starts there. That state can only follow an upset, and the frames after it are marked where they start.

### The whole converter at ss_hot and ff_hot_low

The trim bench feeds VREFP, VREFN and VCM as a chip does. Each comes through the reference buffer's closed-loop output resistance (20 Ohm) and the bond wire, pad and about 1 mm of top metal (2.5 Ohm), in one resistor, into a 10 pF cap_cmim (82 um square) beside the macro. An amplify phase takes up to 0.5 pC from a rail (Cs of 0.94 pF through 0.5 V), so the capacitor holds the kick near 50 mV, and behind 22.5 Ohm it decays with a 0.23 ns time constant, long before the 125 ns phase ends. The power figure counts what the three sources deliver, the resistors' loss included. The bench used to feed each rail through 10 Ohm into the 50 fF of its wiring, and at ff_hot_low its dc run stopped twice with "timestep too small" at VREFP and its forced run once.

The forced run releases RST_N in the middle of a low clock phase and the dc run at a rising edge, 5 ns before t12 rises, while seq_timing releases it with t12 high. Each run reads SOC at every rising edge and fails on a frame that SOC marks wrongly or misses. The bench first ran trapezoidal integration at reltol 1e-3, and its tt and ss_hot columns below come from that setting. A run that stopped with "timestep too small" was repeated with damping and then on gear, and the repeat had to give the same D1 to D15 as the stopped run. That check failed at ff_hot_low (below), and the sign-off voids a run whose output reports such a stop in any case, so the bench now runs gear at reltol 5e-4 from the start. A run that still stops is repeated on gear at half the tolerance and then on damped trapezoidal integration, and each frame that both runs finished must lie within 61 uV of the other at the nominal radix, the quarter LSB within which the tolerance bench accepts a setting.

| figure | tt | ss_hot | ff_hot_low | tt at 85 C |
|---|---|---|---|---|
| integration | gear, reltol 5e-4 | trapezoidal, reltol 1e-3 | gear, reltol 5e-4 | gear, reltol 5e-4 |
| inl_lsb (LSB, at most 2) | 0.3616 | 0.4222 | 0.3620 | 0.3567 |
| r_a, r_b | 1.8932243, 1.8938510 | 1.8943465, 1.8934294 | 1.8913332, 1.8918083 | 1.8930227, 1.8933048 |
| r_a_model, r_b_model | 1.8934175, 1.8933775 | 1.8933486 (stage A's terms for both) | 1.8914651, 1.8915499 | 1.8930732, 1.8929945 |
| radix_error_pct (%, at most 0.1) | 0.0250 | 0.0527 | 0.0137 | 0.0164 |
| power_mw (mW, at most 1.1 at tt) | 0.9368 | 0.8810 | 1.2311 | 1.1314 |
| frames marked, forced and dc runs | 5 of 5, 7 of 7 | 5 of 5, 7 of 7 | 5 of 5, 7 of 7 | 5 of 5, 7 of 7 |
| repeated runs | none | none | none | none |
| CPU-minutes, forced and dc runs | 19.1, 20.2 | 9.8, 10.7 | 19.8, 20.9 | 19.7, 21.0 |

Every column is of the stage before its cascode bias moved to an IR drop (design notes), and none was repeated on the present stage, whose figures at tt, ss_cold and ff_hot come from the sign-off. The tt column is from the CI run of commit f9fe78d, the ss_hot column from `make build/crossings/adc_trim/ss_hot.log` before the bench moved to gear and before stage B had block runs of its own, and the ff_hot_low column from `make build/crossings/adc_trim/ff_hot_low.log` on the present bench. Each make target runs `signoff sim crossings/crossings.toml adc_trim --corner C -j 1 --out build/crossings/adc_trim/C`. The last column is `signoff sim signoff/cyclic_adc.toml adc_trim --corner tt --at temp=85`, which also judges the tt-only power row at 85 C, where the converter draws 1.131 mW.

**Repeats at ff_hot_low (mended).** On trapezoidal integration the decoupling did not cure the stops at this crossing. The forced run stopped with "timestep too small" at VREFP at 2.38 us, its damped repeat stopped at VCM at 6.13 us, and the repeat on gear at reltol 5e-4 went through. The check of the repeats then failed the bench, because force11 read 100 in D14 to D16 in one run and 011 in the other, 4.5 uV apart referred to the input. Repeats are now compared by each frame's value, and the bench runs gear from the start. On gear neither run stopped at ff_hot_low, and every frame was marked.

**Radices of the two stages.** The transistor radices r_A and r_B differ by 331 ppm at tt, 149 ppm at tt and 85 C, 251 ppm at ff_hot_low and 169 ppm at ff_hot, where the model's, from each stage's own block run, differ by at most 81 ppm. On the bench before the synchroniser and the decoupled references they differed by 130 ppm at tt. The cause is not known yet. It keeps the model's drift from 27 C to 85 C at tt (-182 and -202 ppm) 75 and 86 ppm from the transistors' (-107 and -288 ppm), against the 50 ppm aimed at.

## CPU time

The first pass of `make crossings` took 177.3 CPU-minutes (bash `times` over every run) and 63 minutes of wall time on three cores, with seq_timing at ff_wcs stopping after 2.4 minutes. seq_timing took 8.5 to 13.4 minutes a crossing, settle about 4, ota_gain and cmfb_start about 3, and ota_loop, comp_offset and bias_start about a minute or less. seq_timing at ff_wcs with reltol 1e-4 took 16.5 CPU-minutes in the last pass of `make crossings`. With the runs for the open items, the retries and a repeat of the failing run, the sweep used 227 CPU-minutes in all.

On the drawn stage, `make crossings` with the benches cmfb_start, ota_gain, comp_offset and bias_start took 22.9 CPU-minutes for their 36 runs, and with settle alone 34.2 for its nine (bash `times`). ota_loop's nine runs were not timed on their own. The runs added for the reset and the whole converter took, from bash's `time` over each command: seq_reset 26.8 CPU-minutes at tt, seq_states 22.1 at tt, and adc_trim 21.4 at ss_hot and 35.2 at ff_hot_low (its forced run three times), each with the stage's block run. With the sweep at all five corners, these runs come to about 3.5 CPU-hours on top of the figures above.
