# Test <cell>.damage_lef_pin: the LEF-against-layout check must reject a
# LEF in which one pin's rectangle was moved off its shape (the copy
# tests/lef_edit.tcl ... off made), and reject it for that rectangle.
#
#   tclsh tests/lef_damage.tcl DAMAGE.txt CHECK_COMMAND...
#
# DAMAGE.txt is what lef_edit.tcl printed: "pin P LAYER RECT old -> new".
# Passes when the check exits 1 with a FAIL line naming pin P's moved
# RECT; prints the damage and the check that caught it.
set note [lindex $argv 0]
set cmd [lrange $argv 1 end]
if {[catch {open $note} fh]} { puts "$note: cannot read the damage made"; exit 2 }
set damage [string trim [read $fh]]; close $fh
if {![regexp {^pin (\S+) (\S+) RECT (.*) -> (.*)$} $damage -> pin layer old new]} {
    puts "$note: not a moved pin rectangle: $damage"; exit 2
}
puts "damage: $damage"
set rc [catch {exec {*}$cmd 2>@1} out opts]
set got [expr {$rc == 0 ? 0 : [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : "none"}]
set out [regsub {\nchild process exited abnormally$} $out ""]
puts $out
set check [lindex $cmd 1]
if {$got == 0} { puts "FAIL: the damage passed $check"; exit 1 }
if {$got != 1} { puts "FAIL: $check did not run (exit $got)"; exit 1 }
set caught [lmap l [split $out \n] {
    expr {[string match "FAIL *" $l] && [string first "pin $pin: $layer RECT $new " $l] > 0 ? $l : [continue]}
}]
if {![llength $caught]} { puts "FAIL: $check failed, but not on pin $pin's moved RECT $new"; exit 1 }
regexp {^FAIL (\S+):} [lindex $caught 0] -> name
puts "caught by $name ($check): [lindex $caught 0]"
