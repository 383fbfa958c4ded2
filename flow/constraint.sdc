# ==================================================================================================
# constraint.sdc
# Constraints of the input registers rf_ctrl
# ==================================================================================================

# units of the kit's Liberty, ns and pF

current_design rf_ctrl

# --- clock ----------------------------------------------------------------------------------------
set clk_period 5.0
create_clock -name CLK -period $clk_period [get_ports CLK]
# Ideal until the tree is built. post_cts.tcl and sta.tcl set ::clock_tree_built and read this
# file again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
# 50 ps pin edge, as tests/cases/ctrl.sp drives it (sta.tcl adds a buf_8 what-if)
set_input_transition 0.05 [get_ports CLK]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --- inputs ---------------------------------------------------------------------------------------
# The chip launches every input, RST_N's release included, from its own registers on the macro's
# CLK edge through an sg13g2_buf_2. Its register, logic and wire get half the cycle (max 2.5 ns).
# The min 0.12 ns is sg13g2_dfrbp_1's clock to Q at the fast corner into 5 fF, with no logic or
# wire, so the hold check sees the macro's clock tree against the earliest new input.
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_input_delay -max 2.5 -clock CLK $data_inputs
set_input_delay -min 0.12 -clock CLK $data_inputs

# --- outputs --------------------------------------------------------------------------------------
# Every output must be valid 0.65 ns after the rising edge at the CLK pin, at the slow corner with
# its real load and the clock tree, so its delay is 5.0 - 0.65 ns against the next edge. The min
# output delay is 0, because PW and both read pulses end before the next rising edge and no
# receiver holds a previous value past it.
set out_budget 0.65
set_output_delay -max [expr {$clk_period - $out_budget}] -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]

# --- loads ----------------------------------------------------------------------------------------
# Pin capacitances from tests/cases/pincap_periph.sp, the larger of tt and ss_cold. rf_timing's
# WE, REA and REB are one inverter like rf_wrdrv's WEN, so they take its 1.51 fF. rf_ctrl's place
# is not drawn yet, so every output gets a run across the macro, 130 um at 0.2 fF/um (26 fF).
#   we_q                16 WEN (24.2 fF), rf_timing WE (1.5 fF), wire   51.7 fF
#   wd_q[i]             one rf_wrdrv D (1.5 fF), wire                   27.5 fF
#   wa/raa/rab [0] [2]  one rf_dec A0 or A2 (9.7 fF), wire              35.7 fF
#   wa/raa/rab [1] [3]  one rf_dec A1 or A3 (10.4 fF), wire             36.4 fF
#   rea_q, reb_q        rf_timing REA or REB (1.5 fF), wire             27.5 fF
set_load 0.0517 [get_ports we_q]
set_load 0.0275 [get_ports {wd_q[*]}]
set_load 0.0357 [get_ports {wa_q[0] wa_q[2] raa_q[0] raa_q[2] rab_q[0] rab_q[2]}]
set_load 0.0364 [get_ports {wa_q[1] wa_q[3] raa_q[1] raa_q[3] rab_q[1] rab_q[3]}]
set_load 0.0275 [get_ports {rea_q reb_q}]
