* Switched-capacitor common-mode feedback with two banks, so one bank is refreshed in every phase
.subckt cyc_cmfb VDD VSS OUTP OUTN VCM VB CMC P1 P1B P2 P2B

* sensing capacitors
* 0.1 pF a side, bottom plate on the output; together with a bank they load each output with 0.2 pF
xsense_p CMC OUTP cap_cmim w=8.1u l=8.1u
xsense_n CMC OUTN cap_cmim w=8.1u l=8.1u
* 0.8 pF to VSS cuts the common-mode loop gain to about a third, for 65 degrees in that loop
xdivide CMC VSS cap_cmim w=23u l=23u

* bank A: across the outputs in P1, charged to VCM - VB in P2
* 0.1 pF a side, so each refresh removes half of the common-mode error
xa_cap_p a_top_p a_bottom_p cap_cmim w=8.1u l=8.1u
xa_cap_n a_top_n a_bottom_n cap_cmim w=8.1u l=8.1u
* small switches, since a 0.1 pF bank has a whole phase to settle; the output and VCM side is wider for the mid-rail dip at ss_cold
xa_out_p_n a_bottom_p P1 OUTP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_out_p_p a_bottom_p P1B OUTP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_cmc_p_n a_top_p P1 CMC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa_cmc_p_p a_top_p P1B CMC VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_vcm_p_n a_bottom_p P2 VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_vcm_p_p a_bottom_p P2B VCM VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_vb_p_n a_top_p P2 VB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa_vb_p_p a_top_p P2B VB VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_out_n_n a_bottom_n P1 OUTN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_out_n_p a_bottom_n P1B OUTN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_cmc_n_n a_top_n P1 CMC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa_cmc_n_p a_top_n P1B CMC VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_vcm_n_n a_bottom_n P2 VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_vcm_n_p a_bottom_n P2B VCM VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_vb_n_n a_top_n P2 VB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa_vb_n_p a_top_n P2B VB VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bank B: across the outputs in P2, charged to VCM - VB in P1
* 0.1 pF a side, so each refresh removes half of the common-mode error
xb_cap_p b_top_p b_bottom_p cap_cmim w=8.1u l=8.1u
xb_cap_n b_top_n b_bottom_n cap_cmim w=8.1u l=8.1u
* small switches, since a 0.1 pF bank has a whole phase to settle; the output and VCM side is wider for the mid-rail dip at ss_cold
xb_out_p_n b_bottom_p P2 OUTP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_out_p_p b_bottom_p P2B OUTP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb_cmc_p_n b_top_p P2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb_cmc_p_p b_top_p P2B CMC VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_vcm_p_n b_bottom_p P1 VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_vcm_p_p b_bottom_p P1B VCM VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb_vb_p_n b_top_p P1 VB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb_vb_p_p b_top_p P1B VB VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_out_n_n b_bottom_n P2 OUTN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_out_n_p b_bottom_n P2B OUTN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb_cmc_n_n b_top_n P2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb_cmc_n_p b_top_n P2B CMC VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_vcm_n_n b_bottom_n P1 VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_vcm_n_p b_bottom_n P1B VCM VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb_vb_n_n b_top_n P1 VB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb_vb_n_p b_top_n P1B VB VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cyc_cmfb
