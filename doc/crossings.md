# Crossings

The three sign-off corners pair slow transistors with cold, low supply and worst-case passives, and fast transistors with hot, high supply and best-case passives (ss_cold, ff_hot, with tt between). A block can also fail where the specification's ranges cross the other way: supply 1.14 to 1.26 V, -40 to 85 C, MOS corners tt ss ff sf fs, and passives (res, cap, hbt) typical, bcs or wcs. We ran each block's shortest testbench once at the nine crossings below, outside CI, on the schematics with their estimated wire loads, before the MDAC stage was drawn. The configuration now takes the drawn stage's extracted netlist (after `make extract`), but the stage's benches have not been run again at the crossings on it.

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

The benches are settle, ota_gain and ota_loop for the stage (cyc_mdac with cyc_ota), cmfb_start, bias_start, comp_offset without mismatch for the comparator's threshold and decision time, and seq_timing. adc_trim and tolerance are not run here.

## Results

Every figure in the column of crossing C and the row of bench B was printed by

    signoff sim crossings/crossings.toml B --corner C -j 1 --out build/crossings/B/C

A figure that misses its row is in bold.

| bench | figure | limit (row) | ss_hot | ss_bcs | ff_cold | ff_hot_low | ff_wcs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| settle | error_uv (uV) | at most 120 (residue_settling) | 38.2 | 36.9 | 38.8 | 27.6 | 16.7 | 37.4 | 48.8 | 36.4 | 23.7 |
| ota_gain | min_gain_db (dB) | at least 66 (ota_dc_gain) | 71.1 | 72.9 | 72.1 | 68.8 | 69.7 | 72.1 | 70.0 | 72.3 | 70.1 |
| ota_loop | phase_margin_deg (deg) | at least 60 (ota_phase_margin) | 90.3 | 81.8 | 90.0 | 88.4 | 93.5 | 90.2 | 90.0 | 89.2 | 89.5 |
| ota_loop | ugf_mhz (MHz) | none | 22.6 | 25.8 | 32.0 | 34.4 | 25.8 | 23.7 | 27.9 | 24.3 | 27.9 |
| ota_loop | cm_phase_margin_deg (deg) | none | 80.1 | 71.4 | 78.3 | 76.8 | 82.9 | 78.7 | 78.8 | 79.4 | 79.5 |
| cmfb_start | cm_error_mv (mV) | at most 20 (cmfb_startup) | 16.8 | 2.48 | **30.9** | 12.3 | 0.74 | 15.6 | 13.1 | 13.0 | 16.2 |
| bias_start | current_error_pct (%) | at most 5 (bias_startup) | 0 | 0 | 0 | 0 | 0 | 0.0002 | 0 | 0 | 0 |
| bias_start | ibias_ua (uA) | none | 10.25 | 8.15 | 9.22 | 13.92 | 10.89 | 7.51 | 11.98 | 7.41 | 11.79 |
| comp_offset | offset_mv (mV) | none | -0.036 | -0.038 | -0.042 | -0.040 | -0.040 | -0.040 | -0.038 | -0.040 | -0.038 |
| comp_offset | delay_ns (ns) | none | 1.06 | 0.84 | 0.55 | 0.80 | 0.80 | 0.75 | 0.92 | 0.72 | 0.92 |
| seq_timing | nonoverlap_ns (ns) | at least 1.5 (phase_nonoverlap) | 2.812 | 2.338 | 1.521 | 2.187 | 2.136 | 2.047 | 2.467 | 2.021 | 2.475 |
| seq_timing | sr_lead_ns (ns) | at least 0.5 (bottom_plate_lead) | 0.903 | 0.721 | **0.482**, 0.743 after the fix | 0.699 | 0.694 | 0.656 | 0.806 | 0.623 | 0.783 |
| seq_timing | ref_delay_ns (ns) | at most 5 (decision_to_reference) | 2.768 | 2.325 | 1.400 | 1.956 | 1.909 | 1.963 | 2.301 | 1.997 | 2.343 |
| seq_timing | errors | 0 (sequencer_errors) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

