MDAC stage offset, zero input amplified with the mid-level reference

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_mdac.spice
.include ../spice/cyc_comp.spice

* phases of the 250 ns cycle, as the sequencer places them
.param period=250n edge=0.1n
.param reset_open=128n sample_open=128.5n amplify_start=131.5n reference_start=134.5n amplify_end=254n
.param reset_close=256n sample_close=256n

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

* input legs, both at VCM through 1 kOhm
rip vcm_src VIP 1k
rin vcm_src VIN 1k

* stage controls through kit buffers, starting in reset and sampling
vsr_src sr_src 0 PULSE({vdd} 0 {reset_open} {edge} {edge} {reset_close-reset_open-edge} {period})
vsrb_src srb_src 0 PULSE(0 {vdd} {reset_open} {edge} {edge} {reset_close-reset_open-edge} {period})
vsi_src si_src 0 PULSE({vdd} 0 {sample_open} {edge} {edge} {sample_close-sample_open-edge} {period})
vsib_src sib_src 0 PULSE(0 {vdd} {sample_open} {edge} {edge} {sample_close-sample_open-edge} {period})
vam_src am_src 0 PULSE(0 {vdd} {amplify_start} {edge} {edge} {amplify_end-amplify_start-edge} {period})
vamb_src amb_src 0 PULSE({vdd} 0 {amplify_start} {edge} {edge} {amplify_end-amplify_start-edge} {period})
vrm_src rm_src 0 PULSE(0 {vdd} {reference_start} {edge} {edge} {amplify_end-reference_start-edge} {period})
vrmb_src rmb_src 0 PULSE({vdd} 0 {reference_start} {edge} {edge} {amplify_end-reference_start-edge} {period})
xsr_buf SR sr_src VDD 0 sg13g2_buf_4
xsrb_buf SRB srb_src VDD 0 sg13g2_buf_4
xsi_buf SI si_src VDD 0 sg13g2_buf_4
xsib_buf SIB sib_src VDD 0 sg13g2_buf_4
xam_buf AM am_src VDD 0 sg13g2_buf_4
xamb_buf AMB amb_src VDD 0 sg13g2_buf_4
xrm_buf RM rm_src VDD 0 sg13g2_buf_4
xrmb_buf RMB rmb_src VDD 0 sg13g2_buf_4
vlow_src low_src 0 0
vhigh_src high_src 0 {vdd}
xlow_buf LOW low_src VDD 0 sg13g2_buf_4
xhigh_buf HIGH high_src VDD 0 sg13g2_buf_4

xdut VDD 0 VIP VIN VOP VON VREFP VREFN VCM ibias_dut
+ SR SRB SI SIB AM AMB LOW HIGH LOW HIGH RM RMB VOP VON dut_sum_p dut_sum_n dut_cmc cyc_mdac

* next stage sampling the residue the whole time, and the comparator on it, resetting
xnext VDD 0 VOP VON next_p next_n VREFP VREFN VCM ibias_next
+ HIGH LOW HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH next_p next_n next_sum_p next_sum_n next_cmc cyc_mdac
xcomp VDD 0 VOP VON LOW comp_q comp_qb cyc_comp
* residue runs about 250 um of Metal2 to the next stage and the comparator, 0.08 fF/um with fringe
xw_res_p VOP 0 cparasitic c=20f
xw_res_n VON 0 cparasitic c=20f

.control
set num_threads=1
save v(VOP) v(VON)
tran 0.1n 1004n 0 1n

* output just before the amplify phase ends, in the last two cycles
meas tran first_p find v(VOP) at=753.5n
meas tran first_n find v(VON) at=753.5n
meas tran last_p find v(VOP) at=1003.5n
meas tran last_n find v(VON) at=1003.5n

* Referred to the input through the stage's gain of 1 + 18/20. The change over the last cycle shows
* that start-up has died out.
let output_offset_mv = 1000 * (last_p - last_n)
let offset_mv = output_offset_mv / 1.9
let drift_mv = 1000 * abs((last_p - last_n) - (first_p - first_n))
echo "output_offset_mv = $&output_offset_mv"
echo "offset_mv = $&offset_mv"
echo "drift_mv = $&drift_mv"
.endc

.end
