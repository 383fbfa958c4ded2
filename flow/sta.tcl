# ==================================================================================================
# sta.tcl
# Timing of the routed rf_ctrl at one corner
# ==================================================================================================

# RF_LIB the corner's Liberty, RF_ODB and RF_SPEF the routed block, RF_SDC the constraints,
# RF_TAG slow or fast
set tag $::env(RF_TAG)
read_liberty $::env(RF_LIB)
read_db $::env(RF_ODB)
read_spef $::env(RF_SPEF)
set ::clock_tree_built 1
source $::env(RF_SDC)

# a figure for run_flow.sh
proc fig {name value} { puts "sta $::tag $name = $value" }

# --- unconstrained pins ---------------------------------------------------------------------------
# Every data port and register D and RESET_B pin needs a finite max and min slack, because an
# infinite one has no check at all.
set unconstrained 0
set ports [concat [get_ports -quiet [all_inputs -no_clocks]] [get_ports -quiet [all_outputs]]]
set reg_pins [concat [all_registers -data_pins] [all_registers -async_pins]]
if {[llength [all_outputs]] == 0 || [llength $reg_pins] == 0} {
    puts "error: no outputs or no register pins found"
    incr unconstrained
}
foreach obj [concat $ports $reg_pins] {
    foreach kind {max min} {
        set s [get_property $obj slack_$kind]
        if {$s eq "" || $s eq "INF" || abs($s) > 1e20} {
            puts "unconstrained: [get_full_name $obj] ($kind)"
            incr unconstrained
        }
    }
}
fig unconstrained $unconstrained

# --- slacks ---------------------------------------------------------------------------------------
# worst of every check, setup, recovery and outputs, or hold and removal
proc worst {kind} {
    set ends [find_timing_paths -path_delay $kind -sort_by_slack -group_path_count 1]
    if {[llength $ends] == 0} { return "none" }
    return [format %.4f [get_property [lindex $ends 0] slack]]
}
fig setup_slack_ns [worst max]
fig hold_slack_ns [worst min]
foreach {kind name} {max setup min hold} {
    set end [lindex [find_timing_paths -path_delay $kind -sort_by_slack -group_path_count 1] 0]
    if {$end ne ""} {
        puts [format "sta %s worst %s path: %s to %s, slack %.3f ns" $tag $name \
            [get_full_name [get_property $end startpoint]] [get_full_name [get_property $end endpoint]] \
            [get_property $end slack]]
    }
}

# --- design rules ---------------------------------------------------------------------------------
# Liberty's max slew, capacitance and fanout. The worst pin of each shows that the check ran. The
# violators are counted from the report, because sta::max_fanout_violation_count crashed OpenROAD.
with_output_to_variable drv_all { report_check_types -max_slew -max_capacitance -max_fanout }
puts "design rules ($tag), worst pin of each:\n$drv_all"
set drv_ran 0
foreach check {{max slew} {max capacitance} {max fanout}} {
    if {[string first $check $drv_all] >= 0} { incr drv_ran }
}
fig drv_checks_ran $drv_ran
with_output_to_variable drv_viol { report_check_types -max_slew -max_capacitance -max_fanout -violators }
fig drv_violations [regexp -all {\(VIOLATED\)} $drv_viol]
if {[string trim $drv_viol] ne ""} { puts "design-rule violators ($tag):\n$drv_viol" }

# --- clock ----------------------------------------------------------------------------------------
# latency from the CLK pin to each register, and what the pin drives
set lat {}
foreach pin [all_registers -clock_pins] {
    lappend lat [list [get_property $pin arrival_max_rise] [get_full_name $pin]]
}
set lat [lsort -real -index 0 $lat]
fig clock_latency_min_ns [format %.3f [lindex $lat 0 0]]
fig clock_latency_max_ns [format %.3f [lindex $lat end 0]]
fig clock_registers [llength $lat]
set clk_loads {}
foreach pin [get_pins -of_objects [get_nets CLK]] {
    lappend clk_loads "[get_full_name $pin]:[get_property [get_lib_cells -of_objects [get_cells -of_objects $pin]] name]"
}
fig "clock pin drives" "[llength $clk_loads]: [join $clk_loads {, }]"
puts "clock latency at each register ($tag):"
foreach l $lat { puts [format "  %.3f %s" {*}$l] }

# --- worst paths and outputs ----------------------------------------------------------------------
puts "worst setup path ($tag):"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "worst output path ($tag):"
report_checks -path_delay max -to [all_outputs] -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "worst hold path ($tag):"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# each output's arrival after the CLK pin's edge, the 0.65 ns budget less its slack
foreach port [all_outputs] {
    set end [lindex [find_timing_paths -to $port -path_delay max] 0]
    set sl [get_property $end slack]
    set arr [expr {$out_budget - $sl}]
    set cells {}
    foreach pt [get_property $end points] {
        set pin [get_property $pt pin]
        if {[get_property $pin direction] eq "output"} {
            set inst [get_cells -of_objects $pin]
            if {$inst ne ""} {
                set c "[get_full_name $inst]:[get_property [get_lib_cells -of_objects $inst] name]"
                if {[lsearch -exact $cells $c] < 0} { lappend cells $c }
            }
        }
    }
    fig "out [get_full_name $port]" [format "arrival %.3f slack %.3f through %s" $arr $sl [join $cells ,]]
}

# --- what-if --------------------------------------------------------------------------------------
# The CLK pin driven through an sg13g2_buf_8, as the slice's benches drive it, for information after
# the figures. The driver's own delay to the leaves is taken off the worst output.
set_driving_cell -lib_cell sg13g2_buf_8 -pin X -input_transition_rise 0.05 -input_transition_fall 0.05 [get_ports CLK]
set pin_arr 1e9; set pin_slew 0
foreach pin [get_pins -of_objects [get_nets CLK]] {
    set pin_arr [expr {min($pin_arr, [get_property $pin arrival_max_rise])}]
    set pin_slew [expr {max($pin_slew, [get_property $pin slew_max_rise])}]
}
set e [lindex [find_timing_paths -path_delay max -to [all_outputs] -sort_by_slack -group_path_count 1] 0]
fig what-if [format "CLK pin driven by sg13g2_buf_8: edge %.3f ns at the leaves, worst output %s %.3f ns from the pin" \
    $pin_slew [get_full_name [get_property $e endpoint]] [expr {$out_budget - [get_property $e slack] - $pin_arr}]]
