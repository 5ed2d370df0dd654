Stage B gains, OTA gain over the swing and comparator threshold, with its own source and load, for the model

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_mdac.spice
.include ../spice/cyc_comp.spice
.include ../spice/cyc_inmux.spice

* ordinary phases, so that the gains carry the settling at the real edge
.param sample = 125n
.param amplify = 125n
* Both stages' outputs start at VCM (.ic below), and the common-mode loop holds them within 1.5 mV of
* their level after three cycles at ss_cold.
.param warmup = 3
.include stage_phases.inc
.csparam warmup = {warmup}

* Cases in order. Case 2 repeats case 0 after a residue of the other sign, for the stage's memory.
* Mid means Cs on VCM (D = 0). Stage B never takes it in the converter, where its RM switches stay open,
* but the cases use it as stage A's deck does, so that both stages' gains are measured alike.
* in (V differential)  decision  mid  residue
*  0                   1         0    -0.45
*  +0.25               -         1    +0.475
*  0                   1         0    -0.45
*  -0.25               -         1    -0.475
*  0                   0         0    +0.45
*  +0.125              -         1    +0.2375
*  -0.125              -         1    -0.2375
*  0                   -         1    0
.param in0 = 0 in1 = 0.25 in2 = 0 in3 = -0.25 in4 = 0 in5 = 0.125 in6 = -0.125 in7 = 0
.param decision0 = 1 decision1 = 1 decision2 = 1 decision3 = 1 decision4 = 0 decision5 = 1 decision6 = 1 decision7 = 1
.param mid0 = 0 mid1 = 1 mid2 = 0 mid3 = 1 mid4 = 0 mid5 = 1 mid6 = 1 mid7 = 1
.param next0 = 0 next1 = 1 next2 = 0 next3 = 0 next4 = 1 next5 = 1 next6 = 0 next7 = 1

* Stage A amplifies each case's input into stage B with its mid level, so its pins take the input over
* about the input gain. Stage B's gains are taken against its own held input, so the scale is not critical.
.param source_gain = 1.893

* Inputs step in the middle of the amplify phase before their case, decisions and the mid level in
* the middle of the sampling phase. The warm-up cycles sample zero with decision 1.
.func input_step(k) = {(warmup + k) * period - amplify / 2}
* The input returns to VCM once the stage holds it, as the previous stage's shorted outputs do in the
* converter, because the extracted wiring couples the input pins to the summing nodes.
.func input_end(k) = {(warmup + k) * period + sample + close}
.func decision_step(k) = {(warmup + k) * period + sample / 2}
.func next_step(k) = {(warmup + k) * period + sample + amplify / 2}

vdd_src VDD 0 {vdd}

* references through 10 Ohm
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
vcm_src vcm_src 0 {vcm}
rrefp refp_src VREFP 10
rrefn refn_src VREFN 10
rvcm vcm_src VCM 10

* bias from the converter's own reference, one current per stage
xbias VDD 0 ibias_source ibias_dut cyc_bias
xbias_load VDD 0 ibias_next ibias_spare cyc_bias

