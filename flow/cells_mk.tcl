# What make needs of each cell's declaration, as make variables.
#
#   tclsh flow/cells_mk.tcl CELLDIR OUT.mk CELL...
#
# Per cell: kind.C (combinational, flipflop, isolation, level_shifter),
# release.C (1: a central cell, checked first), site.C, compare.C (the kit cell it is compared with) and sense.C (1 for
# a sense amplifier, which gets the analog decision bench). A malformed
# declaration stops with FILE:LINE and leaves OUT.mk as it was.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl
lassign $argv celldir out
set lines {}
foreach cell [lrange $argv 2 end] {
    if {[catch {decl::parse [file join $celldir $cell $cell.tcl]} d]} { puts stderr $d; exit 1 }
    if {[dict get $d name] ne $cell} {
        puts stderr "[file join $celldir $cell $cell.tcl]: declares [dict get $d name], not $cell"; exit 1
    }
    lappend lines "kind.$cell := [dict get $d kind]" "release.$cell := [dict get $d release]" "site.$cell := [dict get $d site]" \
        "compare.$cell := [lindex [dict get $d compare] 0]" "sense.$cell := [dict exists $d sense]"
}
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts $fh [join $lines \n]; close $fh
file rename -force $out.tmp $out
