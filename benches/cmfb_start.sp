CMFB start-up: output common mode 2 us after power-up, from outputs at either rail and from a supply ramp

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_mdac.spice
.include ../spice/cyc_comp.spice

* Both copies run the ordinary 4 MHz phases with a zero input and decision 1 from t = 0, so 2 us
* ends late in an amplify phase. The first run has the supply on at t = 0 and starts copy A with
* its outputs at VDD and copy B with them at VSS. The second ramps the supply from zero in ramp
* with every node at 0 V (uic). The first run starts from an operating point with the nodes below
* held, not from uic, because uic leaves the capacitors' inner nodes at 0 V and they pull the held
* nodes away within picoseconds. At zero supply every switch is off and CMC has no DC path, so the
* second run needs uic.
.param sample = 125n
.param amplify = 125n
.include stage_phases.inc
.param powered = 1
.param ramp = 200n
.param settled = 1996n
.csparam settled = {settled}

vdd_src VDD 0 PWL(0 {powered * vdd} {ramp} {vdd})

vdecision_src decision_src 0 {vdd}
vnext_decision_src next_decision_src 0 0

* copy A: its own references, input, bias, next stage and comparator
vrefp_a refp_src_a 0 {vrefp}
vrefn_a refn_src_a 0 {vrefn}
vcm_a vcm_src_a 0 {vcm}
rrefp_a refp_src_a vrefp_a 10
rrefn_a refn_src_a vrefn_a 10
rvcm_a vcm_src_a vcm_a 10
rip_a vcm_src_a vip_a 1k
rin_a vcm_src_a vin_a 1k
xbias_a VDD 0 ibias_a ibias_next_a cyc_bias
xdut_a VDD 0 vip_a vin_a outp_a outn_a vrefp_a vrefn_a vcm_a ibias_a
+ SR SRB SI SIB AM AMB RP RPB RN RNB LOW HIGH outp_a outn_a dut_a_sum_p dut_a_sum_n dut_a_cmc cyc_mdac
xnext_a VDD 0 outp_a outn_a nextp_a nextn_a vrefp_a vrefn_a vcm_a ibias_next_a
+ SR_NEXT SRB_NEXT SI_NEXT SIB_NEXT AM_NEXT AMB_NEXT RP_NEXT RPB_NEXT RN_NEXT RNB_NEXT LOW HIGH nextp_a nextn_a next_a_sum_p next_a_sum_n next_a_cmc cyc_mdac
xcomp_a VDD 0 outp_a outn_a CK compq_a compqb_a cyc_comp
xw_outp_a outp_a 0 cparasitic c=20f
xw_outn_a outn_a 0 cparasitic c=20f

* copy B: its own references, input, bias, next stage and comparator
vrefp_b refp_src_b 0 {vrefp}
vrefn_b refn_src_b 0 {vrefn}
vcm_b vcm_src_b 0 {vcm}
rrefp_b refp_src_b vrefp_b 10
rrefn_b refn_src_b vrefn_b 10
rvcm_b vcm_src_b vcm_b 10
rip_b vcm_src_b vip_b 1k
rin_b vcm_src_b vin_b 1k
xbias_b VDD 0 ibias_b ibias_next_b cyc_bias
xdut_b VDD 0 vip_b vin_b outp_b outn_b vrefp_b vrefn_b vcm_b ibias_b
+ SR SRB SI SIB AM AMB RP RPB RN RNB LOW HIGH outp_b outn_b dut_b_sum_p dut_b_sum_n dut_b_cmc cyc_mdac
xnext_b VDD 0 outp_b outn_b nextp_b nextn_b vrefp_b vrefn_b vcm_b ibias_next_b
+ SR_NEXT SRB_NEXT SI_NEXT SIB_NEXT AM_NEXT AMB_NEXT RP_NEXT RPB_NEXT RN_NEXT RNB_NEXT LOW HIGH nextp_b nextn_b next_b_sum_p next_b_sum_n next_b_cmc cyc_mdac
xcomp_b VDD 0 outp_b outn_b CK compq_b compqb_b cyc_comp
xw_outp_b outp_b 0 cparasitic c=20f
xw_outn_b outn_b 0 cparasitic c=20f

