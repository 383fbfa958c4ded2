# Synthesis of rtl/rf_ctrl.sv to the kit's sg13g2 standard cells (Yosys, run by the Makefile).
#
#   yosys -c scripts/synth_ctrl.tcl      with, in the environment:
#     SYNTH_TOP      module to synthesise (rf_ctrl, rf_ctrl_ctl or rf_ctrl_data)
#     SYNTH_DW       data width DW given to the top (optional; rf_ctrl_ctl has no DW)
#     SYNTH_LIBERTY  the kit's Liberty file (typical, 1.20 V, 25 C)
#     SYNTH_JSON     JSON netlist to write (optional; the SPICE writer reads it)
#     SYNTH_VERILOG  gate-level Verilog to write (optional)
#
# Every register becomes sg13g2_dfrbp_1: the other flip-flops of the library (the Q-only
# dfrbpq, the x2 drive dfrbp_2 and the scan flops sdf*) are excluded from dfflibmap, because
# the macro's timing budget (clock to Q <= 0.65 ns at the slow corner) was planned on dfrbp_1.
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
    -dont_use sg13g2_dfrbpq_* -dont_use sg13g2_dfrbp_2 -dont_use sg13g2_sdf*
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys rename -top $top
yosys check -assert -noinit
yosys tee -o build/rtl/$top.stat.txt stat -liberty $liberty

# No register may be anything but sg13g2_dfrbp_1, and no generic cell may remain.
yosys select -assert-none t:\$*
yosys select -assert-none t:sg13g2_df* t:sg13g2_sdf* t:sg13g2_dl* %% t:sg13g2_dfrbp_1 %d

if {[info exists ::env(SYNTH_JSON)] && $::env(SYNTH_JSON) ne ""} {
    yosys write_json $::env(SYNTH_JSON)
}
if {[info exists ::env(SYNTH_VERILOG)] && $::env(SYNTH_VERILOG) ne ""} {
    yosys write_verilog -noattr -noexpr $::env(SYNTH_VERILOG)
}
