# ORFS configuration of cyc_digital on ihp-sg13g2, read through DESIGN_CONFIG by flow/run_flow.py
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = cyc_digital
export DESIGN_NICKNAME = cyc_digital
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cyc_digital.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/cyc_digital.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# Two sites of padding beside every cell cut pin access, which runs in both global and detailed routing,
# from 3.6 to 0.7 CPU-minutes each time, and left the detailed router fewer violations to repair.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# The port budgets count from the built tree, so timing is repaired once the SDC has been read again
# after clock tree synthesis. ORFS has unset SDC_FILE by then, so the hook reads CYC_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export CYC_SDC_FILE = $(SDC_FILE)

# The repair after global routing found nothing to do on the 250 ns clock, so it is left out.
export SKIP_INCREMENTAL_REPAIR = 1

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decaps are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one worst path per check and corner, which flow/run_flow.py reads
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_report.tcl
