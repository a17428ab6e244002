# The README's CI time is the one flow/ci_time.sh measured (doc/ci-time.md),
# and that run held the budget: CI's limit is 60 minutes, and a slower or
# busier runner must not eat the margin (seen here: 16 % longer with two
# other such runs on the machine), so the measured wall time on CI's 2
# cores must be at most BUDGET minutes, and the run must have passed but
# for this test (which it ran against the report committed before it:
# none at first, or one the new figures replace).
#
#   tclsh tests/ci_time.tcl README REPORT BUDGET
#
# README states "`make test` takes W minutes pinned to C cores (... P
# CPU-minutes)"; REPORT's table row: wall, CPU, cores, exit status,
# result ("N passed, F failed"), the failed tests. W and P are the
# report's, rounded to whole minutes.
# Exit 0: met; 1: not met; 2: a file unreadable or not as described.
proc cannot {msg} { puts "could not run: $msg"; exit 2 }
if {[llength $argv] != 3} { cannot "usage: tclsh tests/ci_time.tcl README REPORT BUDGET" }
lassign $argv readme report budget
foreach f [list $readme $report] { if {![file readable $f]} { cannot "$f: cannot read" } }
set fh [open $report]; set rep [read $fh]; close $fh
set fh [open $readme]; set rd [read $fh]; close $fh
if {![regexp -line {^\| ([0-9.]+) \| ([0-9.]+) \| (\d+) \| (\d+) \| ([^|]*) \| ([^|]*) \|$} $rep -> wall cpu cores rc result failed]} {
    cannot "$report: no row | wall | CPU | cores | exit status | result | failed |"
}
set failed [string trim $failed]
if {$failed eq "-"} { set failed {} }
set text [regsub -all {\s+} $rd " "]
if {![regexp {`make test` takes (\d+) minutes pinned to (\d+) cores \(`taskset -c [0-9,-]+`, (\d+) CPU-minutes\)} $text -> rw rc_ rcpu]} {
    cannot "$readme: no sentence \"`make test` takes W minutes pinned to C cores (`taskset -c ...`, P CPU-minutes)\""
}
set ok 1
proc bad {msg} { global ok; puts "FAIL: $msg"; set ok 0 }
puts "report: $wall min wall, $cpu CPU-min, $cores cores, exit $rc, \"$result\"; README: $rw min, $rc_ cores, $rcpu CPU-min; budget $budget min"
if {$cores != 2} { bad "$report: measured on $cores cores, CI has 2" }
if {![regexp {^\d+ passed, (\d+) failed$} [string trim $result] -> nf] || $nf != [llength $failed]
        || [llength [lsearch -all -inline -not -exact $failed readme.ci_time]] || ($rc != 0) != ($nf > 0)} {
    bad "$report: the measured run did not pass (exit $rc, \"[string trim $result]\", failed: [expr {[llength $failed] ? $failed : "-"}])"
}
if {$wall > $budget} { bad "$report: $wall minutes, over the budget of $budget" }
if {$rw != round($wall) || $rcpu != round($cpu) || $rc_ != $cores} {
    bad "$readme says $rw minutes on $rc_ cores, $rcpu CPU-minutes; $report measured [expr {round($wall)}] on $cores, [expr {round($cpu)}]"
}
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
