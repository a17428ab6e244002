# A gate case: a check run on committed inputs just inside or just past
# one of its limits, which must pass or fail as the case states, and fail
# for the reason it states.
#
#   tclsh tests/gate_case.tcl CASE RUN_DIR BUILD
#   tclsh tests/gate_case.tcl -mk OUT.mk CASE...
#
# CASE (tests/cases/<check>/<case>.case) is a Tcl dict:
#   why     one line: the limit and the side of it this case stands on
#   expect  pass (exit 0) or fail (exit 1: the check ran and is not met)
#   run     the command, from the repository root; @case is the case's
#           folder, @run a fresh run folder for it, @build the build folder
#   needs   (optional, one line) built files the case reads, as @build/...:
#           make builds them first (mk/gates.mk reads this line)
#   output  a regular expression the command's output must match (for a
#           failing case: the message naming what was not met)
# Any other exit status (the check did not run) fails the case.
# -mk writes, for make, each case's built files: gate_needs.CASE := ...
proc fail {msg} { puts "FAIL: $msg"; exit 1 }
if {[lindex $argv 0] eq "-mk"} {
    set out {}
    foreach case [lrange $argv 2 end] {
        set fh [open $case]; set text [read $fh]; close $fh
        set needs [expr {[regexp -line {^\s*needs\s*\{(.*)\}\s*$} $text -> n] ? $n : ""}]
        lappend out "gate_needs.$case := [string map {@build $(BUILD)} $needs]"
    }
    set fh [open [lindex $argv 1] w]; puts $fh [join $out \n]; close $fh
    exit 0
}
lassign $argv case run build
if {[catch {open $case} fh]} { fail "$case: cannot read" }
set spec [read $fh]; close $fh
if {[catch {dict size $spec}]} { fail "$case: not a Tcl dict" }
foreach k {why expect run output} {
    if {![dict exists $spec $k]} { fail "$case: no '$k'" }
}
set want [dict get $spec expect]
if {$want ni {pass fail}} { fail "$case: expect is '$want', want pass or fail" }
file delete -force $run
file mkdir $run
set cmd [string map [list @case [file dirname $case] @run $run @build $build] [dict get $spec run]]
puts "case: [dict get $spec why]"
puts "run:  $cmd"
set rc [catch {exec {*}$cmd 2>@1} out opts]
puts $out
set got [expr {$rc == 0 ? 0 : [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : "none"}]
set status [expr {$got == 0 ? "pass" : $got == 1 ? "fail" : "did not run (exit $got)"}]
if {$status ne $want} { fail "the check gave '$status', the case wants '$want'" }
if {![regexp -- [dict get $spec output] $out]} { fail "the output does not match /[dict get $spec output]/" }
puts "ok: $want as the case wants, for the stated reason"
