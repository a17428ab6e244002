# Test block.sta_CORNER: OpenSTA on the routed netlist with its SPEF at one
# corner meets the clock period this test states.
#
#   tclsh tests/block_sta.tcl RUN_DIR PERIOD_NS MASTERS NETLIST SPEF SDC TOP LIB...
#
# Met when the design has one clock and its period is PERIOD_NS (the flow's
# SDC cannot quietly relax it), setup and hold worst slack >= 0, every
# driver carries SPEF parasitics, no max slew or max capacitance
# violation, and every input pin (not a clock) of every instance of the
# project cells MASTERS is timed (the project Liberty is in the sign-off).
source [file join [file dirname [info script]] block_facts.tcl]
lassign $argv run period masters netlist spef sdc top
set libs [lrange $argv 7 end]
file delete -force $run
file mkdir $run
set facts [block_facts $run sta [list BLOCK_LIBS $libs BLOCK_NETLIST $netlist \
    BLOCK_SPEF $spef BLOCK_SDC $sdc BLOCK_TOP $top BLOCK_MASTERS $masters] \
    [list sta -no_init -no_splash -exit block/sta_facts.tcl]]
set faults {}
set clocks [dict get $facts period]
if {[llength $clocks] != 1} {
    lappend faults "want one clock, found [llength $clocks]"
} elseif {abs([lindex $clocks 0 1] - $period) > 1e-6} {
    lappend faults "clock [lindex $clocks 0 0] period [lindex $clocks 0 1] ns, stated $period ns"
}
set setup [fact $facts setup_wns]
set hold  [fact $facts hold_wns]
if {$setup < 0} { lappend faults "setup WNS $setup ns" }
if {$hold < 0}  { lappend faults "hold WNS $hold ns" }
foreach key {unannotated partially_unannotated max_slew_violations max_cap_violations} {
    set n [fact $facts $key]
    if {$n != 0} { lappend faults "$key $n" }
}
set checked [expr {[dict exists $facts checked] ? [dict get $facts checked] : {}}]
foreach m $masters {
    if {![llength [lsearch -all -index 0 $checked $m]]} { lappend faults "no input pin of $m found" }
}
foreach chk $checked {
    lassign $chk m pin n total
    if {$n != $total || $total == 0} { lappend faults "$n of $total $m $pin pins are timed" }
}
if {[llength $faults]} { puts "FAIL: [join $faults {; }] (see $run/sta.log)"; exit 1 }
puts [format "period %g ns met: setup WNS %.3f ns, hold WNS %.3f ns" $period $setup $hold]