* input legs through 1 kOhm
vip_src vip_src 0 PWL(0 {vcm}
+ {input_step(0) - edge} {vcm} {input_step(0)} {vcm + in0 / source_gain / 2}
+ {input_end(0)} {vcm + in0 / source_gain / 2} {input_end(0) + edge} {vcm}
+ {input_step(1) - edge} {vcm} {input_step(1)} {vcm + in1 / source_gain / 2}
+ {input_end(1)} {vcm + in1 / source_gain / 2} {input_end(1) + edge} {vcm}
+ {input_step(2) - edge} {vcm} {input_step(2)} {vcm + in2 / source_gain / 2}
+ {input_end(2)} {vcm + in2 / source_gain / 2} {input_end(2) + edge} {vcm}
+ {input_step(3) - edge} {vcm} {input_step(3)} {vcm + in3 / source_gain / 2}
+ {input_end(3)} {vcm + in3 / source_gain / 2} {input_end(3) + edge} {vcm}
+ {input_step(4) - edge} {vcm} {input_step(4)} {vcm + in4 / source_gain / 2}
+ {input_end(4)} {vcm + in4 / source_gain / 2} {input_end(4) + edge} {vcm}
+ {input_step(5) - edge} {vcm} {input_step(5)} {vcm + in5 / source_gain / 2}
+ {input_end(5)} {vcm + in5 / source_gain / 2} {input_end(5) + edge} {vcm}
+ {input_step(6) - edge} {vcm} {input_step(6)} {vcm + in6 / source_gain / 2}
+ {input_end(6)} {vcm + in6 / source_gain / 2} {input_end(6) + edge} {vcm}
+ {input_step(7) - edge} {vcm} {input_step(7)} {vcm + in7 / source_gain / 2}
+ {input_end(7)} {vcm + in7 / source_gain / 2} {input_end(7) + edge} {vcm})
vin_src vin_src 0 PWL(0 {vcm}
+ {input_step(0) - edge} {vcm} {input_step(0)} {vcm - in0 / source_gain / 2}
+ {input_end(0)} {vcm - in0 / source_gain / 2} {input_end(0) + edge} {vcm}
+ {input_step(1) - edge} {vcm} {input_step(1)} {vcm - in1 / source_gain / 2}
+ {input_end(1)} {vcm - in1 / source_gain / 2} {input_end(1) + edge} {vcm}
+ {input_step(2) - edge} {vcm} {input_step(2)} {vcm - in2 / source_gain / 2}
+ {input_end(2)} {vcm - in2 / source_gain / 2} {input_end(2) + edge} {vcm}
+ {input_step(3) - edge} {vcm} {input_step(3)} {vcm - in3 / source_gain / 2}
+ {input_end(3)} {vcm - in3 / source_gain / 2} {input_end(3) + edge} {vcm}
+ {input_step(4) - edge} {vcm} {input_step(4)} {vcm - in4 / source_gain / 2}
+ {input_end(4)} {vcm - in4 / source_gain / 2} {input_end(4) + edge} {vcm}
+ {input_step(5) - edge} {vcm} {input_step(5)} {vcm - in5 / source_gain / 2}
+ {input_end(5)} {vcm - in5 / source_gain / 2} {input_end(5) + edge} {vcm}
+ {input_step(6) - edge} {vcm} {input_step(6)} {vcm - in6 / source_gain / 2}
+ {input_end(6)} {vcm - in6 / source_gain / 2} {input_end(6) + edge} {vcm}
+ {input_step(7) - edge} {vcm} {input_step(7)} {vcm - in7 / source_gain / 2}
+ {input_end(7)} {vcm - in7 / source_gain / 2} {input_end(7) + edge} {vcm})
rip vip_src VIP 1k
rin vin_src VIN 1k

* stage A samples the input and amplifies it into stage B with the mid level, on the load's phases
xrm_source_buf RM_SOURCE ref_next_src VDD 0 sg13g2_buf_4
xrmb_source_inv RMB_SOURCE ref_next_src VDD 0 sg13g2_inv_4
xsource VDD 0 VIP VIN AOUTP AOUTN VREFP VREFN VCM ibias_source
+ SR_NEXT SRB_NEXT SI_NEXT SIB_NEXT AM_NEXT AMB_NEXT LOW HIGH LOW HIGH RM_SOURCE RMB_SOURCE AOUTP AOUTN
+ source_sum_p source_sum_n source_cmc cyc_mdac
* comparator B on stage A's residue, fired when stage A lets go
vck_b_src ck_b_src 0 PULSE(0 {vdd} {sample + release} {edge} {edge} {amplify + close - release - edge} {period})
xck_b_buf CK_B ck_b_src VDD 0 sg13g2_buf_4
xcomp_b VDD 0 AOUTP AOUTN CK_B comp_b_q comp_b_qb cyc_comp
* stage A's residue runs about 250 um of Metal2 to stage B and comparator B, 0.08 fF/um with fringe
xw_aout_p AOUTP 0 cparasitic c=20f
xw_aout_n AOUTN 0 cparasitic c=20f

