# Test block.sa_count: the routed block holds COUNT instances of MASTER,
# each with INP, INN, CLK and Q connected, INP and INN on different nets,
# and no two instances sampling the same INP net.
#
#   tclsh tests/block_cells.tcl ROUTE_FACTS MASTER COUNT
#
# ROUTE_FACTS: the output of block/route_facts.tcl on the final database.
source [file join [file dirname [info script]] block_facts.tcl]
lassign $argv facts_file master want
set facts [read_facts $facts_file]
set faults {}
lassign [fact $facts master] name got
if {$name ne $master} { puts "FAIL: $facts_file counts $name, not $master"; exit 1 }
if {$got != $want} { lappend faults "$got instances of $master, want $want" }
set inp_nets {}
set sas {}
if {[dict exists $facts sa]} { set sas [dict get $facts sa] }
foreach sa $sas {
    set inst [lindex $sa 0]
    set conn {}
    foreach pn [lrange $sa 1 end] {
        lassign [split $pn =] pin net
        dict set conn $pin $net
    }
    foreach pin {INP INN CLK Q} {
        if {![dict exists $conn $pin] || [dict get $conn $pin] eq "-"} {
            lappend faults "$inst: $pin not connected"
        }
    }
    if {[dict exists $conn INP] && [dict exists $conn INN] && [dict get $conn INP] eq [dict get $conn INN]} {
        lappend faults "$inst: INP and INN on one net"
    }
    if {[dict exists $conn INP]} { lappend inp_nets [dict get $conn INP] }
}
if {[llength [lsort -unique $inp_nets]] != [llength $inp_nets]} {
    lappend faults "two $master instances sample the same net"
}
if {[llength $faults]} { puts "FAIL: [join $faults {; }]"; exit 1 }
puts "$got $master instances in the routed block, all sampling distinct bits"
