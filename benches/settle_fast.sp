MDAC residue settling, held by the next stage at its sampling edge

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_mdac.spice
.include ../spice/cyc_comp.spice

* phases of the stage under test
.param sample = 62.5n
.param amplify = 62.5n
* Both stages' outputs start at VCM (.ic below), and six warm-up cycles of 125 ns give the common-mode
* loop as long as settle's three of 250 ns. The reference run's longer phases need two.
.param warmup = 6
.param amplify_reference = 500n
.param warmup_reference = 2
.include stage_phases.inc
.csparam warmup = {warmup}
.csparam amplify_reference = {amplify_reference}
.csparam warmup_reference = {warmup_reference}

* Cases in order. Every pair of input and decision comes once after a residue of its own sign and
* once after one of the other sign, and the first four cover all four pairs.
* in (V differential)  decision  residue
*  +0.5                1         +0.5
*  +0.026              0         +0.4994
*  -0.5                0         -0.5
*  -0.026              1         -0.4994
*  +0.026              0         +0.4994
*  +0.5                1         +0.5
*  -0.026              1         -0.4994
*  -0.5                0         -0.5
.param in0 = 0.5 in1 = 0.026 in2 = -0.5 in3 = -0.026 in4 = 0.026 in5 = 0.5 in6 = -0.026 in7 = -0.5
.param decision0 = 1 decision1 = 0 decision2 = 0 decision3 = 1 decision4 = 0 decision5 = 1 decision6 = 1 decision7 = 0
* the next stage decides on the sign of what it holds
.param next0 = 1 next1 = 1 next2 = 0 next3 = 0 next4 = 1 next5 = 1 next6 = 0 next7 = 0

* Inputs step in the middle of the amplify phase before their case, decisions in the middle of the
* sampling phase. The warm-up cycles sample zero with decision 1, for a residue of -0.45 V.
.func input_step(k) = {(warmup + k) * period - amplify / 2}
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
xbias VDD 0 ibias_dut ibias_next cyc_bias

* input legs through 1 kOhm
vip_src vip_src 0 PWL(0 {vcm}
+ {input_step(0) - edge} {vcm} {input_step(0)} {vcm + in0 / 2}
+ {input_step(1) - edge} {vcm + in0 / 2} {input_step(1)} {vcm + in1 / 2}
+ {input_step(2) - edge} {vcm + in1 / 2} {input_step(2)} {vcm + in2 / 2}
+ {input_step(3) - edge} {vcm + in2 / 2} {input_step(3)} {vcm + in3 / 2}
+ {input_step(4) - edge} {vcm + in3 / 2} {input_step(4)} {vcm + in4 / 2}
+ {input_step(5) - edge} {vcm + in4 / 2} {input_step(5)} {vcm + in5 / 2}
+ {input_step(6) - edge} {vcm + in5 / 2} {input_step(6)} {vcm + in6 / 2}
+ {input_step(7) - edge} {vcm + in6 / 2} {input_step(7)} {vcm + in7 / 2})
vin_src vin_src 0 PWL(0 {vcm}
+ {input_step(0) - edge} {vcm} {input_step(0)} {vcm - in0 / 2}
+ {input_step(1) - edge} {vcm - in0 / 2} {input_step(1)} {vcm - in1 / 2}
+ {input_step(2) - edge} {vcm - in1 / 2} {input_step(2)} {vcm - in2 / 2}
+ {input_step(3) - edge} {vcm - in2 / 2} {input_step(3)} {vcm - in3 / 2}
+ {input_step(4) - edge} {vcm - in3 / 2} {input_step(4)} {vcm - in4 / 2}
+ {input_step(5) - edge} {vcm - in4 / 2} {input_step(5)} {vcm - in5 / 2}
+ {input_step(6) - edge} {vcm - in5 / 2} {input_step(6)} {vcm - in6 / 2}
+ {input_step(7) - edge} {vcm - in6 / 2} {input_step(7)} {vcm - in7 / 2})
rip vip_src VIP 1k
rin vin_src VIN 1k

* decisions
vdecision_src decision_src 0 PWL(0 {vdd}
+ {decision_step(0) - edge} {vdd} {decision_step(0)} {decision0 * vdd}
+ {decision_step(1) - edge} {decision0 * vdd} {decision_step(1)} {decision1 * vdd}
+ {decision_step(2) - edge} {decision1 * vdd} {decision_step(2)} {decision2 * vdd}
+ {decision_step(3) - edge} {decision2 * vdd} {decision_step(3)} {decision3 * vdd}
+ {decision_step(4) - edge} {decision3 * vdd} {decision_step(4)} {decision4 * vdd}
+ {decision_step(5) - edge} {decision4 * vdd} {decision_step(5)} {decision5 * vdd}
+ {decision_step(6) - edge} {decision5 * vdd} {decision_step(6)} {decision6 * vdd}
+ {decision_step(7) - edge} {decision6 * vdd} {decision_step(7)} {decision7 * vdd})
vnext_decision_src next_decision_src 0 PWL(0 0
+ {next_step(0) - edge} 0 {next_step(0)} {next0 * vdd}
+ {next_step(1) - edge} {next0 * vdd} {next_step(1)} {next1 * vdd}
+ {next_step(2) - edge} {next1 * vdd} {next_step(2)} {next2 * vdd}
+ {next_step(3) - edge} {next2 * vdd} {next_step(3)} {next3 * vdd}
+ {next_step(4) - edge} {next3 * vdd} {next_step(4)} {next4 * vdd}
+ {next_step(5) - edge} {next4 * vdd} {next_step(5)} {next5 * vdd}
+ {next_step(6) - edge} {next5 * vdd} {next_step(6)} {next6 * vdd}
+ {next_step(7) - edge} {next6 * vdd} {next_step(7)} {next7 * vdd})

