# Cyclic radix trim

Cyclic radix trim is a 12-bit, 500 kS/s cyclic ADC hard macro for a sensor-interface chip, built on the sg13_lv devices of IHP SG13G2. Two identical flip-over MDAC stages pass the residue back and forth and resolve one bit in every 125 ns half-cycle of a 4 MHz clock. Their nominal radix is 1.9 (Cs/Cf of 18 to 20 unit capacitors), so about 25 mV of comparator and OTA offset stays inside the redundancy. The output code weights each raw bit by running products of the two stages' equivalent radices. Those radices are measured once from major-carry jumps, with the input at common mode and one bit forced, and stored as two 16-bit trim words.

## Block diagram

```
                 TP, TC, TR
                     |
 INP, INN ----> +-----------+  STAGE_IN   +------------+    AOUT    +------------+
 VCM ---------> | cyc_inmux |-----------> | cyc_mdac A |----------> | cyc_mdac B |---+
                +-----------+      |      +------------+     |      +------------+   |
                      ^            |                         |                       |
                      |      +------------+            +------------+                |
                      |      | cyc_comp A |            | cyc_comp B |                |
                      |      +------------+            +------------+                |
                      |            | QA                      | QB                    |
                      |            v                         v                       |
 CLK, RST_N, CAL, ------------> +-------------------------------------+              |
 FORCE_SEL, FORCE_VAL           |               cyc_seq               | --> DOUT_A, DOUT_B, SOC
                      |         +-------------------------------------+              |
                      |            switch controls of both stages and the selector   |
                      +---------------------------- RES (even phases) ---------------+

 cyc_bias --> IBIAS_A, IBIAS_B (10 uA into each OTA)
```

| block | file | what it is |
|---|---|---|
| cyc_adc | spice/cyc_adc.spice | transistor top |
| cyc_mdac | spice/cyc_mdac.spice | flip-over stage, 18 + 20 cap_cmim units a side, CMOS switches, reference switches with the mid level, CMC precharged to VB in reset |
| cyc_ota | spice/cyc_ota.spice | two-stage Miller OTA, folded-cascode first stage reset while the stage samples, its cascodes biased one VGS above an IR drop on rppd, class-AB output stage, 2.5 pF Miller capacitors with nulling resistors |
| cyc_cmfb | spice/cyc_cmfb.spice | switched-capacitor CMFB with two banks, referenced through a replica of the controlled device held by 1 pF |
| cyc_comp | spice/cyc_comp.spice | StrongARM comparator with buffered NOR set-reset latch |
| cyc_inmux | spice/cyc_inmux.spice | stage A's input selector: pins, VCM under CAL, stage B's residue |
| cyc_bias | spice/cyc_bias.spice | constant-gm reference with start-up |
| cyc_seq | spice/cyc_seq.spice | sequencer of sg13g2_stdcell gates, simulated as transistors, with buffered output pins and a reset released through a synchroniser on the clock |

The OTA outputs of cyc_mdac are ports of their own (ota_p, ota_n), joined to VOP and VON in cyc_adc, so that ota_loop can cut the loop there. The summing nodes and CMC are ports too, for the DC paths of that bench.

A normal conversion takes 8 clock cycles and gives 14 decisions. A calibration frame (CAL high) takes 11 cycles and gives 20. DOUT_A carries stage A's decisions and is sampled on rising clock edges, DOUT_B carries stage B's and is sampled on falling edges, and SOC is high for the cycle in which DOUT_A carries D1. RST_N asserts the sequencer's reset at once, and a flop clocked by the fall of the delay line's t12 tap takes its release, so the sequencer leaves reset in the same state whatever the phase of RST_N. The first frame after reset is a normal frame (or a calibration frame if CAL is high) whose tracking starts on the seventh rising edge after the falling clock edge that takes the release, and SOC marks it two cycles later.

## Results

Every figure below comes from the last whole run of `signoff run signoff/cyclic_adc.toml`, the run of `.ci/run` on a clean clone of commit 0cfc5a5 with an empty HOME (called the CI run of commit 0cfc5a5 below), which ended SIGNOFF PASS, from the bench named in each row. The MDAC stage in them is the extracted layout with its fingers merged (see Drawn stage), and every other block is a schematic with estimated wire loads. The model's rows come from the Python model built from both stages' block runs of the extracted stage, at the corner and at production test's 27 C and 1.2 V, its amplify-phase noise included. A row's limit is the specification's, except the four sequencer rows and sndr_trimmed_low_supply, which are the project's own. sndr_trimmed_low_supply holds sndr_trimmed's limit at fast transistors, 85 C and 1.14 V, the crossing of supply and temperature where SNDR after one trim is lowest (doc/crossings.md).

