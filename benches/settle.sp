MDAC residue settling, held by the next stage at its sampling edge

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_mdac.spice
.include ../spice/cyc_comp.spice
.include ../spice/cyc_inmux.spice

* phases of the stage under test
.param sample = 125n
.param amplify = 125n
* Both stages' outputs start at VCM (.ic below), and the common-mode loop holds them within 1.5 mV of
* their level after three cycles at ss_cold. The reference run's longer phases need two.
.param warmup = 3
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

* Stage B into stage A: a second stage under test on the same controls drives the input selector's TR
* path into a loading stage and comparator A on the selector's output, as stage B does in the converter.
* It has references of its own, so that the two paths do not disturb each other.
vrefp_b_src refp_b_src 0 {vrefp}
vrefn_b_src refn_b_src 0 {vrefn}
vcm_b_src vcm_b_src 0 {vcm}
rrefp_b refp_b_src VREFP_B 10
rrefn_b refn_b_src VREFN_B 10
rvcm_b vcm_b_src VCM_B 10
xbias_b VDD 0 ibias_dut_b ibias_next_b cyc_bias
rip_b vip_src VIP_B 1k
rin_b vin_src VIN_B 1k
xdut_b VDD 0 VIP_B VIN_B VOP_B VON_B VREFP_B VREFN_B VCM_B ibias_dut_b
+ SR_B SRB_B SI_B SIB_B AM_B AMB_B RP_B RPB_B RN_B RNB_B LOW HIGH VOP_B VON_B dut_b_sum_p dut_b_sum_n dut_b_cmc cyc_mdac
rpin_p vcm_b_src pin_p 1k
rpin_n vcm_b_src pin_n 1k
xmux VDD 0 pin_p pin_n VCM_B VOP_B VON_B LOW HIGH LOW HIGH TR TRB STAGE_P STAGE_N cyc_inmux
xnext_b VDD 0 STAGE_P STAGE_N next_b_p next_b_n VREFP_B VREFN_B VCM_B ibias_next_b
+ SR_NEXT_B SRB_NEXT_B SI_NEXT_B SIB_NEXT_B AM_NEXT_B AMB_NEXT_B RP_NEXT_B RPB_NEXT_B RN_NEXT_B RNB_NEXT_B LOW HIGH
+ next_b_p next_b_n next_b_sum_p next_b_sum_n next_b_cmc cyc_mdac
xcomp_b VDD 0 STAGE_P STAGE_N CK_B comp_b_q comp_b_qb cyc_comp
xw_next_b_p next_b_p 0 cparasitic c=20f
xw_next_b_n next_b_n 0 cparasitic c=20f

* TR closes with the loading stage's input switches and opens as its AM closes, both on the
* sequencer's t9 tap
vtr_src tr_src 0 PULSE({vdd} 0 {period + close} {edge} {edge} {sample - edge} {period})
xtr_buf TR tr_src VDD 0 sg13g2_buf_4
xtrb_inv TRB tr_src VDD 0 sg13g2_inv_4

* drivers of the second path from the same sources, so that no driver carries two stages
xsr_b_buf SR_B sr_src VDD 0 sg13g2_buf_4
xsrb_b_inv SRB_B sr_src VDD 0 sg13g2_inv_4
xsi_b_buf SI_B si_src VDD 0 sg13g2_buf_4
xsib_b_inv SIB_B si_src VDD 0 sg13g2_inv_4
xam_b_buf AM_B am_src VDD 0 sg13g2_buf_4
xamb_b_inv AMB_B am_src VDD 0 sg13g2_inv_4
xrp_b_gate rp_b_n ref_src decision VDD 0 sg13g2_nand2_1
xrn_b_gate rn_b_n ref_src decision_n VDD 0 sg13g2_nand2_1
xrp_b_inv RP_B rp_b_n VDD 0 sg13g2_inv_4
xrpb_b_buf RPB_B rp_b_n VDD 0 sg13g2_buf_4
xrn_b_inv RN_B rn_b_n VDD 0 sg13g2_inv_4
xrnb_b_buf RNB_B rn_b_n VDD 0 sg13g2_buf_4
xsr_next_b_buf SR_NEXT_B sr_next_src VDD 0 sg13g2_buf_4
xsrb_next_b_inv SRB_NEXT_B sr_next_src VDD 0 sg13g2_inv_4
xsi_next_b_buf SI_NEXT_B si_next_src VDD 0 sg13g2_buf_4
xsib_next_b_inv SIB_NEXT_B si_next_src VDD 0 sg13g2_inv_4
xam_next_b_buf AM_NEXT_B am_next_src VDD 0 sg13g2_buf_4
xamb_next_b_inv AMB_NEXT_B am_next_src VDD 0 sg13g2_inv_4
xrp_next_b_gate rp_next_b_n ref_next_src next_decision VDD 0 sg13g2_nand2_1
xrn_next_b_gate rn_next_b_n ref_next_src next_decision_n VDD 0 sg13g2_nand2_1
xrp_next_b_inv RP_NEXT_B rp_next_b_n VDD 0 sg13g2_inv_4
xrpb_next_b_buf RPB_NEXT_B rp_next_b_n VDD 0 sg13g2_buf_4
xrn_next_b_inv RN_NEXT_B rn_next_b_n VDD 0 sg13g2_inv_4
xrnb_next_b_buf RNB_NEXT_B rn_next_b_n VDD 0 sg13g2_buf_4
xck_b_buf CK_B ck_src VDD 0 sg13g2_buf_4

