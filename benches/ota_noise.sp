MDAC stage noise in the amplify phase, at the next stage's sampling capacitors

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_mdac.spice
.include ../spice/cyc_comp.spice
.include ../spice/cyc_inmux.spice

* The stage is held in its amplify phase with decision 1 and a residue of zero, loaded by the next
* stage sampling and by the comparator in reset, as in ota_loop.
* The summing nodes and CMC float in this phase, so noiseless 10 MOhm resistors hold them at the levels
* of the stage's own reset and CMFB references. A noisy resistor across Cf would add its own kT/C
* whatever its value, and leakage through the open switches rules out larger ones (at 100 MOhm the
* output common mode fell by 30 mV on the schematic at tt).

* operating-point guesses
.nodeset v(VOP)={vcm} v(VON)={vcm} v(sum_p)=0.45 v(sum_n)=0.45 v(cmc)={vcm-0.2}
.nodeset v(comp_q)=0 v(comp_qb)={vdd}
.nodeset v(VOP_B)={vcm} v(VON_B)={vcm} v(sum_b_p)=0.45 v(sum_b_n)=0.45 v(cmc_b)={vcm-0.2}
.nodeset v(comp_b_q)=0 v(comp_b_qb)={vdd}

vdd_src VDD 0 {vdd}

* references through 10 Ohm
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
vcm_src vcm_src 0 DC {vcm} AC 1
rrefp refp_src VREFP 10
rrefn refn_src VREFN 10
rvcm vcm_src VCM 10

* held controls through kit buffers
vlow_src low_src 0 0
vhigh_src high_src 0 {vdd}
xlow_buf LOW low_src VDD 0 sg13g2_buf_4
xhigh_buf HIGH high_src VDD 0 sg13g2_buf_4

* bias from the converter's own reference, one current per stage
xbias VDD 0 ibias_dut ibias_next cyc_bias

* input legs, idle at VCM through 1 kOhm
rip vcm_src VIP 1k
rin vcm_src VIN 1k

* stage amplifying with decision 1: reset, short and input switches open, Cf flipped, Cs on the references
xdut VDD 0 VIP VIN VOP VON VREFP VREFN VCM ibias_dut
+ LOW HIGH LOW HIGH HIGH LOW HIGH LOW LOW HIGH LOW HIGH VOP VON sum_p sum_n cmc cyc_mdac

* DC across each Cf, with the summing nodes at the reset level and the outputs at VCM
ehold_p VOP hold_p vcm_src xdut.reset_cm 1
ehold_n VON hold_n vcm_src xdut.reset_cm 1
rhold_p hold_p sum_p 10Meg noisy=0
rhold_n hold_n sum_n 10Meg noisy=0

* DC of CMC, at VB plus the output common mode minus VCM as the CMFB holds it after each refresh
rcm_sense_p VOP cm_mid 10Meg noisy=0
rcm_sense_n VON cm_mid 10Meg noisy=0
ehold_cmc cmc cm_mid xdut.vb vcm_src 1

* next stage sampling the residue, its summing nodes reset
xnext VDD 0 VOP VON next_p next_n VREFP VREFN VCM ibias_next
+ HIGH LOW HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH next_p next_n next_sum_p next_sum_n next_cmc cyc_mdac
rnext_cm_sense_p next_p next_cm_mid 10Meg noisy=0
rnext_cm_sense_n next_n next_cm_mid 10Meg noisy=0
enext_hold_cmc next_cmc next_cm_mid xnext.vb vcm_src 1

* comparator on the residue, resetting
xcomp VDD 0 VOP VON LOW comp_q comp_qb cyc_comp
* residue runs about 250 um of Metal2 to the next stage and the comparator, 0.08 fF/um with fringe
xw_res_p VOP 0 cparasitic c=20f
xw_res_n VON 0 cparasitic c=20f
xw_next_p next_p 0 cparasitic c=20f
xw_next_n next_n 0 cparasitic c=20f

* charge that the next stage holds, differential, from both its capacitor groups
bheld held 0 v=(18 * (v(xnext.cs_p) - v(next_sum_p)) + 20 * (v(xnext.cf_p) - v(next_sum_p))
+ - 18 * (v(xnext.cs_n) - v(next_sum_n)) - 20 * (v(xnext.cf_n) - v(next_sum_n))) / 38

