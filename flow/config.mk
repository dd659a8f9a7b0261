# ORFS design configuration of the Maucap sequencer on sky130hd (flow/run.sh sets MAUCAP_ROOT).
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(MAUCAP_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MAUCAP_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by CTS; the post-CTS step reads it under this name
export MAUCAP_SDC         = $(SDC_FILE)

# slow and fast repaired together, as signoff times them one at a time
SKY130HD_LIB     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# two met4 and two met5 straps of the stock grid (27.2 um pitch) cross the core
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.35

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MAUCAP_ROOT)/flow/post_cts.tcl
# conb_1 beside some cells breaks npc.2: padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(MAUCAP_ROOT)/flow/padding.tcl
export PRE_CTS_TCL          = $(MAUCAP_ROOT)/flow/padding.tcl

export NUM_CORES = 1
