* Input selector of stage A
.subckt cyc_inmux VDD VSS INP INN VCM RESP RESN TP TPB TC TCB TR TRB OUTP OUTN

* Every switch is a transmission gate at L 0.2u. At ss_cold and 1.14 V both halves are barely on
* at the 0.6 V common mode, where L 0.13u devices reach 4.7 kOhm for 6u/12u; the shorter VTH roll-up at
* 0.2u gives about 580 Ohm for 20u/40u, so the residue path stays well outside the OTA loop's bandwidth.

* pins while tracking
xtpn1 INP TP OUTP VSS sg13_lv_nmos w=20u l=0.2u ng=4 as=3.4p ad=3.4p ps=14.7u pd=14.7u  $ tracking from the 1 kOhm source, 375 ns
xtpp1 INP TPB OUTP VDD sg13_lv_pmos w=40u l=0.2u ng=8 as=6.8p ad=6.8p ps=28.7u pd=28.7u  $ twice the NMOS width for equal conductance
xtpn2 INN TP OUTN VSS sg13_lv_nmos w=20u l=0.2u ng=4 as=3.4p ad=3.4p ps=14.7u pd=14.7u
xtpp2 INN TPB OUTN VDD sg13_lv_pmos w=40u l=0.2u ng=8 as=6.8p ad=6.8p ps=28.7u pd=28.7u

* VCM under CAL
xtcn1 VCM TC OUTP VSS sg13_lv_nmos w=10u l=0.2u ng=2 as=1.7p ad=1.7p ps=10.7u pd=10.7u  $ a DC level, so half the tracking switch
xtcp1 VCM TCB OUTP VDD sg13_lv_pmos w=20u l=0.2u ng=4 as=3.4p ad=3.4p ps=14.7u pd=14.7u
xtcn2 VCM TC OUTN VSS sg13_lv_nmos w=10u l=0.2u ng=2 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xtcp2 VCM TCB OUTN VDD sg13_lv_pmos w=20u l=0.2u ng=4 as=3.4p ad=3.4p ps=14.7u pd=14.7u

* stage B residue in even phases
xtrn1 RESP TR OUTP VSS sg13_lv_nmos w=20u l=0.2u ng=4 as=3.4p ad=3.4p ps=14.7u pd=14.7u  $ inside stage B's loop, so kept near 500 Ohm at ss_cold
xtrp1 RESP TRB OUTP VDD sg13_lv_pmos w=40u l=0.2u ng=8 as=6.8p ad=6.8p ps=28.7u pd=28.7u
xtrn2 RESN TR OUTN VSS sg13_lv_nmos w=20u l=0.2u ng=4 as=3.4p ad=3.4p ps=14.7u pd=14.7u
xtrp2 RESN TRB OUTN VDD sg13_lv_pmos w=40u l=0.2u ng=8 as=6.8p ad=6.8p ps=28.7u pd=28.7u

* wiring
* The residue lines cross the stage pitch twice, about 300 um of Metal2 at 0.08 fF/um with fringe.
xwrp RESP VSS cparasitic c=25f
xwrn RESN VSS cparasitic c=25f
xwop OUTP VSS cparasitic c=10f
xwon OUTN VSS cparasitic c=10f
.ends cyc_inmux