* decisions and the mid level
vdecision_src decision_src 0 PWL(0 {vdd}
+ {decision_step(0) - edge} {vdd} {decision_step(0)} {decision0 * vdd}
+ {decision_step(1) - edge} {decision0 * vdd} {decision_step(1)} {decision1 * vdd}
+ {decision_step(2) - edge} {decision1 * vdd} {decision_step(2)} {decision2 * vdd}
+ {decision_step(3) - edge} {decision2 * vdd} {decision_step(3)} {decision3 * vdd}
+ {decision_step(4) - edge} {decision3 * vdd} {decision_step(4)} {decision4 * vdd}
+ {decision_step(5) - edge} {decision4 * vdd} {decision_step(5)} {decision5 * vdd}
+ {decision_step(6) - edge} {decision5 * vdd} {decision_step(6)} {decision6 * vdd}
+ {decision_step(7) - edge} {decision6 * vdd} {decision_step(7)} {decision7 * vdd})
vmid_src mid_src 0 PWL(0 0
+ {decision_step(0) - edge} 0 {decision_step(0)} {mid0 * vdd}
+ {decision_step(1) - edge} {mid0 * vdd} {decision_step(1)} {mid1 * vdd}
+ {decision_step(2) - edge} {mid1 * vdd} {decision_step(2)} {mid2 * vdd}
+ {decision_step(3) - edge} {mid2 * vdd} {decision_step(3)} {mid3 * vdd}
+ {decision_step(4) - edge} {mid3 * vdd} {decision_step(4)} {mid4 * vdd}
+ {decision_step(5) - edge} {mid4 * vdd} {decision_step(5)} {mid5 * vdd}
+ {decision_step(6) - edge} {mid5 * vdd} {decision_step(6)} {mid6 * vdd}
+ {decision_step(7) - edge} {mid6 * vdd} {decision_step(7)} {mid7 * vdd})
vnext_decision_src next_decision_src 0 PWL(0 0
+ {next_step(0) - edge} 0 {next_step(0)} {next0 * vdd}
+ {next_step(1) - edge} {next0 * vdd} {next_step(1)} {next1 * vdd}
+ {next_step(2) - edge} {next1 * vdd} {next_step(2)} {next2 * vdd}
+ {next_step(3) - edge} {next2 * vdd} {next_step(3)} {next3 * vdd}
+ {next_step(4) - edge} {next3 * vdd} {next_step(4)} {next4 * vdd}
+ {next_step(5) - edge} {next4 * vdd} {next_step(5)} {next5 * vdd}
+ {next_step(6) - edge} {next5 * vdd} {next_step(6)} {next6 * vdd}
+ {next_step(7) - edge} {next6 * vdd} {next_step(7)} {next7 * vdd})

* The stage under test takes its reference switches from these gates, so that the mid level turns
* both RP and RN off and RM on in the same window as the sequencer's.
xmid_buf mid mid_src VDD 0 sg13g2_buf_1
xmid_inv mid_n mid VDD 0 sg13g2_inv_1
xrp_mid_gate rp_mid_n ref_src decision mid_n VDD 0 sg13g2_nand3_1
xrn_mid_gate rn_mid_n ref_src decision_n mid_n VDD 0 sg13g2_nand3_1
xrm_gate rm_n ref_src mid VDD 0 sg13g2_nand2_1
xrp_mid_inv RP_DUT rp_mid_n VDD 0 sg13g2_inv_4
xrpb_mid_buf RPB_DUT rp_mid_n VDD 0 sg13g2_buf_4
xrn_mid_inv RN_DUT rn_mid_n VDD 0 sg13g2_inv_4
xrnb_mid_buf RNB_DUT rn_mid_n VDD 0 sg13g2_buf_4
xrm_inv RM_DUT rm_n VDD 0 sg13g2_inv_4
xrmb_buf RMB_DUT rm_n VDD 0 sg13g2_buf_4

xdut VDD 0 AOUTP AOUTN VOP VON VREFP VREFN VCM ibias_dut
+ SR SRB SI SIB AM AMB RP_DUT RPB_DUT RN_DUT RNB_DUT RM_DUT RMB_DUT VOP VON dut_sum_p dut_sum_n dut_cmc cyc_mdac

* Stage B's residue reaches stage A through the input selector's TR switches, which close with stage
* A's sampling and open after its input switches. The pins sit at VCM with TP and TC open.
vtr_src tr_src 0 PULSE({vdd} 0 {period + close} {edge} {edge} {sample - edge} {period})
xtr_buf TR tr_src VDD 0 sg13g2_buf_4
xtrb_inv TRB tr_src VDD 0 sg13g2_inv_4
rpin_p vcm_src pin_p 1k
rpin_n vcm_src pin_n 1k
xmux VDD 0 pin_p pin_n VCM VOP VON LOW HIGH LOW HIGH TR TRB stage_in_p stage_in_n cyc_inmux

* stage A and comparator A on the selector's output
xnext VDD 0 stage_in_p stage_in_n next_p next_n VREFP VREFN VCM ibias_next
+ SR_NEXT SRB_NEXT SI_NEXT SIB_NEXT AM_NEXT AMB_NEXT RP_NEXT RPB_NEXT RN_NEXT RNB_NEXT LOW HIGH next_p next_n next_sum_p next_sum_n next_cmc cyc_mdac
xcomp VDD 0 stage_in_p stage_in_n CK comp_q comp_qb cyc_comp
xw_next_p next_p 0 cparasitic c=20f
xw_next_n next_n 0 cparasitic c=20f

