* Stage controls for the MDAC benches: the stage under test, the stage that loads it, and a comparator clock

* The deck sets sample and amplify (the phases of the stage under test) before this include, and drives
* decision_src and next_decision_src with each phase's decision. At t = 0 both stages reset and sample.

* edges after each phase boundary, from the sequencer's taps at ss_cold
.param edge = 0.1n
* summing-node switches open on the boundary, input switches this much later
.param lead = 0.7n
* the amplifying stage lets go of its output after the next stage's input switches are open
.param release = 1.1n
* switches of the new phase close after the non-overlap
.param close = 3.2n
* the decision reaches the reference switches at most this long after AM closes
.param ref_delay = 5n
.param period = {sample + amplify}
.csparam period = {sample + amplify}
.csparam sample = {sample}
.csparam lead = {lead}
.csparam close = {close}

* stage under test: samples from k period, amplifies from k period + sample
vsr_src sr_src 0 PULSE({vdd} 0 {sample} {edge} {edge} {amplify + close - edge} {period})
vsi_src si_src 0 PULSE({vdd} 0 {sample + lead} {edge} {edge} {amplify + close - lead - edge} {period})
vam_src am_src 0 PULSE(0 {vdd} {sample + close} {edge} {edge} {amplify - close + release - edge} {period})
vref_src ref_src 0 PULSE(0 {vdd} {sample + close + ref_delay} {edge} {edge} {amplify - close - ref_delay + release - edge} {period})
xsr_buf SR sr_src VDD 0 sg13g2_buf_4
xsrb_inv SRB sr_src VDD 0 sg13g2_inv_4
xsi_buf SI si_src VDD 0 sg13g2_buf_4
xsib_inv SIB si_src VDD 0 sg13g2_inv_4
xam_buf AM am_src VDD 0 sg13g2_buf_4
xamb_inv AMB am_src VDD 0 sg13g2_inv_4

* its reference switches, from the decision of each phase
xdecision_buf decision decision_src VDD 0 sg13g2_buf_1
xdecision_inv decision_n decision VDD 0 sg13g2_inv_1
xrp_gate rp_n ref_src decision VDD 0 sg13g2_nand2_1
xrn_gate rn_n ref_src decision_n VDD 0 sg13g2_nand2_1
xrp_inv RP rp_n VDD 0 sg13g2_inv_4
xrpb_buf RPB rp_n VDD 0 sg13g2_buf_4
xrn_inv RN rn_n VDD 0 sg13g2_inv_4
xrnb_buf RNB rn_n VDD 0 sg13g2_buf_4

* next stage: samples while the stage under test amplifies, and holds its charge from k period + lead
vsr_next_src sr_next_src 0 PULSE({vdd} 0 {period} {edge} {edge} {sample + close - edge} {period})
vsi_next_src si_next_src 0 PULSE({vdd} 0 {period + lead} {edge} {edge} {sample + close - lead - edge} {period})
vam_next_src am_next_src 0 PULSE(0 {vdd} {period + close} {edge} {edge} {sample - close + release - edge} {period})
vref_next_src ref_next_src 0 PULSE(0 {vdd} {period + close + ref_delay} {edge} {edge} {sample - close - ref_delay + release - edge} {period})
xsr_next_buf SR_NEXT sr_next_src VDD 0 sg13g2_buf_4
xsrb_next_inv SRB_NEXT sr_next_src VDD 0 sg13g2_inv_4
xsi_next_buf SI_NEXT si_next_src VDD 0 sg13g2_buf_4
xsib_next_inv SIB_NEXT si_next_src VDD 0 sg13g2_inv_4
xam_next_buf AM_NEXT am_next_src VDD 0 sg13g2_buf_4
xamb_next_inv AMB_NEXT am_next_src VDD 0 sg13g2_inv_4
xnext_decision_buf next_decision next_decision_src VDD 0 sg13g2_buf_1
xnext_decision_inv next_decision_n next_decision VDD 0 sg13g2_inv_1
xrp_next_gate rp_next_n ref_next_src next_decision VDD 0 sg13g2_nand2_1
xrn_next_gate rn_next_n ref_next_src next_decision_n VDD 0 sg13g2_nand2_1
xrp_next_inv RP_NEXT rp_next_n VDD 0 sg13g2_inv_4
xrpb_next_buf RPB_NEXT rp_next_n VDD 0 sg13g2_buf_4
xrn_next_inv RN_NEXT rn_next_n VDD 0 sg13g2_inv_4
xrnb_next_buf RNB_NEXT rn_next_n VDD 0 sg13g2_buf_4

* comparator on the residue: fires when the stage under test lets go, resets when it amplifies again
vck_src ck_src 0 PULSE(0 {vdd} {period + release} {edge} {edge} {sample + close - release - edge} {period})
xck_buf CK ck_src VDD 0 sg13g2_buf_4

* mid level unused
vlow_src low_src 0 0
vhigh_src high_src 0 {vdd}
xlow_buf LOW low_src VDD 0 sg13g2_buf_4
xhigh_buf HIGH high_src VDD 0 sg13g2_buf_4
