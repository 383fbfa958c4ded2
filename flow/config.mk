# rf_ctrl (rtl/rf_ctrl.sv, DW = 16) through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
# platform ihp-sg13g2). flow/run_flow.sh runs it: make -C $FLOW_HOME DESIGN_CONFIG=<this file>
# WORK_HOME=<a work folder outside the repository> FLOW_VARIANT=maprf. Settings past the stock
# ones follow `signoff help closing` (ihp-sg13g2 and every kit).

RF_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
RF_ROOT := $(abspath $(RF_FLOW)/..)
RF_KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = rf_ctrl
export PLATFORM    = ihp-sg13g2

# The netlist is the project's own synthesis (scripts/synth_ctrl.tcl, DW = 16, written by `make
# build/rtl/rf_ctrl.v`, which flow/run_flow.sh runs first): the registers the flow places are the
# ones the transistor-level slice holds, sg13g2_dfrbp_2 where the load asks for it.
export VERILOG_FILES       = $(RF_ROOT)/rtl/rf_ctrl.sv
export SYNTH_NETLIST_FILES = $(RF_ROOT)/build/rtl/rf_ctrl.v
export SDC_FILE           = $(RF_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Registers as synthesis chose them (sg13g2_dfrbpq_1 and _2): the flow may not swap one for another
# flip-flop (the platform adds sg13g2_dfrbp_2 and its own list). The floorplan's timing repair
# ignores this list (it upsized 7 registers on its own), so it is skipped (REMOVE_ABC_BUFFERS: the
# netlist has no buffer to remove), and flow/run_flow.sh fails if a register differs from the
# netlist's.
export DONT_USE_CELLS = sg13g2_dfrbp_1 sg13g2_dfrbpq_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1 \
                        sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2
export REMOVE_ABC_BUFFERS = 1

# A small block: 31 registers (about 1,630 um2) and what the flow adds.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# No port buffers: every output drives the macro's periphery inside the macro, and a buffer in
# series cost 0.08 ns at the slow corner on the 0.65 ns outputs (the repair added its own).
export DONT_BUFFER_PORTS = 1

# Repair at both corners, with the kit's Liberty (the files that the script times afterwards).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(RF_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(RF_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# The plan keeps 0.2 ns of slack on both checks.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.2
export TNS_END_PERCENT    = 100

# Clock tree: Liberty's fanout limit of 8 binds it too; the tree builder's own tree for 31
# registers has a root buffer and leaves (0.28 ns at the slow corner, derated). flow/post_cts.tcl
# replaces it by one level: the CLK pin drives RF_CLK_LEAF buffers directly, each driving at most
# RF_CLK_FANOUT registers near it (31: four leaves, 0.13 ns at the slow corner). Routed, worst
# output from the pin at the slow corner with the SDC's ideal 50 ps pin edge / with the pin driven
# by an sg13g2_buf_8 as the slice's benches drive it: buf_16 leaves 0.544 / 0.559 ns, 72 fF on the
# pin; buf_8 leaves 0.556 / 0.556 ns, 43 fF. buf_8: as good behind a real driver, 40% less load.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_16
export RF_CLK_LEAF      = sg13g2_buf_8
export RF_CLK_FANOUT    = 8
# Repair once the tree is built, with the SDC read again under a built tree (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RF_FLOW)/post_cts.tcl
export RF_CTRL_SDC  = $(RF_FLOW)/constraint.sdc

# Tracks on the cells' grid and a lighter layer adjustment.
export MAKE_TRACKS  = $(RF_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(RF_FLOW)/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
