OTA DC gain across the output swing, from the stage's own virtual-ground error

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
* Nine inputs with decision 1 put the residue at -0.5 V to +0.5 V in steps of 0.125 V.
vip_src vip_src 0 PWL(0 {vcm} 1005.50n {vcm} 1005.60n {vcm-0.013158} 1435.50n {vcm-0.013158} 1435.60n {vcm+0.019737} 1865.50n {vcm+0.019737} 1865.60n {vcm+0.052632} 2295.50n {vcm+0.052632} 2295.60n {vcm+0.085526} 2725.50n {vcm+0.085526} 2725.60n {vcm+0.118421} 3155.50n {vcm+0.118421} 3155.60n {vcm+0.151316} 3585.50n {vcm+0.151316} 3585.60n {vcm+0.184211} 4015.50n {vcm+0.184211} 4015.60n {vcm+0.217105} 4445.50n {vcm+0.217105} 4445.60n {vcm+0.250000})
vin_src vin_src 0 PWL(0 {vcm} 1005.50n {vcm} 1005.60n {vcm+0.013158} 1435.50n {vcm+0.013158} 1435.60n {vcm-0.019737} 1865.50n {vcm-0.019737} 1865.60n {vcm-0.052632} 2295.50n {vcm-0.052632} 2295.60n {vcm-0.085526} 2725.50n {vcm-0.085526} 2725.60n {vcm-0.118421} 3155.50n {vcm-0.118421} 3155.60n {vcm-0.151316} 3585.50n {vcm-0.151316} 3585.60n {vcm-0.184211} 4015.50n {vcm-0.184211} 4015.60n {vcm-0.217105} 4445.50n {vcm-0.217105} 4445.60n {vcm-0.250000})
rip vip_src VIP 1k
rin vin_src VIN 1k

