# Test block.route: the routed block has every instance placed and legal,
# every signal net with two or more pins routed, and the detailed router's
# final DRC report is empty.
#
#   tclsh tests/block_route.tcl ROUTE_FACTS ROUTE_DRC.rpt
#
# ROUTE_FACTS: the output of block/route_facts.tcl on the final database.
source [file join [file dirname [info script]] block_facts.tcl]
lassign $argv facts_file drc_rpt
set facts [read_facts $facts_file]
set faults {}
set n [fact $facts instances]
if {$n == 0} { lappend faults "no instances in $facts_file" }
set u [fact $facts unplaced]
if {[lindex $u 0] != 0} { lappend faults "[lindex $u 0] unplaced instances: [join [lrange $u 1 end]]" }
set p [join [fact $facts placement]]
if {$p ne "ok"} { lappend faults "check_placement: $p" }
set r [fact $facts unrouted]
if {[lindex $r 0] != 0} { lappend faults "[lindex $r 0] unrouted nets: [join [lrange $r 1 end]]" }
if {[catch {open $drc_rpt} fh]} { cannot_judge "no router DRC report $drc_rpt" }
set text [read $fh]; close $fh
set v [regexp -all {violation type:} $text]
if {$v} { lappend faults "$v violations in $drc_rpt" }
if {[llength $faults]} { puts "FAIL: [join $faults {; }]"; exit 1 }
puts "routed: $n instances placed, all signal nets routed, router DRC report empty"
