# Synthesis of rtl/rf_ctrl.sv to the kit's sg13g2 standard cells (Yosys, run by the Makefile).
#
#   yosys -c scripts/synth_ctrl.tcl      with, in the environment:
#     SYNTH_TOP      module to synthesise (rf_ctrl, rf_ctrl_ctl or rf_ctrl_data)
#     SYNTH_DW       data width DW given to the top (optional; rf_ctrl_ctl has no DW)
#     SYNTH_LIBERTY  the kit's Liberty file (typical, 1.20 V, 25 C)
#     SYNTH_JSON     JSON netlist to write (optional; the SPICE writer reads it)
#     SYNTH_VERILOG  gate-level Verilog to write (optional)
#
# Registers: the kit's Q-only flip-flop with asynchronous reset (no output of the macro uses a
# register's QN): dfflibmap maps every register to sg13g2_dfrbpq_1 (dfrbp_*, dfrbpq_2 and the scan
# flops sdf* excluded); then the registers whose load asks for it become the x2 sg13g2_dfrbpq_2
# (reg_x2 below). Chosen here so that the slice (build/rtl/rf_ctrl.sp) and the logic's flow
# (flow/, which places build/rtl/rf_ctrl.v) hold the same registers. The budget: every output at
# most 0.65 ns after the macro's CLK pin at the slow corner (1.08 V, 125 C, 5% derate), clock
# buffer included (flow/constraint.sdc); with one sg13g2_buf_8 clock leaf from the pin (0.13 ns) the
# register gets 0.52 ns. Liberty, slow corner, into the real loads (flow/run_flow.sh gives the
# routed figures):
#   we_q   51.7 fF (16 rf_wrdrv WEN + rf_timing WE + wire): dfrbp_1 0.53, dfrbp_2 0.49,
#          dfrbpq_1 0.49, dfrbpq_2 0.40 ns: dfrbpq_2
#   wa_q, raa_q, rab_q  35.7 to 36.4 fF (one rf_dec address input + wire): dfrbp_1 0.46,
#          dfrbp_2 0.46, dfrbpq_1 0.42, dfrbpq_2 0.36 ns: dfrbpq_2
#   wd_q, rea_q, reb_q  27.5 fF: dfrbp_1 0.42, dfrbpq_1 0.38 ns: dfrbpq_1
# (the Q-only cell is faster: its output stage drives no QN inverter). A buffer after the register
# loses: dfrbpq_1 and buf_8 into 51.7 fF take 0.44 ns.
# Constants, if any remain, become sg13g2_tiehi / sg13g2_tielo cells.

set top     $::env(SYNTH_TOP)
set liberty $::env(SYNTH_LIBERTY)

set slang_args [list --top $top]
if {[info exists ::env(SYNTH_DW)] && $::env(SYNTH_DW) ne ""} {
    lappend slang_args -G DW=$::env(SYNTH_DW)
}

yosys read_liberty -lib $liberty
yosys read_slang {*}$slang_args rtl/rf_ctrl.sv
yosys hierarchy -check -top $top
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty \
    -dont_use sg13g2_dfrbp_* -dont_use sg13g2_dfrbpq_2 -dont_use sg13g2_sdf*
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
# (after opt_clean: in the flattened top the port wires and the registers' Q nets are one only now)
set reg_x2 {we_q wa_q raa_q rab_q}
set x2_sel [list]
foreach w $reg_x2 { lappend x2_sel w:$w %ci1 t:sg13g2_dfrbpq_1 %i }
for {set i 1} {$i < [llength $reg_x2]} {incr i} { lappend x2_sel %u }
yosys chtype -set sg13g2_dfrbpq_2 {*}$x2_sel
yosys rename -top $top
yosys check -assert -noinit
yosys tee -o build/rtl/$top.stat.txt stat -liberty $liberty

# No generic cell may remain; the registers are sg13g2_dfrbpq_1 and _2 only, and no register that
# drives a reg_x2 output is dfrbpq_1.
yosys select -assert-none t:\$*
yosys select -assert-none t:sg13g2_df* t:sg13g2_sdf* t:sg13g2_dl* %% t:sg13g2_dfrbpq_1 t:sg13g2_dfrbpq_2 %u %d
set x1_left [list]
foreach w $reg_x2 { lappend x1_left w:$w %ci1 t:sg13g2_dfrbpq_1 %i }
for {set i 1} {$i < [llength $reg_x2]} {incr i} { lappend x1_left %u }
yosys select -assert-none {*}$x1_left

if {[info exists ::env(SYNTH_JSON)] && $::env(SYNTH_JSON) ne ""} {
    yosys write_json $::env(SYNTH_JSON)
}
if {[info exists ::env(SYNTH_VERILOG)] && $::env(SYNTH_VERILOG) ne ""} {
    yosys write_verilog -noattr -noexpr $::env(SYNTH_VERILOG)
}
