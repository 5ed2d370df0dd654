* Two-stage Miller OTA: PMOS-input folded cascode, PMOS common-source output
.subckt cyc_ota VDD VSS INP INN OUTP OUTN CMC VB IBIAS SR SRB

* bias master and PMOS bias
* 2 x 1u fingers at L 1u, 10 uA, gm/ID 10; every NMOS mirror on IBIAS uses the same 1u finger
xbias_in IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* copy of the master, 10 uA
xbias_n bias_p IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 4u fingers at L 1u, 10 uA, gm/ID 10; every PMOS mirror on bias_p uses the same finger
xbias_p bias_p bias_p VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* long-channel bias of the first stage's loads and sinks
* copy of the master, 10 uA
xbias_t bias_t IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 2.5u fingers at L 2u, 10 uA, gm/ID 6, the loads' own finger
xtop_bias bias_t bias_t VDD VDD sg13_lv_pmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* 10 uA into the sinks' master
xsink_feed bias_s bias_t VDD VDD sg13_lv_pmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* One 1u finger at L 2u, 10 uA. The sinks mirror it with the same finger, because sinks of another
* length than their master drift in current across the corners ("Design notes", Longer sinks against
* the bias master).
xsink_bias bias_s bias_s VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode bias
* four fingers, 20 uA, which keep bias_c stiff against the kicks that the fold nodes couple into it
* through the cascodes' gates
xcas_feed bias_c bias_p VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* bias_c is one cascode VGS above an IR drop. In the constant-gm bias, the drop on rppd follows the sinks'
* saturation voltage over process and temperature, so the fold nodes stay between the sinks' saturation
* and the cascodes' at 85 C and 1.14 V as well as at -40 C.
* the cascodes' own current density (31 uA in 8u), so its VGS is theirs
xcas_bias bias_c bias_c cas_foot VSS sg13_lv_nmos w=5.2u l=0.5u as=1.768p ad=1.768p ps=11.08u pd=11.08u
* about 19 kOhm, which puts the fold nodes at 0.40 V at tt and 0.49 V at ff, 85 C and 1.14 V
xcas_res cas_foot VSS VSS rppd w=0.5u l=37.5u

* common-mode reference for the CMFB
* one finger, 5 uA
xvb_feed VB bias_p VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half of xcm_ctl at half its current, so CMC settles at VB when the output common mode is at VCM
xvb VB VB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 1 pF holds VB, the level that each CMFB bank is charged to, against the clock edges that couple into it
* as a bank lets go; without it the output common mode sat 3.4 mV higher at ff_hot on the drawn stage
xvb_hold VB VSS cap_cmim w=25.6u l=25.6u

* common-mode control of the tail
* the CMFB drives this device; gm/ID 14 at L 2u keeps the common-mode error small for a given current error
xcm_ctl cm_mirror CMC VSS VSS sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
* 3u fingers at L 0.5u like the tail; 4 against the tail's 43 keep the mirror pole well above the
* common-mode loop's crossover (6 to 10 MHz)
xcm_mirror cm_mirror cm_mirror VDD VDD sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* first stage
* The stage's amplify-phase noise is mostly this stage's thermal noise over the closed loop's bandwidth.
* The pair gives about kT/Cc whatever its gm, and each current source adds its gm over the pair's, so the
* sinks and loads run near gm/ID 6 and the pair's current and Cc are both 1.4 times the first cut's.
* 120 uA at balance, gm/ID 15, L 0.5u for a fast mirror pole
xtail tail cm_mirror VDD VDD sg13_lv_pmos w=129u l=0.5u ng=43 as=24.96p ad=24.96p ps=148.6u pd=148.6u
* gm/ID 16 at L 0.5u, 60 uA each; bulk at the common source for headroom at ss_cold
xin_p fold_p INP tail tail sg13_lv_pmos w=84u l=0.5u ng=14 as=17.76p ad=15.96p ps=101.9u pd=89.32u
xin_n fold_n INN tail tail sg13_lv_pmos w=84u l=0.5u ng=14 as=17.76p ad=15.96p ps=101.9u pd=89.32u
* 9 fingers of xsink_bias, 90 uA at gm/ID 5.6 and 0.4 V drain
xsink_p fold_p bias_s VSS VSS sg13_lv_nmos w=9u l=2u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
xsink_n fold_n bias_s VSS VSS sg13_lv_nmos w=9u l=2u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
* gm/ID 14 at L 0.5u, 31 uA
xcas_p first_p bias_c fold_p VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcas_n first_n bias_c fold_n VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 6 fingers of xtop_bias, 31 uA at gm/ID 6.1. There is no cascode here because the driver's VSG (0.43 to
* 0.52 V) is all the room there is, and it still covers the saturation voltage of 0.35 V at ff_hot.
xtop_p first_p bias_t VDD VDD sg13_lv_pmos w=15u l=2u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
xtop_n first_n bias_t VDD VDD sg13_lv_pmos w=15u l=2u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u

* output stage
* gm/ID 14 at L 0.4u, 62 uA; 5u fingers because wide PMOS fingers fail in this model
xdrv_p OUTP first_p VDD VDD sg13_lv_pmos w=40u l=0.4u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xdrv_n OUTN first_n VDD VDD sg13_lv_pmos w=40u l=0.4u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 12 master fingers, 62 uA at rest
xload_p OUTP load_p VSS VSS sg13_lv_nmos w=12u l=1u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u
xload_n OUTN load_n VSS VSS sg13_lv_nmos w=12u l=1u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u

* class-AB pull-down
* Each load's gate follows its driver's gate through 0.3 pF (about 0.75 of the swing against the load's
* 0.1 pF of gate), so a falling output pulls with more than the rest current and the output stage's gm
* rises by half, at no static current. SR sets the gates back to the mirror level while the stage samples.
xab_p first_p load_p cap_cmim w=14.1u l=14.1u
xab_n first_n load_n cap_cmim w=14.1u l=14.1u
xab_set_p load_p SR IBIAS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xab_set_n load_n SR IBIAS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 1.5 MOhm, always on, so the gates also have a DC level in the amplify phase (0.6 us against 0.4 pF)
xab_hold_p load_p VDD IBIAS VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xab_hold_n load_n VDD IBIAS VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Miller compensation
* 2.5 pF a side sets the OTA noise; 2.1 kOhm against 1/gm of about 0.75 kOhm (driver and class-AB load) puts a
* left-half-plane zero near 45 MHz
xcc_p first_p zero_p cap_cmim w=40.9u l=40.9u
xcc_n first_n zero_n cap_cmim w=40.9u l=40.9u
xrz_p zero_p OUTP VSS rppd w=1u l=8u
xrz_n zero_n OUTN VSS rppd w=1u l=8u

* first-stage reset
* SR shorts the outputs, and the step kicks first_p and first_n apart through the Miller capacitors with
* the sign of the last residue. This switch evens them out while the stage samples, so that every amplify
* phase starts from the same state. Near 0.6 V both halves conduct weakly (16 kOhm at ss_cold), which
* still leaves about seven time constants in a sampling phase.
xequal_first_n first_p SR first_n VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xequal_first_p first_p SRB first_n VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cyc_ota