* Against reltol 1e-5 with a 1 ns largest step, this setting moved every case by at most 2.3 uV at ss_cold.
* KLU in place of ngspice's default sparse solver took a quarter to a third off this deck's CPU time at tt,
* and moved its figure by 0.1 uV.
* With the sensing capacitors open, the operating point leaves the output common mode at a rail, and
* from there the common-mode loop took about 0.9 us to recover at ss_cold. Started at VCM, with three
* warm-up cycles in place of five and two reference cycles in place of three, the figure moved by
* 0.95, 0.52 and 1.72 uV at tt, ss_cold and ff_hot, in 229 against 310 CPU-seconds at tt.
.ic v(VOP)={vcm} v(VON)={vcm} v(next_p)={vcm} v(next_n)={vcm}
.ic v(VOP_B)={vcm} v(VON_B)={vcm} v(next_b_p)={vcm} v(next_b_n)={vcm}
.options reltol=1e-4 klu

.control
* The held residue of a case is the charge on the loading stage's capacitors as a voltage,
* (18 (cs - sum) + 20 (cf - sum)) / 38 a side. It is read 0.5 ns after the loading stage's summing-node
* switches open, before its input switches open and leave their channel charge on the floating plates.
* Entries 0 to 7 are the cases into stage B, 8 to 15 those through the selector into stage A.
save v(xnext.cs_p) v(xnext.cf_p) v(next_sum_p) v(xnext.cs_n) v(xnext.cf_n) v(next_sum_n)
save v(xnext_b.cs_p) v(xnext_b.cf_p) v(next_b_sum_p) v(xnext_b.cs_n) v(xnext_b.cf_n) v(next_b_sum_n)

* the eight cases at the ordinary phases
let cases = 8
let stop = (warmup + cases) * period + close
tran 0.1n $&stop 0 5n
let held = vector(2 * cases)
let load = 0
foreach next next next_b
  let k = 0
  while k < cases
    let at = (warmup + k + 1) * period + lead - 0.2n
    let cs_p = 1e3
    let cf_p = 1e3
    let sum_p = 1e3
    let cs_n = 1e3
    let cf_n = 1e3
    let sum_n = 1e3
    meas tran cs_p find v(x{$next}.cs_p) at=$&at
    meas tran cf_p find v(x{$next}.cf_p) at=$&at
    meas tran sum_p find v({$next}_sum_p) at=$&at
    meas tran cs_n find v(x{$next}.cs_n) at=$&at
    meas tran cf_n find v(x{$next}.cf_n) at=$&at
    meas tran sum_n find v({$next}_sum_n) at=$&at
    let held[load * cases + k] = (18 * (cs_p - sum_p) + 20 * (cf_p - sum_p) - 18 * (cs_n - sum_n) - 20 * (cf_n - sum_n)) / 38
    let k = k + 1
  end
  let load = load + 1
end
set case_plot = $curplot

* the first four again, each amplified for amplify_reference
alterparam amplify = $&amplify_reference
alterparam warmup = $&warmup_reference
reset
let cases = 4
let stop = (warmup + cases) * period + close
tran 0.1n $&stop 0 5n
let held = vector(2 * cases)
let load = 0
foreach next next next_b
  let k = 0
  while k < cases
    let at = (warmup + k + 1) * period + lead - 0.2n
    let cs_p = 1e3
    let cf_p = 1e3
    let sum_p = 1e3
    let cs_n = 1e3
    let cf_n = 1e3
    let sum_n = 1e3
    meas tran cs_p find v(x{$next}.cs_p) at=$&at
    meas tran cf_p find v(x{$next}.cf_p) at=$&at
    meas tran sum_p find v({$next}_sum_p) at=$&at
    meas tran cs_n find v(x{$next}.cs_n) at=$&at
    meas tran cf_n find v(x{$next}.cf_n) at=$&at
    meas tran sum_n find v({$next}_sum_n) at=$&at
    let held[load * cases + k] = (18 * (cs_p - sum_p) + 20 * (cf_p - sum_p) - 18 * (cs_n - sum_n) - 20 * (cf_n - sum_n)) / 38
    let k = k + 1
  end
  let load = load + 1
end

* case k repeats the input and decision of reference case pair[k], on the same loading path
let reference = held
let case_held = {$case_plot}.held
let pair = vector(8)
let pair[4] = 1
let pair[5] = 0
let pair[6] = 3
let pair[7] = 2
let error = vector(16)
let load = 0
while load < 2
  let k = 0
  while k < 8
    let index = load * 4 + pair[k]
    let error[load * 8 + k] = 1e6 * abs(case_held[load * 8 + k] - reference[index])
    let k = k + 1
  end
  let load = load + 1
end

* A read that failed keeps its placeholder of 1 kV, and the error then reads far over the limit.
echo "held reference residues in V, into stage B then into stage A: $&reference"
echo "case errors in uV, into stage B then into stage A: $&error"
let error_b_uv = vecmax(error[0,7])
let error_a_uv = vecmax(error[8,15])
echo "error_into_b_uv = $&error_b_uv"
echo "error_into_a_uv = $&error_a_uv"
let error_uv = vecmax(error)
echo "error_uv = $&error_uv"
.endc

.end
