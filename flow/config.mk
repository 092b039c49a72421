export DESIGN_NAME = commuta_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/commuta_seq.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
# ss at -40 C and ff at 100 C lie nearest the analog corners ss_cold and ff_hot
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock grid's met4 straps need a core over 28.5 um wide (PDN-0185 at 70%).
export CORE_UTILIZATION = 55
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.65

# REPAIR AFTER THE TREE
# Port delays count from the tree's mean arrival, so the SDC is read again once the tree exists.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/post_cts.tcl
export SEQ_SDC                = $(SEQ_ROOT)/flow/seq.sdc

# REPORTS
export POST_FINAL_REPORT_TCL = $(SEQ_ROOT)/flow/corner_slack.tcl
export KLAYOUT_DRC_FILE      = $(SEQ_WORK)/sky130hd.lydrc
