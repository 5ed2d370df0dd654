* Cyclic converter, transistor top
.subckt cyc_adc VDD VSS INP INN VREFP VREFN VCM CLK RST_N CAL FORCE_SEL FORCE_VAL DOUT_A DOUT_B SOC

* bias
xbias VDD VSS IBIAS_A IBIAS_B cyc_bias

* input selector
xmux VDD VSS INP INN VCM RESP RESN TP TPB TC TCB TR TRB STAGE_INP STAGE_INN cyc_inmux

* stages
xstage_a VDD VSS STAGE_INP STAGE_INN AOUTP AOUTN VREFP VREFN VCM IBIAS_A
+ SR_A SRB_A SI_A SIB_A AM_A AMB_A RP_A RPB_A RN_A RNB_A RM_A RMB_A AOUTP AOUTN SUM_A_P SUM_A_N CMC_A cyc_mdac
xstage_b VDD VSS AOUTP AOUTN RESP RESN VREFP VREFN VCM IBIAS_B
+ SR_B SRB_B SI_B SIB_B AM_B AMB_B RP_B RPB_B RN_B RNB_B RM_B RMB_B RESP RESN SUM_B_P SUM_B_N CMC_B cyc_mdac

* comparators
xcomp_a VDD VSS STAGE_INP STAGE_INN CK_A QA QA_N cyc_comp
xcomp_b VDD VSS AOUTP AOUTN CK_B QB QB_N cyc_comp

* sequencer
xseq VDD VSS CLK RST_N CAL FORCE_SEL FORCE_VAL QA QB DOUT_A DOUT_B SOC CK_A CK_B
+ TP TPB TC TCB TR TRB
+ SR_A SRB_A SI_A SIB_A AM_A AMB_A RP_A RPB_A RN_A RNB_A RM_A RMB_A
+ SR_B SRB_B SI_B SIB_B AM_B AMB_B RP_B RPB_B RN_B RNB_B RM_B RMB_B cyc_seq

* wiring
* Stage A's residue runs about 250 um of Metal2 to stage B and comparator B (0.08 fF/um with fringe).
xwaop AOUTP VSS cparasitic c=20f
xwaon AOUTN VSS cparasitic c=20f
* Reference and common-mode rails span both stages, about 600 um of Metal3 each.
xwrp VREFP VSS cparasitic c=50f
xwrn VREFN VSS cparasitic c=50f
xwcm VCM VSS cparasitic c=50f
.ends cyc_adc