* A second comparator on the same clock sees a differential ramp of 6 mV through 1 kOhm legs. Its
* first decision of 1 gives its threshold within one 0.62 mV step.
.param ramp_low = -3m ramp_high = 3m ramp_start = 0.3u ramp_stop = 2.7u
vprobe_p probe_src_p 0 PWL(0 {vcm + ramp_low / 2} {ramp_start} {vcm + ramp_low / 2} {ramp_stop} {vcm + ramp_high / 2})
vprobe_n probe_src_n 0 PWL(0 {vcm - ramp_low / 2} {ramp_start} {vcm - ramp_low / 2} {ramp_stop} {vcm - ramp_high / 2})
rprobe_p probe_src_p probe_p 1k
rprobe_n probe_src_n probe_n 1k
xprobe VDD 0 probe_p probe_n CK probe_q probe_qb cyc_comp
xw_probe_q probe_q 0 cparasitic c=1.5f
xw_probe_qb probe_qb 0 cparasitic c=1.5f
.csparam ramp_low = {ramp_low}
.csparam ramp_high = {ramp_high}
.csparam ramp_start = {ramp_start}
.csparam ramp_stop = {ramp_stop}

* A third comparator sees 300 mV on the same timing, in steps of 26 mV. The model takes its reading only
* when the threshold lies off the fine ramp, so that a comparator far out of balance gives a figure
* rather than a failed run.
.param wide_low = -150m wide_high = 150m
vwide_p wide_src_p 0 PWL(0 {vcm + wide_low / 2} {ramp_start} {vcm + wide_low / 2} {ramp_stop} {vcm + wide_high / 2})
vwide_n wide_src_n 0 PWL(0 {vcm - wide_low / 2} {ramp_start} {vcm - wide_low / 2} {ramp_stop} {vcm - wide_high / 2})
rwide_p wide_src_p wide_p 1k
rwide_n wide_src_n wide_n 1k
xwide VDD 0 wide_p wide_n CK wide_q wide_qb cyc_comp
xw_wide_q wide_q 0 cparasitic c=1.5f
xw_wide_qb wide_qb 0 cparasitic c=1.5f
.csparam wide_low = {wide_low}
.csparam wide_high = {wide_high}

* reltol 1e-4 moved the input gain by 1.7e-5 relative at tt against 3e-5, through the held input, at
* three quarters of the CPU time. The model calibrates its own radices, and radix_agreement allows 1e-3.
* Trapezoidal integration in place of gear took 192 against 230 CPU-seconds at tt and moved the input
* gain by 1.5e-5 relative and the model's SNDR after trim from 67.746 to 67.786 dB.
* With the sensing capacitors open, the operating point leaves the output common mode at a rail, and
* from there the common-mode loop took about 0.9 us to recover at ss_cold. Started at VCM with three
* warm-up cycles in place of five, the run took 152 against 192 CPU-seconds at tt, and the model's SNDR
* after trim read 67.802, 69.115 and 66.633 dB at tt, ss_cold and ff_hot.
.ic v(VOP)={vcm} v(VON)={vcm} v(next_p)={vcm} v(next_n)={vcm} v(AOUTP)={vcm} v(AOUTN)={vcm}
.options klu reltol=1e-4 vntol=1e-9 method=trap

.control
save v(xnext.cs_p) v(xnext.cf_p) v(next_sum_p) v(xnext.cs_n) v(xnext.cf_n) v(next_sum_n)
save v(xdut.cs_p) v(xdut.cf_p) v(xdut.cs_n) v(xdut.cf_n)
save v(VOP) v(VON) v(dut_sum_p) v(dut_sum_n) v(probe_q) v(wide_q) v(VDD)
let stop = (warmup + 8) * period + close
tran 0.1n $&stop 0 5n

