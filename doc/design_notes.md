# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in.

## Transmission gates at mid-rail (cyc_inmux)

At ss_cold and 1.14 V a transmission gate of 6u/12u at L 0.13u measured 4.7 kOhm at the 0.6 V common mode, against 670 Ohm at tt. Both halves are barely on there, because the short-channel VTH of sg13_lv is 0.42 V at tt and higher when cold. The longer devices have a lower VTH (reverse short-channel effect), so the input selector uses L 0.2u, where 20u/40u gives about 580 Ohm at ss_cold. The sweep was a DC operating point of one gate at 0.35, 0.6 and 0.85 V.

## Comparator decisions wrong in simulation (cyc_comp)

With default tolerances the time step jumped over clock edges and gave decisions up to 14 mV wrong, with stray flips. The clock source's edge breakpoints were lost after some periods and the error control did not catch the step. The comparator bench now uses `reltol=1e-4`, a PULSE clock and a 10 ns largest step, checked against a 20 ps fixed-step run that put one sample's threshold within 0.06 mV.

## Comparator hysteresis (cyc_comp)

The first cut loaded the StrongARM outputs with the NAND set-reset latch directly. A gate's input capacitance follows its output state, so the threshold depended on the previous decision by several millivolts. Inverters now buffer both outputs into a NOR latch, and the hysteresis is under 0.1 mV.

## Comparator offset (cyc_comp)

The first cut had an input pair of 8u/0.5u and latch NMOS of 2u/0.13u, which gave 5.37 mV sigma over 30 samples, the latch NMOS alone about 3.7 mV of it. A sensitivity run (5 mV on one gate at a time) showed that the latch NMOS offset reaches the input at about 0.4 of its value. The pair went to 12u/0.5u and the latch NMOS to 3u/0.5u, which gives 3.52 mV, at the cost of decision time (0.45 to 0.77 ns at tt).

## Bias start-up (cyc_bias)

Without its start-up circuit the reference started from leakage alone, and the copy on the 1 us ramp was still 7.2 % low 5 us after the ramp at ss_cold. A weak pull-up senses the zero-current state and turns on a pull-down on the PMOS gate, and every copy now agrees with the steady one.

## Bias current (cyc_bias)

The first resistor of 42 squares gave 14.6 uA at tt. It is now 57 squares, for 9.95 uA.

## Trim bench out of step with the sequencer (adc_trim)

The first run of the whole top read SOC low where the bench expected the first measured frame. The bench assumed that reset leaves the frame counter in the tracking cycle, but cyc_seq holds it in the first cycle of a frame, so tracking starts on the seventh rising edge after RST_N rises. The bench now schedules from that edge, and with the reset released at 0.3125 us the first tracking starts at 2.0 us.

## Operating point of the whole top (adc_trim)

At reltol 1e-4 the operating point of cyc_adc failed (source stepping failed, then "timestep too small" at VREFP), although it converged at 1e-3. With the CMC precharge in place we tried again to start the trim bench from the operating point in reset, which would skip the power-up. The first-cut top converged at 1e-3 by dynamic gmin stepping, but failed at 1e-4 and 1e-5 with a singular matrix inside a comparator input device, and the present top needs ngspice's transient fallback at 1e-3 too, this time at a transmission gate of the input selector. The trim bench therefore still starts at power-up with `uic`, and fails a run whose log shows the fallback. Because the sequencer runs one whole frame after reset anyway, the power-up costs no extra simulated time.

## Power-up stalled by a long time step (adc_trim)

With the largest step raised from 1 ns to 10 ns, both runs of the trim bench stopped at 63 ns with "timestep too small" at VREFP, while the supply was still ramping. A one-frame deck with a shorter stop time passed, because ngspice also caps the step at a fiftieth of the run. The ramps of the supply, the references and the inputs now have a corner every 2 ns, and each corner is a breakpoint that keeps the step short while the devices turn on.

## Clock corners merged by their print format (adc_trim)

The first runs with breakpoint windows warned that the clock had non-increasing PWL times. Times were printed with six significant digits, so 50 ps corners merged beyond about 5 us. The bench now prints ten.

## Loop-gain bench falling into gmin stepping (ota_loop)

The first deck that held the stage's DC point with resistors across Cf took 44 CPU seconds at tt, against 7 s for the old deck. Each of its 16 operating points fell back to about 700 iterations of dynamic gmin stepping, first for the next stage's open-loop OTA and the comparator's latch, and at ss_cold and ff_hot for the stage's own loop as well. Guesses on the OTA outputs, CMC, the summing nodes and a few first-stage nodes, taken from a second operating point at the final DC levels, let the later operating points converge in about 40 iterations, and the bench now takes 9 to 14 s. On the way, the case at -0.5 V once converged with the stage's tail off and both outputs near VDD. The bench's DC paths hold that state as firmly as the real one, so every case now starts from a guess at its own output and prints both outputs, which were 1.188 V in the bad run.

## Residue remembered from the last phase (cyc_ota)

In the first cut SR shorted the OTA outputs, and the step on the outputs kicked the first-stage outputs apart through the Miller capacitors. Nothing brought them back while the stage sampled, so every amplify phase started from a state that carried the sign of the last residue. An equalising switch across first_p and first_n, closed with SR, now resets them, at no static power. We measured how much of the 200.9 uV miss at ss_cold came from this on the first-cut settle bench (250 ns sampling, VOP - VON), with and without the switch and nothing else changed. The four cases went from 193, 189, 17 and 201 uV to 40, 40, 131 and 133 uV. In the two cases with a full-scale input the history effect was about 150 uV of the error. The worst case (201 uV) lost about 70 uV, and 133 uV of slewing remained, which still missed the 120 uV row. Both cases with a small input slewed by about 130 uV whatever came before, and the third case had read 17 uV only because its history happened to help.

## Slewing after the reference kick (cyc_ota)

