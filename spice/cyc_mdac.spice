* Flip-over MDAC stage: 18 + 20 unit capacitors a side, CMOS switches, OTA and CMFB
.subckt cyc_mdac VDD VSS VIP VIN VOP VON VREFP VREFN VCM IBIAS
+ SR SRB SI SIB AM AMB RP RPB RN RNB RM RMB ota_p ota_n sum_p sum_n cmc

* amplifier
* the P-side capacitors feed the inverting input, so VOP closes the loop through Cf
* The OTA outputs are pins of their own and are joined to VOP and VON outside the stage, so that a
* loop-gain bench can cut the loop there. The summing nodes and CMC are pins for its DC paths.
xota VDD VSS sum_n sum_p ota_p ota_n cmc vb IBIAS SR SRB cyc_ota
xcmfb VDD VSS VOP VON VCM vb cmc SI SIB AM AMB cyc_cmfb
* CMC precharge
* Gives CMC a DC path to VB in reset, so that the operating point is defined. The path is about 1.5 MOhm,
* because a strong one would hold CMC while the stage samples and open the common-mode loop. The long
* device stays on and the short one switches, since a long switch dumped its channel charge onto CMC at
* every edge and moved the output common mode by 60 mV between the phases at ss_cold.
xprecharge_feed cmc VDD precharge VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xprecharge precharge SR vb VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* summing-node reset level
* one master finger, 5 uA
xreset_sink reset_cm IBIAS VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gm/ID 5 at L 0.5u, so its VSG exceeds the input pair's by about 0.3 V and the tail keeps that much at every corner
xreset_diode reset_cm reset_cm VDD VDD sg13_lv_pmos w=0.45u l=0.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* 0.5 pF to VDD holds the level through the reset switches' charge
xreset_hold reset_cm VDD cap_cmim w=18.2u l=18.2u

* P-side capacitors: Cs 18 units, Cf 20 units of 52 fF, top plates on the summing node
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

* N-side capacitors: Cs 18 units, Cf 20 units of 52 fF, top plates on the summing node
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

* summing-node reset and output short
* SI closes with SR and kicks the summing nodes through the capacitors, so 4u devices bring them back in a
* few ns and a third switch shorts them together; the charge they inject is common mode
xreset_p_n sum_p SR reset_cm VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset_p_p sum_p SRB reset_cm VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset_n_n sum_n SR reset_cm VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset_n_p sum_n SRB reset_cm VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xequal_n sum_p SR sum_n VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xequal_p sum_p SRB sum_n VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same size as the input switches, since the OTA runs open loop while the stage samples
xshort_n VOP SR VON VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xshort_p VOP SRB VON VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* input switches
* 16u and 32u: at most 3 kOhm at mid-rail at ss_cold, about 3 ns into each capacitor group
xsample_cs_p_n cs_p SI VIP VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsample_cs_p_p cs_p SIB VIP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsample_cf_p_n cf_p SI VIP VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsample_cf_p_p cf_p SIB VIP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsample_cs_n_n cs_n SI VIN VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsample_cs_n_p cs_n SIB VIN VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsample_cf_n_n cf_n SI VIN VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsample_cf_n_p cf_n SIB VIN VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* feedback switches
* same size: this resistance sits in the loop in series with Cf
xflip_p_n cf_p AM VOP VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xflip_p_p cf_p AMB VOP VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xflip_n_n cf_n AM VON VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xflip_n_p cf_n AMB VON VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* reference switches
* 8u and 16u: VREFP passes through the PMOS and VREFN through the NMOS, each near 400 Ohm
xrefp_p_n cs_p RP VREFP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefp_p_p cs_p RPB VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrefp_n_n cs_n RP VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefp_n_p cs_n RPB VREFN VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrefn_p_n cs_p RN VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefn_p_p cs_p RNB VREFN VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrefn_n_n cs_n RN VREFP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefn_n_p cs_n RNB VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrefm_p_n cs_p RM VCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefm_p_p cs_p RMB VCM VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrefm_n_n cs_n RM VCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefm_n_p cs_n RMB VCM VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
.ends cyc_mdac
