OTA loop gain in the amplify phase, phase margin and unity-gain frequency

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_comp.spice

* The stage's switched-capacitor nodes have no DC path in an AC analysis, so this deck rebuilds the
* stage of cyc_mdac in its amplify phase (decision 1) from the same cells, capacitors and switches,
* and sets their DC points with 1 MH inductors, open at every frequency that matters here.
* The summing nodes go to a copy of the stage's reset-level generator. CMC goes to VB plus the output
* common mode minus VCM, which is where the CMFB capacitors hold it at the end of every refresh.
* The loop is cut at the OTA outputs by a Middlebrook probe (a voltage and a current injection, two AC
* runs each), once differentially for the rows and once in common mode for the CMFB loop.

vdd_src VDD 0 {vdd}

* references through 10 Ohm
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
vcm_src vcm_src 0 {vcm}
rrefp refp_src VREFP 10
rrefn refn_src VREFN 10
rvcm vcm_src VCM 10

* held controls through kit buffers
vlow_src low_src 0 0
vhigh_src high_src 0 {vdd}
xlow_buf LOW low_src VDD 0 sg13g2_buf_4
xhigh_buf HIGH high_src VDD 0 sg13g2_buf_4

* bias from the converter's own reference; its second current feeds a master diode like the OTA's
xbias VDD 0 ibias ibias_spare cyc_bias
xspare ibias_spare ibias_spare 0 0 sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* the stage's input legs, idle at VCM through 1 kOhm
rip vcm_src VIP 1k
rin vcm_src VIN 1k

* amplifier, probe between its outputs (ota_p, ota_n) and the network (VOP, VON)
xota VDD 0 sum_n sum_p ota_p ota_n cmc vb ibias cyc_ota
xcmfb VDD 0 VOP VON VCM vb cmc LOW HIGH HIGH LOW cyc_cmfb
vprobe_p VOP ota_p DC 0 AC {vinj}
vprobe_n VON ota_n DC 0 AC {vinj*sign}
iprobe_p 0 ota_p DC 0 AC {iinj}
iprobe_n 0 ota_n DC 0 AC {iinj*sign}
.param vinj=1 iinj=0 sign=-1

* DC points
lsum_p reset_cm sum_p 1e6
lsum_n reset_cm sum_n 1e6
bcmc cmc_dc 0 V=v(vb)+(v(VOP)+v(VON))/2-v(VCM)
lcmc cmc_dc cmc 1e6

* reset-level generator, as in cyc_mdac
xreset_sink reset_cm ibias 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_diode reset_cm reset_cm VDD VDD sg13_lv_pmos w=0.45u l=0.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xreset_hold reset_cm VDD cap_cmim w=18.2u l=18.2u

* P-side Cs and Cf
xcs_p1 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p2 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p3 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p4 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p5 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p6 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p7 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p8 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p9 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p10 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p11 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p12 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p13 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p14 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p15 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p16 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p17 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcs_p18 sum_p cs_p cap_cmim w=5.83u l=5.83u
xcf_p1 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p2 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p3 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p4 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p5 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p6 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p7 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p8 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p9 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p10 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p11 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p12 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p13 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p14 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p15 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p16 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p17 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p18 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p19 sum_p cf_p cap_cmim w=5.83u l=5.83u
xcf_p20 sum_p cf_p cap_cmim w=5.83u l=5.83u

* N-side Cs and Cf
xcs_n1 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n2 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n3 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n4 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n5 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n6 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n7 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n8 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n9 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n10 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n11 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n12 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n13 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n14 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n15 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n16 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n17 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcs_n18 sum_n cs_n cap_cmim w=5.83u l=5.83u
xcf_n1 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n2 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n3 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n4 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n5 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n6 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n7 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n8 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n9 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n10 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n11 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n12 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n13 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n14 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n15 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n16 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n17 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n18 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n19 sum_n cf_n cap_cmim w=5.83u l=5.83u
xcf_n20 sum_n cf_n cap_cmim w=5.83u l=5.83u