With the first stage reset, the bench that reads the next stage's held charge still missed by up to 1.9 mV at ss_cold. In the cases with a small input and a decision against the last residue, the reference switches close 5 ns after AM and drive the summing nodes about 0.3 V apart. The class-A output stage then slewed for about 60 ns, the output common mode rose by 150 mV on the way and the residue overshot by 150 mV. The load NMOS of each output now follows its driver's gate through 0.3 pF (class AB), so a falling output pulls with more than its rest current. With the precharge below as well, the worst case of `signoff sim signoff/cyclic_adc.toml settle --corner ss_cold` came down to 44.9 uV. The phase margin went up (88.8 degrees at ss_cold in the ota_loop deck, with the OTA's reset held open) and the stage still draws 318 uA from VDD at tt in both phases.

## Next stage's input switches in the residue (settle bench)

The first-cut settle bench held the next stage in sampling for the whole run. Once it was clocked, its sampling capacitors arrived at the residue from the references of its own last decision, so the stage under test had to absorb a differential kick of up to 0.5 V on 0.94 pF at the start of every amplify phase. With the first-cut OTA, cases whose next stage had decided 1 the phase before differed by about 570 uV at tt from those whose next stage had decided 0. The bench now clocks the next stage with its real decisions and reads its held charge, so this kick is part of every figure.

## Charge from a long precharge switch (cyc_mdac)

The first precharge of CMC was one NMOS of 0.15u by 40u, switched by SR. Its channel charge went onto CMC at every edge, and the output common mode then sat 60 mV higher in the amplify phase than in the sampling phase at ss_cold. The long device now stays on and a minimum switch in series with it opens and closes, which gives the same 1.5 MOhm path with almost no charge.

## Start from a rail with uic (cmfb_start bench)

The start-up bench first set its outputs with `.ic` and started with `uic`. Within picoseconds copy B's outputs rose from VSS to 0.5 V and its CMC fell from VDD to 0.15 V, so that copy never started low. Every cap_cmim has an inner node behind 55 mOhm, which uic leaves at 0 V, and those nodes pulled the held ones along. The run with the supply on now starts from an operating point with the nodes held by `.ic`, and only the run with the supply ramp, where every node is at 0 V anyway, uses uic.

## Pin buffer driving its own input (cyc_seq)

The first run of the leaner sequencer read SOC high in every phase, and the sequencer drew 331 uA instead of about 17 uA (seq_timing at ff_hot). The latch that makes SOC had its output renamed soc so that a pin buffer could follow it, but SPICE names are not case-sensitive, so soc was the SOC port itself and the buf_2 drove its own input. The inner net is now called start. The bench now checks SOC in the middle of every phase, not only on the rising edges.

## References switched as the decision latch shut (cyc_seq)

A leaner version turned the reference switches on at t12, the same tap that shuts the decision latches, and left the gates after t12 to give the latch time to settle. One frame of the whole top at tt (a scratch deck built as the trim bench builds its runs, reltol 1e-3) stopped at 0.755 us with "timestep too small" at VREFP. That was the first amplify phase of stage B after reset, with a residue near zero, so comparator B most likely resolved just as its latch shut and both reference switches were driven from a latch output still in motion. The references now turn on one tap later again (t13), as in the first cut, and the same deck then ran through the frame.

## Longer sinks against the bias master (cyc_ota)

The stage's input-referred offset is 2.23 mV sigma at tt against the 1 mV aim of the offset budget, and the NMOS sinks of the folded cascode give most of it. A first attempt drew the sinks at four times the area (32u by 2u, the same W/L), which took the offset to 1.36 mV sigma over 30 samples (stage_offset at tt) and left the phase margin at 89.9 degrees and the gain at ff_hot at 71.5 dB. At ss_cold, though, settle rose from 44.9 to 75.4 uV and the next stage's held residue sat about 115 mV higher in common mode. The sinks then mirrored a 1u-long master with 2u-long devices, so their current no longer followed the master across corners and the common-mode loop ran near the end of its range. The sinks went back to 16u by 1u. A second attempt needs a master of the same length for the sinks, and even with no sink offset at all, the rest of the OTA gives about 1.1 mV, so the aim also needs a larger input pair.

## Array plates too close after a pitch change (cyc_mdac layout)

The array's row and column pitches were first written as multiples of the drop pitch. When the drop pitch went from 0.6 to 0.45 um, the row pitch fell to 7.2 um, and the Metal5 plates of 7.03 um came 0.17 um apart (M5.b, 170 markers) with their TopMetal1 closer than 1.64 um (TM1.b, 34 markers). The row pitch is now its own constant of 9.6 um, which also leaves room in every row gap for the summing node's TopVia1 island and for the dummies' shorting vias.

## First floorplan too long (cyc_mdac layout)

The first cut drew every finger as a PCell of its own with 0.5 um between them, dropped every terminal into the channel at a 0.6 um pitch and put all NMOS devices in one row, and came out 739 um by 149 um. The matched pairs now use two-finger units with shared diffusion where each device has a multiple of four fingers, single devices are one multi-finger PCell, the drop pitch is 0.45 um, the switches sit in a second NMOS row below the OTA's matched devices, and the three 40 um devices are placed above the plates. The stage came down to 329 um by 174 um.

## Output common mode following the residue (cyc_mdac layout)

The first extracted stage missed the settling row badly: 492 uV at ss_cold against 44.9 uV for the schematic (settle, worst case). Cases that followed a residue of the same sign were the worst. A run that saved the outputs showed the common mode at the end of an amplify phase at 0.566 V after a positive residue and 0.622 V after a negative one, where the schematic stays at 0.591 V. The channel had packed the nets by their spans alone, so the halves of each pair got different lengths and neighbours: cs_p 239 fF against cs_n 188 fF, cf_p 229 fF against 166 fF, and 18 fF more on sum_p than on sum_n. Every differential residue then moved the common mode, and the common-mode error came back as a differential one. Each P and N pair now runs on neighbouring tracks of the same length with VSS shields on both sides, and the array's N columns are the mirror image of its P columns. The worst halves now differ by 16 fF (sum nodes) and 14 fF (outputs), and the worst case at ss_cold came down to 70.2 uV.

## Drops from above and below running side by side (cyc_mdac layout)

With the pairs on shielded tracks the settling row passed, but with 100.0 uV at ff_hot against 0.2 uV for the schematic. We split every wiring capacitor of that extraction half and half with its mirror image (each P net exchanged for its N net) and simulated again, and ff_hot gave 11.3 uV, so what was left was still the difference between the halves. The largest differences were between Metal4 drops. The channel held the pairs at the bottom and the single nets at the top, so the OTA's drops to single nets ran up the whole channel beside the array's lines coming down to the pairs (sum_n had 12.4 fF to cm_mirror against 0.2 fF for sum_p, and VON had 14.5 fF to VDD against 1.6 fF for VOP). The tracks are now ordered by the share of each net's drops that comes from above, so that a drop from below and one from above seldom share a stretch of the channel. The halves of the summing node now differ by 1.9 fF and those of the outputs by 5.6 fF, the wiring fell from 4426 fF to 4176 fF, and ff_hot came down to 39.4 uV.

## Trapezoidal integration at the reset release (adc_trim)

The tolerance bench accepted trapezoidal integration at reltol 1e-3, within 14 uV of the reltol 1e-5 run at about half of gear's CPU time, so the trim bench was switched to it. In the next sign-off run, with the drawn stage, the normal-frame run at tt and the calibration run at ss_cold stopped after 0.31 us with "timestep too small" at VREFP, 1 ns after RST_N rose. The tt deck cut short at 1.2 us then ran through the same instant, so the failure depends on the whole step sequence rather than on the circuit. The trim bench went back to gear, and the tolerance bench keeps the two trapezoidal settings for the record. The next sign-off run, on gear, then stopped at the same instant in the normal-frame run at ss_cold (see the next note), so the release rather than the integration method is the likelier cause. Trapezoidal integration has not been tried again with the slower release.

## Magic's fingers in the stage's netlist (cyc_mdac layout)

Magic extracts every finger as a transistor of its own, 326 in the drawn stage against 96 instances in the schematic. settle on that netlist took about 11 CPU-minutes a corner against 3.8 for the schematic. layout/merge_fingers.py folds the fingers of each device back into one instance with its ng, summed width and summed junction areas, and keeps every wiring capacitor. That netlist took 6.9 minutes at ss_cold and moved the worst case by 2.4 uV. The rest of the extra time comes from the extracted wiring capacitors.

## Simulator stalled at the reset release (adc_trim)

With the drawn stage and the sequencer's third lead tap, the normal-frame run at ss_cold stopped 0.6 ns into the release of RST_N with "timestep too small" at the input pin, at reltol 1e-3 on gear. RST_N rose over 2 ns into a buf_1, so the sequencer's asynchronous reset released the input mux, the reference switches and the frame counter within a few picoseconds of each other. The same deck ran through that instant with the first-cut sequencer, and also with RST_N rising over 10 ns, at ss_cold, tt and ff_hot (ngspice on copies of the sign-off decks, run past 0.5 us). The trim bench now releases reset over 10 ns. The converter's reset comes from the chip's logic, and no row depends on its edge rate.

## Output common mode pumped by clock coupling (cyc_mdac layout)

On the drawn stage cmfb_start read 20.99 mV at ff_hot against 2.0 mV for the schematic. The banks were refreshed to exactly VCM - VB in both, and CMC sat 7 mV above VB in both, so the difference came from charge that reached the sensing node each cycle. A copy of the extracted netlist with every wiring capacitor removed gave 3.6 mV, one without those of VB 15.1 mV, and one without those of the bank plates 13.1 mV. VB is a diode-connected replica at 5 uA with 68 fF of wiring, and AM and SI couple 2.6 fF each into it through the drawn switches. The edge that ends a refresh therefore pulled VB down by about 10 mV just as the bank let go of it. VB now has 1 pF of cap_cmim to VSS (xvb_hold in cyc_ota), and the channel tracks of vb and cmc lie between VSS shields. cmfb_start then read 1.5, 8.8 and 16.4 mV at tt, ss_cold and ff_hot (signed +1.2, -8.5 and +16.1), and the stage grew to 61,903 um2. What is left at ff_hot is still the clock coupling of the bank switches. At the ff_cold crossing the same stage reads -34.1 mV, so the common mode also moves by about 50 mV from cold to hot at the fast corner, which the sign-off corners do not show.

## Looser integration for the trim bench (adc_trim)

The tolerance bench (copy with five gear settings against the reltol 1e-5 run, at tt, before the VB capacitor) gave 2.5 and 7.7 uV for the trim bench's own setting and 3.5 and 6.6 uV for trtol 20 at 0.77 of its CPU time. reltol 3e-3 and 1e-2 stopped with "timestep too small" within 1.8 us. The trim bench then ran with trtol 20 at all three corners, and the DC run at ff_hot stopped the same way at 1.88 us, 5 ns after a falling clock edge, at the RST_N buffer. Trapezoidal integration with the 10 ns reset release stopped at ss_cold at 0.51 us. Both were withdrawn, and the trim bench stays at reltol 1e-3 on gear.

## Solver and resets in the short benches

ngspice's default sparse solver served the stage benches, while the trim bench used KLU. With KLU, settle, settle_fast, ota_gain and cmfb_start took a quarter to a third less CPU time at tt and printed the same figures (within 0.1 uV for settle). ota_loop, an AC run, took longer with KLU and keeps the default. comp_offset changed its ramps with alterparam and reset, and each reset parsed the kit's mismatch models again. It now sets the two PWL sources with alter, which gave the same offsets to 1 uV on three samples and about 20% less CPU time a sample.

## Simulator stall during start-up at ff_hot (adc_trim)

With the VB hold capacitor, the calibration run at ff_hot stopped 2.3 ns into the 10 ns release of RST_N with "timestep too small" at VREFP (CI run of the commit that added the capacitor). The stop is deterministic: the same deck stopped at the same instant on KLU and on the sparse solver, and with gmin at 1e-10. At that instant the stages are still slewing from power-up (stage B's output comes down from 1.25 V), and the time step had grown to 1.5 ns. The deck ran past that instant with RST_N rising over 20 ns, at reltol 5e-4, and with a 10 GOhm shunt on every node, and the first two went on through 26 CPU-minutes (most of the run) without another stop before they were ended. A run that stops this way is now repeated once at reltol 5e-4 and says so in its output (repeated_NAME = 1). In the CI run of commit 558b6bf, with RST_N rising over 20 ns, the DC run at ff_hot stopped in the middle of a frame at 6.75 us and was repeated, and the calibration run at ss_cold never showed SOC where its schedule expects it, although the same run with a 10 ns release had converted in the CI run before. The trim bench went back to the 10 ns release, with the repeat for the stop at ff_hot.

## Model radix above the transistors' (model)

The first block run gave an input gain of 1.9008 at tt, 0.31% above the 1.89495 that adc_trim found from major-carry jumps, and a delta of +0.0019, which a finite OTA gain cannot give. The deck divided the next stage's held residue by the source's voltage, but the stage itself held 0.501566 V for a 0.5 V source, 0.31% more, through the charge that its sampling switches leave. In the converter each stage samples the other's held charge, so that extra gain never appears in the loop. The gains are now taken against the stage's own held input, read with the same formula as the next stage's, and delta comes from the OTA's gain table. The input gain became 1.89489 at tt.

## Logic too large for the CI's flow (cyc_digital)

The first cyc_digital came out at 8,294 cells in the stock flow, 891 flip-flops of them, 322 of those holding the 14 code weights. It routed clean with 74 ns of setup slack, but detailed routing needed 56.5 of the flow's 67.8 CPU-minutes (1 h 40 min on two threads), far more than the CI run can hold. `make flow` runs it outside CI until the logic is smaller.

## One adder for the weights and the engine (cyc_digital)

The weight rebuild and the calibration engine now take turns on one adder and one shift-and-add multiplier. The rebuild keeps its running product where the engine keeps its jump, and its partial product and remainder where the engine keeps its product. A calibration requested during a rebuild starts when the rebuild ends (within about 800 cycles), and a trim change that arrives during a calibration is taken up after cal_done. The jump and product registers are 45 bits wide, which holds any jump of 20 decisions with radices below 2. Each weight keeps its 10 fractional bits but only the integer bits that its position reaches for any pair of trim words: 13 for D1, 12 for D2, 11 for D3 and D4 and 10 for the rest, because every weight is 585 at a radix of 1. The arithmetic is unchanged, so the bit-accurate model did not change.

We count cells with the flow's own synthesis step, `make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/synth NUM_CORES=2 $PWD/build/synth/results/ihp-sg13g2/cyc_digital/base/1_2_yosys.v`, which writes synth_stat.txt under build/synth/reports. It gave 8,225 cells and 891 flip-flops for the first cyc_digital and gives 4,662 cells and 750 flip-flops now. The stock mapping spends about nine cells on every adder bit (a lone registered 46-bit adder came out at 407 cells besides its flip-flops in the same step), because it builds Kogge-Stone carry trees and ABC then maps them for speed. Trial syntheses with 6 fractional bits (4,468 cells) and with weights sized for radices near 1.9 only (4,504 cells) saved little, and the model's known answers at radices of 1 and 1.5 rule both out. The logic is therefore still well above a third of its first size, and `make flow` has not been run on it.

## Noise deck's operating point (ota_noise)

The first noise deck held the floating summing nodes and CMC through noiseless 10 GOhm resistors, so that they would sit far below the band. Leakage through the open reset and CMFB switches (about 70 pA on the schematic at tt) outweighed them, and the operating point came out with both outputs at 0 V. The holds are now 10 MOhm, with their levels taken from the stage's own reset_cm and VB through controlled sources, and the model fails a run whose summing nodes sit more than 5 mV from those levels (0.2 mV at tt). The OTA's inner nets are named differently in the extracted netlist (xota_fold_p), and the deck is not rewritten by signoff, so it sets guesses on the pins only, and each of its two operating points takes about 4 s of gmin stepping.

## Integrated noise of the kit's transistors (ota_noise)

ngspice's integrated noise plot gave the PSP transistors totals of up to 45,000 V each, while their densities in the spectrum added up to the output's density at every frequency. The model therefore integrates the densities of the spectrum itself and fails a run where the sources do not add up to the output.

## OTA noise above its budget (cyc_ota)

With the model's OTA term taken from the .noise run in place of the 60 uV budget, the stage's amplify-phase noise came out at 100.9, 80.1 and 118.3 uV referred to the input at tt, ss_cold and ff_hot, and the trimmed SNDR at ff_hot fell to 65.265 dB against the 66 dB of sndr_trimmed (`signoff sim signoff/cyclic_adc.toml model --corner ff_hot`). The cause was thermal noise of the OTA's first stage over the closed loop's bandwidth. At tt the input pair gave 116 uV at the residue, and the folding sinks (96 uV) and the PMOS loads (87 uV) together added more than the pair. Both sat at gm/ID 10, and the sinks had more gm than the pair.

The pair's share is about kT/Cc whatever its gm, and each current source adds its gm over the pair's. The sinks and loads therefore now run near gm/ID 6 at about their old currents, and the pair's current and Cc both went up by 1.4, so that the loop keeps its bandwidth:

| device | first cut | now |
|---|---|---|
| sinks (xsink) | 16 x 1u/1u on IBIAS, 76 uA, gm/ID 10 | 9 x 1u/2u on xsink_bias, 90 uA, gm/ID 5.6 |
| loads (xtop) | 6 x 4u/1u on bias_p, 32 uA, gm/ID 10 | 6 x 2.5u/2u on xtop_bias, 31 uA, gm/ID 6.1 |
| input pair (xin) | 10 x 6u/0.5u, 44 uA | 14 x 6u/0.5u, 60 uA |
| tail (xtail) | 31 x 3u/0.5u, 88 uA | 43 x 3u/0.5u, 120 uA |
| Miller capacitor (xcc) | 1.8 pF | 2.5 pF |
| zero resistor (xrz) | 10.2 squares | 8 squares, zero still near 45 MHz |
| cascode bias (xcas_bias) | 0.5u/4u | 0.5u/6u, bias_c 0.1 V higher |

The sinks and loads mirror masters of their own finger (xsink_bias and xtop_bias, 10 uA each from a copy of the bias master), so that their currents still track across the corners as in the note on the longer sinks above. The higher bias_c gives the sinks 0.25 V of drain at ss_cold and 0.59 V at ff_hot, against saturation voltages of 0.21 and 0.41 V. On the schematic at tt the OTA draws 61 uA more (the noise deck's supply current, run by ngspice alone with the model bench's header). That is about 0.15 mW for both stages, so we expect the converter near 0.97 mW against the 0.820 mW of the last CI run and the 1.1 mW of the power row, though adc_trim has not been run since. The layout script at first found no free drop for bias_c above the cascodes, which the shorter sink pair had moved over the switches' drops. The sinks, cascodes and second-stage loads now get three spare slots each, and the drawn stage grew from 348 um to 361 um in width.

| corner | ota_noise_uv (uV) | sndr_db | lowest gain (dB) | phase margin (deg) | settling error (uV) | common-mode error (mV) |
|---|---|---|---|---|---|---|
| tt | 100.9 to 77.1 | 66.428 to 67.776 | 71.9 to 77.4 | 73.3 to 74.0 | 12.2 to 16.7 | 1.53 to 1.69 |
| ss_cold | 80.1 to 61.2 | 67.936 to 69.071 | 72.9 to 70.3 | 72.3 to 71.8 | 19.3 to 53.7 | 8.78 to 0.69 |
| ff_hot | 118.3 to 90.9 | 65.265 to 66.652 | 70.1 to 70.4 | 70.4 to 72.5 | 22.3 to 39.3 | 16.44 to 4.48 |

Every figure is from the extracted stage, the first cut's on the left and the resized OTA's on the right. ota_noise_uv and sndr_db come from `signoff sim signoff/cyclic_adc.toml model --corner CORNER`, the lowest gain, the phase margin and the common-mode error from `signoff sim` of ota_gain, ota_loop and cmfb_start at each corner, and the settling error from `signoff run signoff/cyc_mdac.toml`. The first cut's figures of those four benches are from the CI run of commit 558b6bf. The settling error rose, most likely because the loads' 31 uA now slews 2.5 pF in place of 1.8 pF. The common-mode error fell at ff_hot because the tail's balance moved the other way, by 16 mV on the schematic (cmfb_start at ff_hot read -13.4 mV against +2.4 mV for the first cut). At the ff_cold crossing the drawn stage now reads -8.1 mV against -34.1 mV (`signoff sim crossings/crossings.toml cmfb_start --corner ff_cold`), and the other crossings have not been run again. At tt on the extracted stage the pair now gives 100 uV at the residue, the sinks 57 uV, the loads 50 uV and the zero resistors 48 uV.

## Comparator threshold off the probe's ramp (model)

The block run read the comparator's threshold from one probe on a 6 mV ramp. With one input device of cyc_comp at a quarter of its width (the comp_input_quarter fault), the threshold lay near -116 mV, the probe never rose inside its ramp, and the failed measure voided the whole log, so the model bench stopped without a figure. A third comparator now sees a 300 mV ramp on the same timing, each probe's rise is measured only when the probe starts low and ends high, and the model takes the coarse reading when the fine probe misses. With the fault the block run then read a threshold of -116.5 mV at tt, ss_cold and ff_hot, and the model a trimmed SNDR of 26.69, 26.66 and 26.75 dB, while the clean stage kept its -0.26 mV and 68.72 dB at tt (`signoff sim signoff/cyclic_adc.toml model --corner CORNER`, with and without the patch).

## Short OTA output drivers, a slip that moved no row (cyc_ota)

The first slip tried for a fault of the model drew both output drivers of cyc_ota at 0.13 um in place of 0.4 um. Their lower output resistance cut the OTA gain, but not below the 66 dB row, and the calibration takes up the larger gain error. On the schematic at tt the lowest OTA gain was 66.54 dB in ota_gain and 66.63 dB in the block run, and the trimmed SNDR 68.63 dB (`signoff sim signoff/cyclic_adc.toml ota_gain model --corner tt --schematic`). The layout script cannot place the stage with those drivers (no slot for xota.bias_c), so the slip has no extracted figures. The comparator's input device at a quarter of its width replaced it as the model's fault.

## Shorter delay line with MIM loads (cyc_seq)

Each clock edge ripples through the 14 dlygate4sd3 cells of the sequencer's delay line, four internal edges a cell. On a 2 us start-up of the whole top at tt (gear, reltol 1e-3), five cells with MIM loads on the long steps took 13% fewer time points and 17% less CPU time (184 s against 222 s), so we tried a line of eight cells, a dlygate4sd3 into a MIM load followed by a second dlygate4sd3 for each long step. It failed. The loaded pairs do not track the plain chain over the corners. Measured on the pairs alone (ngspice, the sign-off's corner headers), the step in place of six plain taps was 2.09 ns at tt but 3.00 ns at ss_cold against 2.28 ns, and 1.53 ns at ff_hot against 1.89 ns, which leaves no margin on the 1.5 ns non-overlap. seq_timing also found the frame sequence broken at ss_cold (level errors from the 16th phase boundary on) and stopped with "timestep too small" at tt. The line stays at 14 plain cells. A later scratch trial replaced the five delay segments between the used taps by RC sections into kit buffers (ideal R and C, only to count the simulator's work) on a copy of the whole top at tt: it took about as many time points as the plain line, with 11 Newton iterations a point against 4.4, most likely because the slow edges hold each buffer in its linear region for longer, and it stopped with "timestep too small" at 2.25 us, so no RC line was drawn.

## Trapezoidal integration with 1 fF on every node (adc_trim)

The trim bench was back on trapezoidal integration to save CPU time. Over the first 4 us at tt (power-up and one frame), trapezoidal took 5,228 time points and 349 CPU-seconds against 7,880 and 463 on gear, although the trapezoidal run shared the machine with more jobs. On its own it kept stopping with "timestep too small". Plain trapezoidal stopped at the reset release at tt and ss_cold (VREFP). A little damping (xmu 0.45) carried those decks through, and in full runs it gave the gear run's figures at tt (INL 0.3505 LSB, 0.8202 mW) at 21.8 and 24.4 CPU-minutes for the two runs, but three of the six runs of the three corners stopped mid-run (ss_cold at 1.13 us at the RST_N buffer and at 7.38 us at VREFP, ff_hot at 9.38 us at the input pin). Gear at reltol 5e-4, the repeat, then stopped at the reset release at ss_cold. Nothing in the circuit moves at those instants, and the nodes named are each a device terminal with little capacitance of its own fed from an ideal source or a buffer. A 100 pF decoupling capacitor on the references and a 1 TOhm shunt on every node did not help, but 1 fF on every node (ngspice's cshunt) carried every one of those decks through the instant where it had stopped (ngspice on copies of the decks, run up to 1.5 or 8 us). The trim bench now runs trapezoidal integration with cshunt at 1 fF, and a run that stops is started again with damping and then on gear at half the tolerance. 1 fF stands for the wiring that the schematic cells lack, and it adds little to the drawn stage's own.

We count cells with the flow's own synthesis step, `make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/synth NUM_CORES=2 $PWD/build/synth/results/ihp-sg13g2/cyc_digital/base/1_2_yosys.v`, which writes synth_stat.txt under build/synth/reports. It gave 8,225 cells and 891 flip-flops for the first cyc_digital and 4,662 cells and 750 flip-flops with the shared unit. The stock mapping spends about nine cells on every adder bit (a lone registered 46-bit adder came out at 407 cells besides its flip-flops in the same step), because it builds Kogge-Stone carry trees and ABC then maps them for speed. Trial syntheses with 6 fractional bits (4,468 cells) and with weights sized for radices near 1.9 only (4,504 cells) saved little, and the model's known answers at radices of 1 and 1.5 rule both out. The logic is therefore still well above a third of its first size.

## Routing time in the stock flow (cyc_digital)

The first `make flow` on the 4,662-cell logic, at 45% utilization on two threads, was stopped after the second iteration of detailed routing with 522 violations left, at 32.2 CPU-minutes and 17 min 43 s. Pin access ran once in global routing and again in detailed routing, at about 3.5 CPU-minutes each time, the repair after global routing found nothing to do, and each routing iteration took 8 to 9 CPU-minutes. Two sites of padding beside every cell at 35% utilization bring pin access down to 0.7 CPU-minutes each time, and the repair after global routing is left out. The two adders are now written as ripple carries, which took the logic from 4,662 to 4,521 cells in the flow's synthesis step.

With these changes `make flow` routed clean in 23.3 CPU-minutes (15 min 3 s), 17.5 of them in detailed routing, and its first iteration left 1,128 violations, most of them Metal2 spacing violations and shorts. Global routing now derates Metal2 to 0.6 instead of 0.3, which moves about a fifth of its demand to Metal4. `make flow` (slow and fast corners, two threads) then routes cyc_digital with 0 violations, 73.71 ns of setup slack and 0.104 ns of hold slack in 16.4 CPU-minutes and 9 min 54 s. Detailed routing takes 10.9 CPU-minutes of it, its first iteration leaves 932 violations and the third repair iteration clears them.

That is still more than the 12 CPU-minutes first budgeted for the flow in the sign-off run. The flow runs there all the same, as the bench flow, because the three logic rows need it, and its time counts in the sign-off's CPU figure, which is not met yet (signoff/pending). The 14 code weights are the largest part of the logic. With the weights held at zero, the same synthesis step gave 3,252 cells instead of 4,662 (before the ripple adders).

## Two calibrations in the logic bench (cyc_digital)

The cocotb bench ran the engine's 1,024 updates twice: once for a request in the middle of a normal frame, and once for a request during a weight rebuild, with a trim change during the engine's run. benches/rtl.py on its own took 706 CPU-seconds, almost all of it in Icarus while the engine ran, and the planted fault dout_b_rising runs the same bench again. Waking Python on a timer in place of every clock cycle of the engine's run saved only 3%. One calibration now carries all three hazards: the trim words change two cycles before a request that comes in the middle of a normal frame, and change back while the engine runs. Frames that come out while the weights are rebuilt have their raw words checked but not their codes. The bench took 321 CPU-seconds with no failure and no unknown output, and with the planted fault it gave 297 failures (benches/rtl.py on copies of the tree).

## Trapezoidal integration in the stage benches

Each stage bench ran on gear. On scratch copies of the decks with `method=trap` added (`signoff sim` at one corner, one thread), the figures moved as follows, against gear at the same tolerance in the CI run of commit 5327204 or, at tt, in the same kind of run on gear:

- settle at tt: 11.95 uV on trapezoidal and 15.73 uV on gear at reltol 1e-4, against 16.33 uV on gear at reltol 1e-5; trapezoidal at reltol 5e-5 gave 17.9 uV at the same CPU time as gear at 1e-4. settle stays on gear.
- settle_fast: 399.9 against 383.5 uV at tt, 5681 against 6380 uV at ss_cold, and 96.5 against 170.0 uV at ff_hot, where the stretch row would read as met on trapezoidal integration alone. It stays on gear.
- ota_gain: the lowest gain moved from 77.40 to 77.35 dB at tt but from 70.31 to 70.52 dB at ss_cold, against 0.03 dB between gear at reltol 3e-5 and 1e-5. It stays on gear.
- cmfb_start: 1.74, 0.60 and 4.51 mV against 1.69, 0.69 and 4.48 mV at tt, ss_cold and ff_hot, in 160 against 190 CPU-seconds at tt. It now runs trapezoidal.
- The stage's block run for the model (stage_block.sp): SNDR after trim 67.786, 69.112 and 66.648 dB against 67.746, 69.066 and 66.687 dB, the input gain within 1.5e-5 relative, in 192 against 230 CPU-seconds at tt. It now runs trapezoidal.
- comp_offset (30 samples at tt): a sigma of 3.496 against 3.515 mV, no sample moved by more than its 0.1 mV step, in 718 against 883 CPU-seconds. It now runs trapezoidal, and with coarse and fine steps of 4 and 0.2 mV (40 clock cycles where 60 were) it gave 3.492 mV, no sample more than 0.16 mV from the gear run, in 429 CPU-seconds.

## Idle warm-up in the stage benches

settle and the stage's block run each began with five cycles in which nothing was measured, because the operating point, with the sensing capacitors open, leaves both stages' outputs at a rail, and the common-mode loop took about 0.9 us to bring them back at ss_cold. With `.ic` holding the outputs at VCM through the operating point, the output common mode of settle's stage at ss_cold read 0.6228, 0.6061, 0.6022 and 0.6010 V at the end of its first four amplify phases, against 0.2640, 0.5254, 0.5799 and 0.5951 V from the rail (ngspice on a copy of the sign-off's deck). Both decks now start at VCM with three warm-up cycles, and settle's reference run with two of its longer cycles in place of three. settle moved by 0.95, 0.52 and 1.72 uV at tt, ss_cold and ff_hot, inside the 2.6 uV of its tolerance study, in 229 against 310 CPU-seconds at tt. The block run took 152 against 192 CPU-seconds at tt, and the model's SNDR after trim read 67.802, 69.115 and 66.633 dB. Its probe comparators' ramps end at 2.7 us in place of 3.2 us, so the fine probe reads in steps of 0.62 mV. The first shortened run failed at all three corners: the probes' last reading, taken at the run's very end (2.7532 us), fell outside the simulated interval and voided the log. It is now read 1 ns earlier. The planted fault comp_input_quarter still fails sndr_trimmed (27.7 dB at ff_hot).

