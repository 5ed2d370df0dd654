OTA DC gain across the output swing, from the stage's own virtual-ground error

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_mdac.spice
.include ../spice/cyc_comp.spice

* Each input is sampled for 125 ns and amplified for 200 ns, long enough for the residue and the
* summing nodes to be static to well under a microvolt.
.param sample = 125n
.param amplify = 200n
.param warmup = 3
.include stage_phases.inc
.csparam warmup = {warmup}

* Nine inputs with decision 1 put the residue at -0.5 V to +0.5 V in steps of 0.125 V: in = (out + 0.45) / 1.9.
.func input_step(k) = {(warmup + k) * period - amplify / 2}
.func input_level(k) = {(-0.5 + 0.125 * k + 0.45) / 1.9}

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
+ {input_step(0) - edge} {vcm} {input_step(0)} {vcm + input_level(0) / 2}
+ {input_step(1) - edge} {vcm + input_level(0) / 2} {input_step(1)} {vcm + input_level(1) / 2}
+ {input_step(2) - edge} {vcm + input_level(1) / 2} {input_step(2)} {vcm + input_level(2) / 2}
+ {input_step(3) - edge} {vcm + input_level(2) / 2} {input_step(3)} {vcm + input_level(3) / 2}
+ {input_step(4) - edge} {vcm + input_level(3) / 2} {input_step(4)} {vcm + input_level(4) / 2}
+ {input_step(5) - edge} {vcm + input_level(4) / 2} {input_step(5)} {vcm + input_level(5) / 2}
+ {input_step(6) - edge} {vcm + input_level(5) / 2} {input_step(6)} {vcm + input_level(6) / 2}
+ {input_step(7) - edge} {vcm + input_level(6) / 2} {input_step(7)} {vcm + input_level(7) / 2}
+ {input_step(8) - edge} {vcm + input_level(7) / 2} {input_step(8)} {vcm + input_level(8) / 2})
vin_src vin_src 0 PWL(0 {vcm}
+ {input_step(0) - edge} {vcm} {input_step(0)} {vcm - input_level(0) / 2}
+ {input_step(1) - edge} {vcm - input_level(0) / 2} {input_step(1)} {vcm - input_level(1) / 2}
+ {input_step(2) - edge} {vcm - input_level(1) / 2} {input_step(2)} {vcm - input_level(2) / 2}
+ {input_step(3) - edge} {vcm - input_level(2) / 2} {input_step(3)} {vcm - input_level(3) / 2}
+ {input_step(4) - edge} {vcm - input_level(3) / 2} {input_step(4)} {vcm - input_level(4) / 2}
+ {input_step(5) - edge} {vcm - input_level(4) / 2} {input_step(5)} {vcm - input_level(5) / 2}
+ {input_step(6) - edge} {vcm - input_level(5) / 2} {input_step(6)} {vcm - input_level(6) / 2}
+ {input_step(7) - edge} {vcm - input_level(6) / 2} {input_step(7)} {vcm - input_level(7) / 2}
+ {input_step(8) - edge} {vcm - input_level(7) / 2} {input_step(8)} {vcm - input_level(8) / 2})
rip vip_src VIP 1k
rin vin_src VIN 1k

* decisions: 1 in the stage under test; the next stage decides on the sign of what it holds
vdecision_src decision_src 0 {vdd}
vnext_decision_src next_decision_src 0 PWL(0 0
+ {(warmup + 4) * period + sample + amplify / 2 - edge} 0 {(warmup + 4) * period + sample + amplify / 2} {vdd})

xdut VDD 0 VIP VIN VOP VON VREFP VREFN VCM ibias_dut
+ SR SRB SI SIB AM AMB RP RPB RN RNB LOW HIGH VOP VON dut_sum_p dut_sum_n dut_cmc cyc_mdac

* next stage and the comparator on the residue
xnext VDD 0 VOP VON next_p next_n VREFP VREFN VCM ibias_next
+ SR_NEXT SRB_NEXT SI_NEXT SIB_NEXT AM_NEXT AMB_NEXT RP_NEXT RPB_NEXT RN_NEXT RNB_NEXT LOW HIGH next_p next_n next_sum_p next_sum_n next_cmc cyc_mdac
xcomp VDD 0 VOP VON CK comp_q comp_qb cyc_comp
* residue runs about 250 um of Metal2 to the next stage and the comparator, 0.08 fF/um with fringe
xw_res_p VOP 0 cparasitic c=20f
xw_res_n VON 0 cparasitic c=20f
xw_next_p next_p 0 cparasitic c=20f
xw_next_n next_n 0 cparasitic c=20f

* The summing-node difference is a few tens of microvolts, so the tolerances are tighter than usual.
* Against reltol 1e-5, this setting moved every interval gain by at most 0.03 dB at tt.
* KLU in place of ngspice's default sparse solver took a quarter to a third off this deck's CPU time at tt,
* and left its figure unchanged to 0.001 dB.
.options reltol=3e-5 vntol=1e-9 klu

.control
save v(VOP) v(VON) v(dut_sum_p) v(dut_sum_n)
let stop = (warmup + 9) * period
tran 0.1n $&stop 0 5n

* each case is read 1 ns before the next stage's input switches open
let out = vector(9)
let error = vector(9)
let k = 0
while k < 9
  let at = (warmup + k + 1) * period - 1n
  let out_p = 1e3
  let out_n = -1e3
  let sum_p = 1e3
  let sum_n = -1e3
  meas tran out_p find v(VOP) at=$&at
  meas tran out_n find v(VON) at=$&at
  meas tran sum_p find v(dut_sum_p) at=$&at
  meas tran sum_n find v(dut_sum_n) at=$&at
  let out[k] = out_p - out_n
  let error[k] = sum_n - sum_p
  let k = k + 1
end

* incremental gain of each 0.125 V step; a read that failed keeps its placeholder of 1 kV, for a gain near 0 dB
let gain = vector(8)
let k = 0
while k < 8
  let gain[k] = abs((out[k + 1] - out[k]) / (error[k + 1] - error[k]))
  let k = k + 1
end
let gain_db = 20 * log10(gain)
let min_gain_db = vecmin(gain_db)
let mid_gain_db = 20 * log10(abs((out[5] - out[3]) / (error[5] - error[3])))
echo "residues in V: $&out"
echo "interval gains in dB: $&gain_db"
echo "min_gain_db = $&min_gain_db"
echo "mid_gain_db = $&mid_gain_db"
.endc

.end
