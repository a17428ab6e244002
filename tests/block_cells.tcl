# Test block.cells: the routed block holds the stated number of instances
# of each project cell, each with every input pin connected and an
# output connected; a flip-flop with complementary inputs (the
# declaration's `complement`) has them on different nets.
#
#   tclsh tests/block_cells.tcl ROUTE_FACTS CELLDIR CELL:COUNT...
#
# ROUTE_FACTS: the output of block/route_facts.tcl on the final database.
source [file join [file dirname [info script]] block_facts.tcl]
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl
set cells [lassign $argv facts_file celldir]
set facts [read_facts $facts_file]
set faults {}
set counts {}
foreach m [dict get $facts master] { dict set counts {*}$m }
set insts {}
if {[dict exists $facts inst]} { set insts [dict get $facts inst] }
foreach cc $cells {
    lassign [split $cc :] cell want
    if {[catch {decl::load $celldir $cell} d]} { cannot_judge $d }
    set got [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
    if {$got != $want} { lappend faults "$got instances of $cell, want $want" }
    foreach rec $insts {
        if {[lindex $rec 0] ne $cell} continue
        set inst [lindex $rec 1]
        set conn {}
        foreach pn [lrange $rec 2 end] { dict set conn {*}[split $pn =] }
        foreach p [decl::inputs $d] {
            if {![dict exists $conn $p] || [dict get $conn $p] eq "-"} { lappend faults "$inst: input $p not connected" }
        }
        if {![llength [lmap p [decl::outputs $d] { expr {[dict exists $conn $p] && [dict get $conn $p] ne "-" ? $p : [continue]} }]]} {
            lappend faults "$inst: no output connected"
        }
        if {[dict exists $d complement]} {
            lassign [dict get $d complement] a b
            if {[dict exists $conn $a] && [dict exists $conn $b] && [dict get $conn $a] eq [dict get $conn $b]} {
                lappend faults "$inst: $a and $b on one net"
            }
        }
    }
    puts "$got instances of $cell in the routed block"
}
if {[llength $faults]} { puts "FAIL: [join $faults {; }]"; exit 1 }
puts "every project cell placed as stated and connected"