ota_gain, started the same way with two warm-up cycles in place of three, read 79.63 dB at ss_cold against 70.31 dB, so it keeps its start. settle_fast with five warm-up cycles of 125 ns in place of eight moved by 8% at ss_cold (6877 against 6380 uV).

settle_fast now starts the same way, with six warm-up cycles of 125 ns in place of eight and two reference cycles in place of three. Its figure read 373.9 against 383.5 uV at tt and 6829 against 6380 uV at ss_cold, in 250 against 337 CPU-seconds at tt. From the rail, its eight cycles had left the common mode a few millivolts short of its level at ss_cold, where the stage slews through most of the 62.5 ns phase; the row is a stretch row and is missed at both starts.

## Clock breakpoints that no longer buy accuracy (adc_trim)

The trim bench put a clock corner every 50 ps through the 8 ns after the first two samplings of every frame, because on the first cut those edges carried errors of up to 126 uV referred to the input. The tolerance bench had not run the bench's present setting (trapezoidal integration with 1 fF on every node). Its run on the present stage (`signoff sim signoff/cyclic_adc.toml tolerance --corner tt`) found that setting within 29.8 uV of the reltol 1e-5 run with the breakpoints and within 24.0 uV without them, in 8.4 against 9.8 CPU-minutes. The sign-off run of commit 25b7f87, with the breakpoints left out, was stopped once three of its six trim runs had stopped with "timestep too small" at VREFP (at 15.75 us at tt, 14.38 us at ss_cold and 9.13 us at ff_hot) and had been started again. The runs that went through took 15.3 to 17.6 CPU-minutes, against 22.0 to 27.7 with the breakpoints, but none of the twelve runs of the two sign-off runs before had stopped with them, so the bench keeps them. trtol 20 stopped with "timestep too small" at VREFP at 6.88 us. chgtol 1e-13 took 4% off a copy of the same deck but misplaced SOC in the calibration frame, and in seq_timing it gave 1,420 errors, because it loosens the time step on the small charges of the logic's nodes. seq_timing on undamped trapezoidal integration with 1 fF on every node moved its non-overlap from 2.089 to 2.418 ns at tt, so it keeps its damped trapezoidal integration without cshunt.

