# rf_ctrl: constraints of maprf's input registers (rtl/rf_ctrl.sv, DW = 16), for the kit's stock
# OpenROAD flow (flow/config.mk) and for the timing that flow/run_flow.sh does on the routed block.
# Units: ns and pF (the kit's Liberty).
#
# The budget (plan, "A cycle, times from the rising CLK edge"): every registered output is valid
# at most 0.65 ns after the rising edge at the macro's CLK pin, at the slow corner, with its real
# load: clock tree, register clock to Q and any buffer the flow adds all count.
#
# Before the clock tree is built the clock is ideal; the flow's POST_CTS_TCL (flow/post_cts.tcl)
# sets ::clock_tree_built to 1 and reads this file again, so repair sees the built tree, and the
# timing of flow/run_flow.sh does the same.

current_design rf_ctrl

set clk_period 5.0
create_clock -name CLK -period $clk_period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
# The CLK pin's edge: 50 ps, as the register bench (tests/cases/ctrl.sp) drives the macro pin.
# (flow/sta.tcl also prints a what-if with the pin driven by an sg13g2_buf_8, as the slice's
# benches drive it: its edge at the clock leaves and the worst output from the pin.)
set_input_transition 0.05 [get_ports CLK]

# 5% derate, early and late, on cells and nets (the specification's figure and sign-off's rule).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --- inputs --------------------------------------------------------------------------------------
# The chip launches every input, RST_N's release included, from its own registers on the same CLK
# edge as the macro's pin, through a driver like the register bench's (sg13g2_buf_2).
#   max 2.5 ns: the chip's register (sg13g2_dfrbp_1: 0.50 ns at the slow corner into 52 fF), its
#               logic and its wire get half the cycle; the macro keeps the other half for its
#               input buffering and the registers' setup (the bench changes inputs at the falling
#               edge, half a cycle from any capture).
#   min 0.12 ns: the chip's register at its fastest, sg13g2_dfrbp_1 clock to Q at the fast corner
#               (1.32 V, -40 C) into 5 fF, with no logic and no wire: the hold check sees the
#               macro's clock tree against the earliest new input.
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_input_delay -max 2.5 -clock CLK $data_inputs
set_input_delay -min 0.12 -clock CLK $data_inputs

# --- outputs -------------------------------------------------------------------------------------
# Required at most 0.65 ns after the CLK pin's rising edge: an output delay of 5.0 - 0.65 ns against
# the next edge. Min output delay 0: a registered output may change right after the CLK pin's edge,
# not before it (PW closes at the falling edge and both read pulses end before the next rising
# edge, so no receiver holds a previous value past the edge).
set out_budget 0.65
set_output_delay -max [expr {$clk_period - $out_budget}] -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]

# Loads. Pin capacitances are charge over swing from the project's block decks
# (tests/cases/pincap_periph.sp), the larger of tt and ss_cold (both run for this SDC, signoff sim
# --corner tt and --corner ss_cold):
#   rf_wrdrv WEN 1.51 fF (tt; 1.43 ss_cold); rf_wrdrv D 1.51 fF (tt; 1.43 ss_cold)
#   rf_dec A0, A2 9.73 fF (tt; 9.31 ss_cold); rf_dec A1, A3 10.42 fF (tt; 9.79 ss_cold)
#   rf_timing WE, REA, REB: not printed by the decks; each is one inverter of 0.3/0.45 um
#   (circuits/rf_timing.sp), the same input stage as rf_wrdrv's WEN, so 1.51 fF is taken.
# Wire: rf_ctrl's place in the macro is not drawn yet, so every output is given a run across the
# whole macro, about 130 um for the 16 columns (7.2 um column pitch of the drawn core, plus the
# wordline drivers), at 0.2 fF/um: 26 fF, the longest it can be.
#   we_q   16 rf_wrdrv WEN (16 x 1.51 = 24.2 fF) + rf_timing WE (1.5 fF) + 26 fF wire = 51.7 fF
#   wd_q[i] one column's rf_wrdrv D (1.5 fF) + 26 fF wire                           = 27.5 fF
#   wa_q, raa_q, rab_q [0], [2]: one rf_dec A0/A2 (9.7 fF) + 26 fF wire              = 35.7 fF
#   wa_q, raa_q, rab_q [1], [3]: one rf_dec A1/A3 (10.4 fF) + 26 fF wire             = 36.4 fF
#   rea_q, reb_q  rf_timing REA/REB (1.5 fF) + 26 fF wire                            = 27.5 fF
set_load 0.0517 [get_ports we_q]
set_load 0.0275 [get_ports {wd_q[*]}]
set_load 0.0357 [get_ports {wa_q[0] wa_q[2] raa_q[0] raa_q[2] rab_q[0] rab_q[2]}]
set_load 0.0364 [get_ports {wa_q[1] wa_q[3] raa_q[1] raa_q[3] rab_q[1] rab_q[3]}]
set_load 0.0275 [get_ports {rea_q reb_q}]
