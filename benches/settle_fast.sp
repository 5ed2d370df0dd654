MDAC residue settling at 8 MHz, full-scale steps of both signs and both decisions

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_mdac.spice
.include ../spice/cyc_comp.spice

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
vip_src vip_src 0 PWL(0 {vcm} 505.50n {vcm} 505.60n {vcm+0.25} 1135.50n {vcm+0.25} 1135.60n {vcm-0.25} 1765.50n {vcm-0.25} 1765.60n {vcm-0.013} 2395.50n {vcm-0.013} 2395.60n {vcm+0.013})
vin_src vin_src 0 PWL(0 {vcm} 505.50n {vcm} 505.60n {vcm-0.25} 1135.50n {vcm-0.25} 1135.60n {vcm+0.25} 1765.50n {vcm+0.25} 1765.60n {vcm+0.013} 2395.50n {vcm+0.013} 2395.60n {vcm-0.013})
rip vip_src VIP 1k
rin vin_src VIN 1k

* stage controls through kit buffers
* Eight ordinary 62.5 ns phases come first, so the CMFB has settled. Each case then samples for
* 125 ns and amplifies for 500 ns; the residue 56 ns after AM rises is compared with its value
* at the end of that long phase. The next stage samples throughout, so its load never changes.
vsr_src sr_src 0 PWL(0 0 6.00n 0 6.10n {vdd} 65.50n {vdd} 65.60n 0 131.00n 0 131.10n {vdd} 190.50n {vdd} 190.60n 0 256.00n 0 256.10n {vdd} 315.50n {vdd} 315.60n 0 381.00n 0 381.10n {vdd} 440.50n {vdd} 440.60n 0 506.00n 0 506.10n {vdd} 628.00n {vdd} 628.10n 0 1136.00n 0 1136.10n {vdd} 1258.00n {vdd} 1258.10n 0 1766.00n 0 1766.10n {vdd} 1888.00n {vdd} 1888.10n 0 2396.00n 0 2396.10n {vdd} 2518.00n {vdd} 2518.10n 0)
xsr_buf SR sr_src VDD 0 sg13g2_buf_4
vsrb_src srb_src 0 PWL(0 {vdd} 6.00n {vdd} 6.10n 0 65.50n 0 65.60n {vdd} 131.00n {vdd} 131.10n 0 190.50n 0 190.60n {vdd} 256.00n {vdd} 256.10n 0 315.50n 0 315.60n {vdd} 381.00n {vdd} 381.10n 0 440.50n 0 440.60n {vdd} 506.00n {vdd} 506.10n 0 628.00n 0 628.10n {vdd} 1136.00n {vdd} 1136.10n 0 1258.00n 0 1258.10n {vdd} 1766.00n {vdd} 1766.10n 0 1888.00n 0 1888.10n {vdd} 2396.00n {vdd} 2396.10n 0 2518.00n 0 2518.10n {vdd})
xsrb_buf SRB srb_src VDD 0 sg13g2_buf_4
vsi_src si_src 0 PWL(0 0 6.00n 0 6.10n {vdd} 66.00n {vdd} 66.10n 0 131.00n 0 131.10n {vdd} 191.00n {vdd} 191.10n 0 256.00n 0 256.10n {vdd} 316.00n {vdd} 316.10n 0 381.00n 0 381.10n {vdd} 441.00n {vdd} 441.10n 0 506.00n 0 506.10n {vdd} 628.50n {vdd} 628.60n 0 1136.00n 0 1136.10n {vdd} 1258.50n {vdd} 1258.60n 0 1766.00n 0 1766.10n {vdd} 1888.50n {vdd} 1888.60n 0 2396.00n 0 2396.10n {vdd} 2518.50n {vdd} 2518.60n 0)
xsi_buf SI si_src VDD 0 sg13g2_buf_4
vsib_src sib_src 0 PWL(0 {vdd} 6.00n {vdd} 6.10n 0 66.00n 0 66.10n {vdd} 131.00n {vdd} 131.10n 0 191.00n 0 191.10n {vdd} 256.00n {vdd} 256.10n 0 316.00n 0 316.10n {vdd} 381.00n {vdd} 381.10n 0 441.00n 0 441.10n {vdd} 506.00n {vdd} 506.10n 0 628.50n 0 628.60n {vdd} 1136.00n {vdd} 1136.10n 0 1258.50n 0 1258.60n {vdd} 1766.00n {vdd} 1766.10n 0 1888.50n 0 1888.60n {vdd} 2396.00n {vdd} 2396.10n 0 2518.50n 0 2518.60n {vdd})
xsib_buf SIB sib_src VDD 0 sg13g2_buf_4
vam_src am_src 0 PWL(0 0 69.00n 0 69.10n {vdd} 129.00n {vdd} 129.10n 0 194.00n 0 194.10n {vdd} 254.00n {vdd} 254.10n 0 319.00n 0 319.10n {vdd} 379.00n {vdd} 379.10n 0 444.00n 0 444.10n {vdd} 504.00n {vdd} 504.10n 0 631.50n 0 631.60n {vdd} 1132.00n {vdd} 1132.10n 0 1261.50n 0 1261.60n {vdd} 1762.00n {vdd} 1762.10n 0 1891.50n 0 1891.60n {vdd} 2392.00n {vdd} 2392.10n 0 2521.50n 0 2521.60n {vdd} 3022.00n {vdd} 3022.10n 0)
xam_buf AM am_src VDD 0 sg13g2_buf_4
vamb_src amb_src 0 PWL(0 {vdd} 69.00n {vdd} 69.10n 0 129.00n 0 129.10n {vdd} 194.00n {vdd} 194.10n 0 254.00n 0 254.10n {vdd} 319.00n {vdd} 319.10n 0 379.00n 0 379.10n {vdd} 444.00n {vdd} 444.10n 0 504.00n 0 504.10n {vdd} 631.50n {vdd} 631.60n 0 1132.00n 0 1132.10n {vdd} 1261.50n {vdd} 1261.60n 0 1762.00n 0 1762.10n {vdd} 1891.50n {vdd} 1891.60n 0 2392.00n 0 2392.10n {vdd} 2521.50n {vdd} 2521.60n 0 3022.00n 0 3022.10n {vdd})
xamb_buf AMB amb_src VDD 0 sg13g2_buf_4
vrp_src rp_src 0 PWL(0 0 72.00n 0 72.10n {vdd} 129.00n {vdd} 129.10n 0 197.00n 0 197.10n {vdd} 254.00n {vdd} 254.10n 0 322.00n 0 322.10n {vdd} 379.00n {vdd} 379.10n 0 447.00n 0 447.10n {vdd} 504.00n {vdd} 504.10n 0 634.50n 0 634.60n {vdd} 1132.00n {vdd} 1132.10n 0 1894.50n 0 1894.60n {vdd} 2392.00n {vdd} 2392.10n 0)
xrp_buf RP rp_src VDD 0 sg13g2_buf_4
vrpb_src rpb_src 0 PWL(0 {vdd} 72.00n {vdd} 72.10n 0 129.00n 0 129.10n {vdd} 197.00n {vdd} 197.10n 0 254.00n 0 254.10n {vdd} 322.00n {vdd} 322.10n 0 379.00n 0 379.10n {vdd} 447.00n {vdd} 447.10n 0 504.00n 0 504.10n {vdd} 634.50n {vdd} 634.60n 0 1132.00n 0 1132.10n {vdd} 1894.50n {vdd} 1894.60n 0 2392.00n 0 2392.10n {vdd})
xrpb_buf RPB rpb_src VDD 0 sg13g2_buf_4
vrn_src rn_src 0 PWL(0 0 1264.50n 0 1264.60n {vdd} 1762.00n {vdd} 1762.10n 0 2524.50n 0 2524.60n {vdd} 3022.00n {vdd} 3022.10n 0)
xrn_buf RN rn_src VDD 0 sg13g2_buf_4
vrnb_src rnb_src 0 PWL(0 {vdd} 1264.50n {vdd} 1264.60n 0 1762.00n 0 1762.10n {vdd} 2524.50n {vdd} 2524.60n 0 3022.00n 0 3022.10n {vdd})
xrnb_buf RNB rnb_src VDD 0 sg13g2_buf_4
vck_src ck_src 0 PWL(0 0 126.00n 0 126.10n {vdd} 129.50n {vdd} 129.60n 0 251.00n 0 251.10n {vdd} 254.50n {vdd} 254.60n 0 376.00n 0 376.10n {vdd} 379.50n {vdd} 379.60n 0 501.00n 0 501.10n {vdd} 504.50n {vdd} 504.60n 0 688.50n 0 688.60n {vdd} 1133.00n {vdd} 1133.10n 0 1318.50n 0 1318.60n {vdd} 1763.00n {vdd} 1763.10n 0 1948.50n 0 1948.60n {vdd} 2393.00n {vdd} 2393.10n 0 2578.50n 0 2578.60n {vdd} 3023.00n {vdd} 3023.10n 0)
xck_buf CK ck_src VDD 0 sg13g2_buf_4
vlow_src low_src 0 0
vhigh_src high_src 0 {vdd}
xlow_buf LOW low_src VDD 0 sg13g2_buf_4
xhigh_buf HIGH high_src VDD 0 sg13g2_buf_4