## Held charge read after the input switches (model)

The model's radix agreed with the transistors' major-carry jumps within 0.025 % at tt but 0.087 % at ff_hot, and its drift from 27 C to 85 C at tt was 566 ppm against the transistors' 214. The block runs read each held charge 1.95 ns after the loading stage's summing-node switches opened, when its input switches had opened too. Their channel charge then sat on the floating bottom plates and raised the reading with the signal, by 0.235 % at ss_cold, 0.367 % at tt and 0.503 % at ff_hot against the output driven 1 ns earlier. The stage under test, fed from 1 kOhm, was raised by another amount, and the input gain is the ratio of the two readings, so the model's radix took up their difference, which moves with corner and temperature. Both block decks now read 0.5 ns after the summing-node switches open, before the input switches. The worst stage's agreement became 0.013 %, 0.010 % and 0.005 % at tt, ss_cold and ff_hot (the model bench's decks against adc_trim's radices of the CI run of commit eeda49d, and adc_trim at ff_hot gave 0.0048 %), and the model's drift at tt to 85 C became 183 and 201 ppm against the transistors' 217 and 211. Closing the reference switches 1.6 ns after the amplify switches in place of 5 ns moved the input gain by less than 1e-6, so the phases' timing is not a cause. settle read its held charge at the same instant. It compares each case with a reference run read at the same instant, so most of the error cancelled, but its worst case at tt fell from 29.9 to 21.5 uV when it too read before the input switches.

