* Cyclic converter sequencer: phase windows, frame counter, decision latches and switch drivers
.subckt cyc_seq VDD VSS CLK RST_N CAL FORCE_SEL FORCE_VAL QA QB DOUT_A DOUT_B SOC CK_A CK_B
+ TP TPB TC TCB TR TRB SR_A SRB_A SI_A SIB_A AM_A AMB_A RP_A RPB_A RN_A RNB_A RM_A RMB_A
+ SR_B SRB_B SI_B SIB_B AM_B AMB_B RP_B RPB_B RN_B RNB_B RM_B RMB_B

* clock delay line
* Every phase edge comes from a tap of one delay line on CLK, so the two phases can never overlap.
* Taps step by about 0.32 ns (ff_hot) to 0.40 ns (ss_cold) per dlygate4sd3. Only t0, t2, t3, t9,
* t12 and t13 drive logic, so a clock edge gives six separate switching instants.
xckbuf t0 CLK VDD VSS sg13g2_buf_2
* three taps of bottom-plate lead from SR (t0) to SI (t2), because two left 0.48 ns when fast and cold at 1.26 V
xdl1 t1 t0 VDD VSS sg13g2_dlygate4sd3_1
xdl1b t1b t1 VDD VSS sg13g2_dlygate4sd3_1
xdl2 t2 t1b VDD VSS sg13g2_dlygate4sd3_1
xdl3 t3 t2 VDD VSS sg13g2_dlygate4sd3_1
* six taps of non-overlap, 1.9 ns at ff_hot against the 1.5 ns needed
xdl4 t4 t3 VDD VSS sg13g2_dlygate4sd3_1
xdl5 t5 t4 VDD VSS sg13g2_dlygate4sd3_1
xdl6 t6 t5 VDD VSS sg13g2_dlygate4sd3_1
xdl7 t7 t6 VDD VSS sg13g2_dlygate4sd3_1
xdl8 t8 t7 VDD VSS sg13g2_dlygate4sd3_1
xdl9 t9 t8 VDD VSS sg13g2_dlygate4sd3_1
* nine taps from the comparator clock to the decision latch closing, about 3 ns
xdl10 t10 t9 VDD VSS sg13g2_dlygate4sd3_1
xdl11 t11 t10 VDD VSS sg13g2_dlygate4sd3_1
xdl12 t12 t11 VDD VSS sg13g2_dlygate4sd3_1
* one tap for the decision latch to settle, even from a late comparator, before a reference turns on
xdl13 t13 t12 VDD VSS sg13g2_dlygate4sd3_1
xtap9n t9n t9 VDD VSS sg13g2_inv_1
xtap12n t12n t12 VDD VSS sg13g2_inv_1
* tap wiring, 60 um of Metal2 at 0.05 fF/um each
xw_t0 t0 VSS cparasitic c=3f
xw_t2 t2 VSS cparasitic c=3f
xw_t3 t3 VSS cparasitic c=3f
xw_t9 t9 VSS cparasitic c=3f
xw_t12 t12 VSS cparasitic c=3f
xw_t13 t13 VSS cparasitic c=3f

* reset synchroniser
* RST_N asserts the reset at once, but its release is taken on the fall of t12, the tap that clocks
* the counter and p01. Every flop then leaves reset about 120 ns from its next clock edge, with every
* latch that has a reset shut (ga closes one gate after t12n), whatever the phase of RST_N. A
* metastable synchroniser has those 120 ns to settle, so one flop is enough. Q_N gives the
* active-high reset without an inverter.
xsync rstn rsti t12n RST_N RST_N VDD VSS sg13g2_dfrbp_1

* frame counter, a 4-bit LFSR (x^4 + x^3 + 1) stepped at t12 after each rising edge
* A normal frame runs 13 10 5 11 7 15 14 12, a calibration frame 9 3 6 before those. State 12 is
* the last cycle (trk), and it loads 13 or 9. Bits 0, 2 and 3 are stored inverted, so reset gives 13.
* trk decodes feed, s1 and s0, so it also fires in state 0, where the LFSR would stick, and loads 5
* or 1. The other unused states run 8 1 2 4 into 9, so any state is back in sequence within four
* cycles. The nor3 is two devices fewer than a full decode.
xs0 s0n s0 t12 s0d rstn VDD VSS sg13g2_dfrbp_1
xs1 s1 t12 s0 rstn VDD VSS sg13g2_dfrbpq_1
xs2 s2n t12 s2d rstn VDD VSS sg13g2_dfrbpq_1
xs3 s3n t12 s2n rstn VDD VSS sg13g2_dfrbpq_1
xfeed feed s3n s2n VDD VSS sg13g2_xor2_1
xs0d s0d feed trk VDD VSS sg13g2_nor2_1
xs2d s2d trk calrn s1 VDD VSS sg13g2_a21oi_1
xtrk trk feed s1 s0 VDD VSS sg13g2_nor3_1
xw_trk trk VSS cparasitic c=3f

