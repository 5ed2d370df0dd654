* Constant-gm bias reference with start-up, 10 uA into each stage
.subckt cyc_bias VDD VSS IBIAS_A IBIAS_B

* NMOS pair, 1 : 4
* 5 uA at gm/ID 16 (tt), L 2u for matching and output resistance
xn1 vn vn VSS VSS sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* four copies of xn1 as separate instances, so the ratio holds under mismatch
xn2a vp vn vr VSS sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn2b vp vn vr VSS sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn2c vp vn vr VSS sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn2d vp vn vr VSS sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* degeneration
* 57 squares, about 14.7 kOhm, set for 5 uA a branch at tt (gm of xn1 times R near 1.15)
xr vr VSS VSS rppd w=1u l=57u

* PMOS mirror
* 5 uA at gm/ID 9 (tt), strong inversion for matching; VSG 0.56 V leaves xn2 0.5 V at ss_cold
xp1 vn vp VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2 vp vp VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* outputs
* two mirror units each, 10 uA at tt
xpa1 IBIAS_A vp VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpa2 IBIAS_A vp VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpb1 IBIAS_B vp VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpb2 IBIAS_B vp VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* start-up
* With no current, vn is low, sx rises and xs3 pulls vp down. Once running, xs2 holds sx
* within 25 mV of VSS, which keeps xs3's leakage under 0.1 % of the branch current.
* 0.3 uA pull-up, long and narrow to keep the standing current small
xs1 sx VSS VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* many times stronger than xs1 at the running vn
xs2 sx vn VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* L 1u to cut leakage at ff_hot, still strong enough to start the loop
xs3 vp sx VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* routes to the two stages, 300 um of Metal2 each at 0.05 fF/um
xwa IBIAS_A VSS cparasitic c=15f
xwb IBIAS_B VSS cparasitic c=15f
.ends