## Second settle path loading the first (settle bench)

The settle bench gained a second stage under test that drives the input selector's TR path into a loading stage and comparator A, as stage B does in the converter. Run from the same references and the same kit buffers as the first path, it moved the first path's worst case at tt from 14.8 to 12.0 uV, because each buffer now drove two stages' switches with slower edges and each reference carried two stages' kicks. The second path now has references and drivers of its own, from the same PWL and PULSE sources, and the first path read 13.5 uV, within the 2.3 uV that the bench's tolerance study allows.

## Code from two sets of weights (cyc_digital)

The first double-buffered cyc_digital copied the rebuilt weights on the edge where the rebuild ended, which could fall inside a frame, so that frame's code summed some bits with the old weights and the rest with the new. The logic bench with three trim changes passed it. The copy now waits for the edge between two frames, and the bench makes nine changes whose rebuilds end at every pair position of a frame. On scratch copies of the logic, the bench then gave 5 failures for a copy at any edge and 60 for no double buffer at all.

## Reset released during the clock's active level (cyc_seq)

RST_N went straight to the asynchronous resets of the frame counter, p01 and the latches, and the trim bench released it while t12, the tap that clocks the counter and p01, was high. In the dc run at ss_hot (ss, 1.14 V, 85 C) p01 and s0 left their reset values about 30 ns after the release with no edge of t12, SOC stayed high for two cycles, and every later frame came four cycles after the schedule, while the same deck cut short kept the reset values. The outcome depended on the simulator's time steps, and on a chip reset comes at any phase of the clock. One sg13g2_dfrbp_1 clocked by t12n now takes the release of RST_N and drives every reset in the sequencer, so every flop leaves reset about 120 ns before its next clock edge and every latch with a reset is shut at that moment. It costs 30 transistors and no switching instant of its own on a clock edge.