xdut VDD 0 VIP VIN VOP VON VREFP VREFN VCM ibias_dut
+ SR SRB SI SIB AM AMB RP RPB RN RNB LOW HIGH VOP VON dut_sum_p dut_sum_n dut_cmc cyc_mdac

* next stage sampling the residue the whole time, and the comparator on it
xnext VDD 0 VOP VON next_p next_n VREFP VREFN VCM ibias_next
+ HIGH LOW HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH next_p next_n next_sum_p next_sum_n next_cmc cyc_mdac
xcomp VDD 0 VOP VON CK comp_q comp_qb cyc_comp
* residue runs about 250 um of Metal2 to the next stage and the comparator, 0.08 fF/um with fringe
xw_res_p VOP 0 cparasitic c=20f
xw_res_n VON 0 cparasitic c=20f

.options reltol=1e-4

.control
save v(VOP) v(VON)
tran 0.1n 3025.0n 0 1n
let residue = v(VOP) - v(VON)
meas tran early0 find residue at=687.50n
meas tran final0 find residue at=1131.00n
meas tran early1 find residue at=1317.50n
meas tran final1 find residue at=1761.00n
meas tran early2 find residue at=1947.50n
meas tran final2 find residue at=2391.00n
meas tran early3 find residue at=2577.50n
meas tran final3 find residue at=3021.00n
let error = vector(4)
let error[0] = abs(early0 - final0)
let error[1] = abs(early1 - final1)
let error[2] = abs(early2 - final2)
let error[3] = abs(early3 - final3)
let error_uv = 1e6 * vecmax(error)
print final0 final1 final2 final3
echo "error_uv = $&error_uv"
.endc

.end
