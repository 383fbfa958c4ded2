# ==================================================================================================
# post_cts.tcl
# One-level clock for rf_ctrl, then timing repair
# ==================================================================================================

set rf_block [ord::get_db_block]
set rf_leaf_master [[ord::get_db] findMaster $::env(RF_CLK_LEAF)]
if {$rf_leaf_master eq "NULL"} { error "post_cts: no master $::env(RF_CLK_LEAF)" }
set rf_clk_net [[$rf_block findBTerm CLK] getNet]

# --- built tree -----------------------------------------------------------------------------------
# walked from the CLK pin, ending at the registers, every other instance inserted by the builder
set rf_sinks {}
set rf_tree {}
set rf_todo [list $rf_clk_net]
while {[llength $rf_todo] > 0} {
    set net [lindex $rf_todo 0]
    set rf_todo [lrange $rf_todo 1 end]
    foreach it [$net getITerms] {
        if {[$it getIoType] ne "INPUT"} { continue }
        set inst [$it getInst]
        if {[string match sg13g2_df* [[$inst getMaster] getName]]} {
            lappend rf_sinks $it
            continue
        }
        if {[lsearch -exact $rf_tree $inst] >= 0} { continue }
        lappend rf_tree $inst
        foreach o [$inst getITerms] {
            if {[$o getIoType] eq "OUTPUT" && [$o getNet] ne "NULL"} { lappend rf_todo [$o getNet] }
        }
    }
}
set rf_nregs 0
foreach inst [$rf_block getInsts] {
    if {[string match sg13g2_df* [[$inst getMaster] getName]]} { incr rf_nregs }
}
if {[llength $rf_sinks] != $rf_nregs} {
    error "post_cts: [llength $rf_sinks] register clock pins on the tree, $rf_nregs registers"
}

# --- removal --------------------------------------------------------------------------------------
set rf_old_nets {}
foreach inst $rf_tree {
    foreach o [$inst getITerms] {
        if {[$o getIoType] eq "OUTPUT" && [$o getNet] ne "NULL"} { lappend rf_old_nets [$o getNet] }
    }
}
set rf_items {}
foreach it $rf_sinks {
    set box [[$it getInst] getBBox]
    lappend rf_items [list [expr {([$box xMin] + [$box xMax]) / 2}] \
                           [expr {([$box yMin] + [$box yMax]) / 2}] $it]
    $it disconnect
}
foreach inst $rf_tree { odb::dbInst_destroy $inst }
foreach net $rf_old_nets { odb::dbNet_destroy $net }

# --- leaves ---------------------------------------------------------------------------------------
# Each group of at most RF_CLK_FANOUT registers gets one RF_CLK_LEAF buffer at its centre, driven
# from the CLK pin. One buffer delay replaces the builder's two, which took 0.28 ns of the 0.65 ns
# output budget at the slow corner.
# groups by position, halved along the longer side (31 registers give 8, 8, 8 and 7)
proc rf_split {items limit} {
    if {[llength $items] <= $limit} { return [list $items] }
    set xs [lmap i $items {lindex $i 0}]
    set ys [lmap i $items {lindex $i 1}]
    set dx [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    set k [expr {$dx >= $dy ? 0 : 1}]
    set s [lsort -integer -index $k $items]
    set h [expr {([llength $s] + 1) / 2}]
    return [concat [rf_split [lrange $s 0 [expr {$h - 1}]] $limit] [rf_split [lrange $s $h end] $limit]]
}

set rf_w [$rf_leaf_master getWidth]
set rf_hgt [$rf_leaf_master getHeight]
set n 0
foreach group [rf_split $rf_items $::env(RF_CLK_FANOUT)] {
    set buf [odb::dbInst_create $rf_block $rf_leaf_master rf_clkleaf_$n]
    set net [odb::dbNet_create $rf_block rf_clknet_$n]
    $net setSigType CLOCK
    [$buf findITerm A] connect $rf_clk_net
    [$buf findITerm X] connect $net
    set sx 0; set sy 0
    foreach i $group {
        [lindex $i 2] connect $net
        set sx [expr {$sx + [lindex $i 0]}]
        set sy [expr {$sy + [lindex $i 1]}]
    }
    set cx [expr {$sx / [llength $group] - $rf_w / 2}]
    set cy [expr {$sy / [llength $group] - $rf_hgt / 2}]
    $buf setLocation $cx $cy
    $buf setPlacementStatus PLACED
    puts "post_cts: rf_clkleaf_$n ($::env(RF_CLK_LEAF)) drives [llength $group] registers"
    incr n
}
puts "post_cts: removed [llength $rf_tree] tree instances; CLK pin drives $n leaf buffers"
global_connect
detailed_placement

# --- repair ---------------------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(RF_CTRL_SDC)
estimate_parasitics -placement
report_clock_latency
repair_timing_helper
detailed_placement
check_placement -verbose