## Frame counter stuck in its all-zero state (cyc_seq)

The frame counter is a 4-bit LFSR, and its all-zero state maps onto itself, so a counter upset into it would never start another frame. trk now decodes feed, s1 and s0 in one nor3 in place of the nor4 of all four bits, so it also fires in that state and loads the start of a frame. The states outside the sequence (0, 1, 2, 4 and 8) are back in sequence within four cycles (seq_states at tt, doc/crossings.md). In state 0 SOC marks one cycle that starts no frame, which only follows an upset.

## A node between two resistors in the reference feed (adc_trim)

The first chip-like reference feed put the buffer's 20 Ohm and the package's 2.5 Ohm in series with a node between them. The forced run at tt stopped with "timestep too small" at that node of VREFN, and with the pad's 1 pF added there the run at ss_hot stopped at the pad node of VREFP, because 2.5 Ohm against a picofarad or less is a time constant of picoseconds. Each rail now comes through one resistor of 22.5 Ohm into its 10 pF decoupling capacitor.

## A repeat compared on its decisions (adc_trim)

A run that stops with "timestep too small" is repeated on another integration setting, and the repeat must agree with the stopped run on every frame that the stopped run finished. Compared on D1 to D15, the repeat of the forced run at ff_hot_low failed the bench: force11 read 100 in D14 to D16 in one run and 011 in the other, 4.5 uV apart referred to the input. Near a threshold either pattern is right in a radix-1.9 converter, and the redundancy carries the difference into the later decisions. Each frame is now compared by its value at the nominal radix, within the quarter LSB (61 uV) within which the tolerance bench accepts an integration setting.

