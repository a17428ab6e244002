# Test block.sta_CORNER: OpenSTA on the routed netlist with its SPEF at one
# corner meets the clock period this test states.
#
#   tclsh tests/block_sta.tcl RUN_DIR PERIOD_NS MASTER COUNT NETLIST SPEF SDC TOP LIB...
#
# Met when the design has one clock and its period is PERIOD_NS (the flow's
# SDC cannot quietly relax it), setup and hold worst slack >= 0, every
# driver carries SPEF parasitics, no max slew or max capacitance
# violation, and the INP and INN pins of all COUNT MASTER instances have a
# setup check (the project Liberty's timing is in the sign-off).
source [file join [file dirname [info script]] block_facts.tcl]
lassign $argv run period master count netlist spef sdc top
set libs [lrange $argv 8 end]
file delete -force $run
file mkdir $run
set facts [block_facts $run sta [list BLOCK_LIBS $libs BLOCK_NETLIST $netlist \
    BLOCK_SPEF $spef BLOCK_SDC $sdc BLOCK_TOP $top BLOCK_MASTER $master] \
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
if {[llength [dict get $facts checked]] != 2} { lappend faults "want setup-check counts for INP and INN" }
foreach chk [dict get $facts checked] {
    lassign $chk m pin n
    if {$n != $count} { lappend faults "$n of $count $m $pin pins have a setup check" }
}
if {[llength $faults]} { puts "FAIL: [join $faults {; }] (see $run/sta.log)"; exit 1 }
puts [format "period %g ns met: setup WNS %.3f ns, hold WNS %.3f ns" $period $setup $hold]