* switches in the amplify phase: reset, short and input open, Cf flipped, Cs on the references for decision 1
xreset_p_n sum_p LOW reset_cm 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset_p_p sum_p HIGH reset_cm VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset_n_n sum_n LOW reset_cm 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset_n_p sum_n HIGH reset_cm VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xequal_n sum_p LOW sum_n 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xequal_p sum_p HIGH sum_n VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xshort_n VOP LOW VON 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xshort_p VOP HIGH VON VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsample_cs_p_n cs_p LOW VIP 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsample_cs_p_p cs_p HIGH VIP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsample_cf_p_n cf_p LOW VIP 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsample_cf_p_p cf_p HIGH VIP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsample_cs_n_n cs_n LOW VIN 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsample_cs_n_p cs_n HIGH VIN VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsample_cf_n_n cf_n LOW VIN 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsample_cf_n_p cf_n HIGH VIN VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xflip_p_n cf_p HIGH VOP 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xflip_p_p cf_p LOW VOP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xflip_n_n cf_n HIGH VON 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xflip_n_p cf_n LOW VON VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xrefp_p_n cs_p HIGH VREFP 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefp_p_p cs_p LOW VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrefp_n_n cs_n HIGH VREFN 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefp_n_p cs_n LOW VREFN VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrefn_p_n cs_p LOW VREFN 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefn_p_p cs_p HIGH VREFN VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrefn_n_n cs_n LOW VREFP 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefn_n_p cs_n HIGH VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrefm_p_n cs_p LOW VCM 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefm_p_p cs_p HIGH VCM VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrefm_n_n cs_n LOW VCM 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefm_n_p cs_n HIGH VCM VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* the stage's wiring, as in cyc_mdac
xw_sum_p sum_p 0 cparasitic c=3f
xw_sum_n sum_n 0 cparasitic c=3f
xw_cs_p cs_p 0 cparasitic c=12f
xw_cs_n cs_n 0 cparasitic c=12f
xw_cf_p cf_p 0 cparasitic c=12f
xw_cf_n cf_n 0 cparasitic c=12f
xw_out_p VOP 0 cparasitic c=8f
xw_out_n VON 0 cparasitic c=8f

* next stage sampling: its input switches and capacitors, its summing nodes reset
xnext_cs_p1 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p2 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p3 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p4 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p5 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p6 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p7 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p8 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p9 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p10 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p11 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p12 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p13 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p14 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p15 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p16 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p17 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cs_p18 next_sum_p next_cs_p cap_cmim w=5.83u l=5.83u
xnext_cf_p1 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p2 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p3 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p4 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p5 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p6 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p7 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p8 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p9 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p10 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p11 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p12 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p13 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p14 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p15 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p16 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p17 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p18 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p19 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_cf_p20 next_sum_p next_cf_p cap_cmim w=5.83u l=5.83u
xnext_sample_cs_p_n next_cs_p HIGH VOP 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnext_sample_cs_p_p next_cs_p LOW VOP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xnext_sample_cf_p_n next_cf_p HIGH VOP 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnext_sample_cf_p_p next_cf_p LOW VOP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xnext_reset_p_n next_sum_p HIGH reset_cm 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnext_reset_p_p next_sum_p LOW reset_cm VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw_next_cs_p next_cs_p 0 cparasitic c=12f
xw_next_cf_p next_cf_p 0 cparasitic c=12f
xnext_cs_n1 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n2 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n3 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n4 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n5 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n6 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n7 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n8 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n9 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n10 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n11 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n12 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n13 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n14 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n15 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n16 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n17 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cs_n18 next_sum_n next_cs_n cap_cmim w=5.83u l=5.83u
xnext_cf_n1 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n2 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n3 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n4 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n5 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n6 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n7 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n8 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n9 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n10 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n11 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n12 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n13 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n14 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n15 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n16 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n17 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n18 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n19 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_cf_n20 next_sum_n next_cf_n cap_cmim w=5.83u l=5.83u
xnext_sample_cs_n_n next_cs_n HIGH VON 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnext_sample_cs_n_p next_cs_n LOW VON VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xnext_sample_cf_n_n next_cf_n HIGH VON 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnext_sample_cf_n_p next_cf_n LOW VON VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xnext_reset_n_n next_sum_n HIGH reset_cm 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnext_reset_n_p next_sum_n LOW reset_cm VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw_next_cs_n next_cs_n 0 cparasitic c=12f
xw_next_cf_n next_cf_n 0 cparasitic c=12f
* its idle amplify and reference switches on the input nets
xnext_refp_p_n next_cs_p LOW VREFP 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xnext_refp_p_p next_cs_p HIGH VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnext_refp_n_n next_cs_n LOW VREFP 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xnext_refp_n_p next_cs_n HIGH VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* comparator on the residue, resetting
xcomp VDD 0 VOP VON LOW comp_q comp_qb cyc_comp
* residue runs about 250 um of Metal2 to the next stage and the comparator, 0.08 fF/um with fringe
xw_res_p VOP 0 cparasitic c=20f
xw_res_n VON 0 cparasitic c=20f

.control
op
foreach mode -1 1
  alterparam sign = $mode
  alterparam vinj = 1
  alterparam iinj = 0
  reset
  ac dec 40 10k 1g
  let vret = -(v(ota_p) + $mode * v(ota_n))
  let vfwd = v(VOP) + $mode * v(VON)
  let tv = vret / vfwd
  set voltage_run = $curplot
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  ac dec 40 10k 1g
  let iy = -(i(vprobe_p) + $mode * i(vprobe_n)) / 2
  let ti = (1 - iy) / iy
  let tv = {$voltage_run}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac crossing when loop_db = 0
  meas ac phase find loop_deg at = crossing
  meas ac low_db find loop_db at = 10k
  let margin = 180 + phase
  let mhz = crossing / 1e6
  if $mode < 0
    echo "phase_margin_deg = $&margin"
    echo "ugf_mhz = $&mhz"
    echo "loop_gain_10khz_db = $&low_db"
  else
    echo "cm_phase_margin_deg = $&margin"
    echo "cm_ugf_mhz = $&mhz"
  end
end
.endc

.end