## Stops under trapezoidal integration with the new reset and references (adc_trim)

With the reset synchroniser and the decoupled references, the trim bench on trapezoidal integration at reltol 1e-3 stopped with "timestep too small" in both runs at ss_cold in a sign-off run of a scratch clone (at VREFP at 0.13 and 8.26 us, and in the damped repeats at VREFN at 5.26 us and at the RST_N buffer at 5.0 us), in both runs at tt with the old 10 Ohm references (VREFP at 0.4355 us, 3 ns into the reset release, and VCM at 1.76 us), and in the forced run at ff_hot_low. The repeats on gear at reltol 5e-4 went through, but the sign-off voided the run at ss_cold, whose output reported the stop, so dc_linearity and radix_agreement had no value there. The decoupled references did not cure the stops, which move from run to run. The bench now runs gear at reltol 5e-4 from the start. On scratch copies it went through both runs at tt, ss_cold and ff_hot without a stop, at 19 to 21 CPU-minutes a run against 10 to 12 for trapezoidal integration.

## Cascodes out of saturation at 85 C (cyc_ota)

With one production trim at 27 C and 1.2 V, the model's SNDR at fast transistors, 85 C and 1.14 V was 65.249 dB worst of 16 seeds (median 65.458) against the 66 dB of sndr_trimmed, with the stage's radix 602 ppm below the test condition's (`signoff sim signoff/cyclic_adc.toml model --corner ff_hot --at vdd=1.14`, commit 65de371). The same command at the twelve crossings of tt, ss and ff with -40 and 85 C and 1.14 and 1.26 V (now `make model-crossings`) put every other crossing at 66.176 dB or more, so this one was the worst. The block runs at both conditions split the drift. delta went from -294 to -704 ppm and 2 + alpha fell by 230 ppm, while the OTA's gain in the block run fell from about 6,500 to 2,700. An operating point of the OTA alone (schematic, resistive feedback and an ideal common-mode loop) put all of the loss in the first stage, 46.5 dB at 27 C and 1.2 V against 37.2 dB at 85 C and 1.14 V, while the output stage held 28.7 dB. bias_c came from a diode of W/L 1/12 at 5 uA and rose by 1.8 mV/K. At 85 C it lifted the fold nodes from 0.44 to 0.54 V, which left the cascodes 0.17 V against a saturation voltage of 0.19 V and the input pair 0.18 V against 0.17 V, at every process. At -40 C the same diode left the sinks only 44 mV above saturation.

