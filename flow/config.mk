# scrib_seq in the kit's OpenROAD flow, run by flow/run.sh

export DESIGN_NAME = scrib_seq
export DESIGN_NICKNAME = scrib_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SCRIB_ROOT)/rtl/scrib_seq.sv
export SDC_FILE = $(SCRIB_ROOT)/flow/constraint.sdc
export SCRIB_SDC = $(SCRIB_ROOT)/flow/constraint.sdc

# timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# The stock grid's TopMetal straps start 13.6 um into the core and need about 54 um of it in each
# direction, so 60 um is the smallest square core on whole rows that holds them (56 um stops in
# PDN-0185). Its rings lie outside the core, in the 17.5 um margin.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export MAKE_TRACKS = $(SCRIB_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SCRIB_ROOT)/flow/fastroute.tcl

# clock tree
# The kit's Liberty limits fanout to 8, the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SCRIB_ROOT)/flow/post_cts.tcl

# figures of the final layout, read by flow/figures.py
export POST_FINAL_REPORT_TCL = $(SCRIB_ROOT)/flow/corners.tcl