* Each held charge is read 0.5 ns after its summing-node switches open, before its input switches open.
* Read after the input switches, the floating bottom plates carried their channel charge, which raised the
* reading by 0.23% at ss_cold to 0.50% at ff_hot, and by other amounts for a stage fed from 1 kOhm. The
* gains are taken against the stage's own held input. Output and summing-node error are read 1 ns before
* the next stage holds.
let held = vector(8)
let own = vector(8)
let out = vector(8)
let error = vector(8)
* Each measure starts from a value it cannot give, so that a failed one leaves a residue far off the swing.
let k = 0
while k < 8
  let at = (warmup + k + 1) * period + lead - 0.2n
  let cs_p = 1e3
  let cf_p = 1e3
  let sum_p = -1e3
  let cs_n = -1e3
  let cf_n = -1e3
  let sum_n = 1e3
  meas tran cs_p find v(xnext.cs_p) at=$&at
  meas tran cf_p find v(xnext.cf_p) at=$&at
  meas tran sum_p find v(next_sum_p) at=$&at
  meas tran cs_n find v(xnext.cs_n) at=$&at
  meas tran cf_n find v(xnext.cf_n) at=$&at
  meas tran sum_n find v(next_sum_n) at=$&at
  let held[k] = (18 * (cs_p - sum_p) + 20 * (cf_p - sum_p) - 18 * (cs_n - sum_n) - 20 * (cf_n - sum_n)) / 38
  let at = (warmup + k) * period + sample + lead - 0.2n
  let cs_p = 1e3
  let cf_p = 1e3
  let sum_p = -1e3
  let cs_n = -1e3
  let cf_n = -1e3
  let sum_n = 1e3
  meas tran cs_p find v(xdut.cs_p) at=$&at
  meas tran cf_p find v(xdut.cf_p) at=$&at
  meas tran sum_p find v(dut_sum_p) at=$&at
  meas tran cs_n find v(xdut.cs_n) at=$&at
  meas tran cf_n find v(xdut.cf_n) at=$&at
  meas tran sum_n find v(dut_sum_n) at=$&at
  let own[k] = (18 * (cs_p - sum_p) + 20 * (cf_p - sum_p) - 18 * (cs_n - sum_n) - 20 * (cf_n - sum_n)) / 38
  let at = (warmup + k + 1) * period - 1n
  let out_p = 1e3
  let out_n = -1e3
  let dut_p = 1e3
  let dut_n = -1e3
  meas tran out_p find v(VOP) at=$&at
  meas tran out_n find v(VON) at=$&at
  meas tran dut_p find v(dut_sum_p) at=$&at
  meas tran dut_n find v(dut_sum_n) at=$&at
  let out[k] = out_p - out_n
  let error[k] = dut_n - dut_p
  let k = k + 1
end

* comparator threshold: the ramp's level at the clock edge of the first decision of 1, less half a step
* A probe that never rises keeps a flip time of zero, which reads below its ramp. The rise is measured
* only when the probe starts low and ends high, because a failed measure voids the log.
let half = 0.5 * v(VDD)[0]
let flip = 0
meas tran probe_start find v(probe_q) at=0.4u
* the last reading 1 ns before the run's end, because a reading at its very end can fall outside it
let last = stop - 1n
meas tran probe_end find v(probe_q) at=$&last
if probe_start < half & probe_end > half
  meas tran flip when v(probe_q)=$&half rise=1 from=0.4u
end
let slope = (ramp_high - ramp_low) / (ramp_stop - ramp_start)
let threshold = ramp_low + slope * (flip - 3n - ramp_start) - slope * period / 2
let wide_flip = 0
meas tran wide_start find v(wide_q) at=0.4u
meas tran wide_end find v(wide_q) at=$&last
if wide_start < half & wide_end > half
  meas tran wide_flip when v(wide_q)=$&half rise=1 from=0.4u
end
let wide_slope = (wide_high - wide_low) / (ramp_stop - ramp_start)
let wide_threshold = wide_low + wide_slope * (wide_flip - 3n - ramp_start) - wide_slope * period / 2

* print keeps ten digits, echo six
set numdgt=10
let held_0 = held[0]
let held_1 = held[1]
let held_2 = held[2]
let held_3 = held[3]
let held_4 = held[4]
let held_5 = held[5]
let held_6 = held[6]
let held_7 = held[7]
print held_0 held_1 held_2 held_3 held_4 held_5 held_6 held_7
let own_0 = own[0]
let own_1 = own[1]
let own_2 = own[2]
let own_3 = own[3]
let own_4 = own[4]
let own_5 = own[5]
let own_6 = own[6]
let own_7 = own[7]
print own_0 own_1 own_2 own_3 own_4 own_5 own_6 own_7
let out_0 = out[0]
let out_1 = out[1]
let out_2 = out[2]
let out_3 = out[3]
let out_4 = out[4]
let out_5 = out[5]
let out_6 = out[6]
let out_7 = out[7]
print out_0 out_1 out_2 out_3 out_4 out_5 out_6 out_7
let error_0 = error[0]
let error_1 = error[1]
let error_2 = error[2]
let error_3 = error[3]
let error_4 = error[4]
let error_5 = error[5]
let error_6 = error[6]
let error_7 = error[7]
print error_0 error_1 error_2 error_3 error_4 error_5 error_6 error_7
echo "flip_time = $&flip"
echo "wide_flip_time = $&wide_flip"
let comparator_threshold = threshold
let comparator_threshold_wide = wide_threshold
print comparator_threshold comparator_threshold_wide
.endc

.end
