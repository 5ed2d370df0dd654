MDAC stage noise in the amplify phase, at the next stage's sampling capacitors

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_mdac.spice
.include ../spice/cyc_comp.spice

* The stage is held in its amplify phase with decision 1 and a residue of zero, loaded by the next
* stage sampling and by the comparator in reset, as in ota_loop.
* The summing nodes and CMC float in this phase, so noiseless 10 MOhm resistors hold them at the levels
* of the stage's own reset and CMFB references. A noisy resistor across Cf would add its own kT/C
* whatever its value, and leakage through the open switches rules out larger ones (at 100 MOhm the
* output common mode fell by 30 mV on the schematic at tt).

* operating-point guesses
.nodeset v(VOP)={vcm} v(VON)={vcm} v(sum_p)=0.45 v(sum_n)=0.45 v(cmc)={vcm-0.2}
.nodeset v(comp_q)=0 v(comp_qb)={vdd}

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

.control

* operating point, for the model's checks of the dead state and of leakage past the holds
op
let noise_output_difference = v(VOP) - v(VON)
let noise_output_cm_error = (v(VOP) + v(VON)) / 2 - v(vcm_src)
let noise_hold_error_p = v(sum_p) - v(hold_p)
let noise_hold_error_n = v(sum_n) - v(hold_n)
set numdgt=6
print noise_output_difference noise_output_cm_error noise_hold_error_p noise_hold_error_n

* From about the record's lowest bin to well above the next stage's sampling pole. The last argument
* asks for each source's density, which the model needs to leave the next stage's own noise out.
* vcm_src is only the input that .noise asks for, and its input-referred figures go unused.
noise v(held) vcm_src dec 20 100 10G 1
set filetype=ascii
setplot previous
write noise_spectrum.raw
.endc

.end