* Stage B on its own references, amplifying into stage A through the input selector's TR switches,
* with comparator A resetting on the selector's output. The references and VCM reach it through
* resistors of its own, so that neither stage's noise reaches the other through them.
rrefp_b refp_src VREFP_B 10
rrefn_b refn_src VREFN_B 10
rvcm_b vcm_src VCM_B 10
xbias_b VDD 0 ibias_dut_b ibias_next_b cyc_bias
rip_b vcm_src VIP_B 1k
rin_b vcm_src VIN_B 1k
xdut_b VDD 0 VIP_B VIN_B VOP_B VON_B VREFP_B VREFN_B VCM_B ibias_dut_b
+ LOW HIGH LOW HIGH HIGH LOW HIGH LOW LOW HIGH LOW HIGH VOP_B VON_B sum_b_p sum_b_n cmc_b cyc_mdac
ehold_b_p VOP_B hold_b_p vcm_src xdut_b.reset_cm 1
ehold_b_n VON_B hold_b_n vcm_src xdut_b.reset_cm 1
rhold_b_p hold_b_p sum_b_p 10Meg noisy=0
rhold_b_n hold_b_n sum_b_n 10Meg noisy=0
rcm_sense_b_p VOP_B cm_b_mid 10Meg noisy=0
rcm_sense_b_n VON_B cm_b_mid 10Meg noisy=0
ehold_b_cmc cmc_b cm_b_mid xdut_b.vb vcm_src 1
rpin_p vcm_src pin_p 1k
rpin_n vcm_src pin_n 1k
xmux_b VDD 0 pin_p pin_n VCM_B VOP_B VON_B LOW HIGH LOW HIGH HIGH LOW stage_in_p stage_in_n cyc_inmux
xnext_b VDD 0 stage_in_p stage_in_n next_b_p next_b_n VREFP_B VREFN_B VCM_B ibias_next_b
+ HIGH LOW HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH next_b_p next_b_n next_b_sum_p next_b_sum_n next_b_cmc cyc_mdac
rnext_b_cm_sense_p next_b_p next_b_cm_mid 10Meg noisy=0
rnext_b_cm_sense_n next_b_n next_b_cm_mid 10Meg noisy=0
enext_b_hold_cmc next_b_cmc next_b_cm_mid xnext_b.vb vcm_src 1
xcomp_b VDD 0 stage_in_p stage_in_n LOW comp_b_q comp_b_qb cyc_comp
xw_next_b_p next_b_p 0 cparasitic c=20f
xw_next_b_n next_b_n 0 cparasitic c=20f
bheld_b held_b 0 v=(18 * (v(xnext_b.cs_p) - v(next_b_sum_p)) + 20 * (v(xnext_b.cf_p) - v(next_b_sum_p))
+ - 18 * (v(xnext_b.cs_n) - v(next_b_sum_n)) - 20 * (v(xnext_b.cf_n) - v(next_b_sum_n))) / 38

.control

* operating point, for the model's checks of the dead state and of leakage past the holds
op
let noise_output_difference = v(VOP) - v(VON)
let noise_output_cm_error = (v(VOP) + v(VON)) / 2 - v(vcm_src)
let noise_hold_error_p = v(sum_p) - v(hold_p)
let noise_hold_error_n = v(sum_n) - v(hold_n)
let noise_b_output_difference = v(VOP_B) - v(VON_B)
let noise_b_output_cm_error = (v(VOP_B) + v(VON_B)) / 2 - v(vcm_src)
let noise_b_hold_error_p = v(sum_b_p) - v(hold_b_p)
let noise_b_hold_error_n = v(sum_b_n) - v(hold_b_n)
set numdgt=6
print noise_output_difference noise_output_cm_error noise_hold_error_p noise_hold_error_n
print noise_b_output_difference noise_b_output_cm_error noise_b_hold_error_p noise_b_hold_error_n

* From about the record's lowest bin to well above the next stage's sampling pole. The last argument
* asks for each source's density, which the model needs to leave the next stage's own noise out.
* vcm_src is only the input that .noise asks for, and its input-referred figures go unused.
noise v(held) vcm_src dec 20 100 10G 1
set filetype=ascii
setplot previous
write noise_spectrum.raw
noise v(held_b) vcm_src dec 20 100 10G 1
setplot previous
write noise_spectrum_b.raw
.endc

.end