| row | bench | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| dc_linearity_tt, dc_linearity (LSB from the best-fit line) | adc_trim | at most 2 | 0.4027 | 0.3653 | 0.3590 |
| power (mW) | adc_trim | at most 1.1, at tt | 0.9745 | 0.5824 | 1.5029 |
| radix_agreement (%, model against major-carry jumps, worst stage) | adc_trim | at most 0.1 | 0.0217 | 0.0159 | 0.0073 |
| sndr_trimmed (dB, model, one production trim, worst of 16 seeds) | model | at least 66 | 67.710 | 69.132 | 66.295 |
| sndr_trimmed_low_supply (dB, model, the same at 1.14 V, project row) | model | at least 66, at ff_hot | | | 66.038 |
| median of the 16 seeds (dB, model) | model | printed | 67.917 | 69.295 | 66.485, 66.209 at 1.14 V |
| radix drift from 27 C and 1.2 V (ppm, model, worst stage) | model | printed | 0.0 | 59.6 | 306.0, 393.3 at 1.14 V |
| trimmed radices' rms spread about a noiseless trim (ppm, model) | model | printed | 40.9 | 37.7 | 40.5 |
| sndr_untrimmed (dB, model, stretch) | model | printed | 59.737 | 60.717 | 57.844 |
| sndr_typical (dB, model, stretch) | model | at least 68, at tt | 67.710 | | |
| radix_proof (ppm, model) | proof | at most 10 | 1.928 | | |
| residue_settling (uV, worst of both loading paths) | settle | at most 120 | 15.9 | 40.8 | 24.7 |
| ota_dc_gain (dB) | ota_gain | at least 66 | 77.4 | 70.9 | 70.7 |
| ota_phase_margin (deg, worst of both loading paths) | ota_loop | at least 60 | 74.0 | 71.8 | 72.1 |
| cmfb_startup (mV) | cmfb_start | at most 20 | 5.48 | 1.74 | 11.73 |
| bias_startup (%) | bias_start | at most 5 | 0.0001 | 0 | 0 |
| comparator_offset (mV, sigma of 30 samples) | comp_offset | at most 6 | 3.49 | | |
| logic_bench, logic_reset (failures, unknown outputs) | rtl | 0 | 0, 0 | | |
| logic_route, logic_setup, logic_hold (violations, ns, ns) | flow | 0, at least 0, at least 0 | 0, 73.68, 0.097 | | |
| settling_1msps (uV, stretch) | settle_fast | at most 120 | 347.5 | 6651 | 138.5 |
| sequencer_errors (project row) | seq_timing | 0 | 0 | 0 | 0 |

adc_trim, settle, settle_fast, ota_gain, ota_loop, cmfb_start and model simulate the extracted stage; bias_start, comp_offset and seq_timing use no part of it. The run's own table marks every row "schematic", because signoff/cyclic_adc.toml is a configuration of kind models, and its notes name the blocks that were simulated from SPICE (all but cyc_mdac). The flow's slacks are the worst of its slow and fast corners. settle and ota_loop each run a second path in which the stage drives the input selector's TR switches into stage A and comparator A, as stage B does: settle's worst case into stage A is 15.9, 40.8 and 24.7 uV against 6.0, 25.1 and 20.8 uV into stage B, and ota_loop's margin into stage A 74.0, 73.3 and 72.1 deg against 74.1, 71.8 and 72.6 deg.

