# flagic_ctrl through OpenROAD-flow-scripts' stock flow, platform ihp-sg13g2 (flow/run.sh sets
# FLAGIC_ROOT, the repository's root, and runs this with WORK_HOME under build/flow).
export DESIGN_NAME     = flagic_ctrl
export DESIGN_NICKNAME = flagic_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLAGIC_ROOT)/rtl/flagic_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLAGIC_ROOT)/flow/flagic_ctrl.sdc

# The stock flow repairs every corner it is given: the kit's slow (1.08 V, 125 C) and fast
# (1.32 V, -40 C) libraries, DVDD's range; the platform's defaults for SLOW_LIB_FILES and
# FAST_LIB_FILES are those libraries.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A small block: 26 registers; the core ring needs the platform's margin.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# IHP traps (signoff help closing): Liberty's fanout limit of 8 binds the clock tree; the
# platform's tracks miss the cells' grid; no decap cells among the fillers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS      = $(FLAGIC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(FLAGIC_ROOT)/flow/fastroute.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
