MDAC residue settling at 4 MHz, full-scale steps of both signs and both decisions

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
vip_src vip_src 0 PWL(0 {vcm} 1005.50n {vcm} 1005.60n {vcm+0.25} 1760.50n {vcm+0.25} 1760.60n {vcm-0.25} 2515.50n {vcm-0.25} 2515.60n {vcm-0.013} 3270.50n {vcm-0.013} 3270.60n {vcm+0.013})
vin_src vin_src 0 PWL(0 {vcm} 1005.50n {vcm} 1005.60n {vcm-0.25} 1760.50n {vcm-0.25} 1760.60n {vcm+0.25} 2515.50n {vcm+0.25} 2515.60n {vcm+0.013} 3270.50n {vcm+0.013} 3270.60n {vcm-0.013})
rip vip_src VIP 1k
rin vin_src VIN 1k

* stage controls through kit buffers
* Eight ordinary 125 ns phases come first, so the CMFB has settled. Each case then samples for
* 250 ns and amplifies for 500 ns; the residue 118 ns after AM rises is compared with its value
* at the end of that long phase. The next stage samples throughout, so its load never changes.
vsr_src sr_src 0 PWL(0 0 6.00n 0 6.10n {vdd} 128.00n {vdd} 128.10n 0 256.00n 0 256.10n {vdd} 378.00n {vdd} 378.10n 0 506.00n 0 506.10n {vdd} 628.00n {vdd} 628.10n 0 756.00n 0 756.10n {vdd} 878.00n {vdd} 878.10n 0 1006.00n 0 1006.10n {vdd} 1253.00n {vdd} 1253.10n 0 1761.00n 0 1761.10n {vdd} 2008.00n {vdd} 2008.10n 0 2516.00n 0 2516.10n {vdd} 2763.00n {vdd} 2763.10n 0 3271.00n 0 3271.10n {vdd} 3518.00n {vdd} 3518.10n 0)
xsr_buf SR sr_src VDD 0 sg13g2_buf_4
vsrb_src srb_src 0 PWL(0 {vdd} 6.00n {vdd} 6.10n 0 128.00n 0 128.10n {vdd} 256.00n {vdd} 256.10n 0 378.00n 0 378.10n {vdd} 506.00n {vdd} 506.10n 0 628.00n 0 628.10n {vdd} 756.00n {vdd} 756.10n 0 878.00n 0 878.10n {vdd} 1006.00n {vdd} 1006.10n 0 1253.00n 0 1253.10n {vdd} 1761.00n {vdd} 1761.10n 0 2008.00n 0 2008.10n {vdd} 2516.00n {vdd} 2516.10n 0 2763.00n 0 2763.10n {vdd} 3271.00n {vdd} 3271.10n 0 3518.00n 0 3518.10n {vdd})
xsrb_buf SRB srb_src VDD 0 sg13g2_buf_4
vsi_src si_src 0 PWL(0 0 6.00n 0 6.10n {vdd} 128.50n {vdd} 128.60n 0 256.00n 0 256.10n {vdd} 378.50n {vdd} 378.60n 0 506.00n 0 506.10n {vdd} 628.50n {vdd} 628.60n 0 756.00n 0 756.10n {vdd} 878.50n {vdd} 878.60n 0 1006.00n 0 1006.10n {vdd} 1253.50n {vdd} 1253.60n 0 1761.00n 0 1761.10n {vdd} 2008.50n {vdd} 2008.60n 0 2516.00n 0 2516.10n {vdd} 2763.50n {vdd} 2763.60n 0 3271.00n 0 3271.10n {vdd} 3518.50n {vdd} 3518.60n 0)
xsi_buf SI si_src VDD 0 sg13g2_buf_4
vsib_src sib_src 0 PWL(0 {vdd} 6.00n {vdd} 6.10n 0 128.50n 0 128.60n {vdd} 256.00n {vdd} 256.10n 0 378.50n 0 378.60n {vdd} 506.00n {vdd} 506.10n 0 628.50n 0 628.60n {vdd} 756.00n {vdd} 756.10n 0 878.50n 0 878.60n {vdd} 1006.00n {vdd} 1006.10n 0 1253.50n 0 1253.60n {vdd} 1761.00n {vdd} 1761.10n 0 2008.50n 0 2008.60n {vdd} 2516.00n {vdd} 2516.10n 0 2763.50n 0 2763.60n {vdd} 3271.00n {vdd} 3271.10n 0 3518.50n 0 3518.60n {vdd})
xsib_buf SIB sib_src VDD 0 sg13g2_buf_4
vam_src am_src 0 PWL(0 0 131.50n 0 131.60n {vdd} 254.00n {vdd} 254.10n 0 381.50n 0 381.60n {vdd} 504.00n {vdd} 504.10n 0 631.50n 0 631.60n {vdd} 754.00n {vdd} 754.10n 0 881.50n 0 881.60n {vdd} 1004.00n {vdd} 1004.10n 0 1256.50n 0 1256.60n {vdd} 1757.00n {vdd} 1757.10n 0 2011.50n 0 2011.60n {vdd} 2512.00n {vdd} 2512.10n 0 2766.50n 0 2766.60n {vdd} 3267.00n {vdd} 3267.10n 0 3521.50n 0 3521.60n {vdd} 4022.00n {vdd} 4022.10n 0)
xam_buf AM am_src VDD 0 sg13g2_buf_4
vamb_src amb_src 0 PWL(0 {vdd} 131.50n {vdd} 131.60n 0 254.00n 0 254.10n {vdd} 381.50n {vdd} 381.60n 0 504.00n 0 504.10n {vdd} 631.50n {vdd} 631.60n 0 754.00n 0 754.10n {vdd} 881.50n {vdd} 881.60n 0 1004.00n 0 1004.10n {vdd} 1256.50n {vdd} 1256.60n 0 1757.00n 0 1757.10n {vdd} 2011.50n {vdd} 2011.60n 0 2512.00n 0 2512.10n {vdd} 2766.50n {vdd} 2766.60n 0 3267.00n 0 3267.10n {vdd} 3521.50n {vdd} 3521.60n 0 4022.00n 0 4022.10n {vdd})
xamb_buf AMB amb_src VDD 0 sg13g2_buf_4
vrp_src rp_src 0 PWL(0 0 134.50n 0 134.60n {vdd} 254.00n {vdd} 254.10n 0 384.50n 0 384.60n {vdd} 504.00n {vdd} 504.10n 0 634.50n 0 634.60n {vdd} 754.00n {vdd} 754.10n 0 884.50n 0 884.60n {vdd} 1004.00n {vdd} 1004.10n 0 1259.50n 0 1259.60n {vdd} 1757.00n {vdd} 1757.10n 0 2769.50n 0 2769.60n {vdd} 3267.00n {vdd} 3267.10n 0)
xrp_buf RP rp_src VDD 0 sg13g2_buf_4
vrpb_src rpb_src 0 PWL(0 {vdd} 134.50n {vdd} 134.60n 0 254.00n 0 254.10n {vdd} 384.50n {vdd} 384.60n 0 504.00n 0 504.10n {vdd} 634.50n {vdd} 634.60n 0 754.00n 0 754.10n {vdd} 884.50n {vdd} 884.60n 0 1004.00n 0 1004.10n {vdd} 1259.50n {vdd} 1259.60n 0 1757.00n 0 1757.10n {vdd} 2769.50n {vdd} 2769.60n 0 3267.00n 0 3267.10n {vdd})
xrpb_buf RPB rpb_src VDD 0 sg13g2_buf_4
vrn_src rn_src 0 PWL(0 0 2014.50n 0 2014.60n {vdd} 2512.00n {vdd} 2512.10n 0 3524.50n 0 3524.60n {vdd} 4022.00n {vdd} 4022.10n 0)
xrn_buf RN rn_src VDD 0 sg13g2_buf_4
vrnb_src rnb_src 0 PWL(0 {vdd} 2014.50n {vdd} 2014.60n 0 2512.00n 0 2512.10n {vdd} 3524.50n {vdd} 3524.60n 0 4022.00n 0 4022.10n {vdd})
xrnb_buf RNB rnb_src VDD 0 sg13g2_buf_4
vck_src ck_src 0 PWL(0 0 250.50n 0 250.60n {vdd} 254.50n {vdd} 254.60n 0 500.50n 0 500.60n {vdd} 504.50n {vdd} 504.60n 0 750.50n 0 750.60n {vdd} 754.50n {vdd} 754.60n 0 1000.50n 0 1000.60n {vdd} 1004.50n {vdd} 1004.60n 0 1375.50n 0 1375.60n {vdd} 1758.00n {vdd} 1758.10n 0 2130.50n 0 2130.60n {vdd} 2513.00n {vdd} 2513.10n 0 2885.50n 0 2885.60n {vdd} 3268.00n {vdd} 3268.10n 0 3640.50n 0 3640.60n {vdd} 4023.00n {vdd} 4023.10n 0)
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
tran 0.1n 4025.0n 0 1n
let residue = v(VOP) - v(VON)
meas tran early0 find residue at=1374.50n
meas tran final0 find residue at=1756.00n
meas tran early1 find residue at=2129.50n
meas tran final1 find residue at=2511.00n
meas tran early2 find residue at=2884.50n
meas tran final2 find residue at=3266.00n
meas tran early3 find residue at=3639.50n
meas tran final3 find residue at=4021.00n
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
