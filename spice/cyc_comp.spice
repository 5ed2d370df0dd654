* StrongARM comparator with NOR set-reset latch
.subckt cyc_comp VDD VSS INP INN CLK Q QB

* tail switch
* short and wide, so it drops little of the 0.6 V input common mode while integrating
xtail tail CLK VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* W L of 6 um2 gives 1.6 mV threshold sigma each (the kit's 3.9 mV um), 2.3 mV for the pair
xinp dp INP tail VSS sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xinn dn INN tail VSS sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* cross-coupled latch
* NMOS offset reaches the input at about 0.4 of its value, so L 0.5u and 1.5 um2 each
xlnp op on dp VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlnn on op dn VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* PMOS offset reaches the input at about 0.13 of its value, L 0.3u is enough
xlpp op on VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlpn on op VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset
* small, since each node has 125 ns to return to VDD
xrop op CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xron on CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdp dp CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdn dn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters
* The latch must not load op and on directly, because a gate's input capacitance follows its
* output state and gave several millivolts of hysteresis from the previous decision.
* small, to load op and on lightly
xisp set op VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xisn set op VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xirp rst on VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xirn rst on VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NOR set-reset latch, Q = nor(rst, QB)
* series PMOS twice the NMOS width, enough for one flip-flop D pin and 30 um of wire
xqp1 qs rst VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqp2 Q QB qs VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqn1 Q rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqn2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* QB = nor(set, Q)
xbp1 bs set VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp2 QB Q bs VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn1 QB set VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
