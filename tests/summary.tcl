# Count test results: tclsh tests/summary.tcl RESULT_DIR NAME...
# A missing result means the test's prerequisites failed to build.
lassign $argv dir
set pass 0; set fail 0
foreach name [lrange $argv 1 end] {
    set f [file join $dir $name.result]
    if {[file exists $f]} {
        set fh [open $f]; set r [string trim [read $fh]]; close $fh
    } else {
        set r "FAIL (prerequisite did not build)"
    }
    if {$r eq "PASS"} { incr pass } else {
        incr fail
        puts "FAILED $name: $r"
        set out [file join $dir $name.out]
        if {[file exists $out]} {
            set fh [open $out]; set lines [split [string trim [read $fh]] \n]; close $fh
            foreach l [lrange $lines end-14 end] { puts "    $l" }
        }
    }
}
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
