# ==================================================================================================
# config.mk
# rf_ctrl in the stock OpenROAD flow, ihp-sg13g2
# ==================================================================================================

# Run by flow/run_flow.sh. Settings past the stock ones follow signoff help closing.

RF_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
RF_ROOT := $(abspath $(RF_FLOW)/..)
RF_KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = rf_ctrl
export PLATFORM    = ihp-sg13g2

# --- netlist and constraints ----------------------------------------------------------------------
# the project's own synthesis, so the flow places the registers the slice holds
export VERILOG_FILES       = $(RF_ROOT)/rtl/rf_ctrl.sv
export SYNTH_NETLIST_FILES = $(RF_ROOT)/build/rtl/rf_ctrl.v
export SDC_FILE           = $(RF_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Registers stay as synthesis chose them, so every flip-flop is on the don't-use list. The
# floorplan's timing repair ignores the list, so it is skipped with REMOVE_ABC_BUFFERS, and
# run_flow.sh fails on a register that differs from the netlist's.
export DONT_USE_CELLS = sg13g2_dfrbp_1 sg13g2_dfrbpq_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1 \
                        sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2
export REMOVE_ABC_BUFFERS = 1

# --- floorplan ------------------------------------------------------------------------------------
# 31 registers, about 1,630 um2, and what the flow adds
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# No port buffers, because every output drives the periphery inside the macro and a buffer in
# series cost 0.08 ns at the slow corner.
export DONT_BUFFER_PORTS = 1

# --- timing repair --------------------------------------------------------------------------------
# both corners, with the Liberty files that run_flow.sh times afterwards
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(RF_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(RF_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# 0.2 ns of slack on both checks, as planned
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.2
export TNS_END_PERCENT    = 100

# --- clock tree -----------------------------------------------------------------------------------
# post_cts.tcl replaces the built tree, a root and leaves (0.28 ns at the slow corner), by one level
# of RF_CLK_LEAF buffers on the CLK pin, each driving at most RF_CLK_FANOUT registers (0.13 ns).
# buf_8 leaves are as fast as buf_16 behind a real driver and load the pin 40% less.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_16
export RF_CLK_LEAF      = sg13g2_buf_8
export RF_CLK_FANOUT    = 8
# repair in post_cts.tcl, with the SDC read again under the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RF_FLOW)/post_cts.tcl
export RF_CTRL_SDC  = $(RF_FLOW)/constraint.sdc

# --- routing --------------------------------------------------------------------------------------
# tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS  = $(RF_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(RF_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