* stage controls through kit buffers
* Eight ordinary phases settle the CMFB, then each input is sampled for 125 ns and amplified for 300 ns,
* long enough for the residue and the summing nodes to be static to well under a microvolt.
vsr_src sr_src 0 PWL(0 0 6.00n 0 6.10n {vdd} 128.00n {vdd} 128.10n 0 256.00n 0 256.10n {vdd} 378.00n {vdd} 378.10n 0 506.00n 0 506.10n {vdd} 628.00n {vdd} 628.10n 0 756.00n 0 756.10n {vdd} 878.00n {vdd} 878.10n 0 1006.00n 0 1006.10n {vdd} 1128.00n {vdd} 1128.10n 0 1436.00n 0 1436.10n {vdd} 1558.00n {vdd} 1558.10n 0 1866.00n 0 1866.10n {vdd} 1988.00n {vdd} 1988.10n 0 2296.00n 0 2296.10n {vdd} 2418.00n {vdd} 2418.10n 0 2726.00n 0 2726.10n {vdd} 2848.00n {vdd} 2848.10n 0 3156.00n 0 3156.10n {vdd} 3278.00n {vdd} 3278.10n 0 3586.00n 0 3586.10n {vdd} 3708.00n {vdd} 3708.10n 0 4016.00n 0 4016.10n {vdd} 4138.00n {vdd} 4138.10n 0 4446.00n 0 4446.10n {vdd} 4568.00n {vdd} 4568.10n 0)
xsr_buf SR sr_src VDD 0 sg13g2_buf_4
vsrb_src srb_src 0 PWL(0 {vdd} 6.00n {vdd} 6.10n 0 128.00n 0 128.10n {vdd} 256.00n {vdd} 256.10n 0 378.00n 0 378.10n {vdd} 506.00n {vdd} 506.10n 0 628.00n 0 628.10n {vdd} 756.00n {vdd} 756.10n 0 878.00n 0 878.10n {vdd} 1006.00n {vdd} 1006.10n 0 1128.00n 0 1128.10n {vdd} 1436.00n {vdd} 1436.10n 0 1558.00n 0 1558.10n {vdd} 1866.00n {vdd} 1866.10n 0 1988.00n 0 1988.10n {vdd} 2296.00n {vdd} 2296.10n 0 2418.00n 0 2418.10n {vdd} 2726.00n {vdd} 2726.10n 0 2848.00n 0 2848.10n {vdd} 3156.00n {vdd} 3156.10n 0 3278.00n 0 3278.10n {vdd} 3586.00n {vdd} 3586.10n 0 3708.00n 0 3708.10n {vdd} 4016.00n {vdd} 4016.10n 0 4138.00n 0 4138.10n {vdd} 4446.00n {vdd} 4446.10n 0 4568.00n 0 4568.10n {vdd})
xsrb_buf SRB srb_src VDD 0 sg13g2_buf_4
vsi_src si_src 0 PWL(0 0 6.00n 0 6.10n {vdd} 128.50n {vdd} 128.60n 0 256.00n 0 256.10n {vdd} 378.50n {vdd} 378.60n 0 506.00n 0 506.10n {vdd} 628.50n {vdd} 628.60n 0 756.00n 0 756.10n {vdd} 878.50n {vdd} 878.60n 0 1006.00n 0 1006.10n {vdd} 1128.50n {vdd} 1128.60n 0 1436.00n 0 1436.10n {vdd} 1558.50n {vdd} 1558.60n 0 1866.00n 0 1866.10n {vdd} 1988.50n {vdd} 1988.60n 0 2296.00n 0 2296.10n {vdd} 2418.50n {vdd} 2418.60n 0 2726.00n 0 2726.10n {vdd} 2848.50n {vdd} 2848.60n 0 3156.00n 0 3156.10n {vdd} 3278.50n {vdd} 3278.60n 0 3586.00n 0 3586.10n {vdd} 3708.50n {vdd} 3708.60n 0 4016.00n 0 4016.10n {vdd} 4138.50n {vdd} 4138.60n 0 4446.00n 0 4446.10n {vdd} 4568.50n {vdd} 4568.60n 0)
xsi_buf SI si_src VDD 0 sg13g2_buf_4
vsib_src sib_src 0 PWL(0 {vdd} 6.00n {vdd} 6.10n 0 128.50n 0 128.60n {vdd} 256.00n {vdd} 256.10n 0 378.50n 0 378.60n {vdd} 506.00n {vdd} 506.10n 0 628.50n 0 628.60n {vdd} 756.00n {vdd} 756.10n 0 878.50n 0 878.60n {vdd} 1006.00n {vdd} 1006.10n 0 1128.50n 0 1128.60n {vdd} 1436.00n {vdd} 1436.10n 0 1558.50n 0 1558.60n {vdd} 1866.00n {vdd} 1866.10n 0 1988.50n 0 1988.60n {vdd} 2296.00n {vdd} 2296.10n 0 2418.50n 0 2418.60n {vdd} 2726.00n {vdd} 2726.10n 0 2848.50n 0 2848.60n {vdd} 3156.00n {vdd} 3156.10n 0 3278.50n 0 3278.60n {vdd} 3586.00n {vdd} 3586.10n 0 3708.50n 0 3708.60n {vdd} 4016.00n {vdd} 4016.10n 0 4138.50n 0 4138.60n {vdd} 4446.00n {vdd} 4446.10n 0 4568.50n 0 4568.60n {vdd})
xsib_buf SIB sib_src VDD 0 sg13g2_buf_4
vam_src am_src 0 PWL(0 0 131.50n 0 131.60n {vdd} 254.00n {vdd} 254.10n 0 381.50n 0 381.60n {vdd} 504.00n {vdd} 504.10n 0 631.50n 0 631.60n {vdd} 754.00n {vdd} 754.10n 0 881.50n 0 881.60n {vdd} 1004.00n {vdd} 1004.10n 0 1131.50n 0 1131.60n {vdd} 1432.00n {vdd} 1432.10n 0 1561.50n 0 1561.60n {vdd} 1862.00n {vdd} 1862.10n 0 1991.50n 0 1991.60n {vdd} 2292.00n {vdd} 2292.10n 0 2421.50n 0 2421.60n {vdd} 2722.00n {vdd} 2722.10n 0 2851.50n 0 2851.60n {vdd} 3152.00n {vdd} 3152.10n 0 3281.50n 0 3281.60n {vdd} 3582.00n {vdd} 3582.10n 0 3711.50n 0 3711.60n {vdd} 4012.00n {vdd} 4012.10n 0 4141.50n 0 4141.60n {vdd} 4442.00n {vdd} 4442.10n 0 4571.50n 0 4571.60n {vdd} 4872.00n {vdd} 4872.10n 0)
xam_buf AM am_src VDD 0 sg13g2_buf_4
vamb_src amb_src 0 PWL(0 {vdd} 131.50n {vdd} 131.60n 0 254.00n 0 254.10n {vdd} 381.50n {vdd} 381.60n 0 504.00n 0 504.10n {vdd} 631.50n {vdd} 631.60n 0 754.00n 0 754.10n {vdd} 881.50n {vdd} 881.60n 0 1004.00n 0 1004.10n {vdd} 1131.50n {vdd} 1131.60n 0 1432.00n 0 1432.10n {vdd} 1561.50n {vdd} 1561.60n 0 1862.00n 0 1862.10n {vdd} 1991.50n {vdd} 1991.60n 0 2292.00n 0 2292.10n {vdd} 2421.50n {vdd} 2421.60n 0 2722.00n 0 2722.10n {vdd} 2851.50n {vdd} 2851.60n 0 3152.00n 0 3152.10n {vdd} 3281.50n {vdd} 3281.60n 0 3582.00n 0 3582.10n {vdd} 3711.50n {vdd} 3711.60n 0 4012.00n 0 4012.10n {vdd} 4141.50n {vdd} 4141.60n 0 4442.00n 0 4442.10n {vdd} 4571.50n {vdd} 4571.60n 0 4872.00n 0 4872.10n {vdd})
xamb_buf AMB amb_src VDD 0 sg13g2_buf_4
vrp_src rp_src 0 PWL(0 0 134.50n 0 134.60n {vdd} 254.00n {vdd} 254.10n 0 384.50n 0 384.60n {vdd} 504.00n {vdd} 504.10n 0 634.50n 0 634.60n {vdd} 754.00n {vdd} 754.10n 0 884.50n 0 884.60n {vdd} 1004.00n {vdd} 1004.10n 0 1134.50n 0 1134.60n {vdd} 1432.00n {vdd} 1432.10n 0 1564.50n 0 1564.60n {vdd} 1862.00n {vdd} 1862.10n 0 1994.50n 0 1994.60n {vdd} 2292.00n {vdd} 2292.10n 0 2424.50n 0 2424.60n {vdd} 2722.00n {vdd} 2722.10n 0 2854.50n 0 2854.60n {vdd} 3152.00n {vdd} 3152.10n 0 3284.50n 0 3284.60n {vdd} 3582.00n {vdd} 3582.10n 0 3714.50n 0 3714.60n {vdd} 4012.00n {vdd} 4012.10n 0 4144.50n 0 4144.60n {vdd} 4442.00n {vdd} 4442.10n 0 4574.50n 0 4574.60n {vdd} 4872.00n {vdd} 4872.10n 0)
xrp_buf RP rp_src VDD 0 sg13g2_buf_4
vrpb_src rpb_src 0 PWL(0 {vdd} 134.50n {vdd} 134.60n 0 254.00n 0 254.10n {vdd} 384.50n {vdd} 384.60n 0 504.00n 0 504.10n {vdd} 634.50n {vdd} 634.60n 0 754.00n 0 754.10n {vdd} 884.50n {vdd} 884.60n 0 1004.00n 0 1004.10n {vdd} 1134.50n {vdd} 1134.60n 0 1432.00n 0 1432.10n {vdd} 1564.50n {vdd} 1564.60n 0 1862.00n 0 1862.10n {vdd} 1994.50n {vdd} 1994.60n 0 2292.00n 0 2292.10n {vdd} 2424.50n {vdd} 2424.60n 0 2722.00n 0 2722.10n {vdd} 2854.50n {vdd} 2854.60n 0 3152.00n 0 3152.10n {vdd} 3284.50n {vdd} 3284.60n 0 3582.00n 0 3582.10n {vdd} 3714.50n {vdd} 3714.60n 0 4012.00n 0 4012.10n {vdd} 4144.50n {vdd} 4144.60n 0 4442.00n 0 4442.10n {vdd} 4574.50n {vdd} 4574.60n 0 4872.00n 0 4872.10n {vdd})
xrpb_buf RPB rpb_src VDD 0 sg13g2_buf_4
vck_src ck_src 0 PWL(0 0 250.00n 0 250.10n {vdd} 254.50n {vdd} 254.60n 0 500.00n 0 500.10n {vdd} 504.50n {vdd} 504.60n 0 750.00n 0 750.10n {vdd} 754.50n {vdd} 754.60n 0 1000.00n 0 1000.10n {vdd} 1004.50n {vdd} 1004.60n 0 1251.50n 0 1251.60n {vdd} 1433.00n {vdd} 1433.10n 0 1681.50n 0 1681.60n {vdd} 1863.00n {vdd} 1863.10n 0 2111.50n 0 2111.60n {vdd} 2293.00n {vdd} 2293.10n 0 2541.50n 0 2541.60n {vdd} 2723.00n {vdd} 2723.10n 0 2971.50n 0 2971.60n {vdd} 3153.00n {vdd} 3153.10n 0 3401.50n 0 3401.60n {vdd} 3583.00n {vdd} 3583.10n 0 3831.50n 0 3831.60n {vdd} 4013.00n {vdd} 4013.10n 0 4261.50n 0 4261.60n {vdd} 4443.00n {vdd} 4443.10n 0 4691.50n 0 4691.60n {vdd} 4873.00n {vdd} 4873.10n 0)
xck_buf CK ck_src VDD 0 sg13g2_buf_4
vlow_src low_src 0 0
vhigh_src high_src 0 {vdd}
xlow_buf LOW low_src VDD 0 sg13g2_buf_4
xhigh_buf HIGH high_src VDD 0 sg13g2_buf_4