* last two cycles (states 14 and 12)
xmd md s3n s2n s0 VDD VSS sg13g2_nor3_1

* phase flags
* m is high from phase L-3 to phase 1 (B idle, mux on the input), p01 in phases 0 and 1, start in
* phases 1 and 2 (SOC). m and start change at t12 after a falling edge and p01 at t12 after a
* rising edge, each while the switches that it gates are still. p01 is trk one cycle later, so it
* is a flop on the counter's clock.
xog og t2 t12 VDD VSS sg13g2_nor2_1
xw_og og VSS cparasitic c=3f
xlm m md og VDD VSS sg13g2_dlhq_1
xw_m m VSS cparasitic c=3f
xp01 p01 p01n t12 trk rstn VDD VSS sg13g2_dfrbp_1
xlsoc start p01 og VDD VSS sg13g2_dlhq_1

* frame inputs, taken from t9 to t12 after the rising edge that starts phase L-2 (m high, trk still low)
* CAL is stored inverted so that the reset reads as calibration and the mux takes VCM.
xcalp calp t9n t12 mrn trk VDD VSS sg13g2_nor4_1
xcalin caln CAL VDD VSS sg13g2_inv_1
xlcal calrn caln calp rstn VDD VSS sg13g2_dlhrq_1
xcalr calr calrn VDD VSS sg13g2_inv_1
xlfsel fsel_l FORCE_SEL calp VDD VSS sg13g2_dlhq_1
xlfval fval_l FORCE_VAL calp VDD VSS sg13g2_dlhq_1

* forcing: bit 1 replaces D1, bit 2 takes RM_A in phase 1 and replaces D2
xfa force_a calrn fsel_l p01n VDD VSS sg13g2_nor3_1
xcf calsel calr fsel_l VDD VSS sg13g2_and2_1
xfb force_b calsel start VDD VSS sg13g2_and2_1
* The reset also takes RM_A, so stage A passes zero to B while the loop runs in reset.
xrms rmseln calsel p01 rsti VDD VSS sg13g2_a21oi_1
xrmsi rmsel rmseln VDD VSS sg13g2_inv_1

* decision latches, open from t9 to t12 after the edge that ends the stage's sampling phase
* B's latch stays open after phase L-1, where comparator B holds D14 (or D20) from its last firing.
xga ga t9 t12n trk VDD VSS sg13g2_nor3_1
xgb gb t9n t12 VDD VSS sg13g2_nor2_1
xmuxa da_in QA fval_l force_a VDD VSS sg13g2_mux2_1
xmuxb db_in QB fval_l force_b VDD VSS sg13g2_mux2_1
xda da da_in ga rstn VDD VSS sg13g2_dlhrq_1
xdb db db_in gb rstn VDD VSS sg13g2_dlhrq_1
xdai dan da VDD VSS sg13g2_inv_1
xdbi dbn db VDD VSS sg13g2_inv_1

* output pins, inv_4 and buf_2 into up to 200 fF of routing to the logic
* The reference switches take da and db before these buffers, so a slow pin cannot delay them.
xpda DOUT_A dan VDD VSS sg13g2_inv_4
xpdb DOUT_B dbn VDD VSS sg13g2_inv_4
xpsoc SOC start VDD VSS sg13g2_buf_2

* stage A windows
xsra sran t0 t9 trk VDD VSS sg13g2_a21oi_1
xsia sian t2 t9 trk VDD VSS sg13g2_a21oi_1
xama ama t3 t9 trk VDD VSS sg13g2_nor3_1
xrefa refa t3 t13 trk VDD VSS sg13g2_nor3_1
xrefai refan refa VDD VSS sg13g2_inv_1
xrpa rpa refan dan rmsel VDD VSS sg13g2_nor3_1
xrna rna refan da rmsel VDD VSS sg13g2_nor3_1
xrma rma refan rmseln VDD VSS sg13g2_nor2_1

* stage B windows
xow ow t0 t9 VDD VSS sg13g2_nor2_1
xsrb srbn ow m VDD VSS sg13g2_nor2_1
xsib sib t2 t9 trk VDD VSS sg13g2_nor3_1
xe39 e39n t3 t9 VDD VSS sg13g2_nand2_1
xamb amb e39n m VDD VSS sg13g2_nor2_1
xrefb refbn t3 t13 VDD VSS sg13g2_nand2_1
xrpb rpb refbn m dbn VDD VSS sg13g2_nor3_1
xrnb rnb refbn m db VDD VSS sg13g2_nor3_1

* comparator clocks, one tap after the input switches open
* a21oi_2 and inv_2 drive the 20 fF comparator clock and 10 fF of route directly.
xcka CK_A t3 t9 trk VDD VSS sg13g2_a21oi_2
xckb CK_B ama VDD VSS sg13g2_inv_2

