# Test block.sa_count: the routed block holds COUNT instances of MASTER,
# each with INP, INN, CLK and Q connected, INP and INN on different nets,
# and no two instances sampling the same INP net.
#
#   tclsh tests/block_cells.tcl RUN_DIR FINAL.odb MASTER COUNT
source [file join [file dirname [info script]] block_facts.tcl]
lassign $argv run odb master want
file delete -force $run
file mkdir $run
set facts [block_facts $run cells [list BLOCK_ODB $odb BLOCK_MASTER $master] \
    [list openroad -no_init -no_splash -exit block/route_facts.tcl]]
set faults {}
set got [lindex [fact $facts master] 1]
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
