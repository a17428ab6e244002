# The central cells are the mission's: every cell of LIST (one a line, #
# comments) that exists declares release 1, and every cell that declares
# release 1 is on LIST, so that make test's first stage holds them all.
#
#   tclsh tests/central_cells.tcl LIST CELL=RELEASE...
#
# Exit 0: met; 1: not met; 2: LIST unreadable.
if {[llength $argv] < 1} { puts stderr "usage: tclsh tests/central_cells.tcl LIST CELL=RELEASE..."; exit 2 }
set pairs [lassign $argv list]
if {[catch {open $list} fh]} { puts "could not run: $list: cannot read"; exit 2 }
set first [lmap l [split [read $fh] \n] { expr {[regexp {^\s*(#|$)} $l] ? [continue] : [string trim $l]} }]
close $fh
set ok 1
foreach p $pairs {
    lassign [split $p =] cell rel
    set listed [expr {$cell in $first}]
    if {$listed && $rel ne "1"} { puts "FAIL: $cell is one of the first cells ($list) but declares release $rel"; set ok 0 }
    if {!$listed && $rel eq "1"} { puts "FAIL: $cell declares release 1 but is not one of the first cells ($list)"; set ok 0 }
    if {$listed && $rel eq "1"} { puts "ok $cell: release 1, a central cell" }
}
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