* input mux, closed from t12 so that a new CAL has settled, open after SI_A
* In reset it takes VCM.
xsim simn t9 t12 trk VDD VSS sg13g2_a21oi_1
xmr mrn m rsti VDD VSS sg13g2_nor2_1
xmri mr mrn VDD VSS sg13g2_inv_1
xtr tri simn mr VDD VSS sg13g2_nor2_1
xtp tpi simn mrn calr VDD VSS sg13g2_nor3_1
xtc tci simn mrn calrn VDD VSS sg13g2_nor3_1

* switch drivers, inv_4 into 100 fF of switch gates
* The second of each pair is driven from the first, so it lags by one inv_4 edge.
xdsra1 SR_A sran VDD VSS sg13g2_inv_4
xdsra2 SRB_A SR_A VDD VSS sg13g2_inv_4
xdsia1 SI_A sian VDD VSS sg13g2_inv_4
xdsia2 SIB_A SI_A VDD VSS sg13g2_inv_4
xdama1 AMB_A ama VDD VSS sg13g2_inv_4
xdama2 AM_A AMB_A VDD VSS sg13g2_inv_4
xdrpa1 RPB_A rpa VDD VSS sg13g2_inv_4
xdrpa2 RP_A RPB_A VDD VSS sg13g2_inv_4
xdrna1 RNB_A rna VDD VSS sg13g2_inv_4
xdrna2 RN_A RNB_A VDD VSS sg13g2_inv_4
xdrma1 RMB_A rma VDD VSS sg13g2_inv_4
xdrma2 RM_A RMB_A VDD VSS sg13g2_inv_4
xdsrb1 SR_B srbn VDD VSS sg13g2_inv_4
xdsrb2 SRB_B SR_B VDD VSS sg13g2_inv_4
xdsib1 SIB_B sib VDD VSS sg13g2_inv_4
xdsib2 SI_B SIB_B VDD VSS sg13g2_inv_4
xdamb1 AMB_B amb VDD VSS sg13g2_inv_4
xdamb2 AM_B AMB_B VDD VSS sg13g2_inv_4
xdrpb1 RPB_B rpb VDD VSS sg13g2_inv_4
xdrpb2 RP_B RPB_B VDD VSS sg13g2_inv_4
xdrnb1 RNB_B rnb VDD VSS sg13g2_inv_4
xdrnb2 RN_B RNB_B VDD VSS sg13g2_inv_4
xdtr1 TRB tri VDD VSS sg13g2_inv_4
xdtr2 TR TRB VDD VSS sg13g2_inv_4
xdtp1 TPB tpi VDD VSS sg13g2_inv_4
xdtp2 TP TPB VDD VSS sg13g2_inv_4
xdtc1 TCB tci VDD VSS sg13g2_inv_4
xdtc2 TC TCB VDD VSS sg13g2_inv_4

* stage B has no mid level
xrmb RM_B VDD VSS sg13g2_tielo
xrmbb RMB_B VDD VSS sg13g2_tiehi

* routes to the stages, 200 um of Metal2 at 0.05 fF/um each
xw_sra SR_A VSS cparasitic c=10f
xw_srba SRB_A VSS cparasitic c=10f
xw_sia SI_A VSS cparasitic c=10f
xw_siba SIB_A VSS cparasitic c=10f
xw_ama AM_A VSS cparasitic c=10f
xw_amba AMB_A VSS cparasitic c=10f
xw_rpa RP_A VSS cparasitic c=10f
xw_rpba RPB_A VSS cparasitic c=10f
xw_rna RN_A VSS cparasitic c=10f
xw_rnba RNB_A VSS cparasitic c=10f
xw_rma RM_A VSS cparasitic c=10f
xw_rmba RMB_A VSS cparasitic c=10f
xw_srb SR_B VSS cparasitic c=10f
xw_srbb SRB_B VSS cparasitic c=10f
xw_sib SI_B VSS cparasitic c=10f
xw_sibb SIB_B VSS cparasitic c=10f
xw_amb AM_B VSS cparasitic c=10f
xw_ambb AMB_B VSS cparasitic c=10f
xw_rpb RP_B VSS cparasitic c=10f
xw_rpbb RPB_B VSS cparasitic c=10f
xw_rnb RN_B VSS cparasitic c=10f
xw_rnbb RNB_B VSS cparasitic c=10f
xw_tp TP VSS cparasitic c=10f
xw_tpb TPB VSS cparasitic c=10f
xw_tc TC VSS cparasitic c=10f
xw_tcb TCB VSS cparasitic c=10f
xw_tr TR VSS cparasitic c=10f
xw_trb TRB VSS cparasitic c=10f
xw_cka CK_A VSS cparasitic c=10f
xw_ckb CK_B VSS cparasitic c=10f
.ends cyc_seq
