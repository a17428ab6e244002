# Every damage of every cell (mk/damage.mk, mk/damage_cdl.mk, ...): what
# was changed (layer, coordinates in um; the netlist's line) and the check
# that caught it, from the copies' change.txt and the damage tests' outputs.
#
#   tclsh tests/damage_report.tcl BUILD "DAMAGE..." CELL...
#
# Met when every damage test passed.
lassign $argv build damages
set cells [lrange $argv 2 end]
proc lines {f} {
    if {[catch {open $f} fh]} { return {} }
    set t [string trim [read $fh]]; close $fh
    split $t \n
}
# what the judge said: its last line that names a check or a fault
set verdict {^(caught|kit DRC clean|unchanged for|NOT APPLICABLE|NOT CAUGHT|FAIL|no result|(klayout|netgen): (match|mismatch) \(want)|does not apply}
set bad 0
foreach c $cells {
    puts "== $c"
    foreach k $damages {
        set t [file join $build tests $c.damage_$k]
        set result [lindex [lines $t.result] 0]
        set said [lsearch -all -inline -regexp [lines $t.out] $verdict]
        if {$result ne "PASS"} { incr bad }
        puts [format "%-22s %s" $k [expr {$result eq "" ? "NO RESULT" : $result}]]
        foreach l [lines [file join $build damage $c $k change.txt]] { puts "    changed: $l" }
        foreach l $said { puts "    -> $l" }
    }
}
if {$bad} { puts "FAIL: $bad damage tests did not pass"; exit 1 }
puts "every damage of [llength $cells] cells caught as required"