xdut VDD 0 VIP VIN VOP VON VREFP VREFN VCM ibias_dut
+ SR SRB SI SIB AM AMB RP RPB RN RNB LOW HIGH VOP VON dut_sum_p dut_sum_n dut_cmc cyc_mdac

* next stage and the comparator on the residue
xnext VDD 0 VOP VON next_p next_n VREFP VREFN VCM ibias_next
+ SR_NEXT SRB_NEXT SI_NEXT SIB_NEXT AM_NEXT AMB_NEXT RP_NEXT RPB_NEXT RN_NEXT RNB_NEXT LOW HIGH next_p next_n next_sum_p next_sum_n next_cmc cyc_mdac
xcomp VDD 0 VOP VON CK comp_q comp_qb cyc_comp
* residue runs about 250 um of Metal2 to the next stage and the comparator, 0.08 fF/um with fringe
xw_res_p VOP 0 cparasitic c=20f
xw_res_n VON 0 cparasitic c=20f
* the next stage's output runs as far to the stage after it
xw_next_p next_p 0 cparasitic c=20f
xw_next_n next_n 0 cparasitic c=20f

* Against reltol 1e-5 with a 1 ns largest step, this setting moved every case by at most 2.3 uV at ss_cold.
* KLU in place of ngspice's default sparse solver took a quarter to a third off this deck's CPU time at tt,
* and moved its figure by 0.1 uV.
* With the sensing capacitors open, the operating point leaves the output common mode at a rail. In
* settle's deck at ss_cold it was still 5.7 mV below its level 1 us after such a start, the length of
* the eight warm-up cycles that this deck had. Started at VCM, the
* figure read 373.9 against 383.5 uV at tt and 6829 against 6380 uV at ss_cold, in 250 against 337
* CPU-seconds at tt.
.ic v(VOP)={vcm} v(VON)={vcm} v(next_p)={vcm} v(next_n)={vcm}
.options reltol=1e-4 klu

.control
* The held residue of a case is the charge on the next stage's capacitors, read after its input
* switches open and before its AM closes, as a voltage: (18 (cs - sum) + 20 (cf - sum)) / 38 a side.
save v(xnext.cs_p) v(xnext.cf_p) v(next_sum_p) v(xnext.cs_n) v(xnext.cf_n) v(next_sum_n)

* the eight cases at the ordinary phases
let stop = (warmup + 8) * period + close
tran 0.1n $&stop 0 5n
let held = vector(8)
let k = 0
while k < 8
  let at = (warmup + k + 1) * period + (lead + close) / 2
  let cs_p = 1e3
  let cf_p = 1e3
  let sum_p = 1e3
  let cs_n = 1e3
  let cf_n = 1e3
  let sum_n = 1e3
  meas tran cs_p find v(xnext.cs_p) at=$&at
  meas tran cf_p find v(xnext.cf_p) at=$&at
  meas tran sum_p find v(next_sum_p) at=$&at
  meas tran cs_n find v(xnext.cs_n) at=$&at
  meas tran cf_n find v(xnext.cf_n) at=$&at
  meas tran sum_n find v(next_sum_n) at=$&at
  let held[k] = (18 * (cs_p - sum_p) + 20 * (cf_p - sum_p) - 18 * (cs_n - sum_n) - 20 * (cf_n - sum_n)) / 38
  let k = k + 1
end
set case_plot = $curplot

* the first four again, each amplified for amplify_reference
alterparam amplify = $&amplify_reference
alterparam warmup = $&warmup_reference
reset
let stop = (warmup + 4) * period + close
tran 0.1n $&stop 0 5n
let held = vector(4)
let k = 0
while k < 4
  let at = (warmup + k + 1) * period + (lead + close) / 2
  let cs_p = 1e3
  let cf_p = 1e3
  let sum_p = 1e3
  let cs_n = 1e3
  let cf_n = 1e3
  let sum_n = 1e3
  meas tran cs_p find v(xnext.cs_p) at=$&at
  meas tran cf_p find v(xnext.cf_p) at=$&at
  meas tran sum_p find v(next_sum_p) at=$&at
  meas tran cs_n find v(xnext.cs_n) at=$&at
  meas tran cf_n find v(xnext.cf_n) at=$&at
  meas tran sum_n find v(next_sum_n) at=$&at
  let held[k] = (18 * (cs_p - sum_p) + 20 * (cf_p - sum_p) - 18 * (cs_n - sum_n) - 20 * (cf_n - sum_n)) / 38
  let k = k + 1
end

* case k repeats the input and decision of reference case pair[k]
let reference = held
let case_held = {$case_plot}.held
let pair = vector(8)
let pair[4] = 1
let pair[5] = 0
let pair[6] = 3
let pair[7] = 2
let error = vector(8)
let k = 0
while k < 8
  let index = pair[k]
  let error[k] = 1e6 * abs(case_held[k] - reference[index])
  let k = k + 1
end

* A read that failed keeps its placeholder of 1 kV, and the error then reads far over the limit.
echo "held reference residues in V: $&reference"
echo "case errors in uV: $&error"
let error_uv = vecmax(error)
echo "error_uv = $&error_uv"
.endc

.end
