# islant_ctrl through the kit's stock OpenROAD-flow-scripts (ORFS, $FLOW_HOME = /opt/orfs/flow),
# platform ihp-sg13g2. Read by ORFS's Makefile as DESIGN_CONFIG; flow/run.sh sets ISLANT_ROOT (the
# repository) and WORK_HOME (build/flow), so that nothing is written inside $FLOW_HOME.
# Settings marked (closing) follow `signoff help closing`, the traps met on this kit.
export DESIGN_NAME     = islant_ctrl
export DESIGN_NICKNAME = islant_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ISLANT_ROOT)/rtl/islant_ctrl.sv
export SDC_FILE      = $(ISLANT_ROOT)/flow/islant_ctrl.sdc
# The RTL is SystemVerilog (logic, always_ff): ORFS's synthesis reads it with Yosys's slang front end.
export SYNTH_HDL_FRONTEND = slang

# Timing at both of the kit's Liberty corners, each repaired (closing): slow = ss 1.08 V 125 C,
# fast = ff 1.32 V -40 C (the platform's SLOW_LIB_FILES and FAST_LIB_FILES), with a hold margin.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN  = 0.05
# and a setup margin: repair works on placement-estimated wires, the sign-off on extracted ones.
export SETUP_SLACK_MARGIN = 0.05

# A small block: 22 flip-flops and their input gates.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.65

# Clock tree (closing): the Liberty's fanout limit of 8 binds the tree too, so leaves of 8 at most,
# and a buffer distance for the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_8 sg13g2_buf_16
# Repair after the tree in POST_CTS_TCL, with the SDC read again once the tree is built (closing);
# ORFS unsets SDC_FILE by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ISLANT_ROOT)/flow/post_cts.tcl
export ISLANT_SDC   = $(ISLANT_ROOT)/flow/islant_ctrl.sdc

# Tracks on the cells' grid and a lighter layer adjustment (closing): routing took a third of the time.
export MAKE_TRACKS  = $(ISLANT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ISLANT_ROOT)/flow/fastroute.tcl

# Fill without decap cells (closing): placed before detailed routing, they are clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No buffers on the ports: the controller's netlist that the benches simulate (Yosys's, ctrl/) has
# none, and GO's only load is the macro's pin (design review R15).
export DONT_BUFFER_PORTS = 1