At ff_wcs, seq_timing stopped with "timestep too small" at 1.64 us (on a node of the testbench's reset buffer) under the configuration's default options. Its figures at ff_wcs come from the same command with `-D options="method=gear reltol=1e-4"`, which `make crossings` passes for that run alone.

Without mismatch the comparator's threshold is within its 0.1 mV search step of zero at every crossing. Its decision time for 1 mV beyond the threshold is at most 1.06 ns (ss_hot), well inside the nine taps (about 3 ns) after which the sequencer's decision latch shuts. The bias current spans 7.4 to 13.9 uA, against 9.95 uA at tt, and the stage still settles and keeps its gain over that span.

## Open items and repairs

The lead at ff_cold was mended in the sequencer. The CMFB miss closed when the OTA was resized for noise, which moved the tail's balance ("Design notes", OTA noise above its budget). The drawn stage then read -8.1 mV at ff_cold (`signoff sim crossings/crossings.toml cmfb_start --corner ff_cold`), and the other crossings have not been run again with that OTA.

**CMFB common mode at ff_cold.** cmfb_start reads 30.9 mV against the 20 mV of cmfb_startup. The start-up itself works, because the starts from VDD, from VSS and from the supply ramp end within 0.8 mV of each other (-30.2, -30.9 and -30.2 mV). It is the settled common mode that is off. The switched-capacitor CMFB holds the output common mode at VCM + (CMC - VB), so any gap between the replica level VB in cyc_ota and the CMC that the tail really needs reaches the output one to one. The ota_loop deck holds CMC by that same relation without switching, and its DC output common mode shows the gap with the same sign wherever it exceeds a few millivolts (-17.6 mV at ff_cold, +14.9 mV at ss_hot, +12.7 mV at ff_hot_low). We think the replica is the main cause, and that switch charge adds the rest when cold. A scratch copy of cyc_mdac with the CMC precharge feed ten times longer (l = 40u to 400u) gave -33.1 mV at ff_cold (and 14.3 mV at ss_hot), so the precharge path is not the cause. Cold and high supply each add to the gap. The same crossing at 1.14 V gives 19.8 mV, only just inside the row (`signoff sim crossings/crossings.toml cmfb_start --corner ff_cold --at vdd=1.14`), and ff_hot gives 2.0 mV (`signoff sim signoff/cyclic_adc.toml cmfb_start --corner ff_hot`).

**Bottom-plate lead at ff_cold (mended).** seq_timing read sr_lead_ns = 0.482 ns against the 0.5 ns of bottom_plate_lead, with phase_nonoverlap at 1.521 ns, only 0.021 ns above its 1.5 ns. Both margins are counted in dlygate4sd3 taps of the clock delay line (SR from t0, SI from t2, six taps of non-overlap), and the taps are shortest when fast, cold and at 1.26 V. ff_hot is the fastest sign-off corner but is hot, so it does not show this. cyc_seq now has a third tap between t0 and t2. Every later tap moves with it, so the non-overlap and the decision-to-reference time stay as they were. After the change, `signoff sim crossings/crossings.toml seq_timing --corner ff_cold` gave sr_lead_ns = 0.743, nonoverlap_ns = 1.518, ref_delay_ns = 1.400 and no errors. The non-overlap at this crossing is met by 18 ps, so it is the sequencer's tightest margin. The other columns of seq_timing are from the sequencer before the change.

## CPU time

The first pass of `make crossings` took 177.3 CPU-minutes (bash `times` over every run) and 63 minutes of wall time on three cores, with seq_timing at ff_wcs stopping after 2.4 minutes. seq_timing took 8.5 to 13.4 minutes a crossing, settle about 4, ota_gain and cmfb_start about 3, and ota_loop, comp_offset and bias_start about a minute or less. seq_timing at ff_wcs with reltol 1e-4 took 16.5 CPU-minutes in the last pass of `make crossings`. With the runs for the open items, the retries and a repeat of the failing run, the sweep used 227 CPU-minutes in all.