sndr_trimmed now follows production test: the words come from one trim at 27 C and 1.2 V on the corner's process and passives, with each major-carry jump averaged over 256 frames a forcing, and the part converts at the corner with them. It holds at ff_hot by 0.30 dB, where the model's radix has drifted by 306 ppm from the test condition, and by 0.04 dB at fast transistors, 85 C and 1.14 V, where it has drifted by 393 ppm. On the stage before its cascode bias moved, the ff part's transistor radices fell by 391 and 428 ppm from 27 C and 1.2 V to ff_hot (adc_trim in the design review), more than the model's 335 ppm then. adc_trim has not been run on the fast corner at 27 C since. The radices that adc_trim measured from transistor major-carry jumps are r_A = 1.89605 and r_B = 1.89655 at tt (trim words 58723 and 58756), 1.89672 and 1.89621 at ss_cold, and 1.89501 and 1.89528 at ff_hot, against the model's 1.89623 and 1.89614, 1.89660 and 1.89652, and 1.89514 and 1.89525. Every transistor run went through without a repeat, marked every frame where the schedule puts it, and took 16.6 to 18.0 CPU-minutes. The comparator offset is taken at tt alone, from 30 fixed-seed mismatch samples. The OTA's unity-gain frequency in the amplify-phase network, at the worst of zero and plus and minus 0.5 V output and of both paths, is 21.2 MHz at tt, 15.6 MHz at ss_cold and 26.5 MHz at ff_hot (ota_loop). The power row holds at tt alone, so the other two corners are only printed.

Outside CI, `make mismatch` runs 30 fixed-seed samples of the stage's offset, of Cs/Cf and of the comparator at every corner. On the stage with the IR-referenced cascode bias, its stage offset run (`signoff sim signoff/cyclic_adc.toml stage_offset --corner tt --samples 30`, commit 0cfc5a5) gave 1.30 mV sigma referred to the input, against 1.38 mV with the old cascode bias and 2.23 mV before the OTA was resized for noise. The comparator and Cs/Cf runs were not repeated since the earlier run, which gave a comparator sigma of 3.52, 3.10 and 4.07 mV at tt, ss_cold and ff_hot and Cs/Cf of 0.89903 with a sigma of 0.036 %. The design review in doc/ gives the offset budget and the tolerance study of `make tolerance`. `make crossings` runs the blocks' benches, the reset sweep and adc_trim at the crossings of process, supply, temperature and passives (doc/crossings.md).

The planted faults are patches in tests/faults/ that the sign-off applies to a copy of the project. Each was caught in the CI run of commit 0cfc5a5:

| fault | slip | caught by |
|---|---|---|
| miller_cap_tenth | both Miller capacitors of cyc_ota at a tenth of their area | ota_phase_margin, 10.1 deg at ff_hot |
| comp_input_quarter | one input device of cyc_comp written with the width of one finger, a quarter of its twin | sndr_trimmed, 27.7 dB at every corner |
| dout_b_rising | cyc_digital samples DOUT_B on the rising edge | logic_bench, 1,902 failures |
| radix_update_sign | the calibration's radix update with its sign reversed, in the model | radix_proof, 100,025 ppm |
| unit_plate_open | one sampling unit of the drawn stage without the via from its bottom plate to its line (signoff/cyc_mdac.toml) | lvs |

The figures that are not met yet, with their reasons, are listed in `signoff/pending`: the three stretch rows (untrimmed SNDR, typical SNDR and 1 MS/s settling), the stage offset aim, the sign-off's CPU time against 200 CPU-minutes, the model's radix drift against the transistors' from 27 C to 85 C, and the architecture's aim of 150 ppm of radix drift over supply and temperature.

## Drawn stage

cyc_mdac is drawn flat by `layout/cyc_mdac.py`, which places the kit's PCells (made one at a time through KLayout's Python module) and its own straight wires with gdstk, and writes build/layout/cyc_mdac.gds. Every W, L and finger count is read from spice/cyc_mdac.spice, spice/cyc_ota.spice and spice/cyc_cmfb.spice, so a resized device needs only `make layout`. The 76 units form a common-centroid array of 8 by 10 in a ring of grounded dummies, and the N columns are the mirror image of the P columns. The OTA's matched devices sit under the array in ABBA order, with the input pair in a well of its own on the tail, and the NMOS switches are placed in a second row below them. The PMOS switches, the other capacitors and the three 40 um devices are placed on both sides of the array, and the cascode bias resistor outside the left Miller capacitor. Every net meets the others in one Metal3 channel, where each P and N pair runs on neighbouring tracks of equal length between VSS shields, the CMFB's high-impedance nets vb and cmc each run between shields of their own, and the tracks are ordered so that drops from above and from below seldom run side by side. The estimated wire loads are gone from the stage's and the OTA's schematics.

