CMFB start-up: output common mode 2 us after power-up, from outputs at either rail

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_mdac.spice
.include ../spice/cyc_comp.spice

* The supply is on at t = 0 and every other node starts at 0 V (uic), except the outputs of copy A,
* which start at VDD, and those of copy B, at VSS. Both copies run the ordinary 4 MHz phases with
* a zero input and decision 1, so 2 us ends late in an amplify phase.
vdd_src VDD 0 {vdd}

* stage controls through kit buffers, shared by both copies
vsr_src sr_src 0 PWL(0 0 3.00n 0 3.10n {vdd} 125.00n {vdd} 125.10n 0 253.00n 0 253.10n {vdd} 375.00n {vdd} 375.10n 0 503.00n 0 503.10n {vdd} 625.00n {vdd} 625.10n 0 753.00n 0 753.10n {vdd} 875.00n {vdd} 875.10n 0 1003.00n 0 1003.10n {vdd} 1125.00n {vdd} 1125.10n 0 1253.00n 0 1253.10n {vdd} 1375.00n {vdd} 1375.10n 0 1503.00n 0 1503.10n {vdd} 1625.00n {vdd} 1625.10n 0 1753.00n 0 1753.10n {vdd} 1875.00n {vdd} 1875.10n 0)
xsr_buf SR sr_src VDD 0 sg13g2_buf_4
vsrb_src srb_src 0 PWL(0 {vdd} 3.00n {vdd} 3.10n 0 125.00n 0 125.10n {vdd} 253.00n {vdd} 253.10n 0 375.00n 0 375.10n {vdd} 503.00n {vdd} 503.10n 0 625.00n 0 625.10n {vdd} 753.00n {vdd} 753.10n 0 875.00n 0 875.10n {vdd} 1003.00n {vdd} 1003.10n 0 1125.00n 0 1125.10n {vdd} 1253.00n {vdd} 1253.10n 0 1375.00n 0 1375.10n {vdd} 1503.00n {vdd} 1503.10n 0 1625.00n 0 1625.10n {vdd} 1753.00n {vdd} 1753.10n 0 1875.00n 0 1875.10n {vdd})
xsrb_buf SRB srb_src VDD 0 sg13g2_buf_4
vsi_src si_src 0 PWL(0 0 3.00n 0 3.10n {vdd} 125.50n {vdd} 125.60n 0 253.00n 0 253.10n {vdd} 375.50n {vdd} 375.60n 0 503.00n 0 503.10n {vdd} 625.50n {vdd} 625.60n 0 753.00n 0 753.10n {vdd} 875.50n {vdd} 875.60n 0 1003.00n 0 1003.10n {vdd} 1125.50n {vdd} 1125.60n 0 1253.00n 0 1253.10n {vdd} 1375.50n {vdd} 1375.60n 0 1503.00n 0 1503.10n {vdd} 1625.50n {vdd} 1625.60n 0 1753.00n 0 1753.10n {vdd} 1875.50n {vdd} 1875.60n 0)
xsi_buf SI si_src VDD 0 sg13g2_buf_4
vsib_src sib_src 0 PWL(0 {vdd} 3.00n {vdd} 3.10n 0 125.50n 0 125.60n {vdd} 253.00n {vdd} 253.10n 0 375.50n 0 375.60n {vdd} 503.00n {vdd} 503.10n 0 625.50n 0 625.60n {vdd} 753.00n {vdd} 753.10n 0 875.50n 0 875.60n {vdd} 1003.00n {vdd} 1003.10n 0 1125.50n 0 1125.60n {vdd} 1253.00n {vdd} 1253.10n 0 1375.50n 0 1375.60n {vdd} 1503.00n {vdd} 1503.10n 0 1625.50n 0 1625.60n {vdd} 1753.00n {vdd} 1753.10n 0 1875.50n 0 1875.60n {vdd})
xsib_buf SIB sib_src VDD 0 sg13g2_buf_4
vam_src am_src 0 PWL(0 0 128.50n 0 128.60n {vdd} 251.00n {vdd} 251.10n 0 378.50n 0 378.60n {vdd} 501.00n {vdd} 501.10n 0 628.50n 0 628.60n {vdd} 751.00n {vdd} 751.10n 0 878.50n 0 878.60n {vdd} 1001.00n {vdd} 1001.10n 0 1128.50n 0 1128.60n {vdd} 1251.00n {vdd} 1251.10n 0 1378.50n 0 1378.60n {vdd} 1501.00n {vdd} 1501.10n 0 1628.50n 0 1628.60n {vdd} 1751.00n {vdd} 1751.10n 0 1878.50n 0 1878.60n {vdd} 2001.00n {vdd} 2001.10n 0)
xam_buf AM am_src VDD 0 sg13g2_buf_4
vamb_src amb_src 0 PWL(0 {vdd} 128.50n {vdd} 128.60n 0 251.00n 0 251.10n {vdd} 378.50n {vdd} 378.60n 0 501.00n 0 501.10n {vdd} 628.50n {vdd} 628.60n 0 751.00n 0 751.10n {vdd} 878.50n {vdd} 878.60n 0 1001.00n 0 1001.10n {vdd} 1128.50n {vdd} 1128.60n 0 1251.00n 0 1251.10n {vdd} 1378.50n {vdd} 1378.60n 0 1501.00n 0 1501.10n {vdd} 1628.50n {vdd} 1628.60n 0 1751.00n 0 1751.10n {vdd} 1878.50n {vdd} 1878.60n 0 2001.00n 0 2001.10n {vdd})
xamb_buf AMB amb_src VDD 0 sg13g2_buf_4
vrp_src rp_src 0 PWL(0 0 131.50n 0 131.60n {vdd} 251.00n {vdd} 251.10n 0 381.50n 0 381.60n {vdd} 501.00n {vdd} 501.10n 0 631.50n 0 631.60n {vdd} 751.00n {vdd} 751.10n 0 881.50n 0 881.60n {vdd} 1001.00n {vdd} 1001.10n 0 1131.50n 0 1131.60n {vdd} 1251.00n {vdd} 1251.10n 0 1381.50n 0 1381.60n {vdd} 1501.00n {vdd} 1501.10n 0 1631.50n 0 1631.60n {vdd} 1751.00n {vdd} 1751.10n 0 1881.50n 0 1881.60n {vdd} 2001.00n {vdd} 2001.10n 0)
xrp_buf RP rp_src VDD 0 sg13g2_buf_4
vrpb_src rpb_src 0 PWL(0 {vdd} 131.50n {vdd} 131.60n 0 251.00n 0 251.10n {vdd} 381.50n {vdd} 381.60n 0 501.00n 0 501.10n {vdd} 631.50n {vdd} 631.60n 0 751.00n 0 751.10n {vdd} 881.50n {vdd} 881.60n 0 1001.00n 0 1001.10n {vdd} 1131.50n {vdd} 1131.60n 0 1251.00n 0 1251.10n {vdd} 1381.50n {vdd} 1381.60n 0 1501.00n 0 1501.10n {vdd} 1631.50n {vdd} 1631.60n 0 1751.00n 0 1751.10n {vdd} 1881.50n {vdd} 1881.60n 0 2001.00n 0 2001.10n {vdd})
xrpb_buf RPB rpb_src VDD 0 sg13g2_buf_4
vck_src ck_src 0 PWL(0 0 247.00n 0 247.10n {vdd} 251.50n {vdd} 251.60n 0 497.00n 0 497.10n {vdd} 501.50n {vdd} 501.60n 0 747.00n 0 747.10n {vdd} 751.50n {vdd} 751.60n 0 997.00n 0 997.10n {vdd} 1001.50n {vdd} 1001.60n 0 1247.00n 0 1247.10n {vdd} 1251.50n {vdd} 1251.60n 0 1497.00n 0 1497.10n {vdd} 1501.50n {vdd} 1501.60n 0 1747.00n 0 1747.10n {vdd} 1751.50n {vdd} 1751.60n 0 1997.00n 0 1997.10n {vdd} 2001.50n {vdd} 2001.60n 0)
xck_buf CK ck_src VDD 0 sg13g2_buf_4
vlow_src low_src 0 0
vhigh_src high_src 0 {vdd}
xlow_buf LOW low_src VDD 0 sg13g2_buf_4
xhigh_buf HIGH high_src VDD 0 sg13g2_buf_4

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
+ SR SRB SI SIB AM AMB RP RPB LOW HIGH LOW HIGH outp_a outn_a sump_a sumn_a cmc_a cyc_mdac
xnext_a VDD 0 outp_a outn_a nextp_a nextn_a vrefp_a vrefn_a vcm_a ibias_next_a
+ HIGH LOW HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH nextp_a nextn_a next_sump_a next_sumn_a next_cmc_a cyc_mdac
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
+ SR SRB SI SIB AM AMB RP RPB LOW HIGH LOW HIGH outp_b outn_b sump_b sumn_b cmc_b cyc_mdac
xnext_b VDD 0 outp_b outn_b nextp_b nextn_b vrefp_b vrefn_b vcm_b ibias_next_b
+ HIGH LOW HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH nextp_b nextn_b next_sump_b next_sumn_b next_cmc_b cyc_mdac
xcomp_b VDD 0 outp_b outn_b CK compq_b compqb_b cyc_comp
xw_outp_b outp_b 0 cparasitic c=20f
xw_outn_b outn_b 0 cparasitic c=20f

.ic v(outp_a)={vdd} v(outn_a)={vdd} v(outp_b)=0 v(outn_b)=0

.control
save v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(vcm_a) v(vcm_b)
tran 0.1n 2002.0n 0 1n uic
meas tran cm_a find v(outp_a) at=1996.00n
meas tran cn_a find v(outn_a) at=1996.00n
meas tran vcm_a find v(vcm_a) at=1996.00n
meas tran cm_b find v(outp_b) at=1996.00n
meas tran cn_b find v(outn_b) at=1996.00n
meas tran vcm_b find v(vcm_b) at=1996.00n
let error_a = 1000 * ((cm_a + cn_a) / 2 - vcm_a)
let error_b = 1000 * ((cm_b + cn_b) / 2 - vcm_b)
let cm_error_mv = abs(error_a) > abs(error_b) ? abs(error_a) : abs(error_b)
echo "signed errors in mV, from VDD and from VSS: $&error_a $&error_b"
echo "cm_error_mv = $&cm_error_mv"
.endc

.end
