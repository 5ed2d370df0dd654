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
| cyc_mdac | spice/cyc_mdac.spice | flip-over stage, 18 + 20 cap_cmim units a side, CMOS switches, reference switches with the mid level |
| cyc_ota | spice/cyc_ota.spice | two-stage Miller OTA, folded-cascode first stage, 1.8 pF Miller capacitors with nulling resistors |
| cyc_cmfb | spice/cyc_cmfb.spice | switched-capacitor CMFB with two banks, referenced through a replica of the controlled device |
| cyc_comp | spice/cyc_comp.spice | StrongARM comparator with buffered NOR set-reset latch |
| cyc_inmux | spice/cyc_inmux.spice | stage A's input selector: pins, VCM under CAL, stage B's residue |
| cyc_bias | spice/cyc_bias.spice | constant-gm reference with start-up |
| cyc_seq | spice/cyc_seq.spice | sequencer of sg13g2_stdcell gates, simulated as transistors |

A normal conversion takes 8 clock cycles and gives 14 decisions. A calibration frame (CAL high) takes 11 cycles and gives 20. DOUT_A carries stage A's decisions and is sampled on rising clock edges, DOUT_B carries stage B's and is sampled on falling edges, and SOC is high for the cycle in which DOUT_A carries D1.

## Results

Every figure below comes from the last whole run of `signoff run signoff/cyclic_adc.toml` (the CI run), from the bench named in each row, on schematic netlists with estimated wire loads, from before the MDAC stage was drawn. A row's limit is the specification's.

| row | bench | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| dc_linearity_tt, dc_linearity (LSB from the best-fit line) | adc_trim | at most 2 | 0.281 | 0.641 | 0.327 |
| power (mW) | adc_trim | at most 1.1, at tt | 0.814 | 0.4765 | 1.278 |
| residue_settling (uV) | settle | at most 120 | 2.1 | **200.9** (missed) | 0.2 |
| ota_dc_gain (dB) | ota_gain | at least 66 | 71.7 | 72.9 | 69.9 |
| ota_phase_margin (deg) | ota_loop | at least 60 | 79.8 | 77.8 | 79.5 |
| cmfb_startup (mV) | cmfb_start | at most 20 | 0.77 | 6.08 | 6.13 |
| bias_startup (%) | bias_start | at most 5 | 0 | 0 | 0 |
| comparator_offset (mV, sigma of 30 samples) | comp_offset | at most 6 | 3.52 | | |
| settling_1msps (uV, stretch) | settle_fast | at most 120 | 19,200 | 138,447 | 92.3 |

The radices that adc_trim measured from transistor major-carry jumps are r_A = 1.89870 and r_B = 1.89991 at tt (trim words 58898 and 58977), 1.89860 and 1.90004 at ss_cold, and 1.89882 and 1.89861 at ff_hot. The comparator offset is taken at tt alone, from 30 fixed-seed mismatch samples. The OTA's unity-gain frequency in the amplify-phase network is 22.9 MHz at tt, 16.3 MHz at ss_cold and 30.7 MHz at ff_hot (ota_loop). The power row holds at tt alone, so the other two corners are only printed.

The rows that are not met or not built yet, with their reasons, are listed in `signoff/pending`: settling at ss_cold, the rows of the model and the logic, the extracted stage, and the agreement of the model's radices with the transistors.

## Drawn stage

cyc_mdac is drawn flat by `layout/cyc_mdac.py`, which places the kit's PCells (made one at a time through KLayout's Python module) and its own straight wires with gdstk, and writes build/layout/cyc_mdac.gds. Every W, L and finger count is read from spice/cyc_mdac.spice, spice/cyc_ota.spice and spice/cyc_cmfb.spice, so a resized device needs only `make layout`. The 76 units form a common-centroid array of 8 by 10 in a ring of grounded dummies, and the N columns are the mirror image of the P columns. The OTA's matched devices sit under the array in ABBA order, with the input pair in a well of its own on the tail, and the NMOS switches are placed in a second row below them. The PMOS switches, the other capacitors and the three 40 um devices are placed on both sides of the array. Every net meets the others in one Metal3 channel, where each P and N pair runs on neighbouring tracks of equal length between VSS shields, and the tracks are ordered so that drops from above and from below seldom run side by side. The estimated wire loads are gone from the stage's and the OTA's schematics.

Every port is labelled on its Metal3 track in the top cell, and so are the inner nets that benches probe (cs_p, cf_p, cs_n, cf_n, vb, reset_cm). The last whole run of `signoff run signoff/cyc_mdac.toml` gave:

| check or row | result |
|---|---|
| drc | no violation |
| lvs | 186 devices and 27 ports match |
| pex | 4176 fF of wiring capacitance |
| area | 58,334 um2 (329 um by 177 um) |
| residue_settling on the extracted stage (uV, at most 120) | 26.3 at tt, 30.9 at ss_cold, 39.4 at ff_hot |
| faults | unit_plate_open caught by lvs |

The picture doc/cyc_mdac_layout.png comes from `make layout-png`.

## Setting up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stay open in `signoff/pending`, the verdict is SIGNOFF OPEN.

Run the whole converter at the typical corner (about 45 minutes on three cores):

    make adc

Pass the tests (pytest, then `signoff run signoff/cyclic_adc.toml` over every bench and corner):

    .ci/run

`.ci/run` installs what it needs and then calls `make test`. The last CI run took 58 minutes on 8 cores, most of it in the nine runs of adc_trim. Once that is done, `make test` alone runs the same tests. One bench at one corner runs with `make bench BENCH=ota_loop CORNER=ss_cold`, and `make sizing` sweeps the gm/ID and gate delay tables into build/sizing/. `make crossings` runs each block's shortest bench once at the crossings of process, supply, temperature and passives, outside CI (about 3 CPU-hours, results in doc/crossings.md).

The drawn stage is signed off on its own, and its GDS must be built first (the whole run took 17 minutes with `-j 2`):

    make layout
    signoff run signoff/cyc_mdac.toml

## Repository

| folder | holds |
|---|---|
| spice/ | one subcircuit a file |
| benches/ | ngspice decks and the adc_trim command bench |
| model/ | Python: stage equations, radix calibration, output code, log reading |
| sizing/ | gm/ID and delay sweep decks with their table generators |
| tests/ | pytest tests, and tests/faults/ with the planted faults |
| layout/ | the stage's layout script, the finger merge of its extracted netlist, and its picture script |
| signoff/ | the copied limits, the configurations and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| doc/ | design review table and design notes |
