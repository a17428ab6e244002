# Test block.sta_CORNER: OpenSTA's sign-off of the routed block at one
# corner, with that corner's Liberty files and its own extraction, meets
# every limit.
#
#   tclsh tests/block_sta.tcl FACTS MASTER...
#
# FACTS: block/sta_facts.tcl's output. Met when setup and hold worst slack
# are at least block_min_slack (tests/block_facts.tcl), no max_transition,
# max_capacitance or max_fanout violation against the Liberty's limits,
# every driver carries SPEF parasitics, and every input pin (not a clock)
# of every instance of the project cells MASTER... is timed (the project
# Liberty is in the sign-off). Which values were set is block.signoff_values's.
source [file join [file dirname [info script]] block_facts.tcl]
set masters [lassign $argv facts_file]
set facts [read_facts $facts_file]
set faults {}
foreach key {setup_wns hold_wns} {
    set slack [fact $facts $key]
    if {![string is double -strict $slack]} { cannot_judge "$key '$slack' is not a number" }
    if {$slack < $block_min_slack} { lappend faults "$key $slack ns, below $block_min_slack ns" }
}
proc count {facts key} {
    set n [fact $facts $key]
    if {![string is integer -strict $n]} { cannot_judge "$key '$n' is not a count" }
    return $n
}
foreach key {unannotated partially_unannotated} {
    if {[set n [count $facts $key]]} { lappend faults "$key $n" }
}
dict for {limit key} $block_limit_facts {
    if {[set n [count $facts $key]]} { lappend faults "$n $limit violations" }
}
set checked [expr {[dict exists $facts checked] ? [dict get $facts checked] : {}}]
foreach m $masters {
    if {![llength [lsearch -all -index 0 $checked $m]]} { lappend faults "no input pin of $m found" }
}
foreach chk $checked {
    lassign $chk m pin n total
    if {$n != $total || $total == 0} { lappend faults "$n of $total $m $pin pins are timed" }
}
if {[llength $faults]} { puts "FAIL: [join $faults {; }] ($facts_file)"; exit 1 }
puts [format "met: setup WNS %.3f ns, hold WNS %.3f ns, no limit violated" [fact $facts setup_wns] [fact $facts hold_wns]]
