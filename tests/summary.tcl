# Count test results.
#
#   tclsh tests/summary.tcl -stage K RESULT_DIR NAME...   after stage K
#   tclsh tests/summary.tcl RESULT_DIR NAME...            every test, at the end
#
# -stage: records which tests stage K ran (RESULT_DIR/stage.K), prints its
# count and exits 1 when one of them failed (the later stages then do not
# run). At the end every test is counted: a missing result is a failure,
# of a stage that ran (its prerequisites failed to build) or of one that
# did not run (an earlier stage failed).
set stage ""
if {[lindex $argv 0] eq "-stage"} {
    set stage [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set dir [lindex $argv 0]
set names [lrange $argv 1 end]

proc slurp {f} { set fh [open $f]; set t [string trim [read $fh]]; close $fh; return $t }

set ran {}
if {$stage ne ""} {
    set fh [open [file join $dir stage.$stage] w]; puts $fh [join $names \n]; close $fh
} else {
    foreach f [glob -nocomplain -directory $dir stage.*] {
        foreach n [split [slurp $f] \n] { dict set ran $n [string range [file extension $f] 1 end] }
    }
}

set pass 0; set fail 0
foreach name $names {
    set f [file join $dir $name.result]
    if {[file exists $f]} {
        set r [slurp $f]
    } elseif {$stage ne "" || [dict exists $ran $name]} {
        set r "FAIL (prerequisite did not build)"
    } else {
        set r "FAIL (did not run: an earlier stage failed)"
    }
    if {$r eq "PASS"} { incr pass; continue }
    incr fail
    puts "FAILED $name: $r"
    set out [file join $dir $name.out]
    if {$stage eq "" && [file exists $out]} {
        foreach l [lrange [split [slurp $out] \n] end-14 end] { puts "    $l" }
    }
}
if {$stage ne ""} {
    puts "--- stage $stage: $pass passed, $fail failed[expr {$fail ? ": the later stages do not run" : ""}]"
} else {
    puts "$pass passed, $fail failed"
}
exit [expr {$fail > 0}]
