# ==================================================================================================
# synth_ctrl.tcl
# Synthesis of rf_ctrl to the kit's standard cells
# ==================================================================================================

# --- settings from the Makefile -------------------------------------------------------------------
# SYNTH_TOP the module, SYNTH_DW its data width (optional), SYNTH_LIBERTY the typical Liberty,
# SYNTH_JSON and SYNTH_VERILOG the netlists to write (each optional)
set top     $::env(SYNTH_TOP)
set liberty $::env(SYNTH_LIBERTY)

set slang_args [list --top $top]
if {[info exists ::env(SYNTH_DW)] && $::env(SYNTH_DW) ne ""} {
    lappend slang_args -G DW=$::env(SYNTH_DW)
}

# --- read and map ---------------------------------------------------------------------------------
yosys read_liberty -lib $liberty
yosys read_slang {*}$slang_args rtl/rf_ctrl.sv
yosys hierarchy -check -top $top
yosys synth -top $top -flatten
# Registers are chosen here, so that the slice and the flow hold the same ones. Each maps to the
# Q-only sg13g2_dfrbpq_1 first, because no output uses QN and the Q-only cell is faster.
yosys dfflibmap -liberty $liberty \
    -dont_use sg13g2_dfrbp_* -dont_use sg13g2_dfrbpq_2 -dont_use sg13g2_sdf*
yosys abc -liberty $liberty
# constants, if any remain
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# --- x2 registers ---------------------------------------------------------------------------------
# Outputs must be valid 0.65 ns after the CLK pin at the slow corner, clock leaf included, which
# leaves a register 0.52 ns. we_q (51.7 fF) and the addresses (36 fF) need sg13g2_dfrbpq_2, and a
# buffer after the register loses. This runs after opt_clean, because only then are the port wires
# and the registers' Q nets one.
set reg_x2 {we_q wa_q raa_q rab_q}
set x2_sel [list]
foreach w $reg_x2 { lappend x2_sel w:$w %ci1 t:sg13g2_dfrbpq_1 %i }
for {set i 1} {$i < [llength $reg_x2]} {incr i} { lappend x2_sel %u }
yosys chtype -set sg13g2_dfrbpq_2 {*}$x2_sel
yosys rename -top $top
yosys check -assert -noinit
yosys tee -o build/rtl/$top.stat.txt stat -liberty $liberty

# --- checks ---------------------------------------------------------------------------------------
# no generic cell, registers dfrbpq_1 and _2 only, no dfrbpq_1 on a reg_x2 output
yosys select -assert-none t:\$*
yosys select -assert-none t:sg13g2_df* t:sg13g2_sdf* t:sg13g2_dl* %% t:sg13g2_dfrbpq_1 t:sg13g2_dfrbpq_2 %u %d
set x1_left [list]
foreach w $reg_x2 { lappend x1_left w:$w %ci1 t:sg13g2_dfrbpq_1 %i }
for {set i 1} {$i < [llength $reg_x2]} {incr i} { lappend x1_left %u }
yosys select -assert-none {*}$x1_left

# --- netlists -------------------------------------------------------------------------------------
if {[info exists ::env(SYNTH_JSON)] && $::env(SYNTH_JSON) ne ""} {
    yosys write_json $::env(SYNTH_JSON)
}
if {[info exists ::env(SYNTH_VERILOG)] && $::env(SYNTH_VERILOG) ne ""} {
    yosys write_verilog -noattr -noexpr $::env(SYNTH_VERILOG)
}