Magic extracts every finger as a transistor of its own (342 for the stage's 100 transistors), which made the stage's benches about three times slower. `make extract` writes Magic's netlist through `signoff extract` and folds the fingers back into one instance each with `layout/merge_fingers.py`, keeping every wiring capacitor. Both configurations simulate that netlist (their `extracted` key), and the sign-off checks that it matches the schematic. cyc_mdac stands in for its OTA and CMFB in signoff/cyclic_adc.toml, so settle, settle_fast, ota_gain, ota_loop, cmfb_start and adc_trim all run on the extracted stage.

Every port is labelled on its Metal3 track in the top cell, and so are the inner nets that benches probe (cs_p, cf_p, cs_n, cf_n, vb, reset_cm). The last whole run of `signoff run signoff/cyc_mdac.toml`, in the CI run of commit 0cfc5a5 (SIGNOFF PASS, 12.8 CPU-minutes), gave:

| check or row | result |
|---|---|
| drc | no violation |
| lvs | 192 devices and 27 ports match |
| pex | 4606 fF of wiring capacitance |
| area | 66,748 um2 |
| residue_settling on the extracted stage with merged fingers, worst of both loading paths (uV, at most 120) | 15.8 at tt, 39.6 at ss_cold, 24.5 at ff_hot |
| faults | unit_plate_open caught by lvs |

The picture doc/cyc_mdac_layout.png comes from `make layout-png`.

## Model, logic and trim

The Python model in model/ converts with the two stages in the terms of Section 2 of "An Extended Radix-Based Digital Calibration Technique for Multi-Stage ADC", Vo = (1 + delta)((2 + alpha) Vi - D (1 + beta) Vref), and weights the decisions by running products of the equivalent radices. Each stage's terms come from a block run of the extracted stage with the source and load that the converter gives it: stage A from the 1 kOhm input into stage B and comparator B (benches/stage_block.sp), stage B from stage A through the input selector's TR switches into stage A and comparator A (benches/stage_block_b.sp). Each run gives the input and reference gains against the stage's own held charge, read before the input switches open, delta from the OTA's gain table over the swing, the offset, the memory of the last residue and the comparator's threshold. kT/C comes from the drawn capacitors, and each stage's amplify-phase noise from a .noise run of the extracted stages at the same corner (benches/ota_noise.sp), 77.1 and 73.7 uV referred to the input at tt against the architecture's budget of 60 uV. doc/model.md gives the details and the published proof case.

The model bench runs production test's trim. Test trims every part once, at 27 C and 1.2 V, so the bench runs the block runs at the corner and again at 27 C and 1.2 V on the corner's process and passives, calibrates on the test condition's model with 256 frames a forcing, and converts the tone at the corner with those words. It prints the worst SNDR of 16 fixed seeds (sndr_db), their median, the worst stage's radix drift from the test condition to the corner, and the trimmed radices' rms spread about a noiseless trim.

cyc_digital (rtl/cyc_digital.sv) samples DOUT_A on rising and DOUT_B on falling edges, frames the decisions by SOC, weights a normal frame's 14 bits by code weights that it rebuilds from trim_a and trim_b into a second set and takes between two frames, and holds the calibration engine. The engine drives CAL, FORCE_SEL and FORCE_VAL itself, counts the decisions of 256 frames for each of the four forcings, and runs the 1,024 radix updates on those counts. `make rtl` runs its Icarus reset test and its self-checking cocotb bench against the model. `make flow` takes it through the kit's stock OpenROAD flow (flow/). On two threads it routed the 7,737 cells clean with 73.68 ns of setup and 0.097 ns of hold slack over the slow and fast corners in 12.7 CPU-minutes (`make flow` on the logic of commit f9fe78d), and the same script is the sign-off's bench flow, which judges the three logic rows.

`make trim` runs the production trim for each process and passive corner: the block runs build the model at the corner and at 27 C and 1.2 V, cyc_digital calibrates in Icarus on 256 frames a forcing from the test condition's model, starting from radices of 1.9, the words go to build/trim/, and the model converts the tone at the corner with them. Its run on the decks and model code of commit 0cfc5a5 gave:

| corner | trimmed at | trim_a | trim_b | r_A | r_B | radix drift (ppm) | SNDR before (dB) | SNDR after (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 C, 1.2 V | 58735 | 58723 | 1.896225 | 1.896042 | 0.0 | 59.79 | 67.83 |
| ss_cold | 27 C, 1.2 V | 58763 | 58739 | 1.896652 | 1.896286 | 59.6 | 60.71 | 69.23 |
| ff_hot | 27 C, 1.2 V | 58703 | 58696 | 1.895737 | 1.895630 | 306.0 | 57.86 | 66.44 |

doc/datasheet.md states the trim procedure step by step, with the pins and the results.

## Setting up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, the stock OpenROAD flow under `$FLOW_HOME`, Python 3.11 with the packages of requirements.txt (cocotb and gdstk among them), and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A specification row listed in `signoff/pending` turns a failing verdict into SIGNOFF OPEN, and the project's own open figures stand there too.

Every make target that runs Python installs requirements.txt with pip first, once for each build folder (build/requirements.stamp), so a fresh clone needs nothing more than the tools above.

Run the whole converter at the typical corner (two transistor runs of 16.6 and 17.5 CPU-minutes and the two block runs, in the CI run of commit 0cfc5a5; about 20 minutes of wall time on a quiet machine):

    make adc

Pass the tests (pytest, then `signoff run signoff/cyclic_adc.toml` over every bench and corner):

    .ci/run

`.ci/run` installs what it needs and then calls `make test`, which prints the CPU-minutes of the sign-off run (user and system time of every process below it). The CI run of commit 0cfc5a5 took 38 minutes on 8 cores, beside `make trim`, the end of a crossings sweep and a stage offset run, and ended SIGNOFF PASS for both configurations, with all four planted faults of signoff/cyclic_adc.toml caught. It spent 195.9 CPU-minutes in the sign-off of signoff/cyclic_adc.toml and 12.8 in that of signoff/cyc_mdac.toml, 103.5 of them in adc_trim's six transistor runs on gear. A second run, of commit e356d4d (the same code, with the documents of that run) in a clone beside the locked limits, gave every figure the same, compared the lock, and spent 181.7 and 12.3 CPU-minutes in 32 minutes on a quiet machine. The CI runs of commits f9fe78d and d7e70f5 had spent 223.7 and 191.5 CPU-minutes on the same decks of adc_trim, on the machines of those runs, under more and less load. The 200 CPU-minutes aimed at are met in this run but not with a margin that survives the machine's load, and the design review in doc/ shows them out of reach with the present sequencer, which is 750 of the top's 1,022 transistors; the figure stays listed in `signoff/pending`. One bench at one corner runs with `make bench BENCH=ota_loop CORNER=ss_cold`, and `make sizing` sweeps the gm/ID and gate delay tables into build/sizing/. `make crossings` runs each block's shortest bench once at the crossings of process, supply, temperature and passives, the reset sweep and adc_trim at ss_hot and ff_hot_low, outside CI (results and CPU time in doc/crossings.md), and `make model-crossings` runs the model bench's production trim at every crossing of supply and temperature. `make plots` draws the datasheet's curves from the last sign-off run and `make trim`.

The drawn stage is signed off on its own (12.8 CPU-minutes in the CI run of commit 0cfc5a5), and its GDS and merged netlist must be built first. `make test` does both.

    make extract
    signoff run signoff/cyc_mdac.toml

## Repository

| folder | holds |
|---|---|
| spice/ | one subcircuit a file |
| benches/ | ngspice decks, their shared stage phases (stage_phases.inc), and the adc_trim and tolerance command benches |
| model/ | Python: stage equations, block-run terms, radix calibration, output code, tone records, log reading, and the logic's bit-accurate arithmetic |
| rtl/ | cyc_digital in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration, SDC and script |
| trim/ | `make trim`: the logic's calibration on each corner's model |
| plots/ | the scripts of the datasheet's curves |
| sizing/ | gm/ID and delay sweep decks with their table generators |
| tests/ | pytest tests, tests/rtl/ with the cocotb bench and reset test, tests/faults/ with the planted faults, tests/cases/ with inputs we wrote |
| layout/ | the stage's layout script, the finger merge of its extracted netlist, and its picture script |
| signoff/ | the copied limits, the configurations and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| doc/ | datasheet, design review table, design notes, model notes, crossings and the curves |