* Each copy starts in the state that holds its outputs at a rail, so that only the CMFB can bring it
* back. Copy A has CMC low (tail off) and the output drivers on, with its outputs at VDD. Copy B has
* CMC at VDD (tail fully on), the drivers off and its outputs at VSS. The summing nodes and reset
* levels of both stages of a copy start near their working level (about 0.5 V), since a reset level
* that rose from zero would pull the next stage's capacitors and with them the outputs.
.param start_high = {powered * vdd}
.param start_sum = {powered * 0.5}
.ic v(outp_a)={start_high} v(outn_a)={start_high}
.ic v(xdut_a.xota.first_p)=0 v(xdut_a.xota.first_n)=0
.ic v(dut_a_cmc)=0 v(xdut_a.xota.cm_mirror)={start_high}
.ic v(outp_b)=0 v(outn_b)=0
.ic v(xdut_b.xota.first_p)={start_high} v(xdut_b.xota.first_n)={start_high}
.ic v(dut_b_cmc)={start_high} v(xdut_b.xota.cm_mirror)=0
.ic v(xdut_a.reset_cm)={start_sum} v(dut_a_sum_p)={start_sum} v(dut_a_sum_n)={start_sum}
.ic v(xnext_a.reset_cm)={start_sum} v(next_a_sum_p)={start_sum} v(next_a_sum_n)={start_sum}
.ic v(xdut_b.reset_cm)={start_sum} v(dut_b_sum_p)={start_sum} v(dut_b_sum_n)={start_sum}
.ic v(xnext_b.reset_cm)={start_sum} v(next_b_sum_p)={start_sum} v(next_b_sum_n)={start_sum}

* KLU in place of ngspice's default sparse solver took a quarter to a third off this deck's CPU time at tt,
* and left its figure unchanged to 0.001 mV. Trapezoidal integration in place of gear took 160 against
* 190 CPU-seconds at tt and moved the figure from 1.69 to 1.74 mV.
.options klu method=trap

.control
save v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(vcm_a) v(vcm_b)
let error = vector(3)

* supply on at t = 0, outputs at either rail
tran 0.1n 2002n 0 5n
let cm_a = 1e3
let cn_a = 1e3
let level_a = -1e3
let cm_b = 1e3
let cn_b = 1e3
let level_b = -1e3
meas tran cm_a find v(outp_a) at=$&settled
meas tran cn_a find v(outn_a) at=$&settled
meas tran level_a find v(vcm_a) at=$&settled
meas tran cm_b find v(outp_b) at=$&settled
meas tran cn_b find v(outn_b) at=$&settled
meas tran level_b find v(vcm_b) at=$&settled
let error[0] = 1000 * ((cm_a + cn_a) / 2 - level_a)
let error[1] = 1000 * ((cm_b + cn_b) / 2 - level_b)

* supply ramp from zero; both copies now start alike, so copy A is read
alterparam powered = 0
reset
tran 0.1n 2002n 0 5n uic
let cm_a = 1e3
let cn_a = 1e3
let level_a = -1e3
meas tran cm_a find v(outp_a) at=$&settled
meas tran cn_a find v(outn_a) at=$&settled
meas tran level_a find v(vcm_a) at=$&settled
let error[2] = 1000 * ((cm_a + cn_a) / 2 - level_a)

* A read that failed keeps its placeholder of 1 kV, and the error then reads far over the limit.
echo "signed errors in mV, from VDD, from VSS and from a supply ramp: $&error"
let cm_error_mv = vecmax(abs(error))
echo "cm_error_mv = $&cm_error_mv"
.endc

.end
