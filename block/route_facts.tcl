# OpenROAD: facts about a routed block, one "key value..." line each, for
# tests/block_route.tcl and tests/block_cells.tcl to judge.
#
#   env BLOCK_ODB=6_final.odb BLOCK_MASTERS="a b" openroad -no_init -exit block/route_facts.tcl
#
#   instances N / unplaced N NAME... / placement ok|error MESSAGE
#   unrouted N NAME...         signal nets with two or more pins and no wire
#   master NAME N              instances of each of BLOCK_MASTERS
#   inst NAME INST PIN=NET...  each such instance's signal pins and nets
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]

set unplaced {}
foreach inst [$block getInsts] {
    if {![$inst isPlaced]} { lappend unplaced [$inst getName] }
}
puts "instances [llength [$block getInsts]]"
puts "unplaced [llength $unplaced] [join $unplaced]"
if {[catch {check_placement -verbose} msg]} {
    puts "placement error [string map {\n { }} $msg]"
} else {
    puts "placement ok"
}

set unrouted {}
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} { lappend unrouted [$net getName] }
}
puts "unrouted [llength $unrouted] [join $unrouted]"

foreach master $::env(BLOCK_MASTERS) {
    set found {}
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq $master} { lappend found $inst }
    }
    puts "master $master [llength $found]"
    foreach inst $found {
        set conns {}
        foreach it [$inst getITerms] {
            set mt [$it getMTerm]
            if {[$mt getSigType] in {POWER GROUND}} continue
            set net [$it getNet]
            lappend conns "[$mt getName]=[expr {$net eq "NULL" ? "-" : [$net getName]}]"
        }
        puts "inst $master [$inst getName] [join [lsort $conns]]"
    }
}