xdut VDD 0 VIP VIN VOP VON VREFP VREFN VCM ibias_dut
+ SR SRB SI SIB AM AMB RP RPB LOW HIGH LOW HIGH VOP VON dut_sum_p dut_sum_n dut_cmc cyc_mdac

* next stage sampling the residue the whole time, and the comparator on it
xnext VDD 0 VOP VON next_p next_n VREFP VREFN VCM ibias_next
+ HIGH LOW HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH next_p next_n next_sum_p next_sum_n next_cmc cyc_mdac
xcomp VDD 0 VOP VON CK comp_q comp_qb cyc_comp
* residue runs about 250 um of Metal2 to the next stage and the comparator, 0.08 fF/um with fringe
xw_res_p VOP 0 cparasitic c=20f
xw_res_n VON 0 cparasitic c=20f

* The summing-node difference is a few tens of microvolts, so the tolerances are tighter than usual.
.options reltol=1e-5 vntol=1e-9

.control
save v(VOP) v(VON) v(dut_sum_p) v(dut_sum_n)
tran 0.1n 4875.0n 0 1n
let residue = v(VOP) - v(VON)
let error = v(dut_sum_n) - v(dut_sum_p)
meas tran out0 find residue at=1431.00n
meas tran err0 find error at=1431.00n
meas tran out1 find residue at=1861.00n
meas tran err1 find error at=1861.00n
meas tran out2 find residue at=2291.00n
meas tran err2 find error at=2291.00n
meas tran out3 find residue at=2721.00n
meas tran err3 find error at=2721.00n
meas tran out4 find residue at=3151.00n
meas tran err4 find error at=3151.00n
meas tran out5 find residue at=3581.00n
meas tran err5 find error at=3581.00n
meas tran out6 find residue at=4011.00n
meas tran err6 find error at=4011.00n
meas tran out7 find residue at=4441.00n
meas tran err7 find error at=4441.00n
meas tran out8 find residue at=4871.00n
meas tran err8 find error at=4871.00n
let gain = vector(8)
let gain[0] = abs((out1 - out0) / (err1 - err0))
let gain[1] = abs((out2 - out1) / (err2 - err1))
let gain[2] = abs((out3 - out2) / (err3 - err2))
let gain[3] = abs((out4 - out3) / (err4 - err3))
let gain[4] = abs((out5 - out4) / (err5 - err4))
let gain[5] = abs((out6 - out5) / (err6 - err5))
let gain[6] = abs((out7 - out6) / (err7 - err6))
let gain[7] = abs((out8 - out7) / (err8 - err7))
let min_gain_db = 20 * log10(vecmin(gain))
let mid_gain_db = 20 * log10(abs((out5 - out3) / (err5 - err3)))
let gain_db = 20 * log10(gain)
echo "interval gains in dB: $&gain_db"
echo "min_gain_db = $&min_gain_db"
echo "mid_gain_db = $&mid_gain_db"
.endc

.end