bias_c is now one cascode VGS above an IR drop on rppd. The cascode replica (xcas_bias) runs at the cascodes' own current density and sits on xcas_res. In the constant-gm bias that drop follows the sinks' saturation voltage, so at 85 C and 1.14 V the cascodes, sinks and pair keep 31 to 95 mV above saturation at ff, and the sinks keep 63 mV at ss and -40 C. The first cut ran the replica at 5 uA on 67 kOhm. It gave 66.14 dB at the worst crossing, but bias_c rippled by 190 mV under the fold nodes' kicks (0.68 to 0.87 V at tt, against 0.81 to 0.84 V before), and settle_fast read 561.6, 7513 and 213.7 uV at tt, ss_cold and ff_hot, which worsened the listed 1 MS/s miss by more than a tenth. A 1 pF hold capacitor on bias_c brought settle_fast to 397.4 and 185.4 uV at tt and ff_hot, but the output common mode then sat 21.4 mV below VCM at ff_hot (cmfb_start), over its row. At 20 uA the ripple fell to 33 mV, that of the old diode. The resistor for 20 uA was first 32.5 um long, which put the fold nodes at 0.37 V at tt, and cmfb_start then read 9.4 and 17.1 mV at tt and ff_hot. At 37.5 um (about 19 kOhm, fold nodes at 0.40 V) the stage's benches read as follows (`signoff sim` at each corner, `signoff run signoff/cyc_mdac.toml`).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| residue_settling, drawn stage (uV) | 23.6 to 15.8 | 47.7 to 39.6 | 31.1 to 24.5 |
| settling_1msps (uV) | 373.9 to 347.5 | 6829 to 6651 | 168.5 to 138.5 |
| ota_dc_gain (dB) | 77.4 to 77.4 | 70.3 to 70.9 | 70.4 to 70.7 |
| ota_phase_margin (deg) | 73.9 to 74.0 | 71.8 to 71.8 | 72.1 to 72.1 |
| cmfb_startup (mV) | 1.74 to 5.48 | 0.60 to 1.74 | 4.51 to 11.73 |
| sndr_trimmed (dB) | 67.703 to 67.710 | 68.999 to 69.132 | 66.176 to 66.295 |

sndr_trimmed_low_supply now reads 66.038 dB, with the radix 393 ppm below the test condition's. The rest of that drift is the OTA's gain falling with temperature while every device stays in saturation: 75.8 against 69.6 dB at mid-swing from 27 C and 1.2 V to 85 C and 1.14 V at ff (the OTA alone), because each device's intrinsic gain falls and the top loads and the pair keep less headroom when hot. Three more changes were tried for the architecture's 150 ppm aim and left out. The first-stage loads at L 4u and the cascodes at L 1u, on the 5 uA bias, raised the gain at 85 C and 1.14 V by 1.9 dB, but the model's SNDR there read 66.125 against 66.164 dB and the radix drift 383 against 366 ppm. The output stage's loads at L 2u on a master of the same finger raised the OTA alone by 1.0 dB, and a summing-node reset level about 30 mV higher (xreset_diode at 1u) by 0.5 dB, so neither went into the drawn stage. The aim is listed in `signoff/pending`.
