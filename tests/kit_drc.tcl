# The kit's KLayout DRC on a GDS, judged from everything it leaves behind.
#
#   tclsh tests/kit_drc.tcl RUN_DIR GDS TOPCELL cell|chip RUN_DRC...
#   tclsh tests/kit_drc.tcl -judge RUN_DIR TOPCELL cell|chip
#
# cell: main and extra rules (density is a chip's rule, not a cell's);
# chip: also the density rules (the GDS must carry fill). One thread:
# --mp=1 runs the main rules as one table, faster here than split. The
# run leaves RUN_DIR/run_drc.log, ending with run_drc.py's exit status,
# and RUN_DIR/*_full.lyrdb; -judge judges such a folder without running.
# Met when run_drc.py exits 0, says the check passed, finds no error in
# the extra rules (their own "maximum rule set" count: main-rule
# violations are not in it), and the report database holds no item.
# Violations are listed by rule.
# Exit 0: met; 1: not met; 2: could not run or judge (no log or exit
# status, a rule set that did not complete, not one report database).

source [file join [file dirname [info script]] logged.tcl]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# Faults of the run in RUN; an error when it cannot be judged
proc judge {run top mode} {
    set log [file join $run run_drc.log]
    if {![file readable $log]} { error "$log: no log" }
    set text [slurp $log]
    if {![regexp {run_drc.py exit status (\d+)\s*$} $text -> rc]} { error "$log: no exit status of run_drc.py" }
    if {![regexp {KLayout DRC run for tables 'main' completed} $text]} { error "$log: the main rules did not complete" }
    if {![regexp {Number of DRC errors for maximum rule set: (\d+)} $text -> n]} {
        error "$log: no error count for the maximal rule set (the extra rules did not complete)"
    }
    if {$mode eq "chip" && ![regexp {KLayout DRC run for density table completed} $text]} {
        error "$log: the density rules did not complete"
    }
    set dbs [glob -nocomplain -directory $run *_full.lyrdb]
    if {[llength $dbs] != 1} { error "want one *_full.lyrdb in $run, found [llength $dbs]" }
    set db [slurp [lindex $dbs 0]]
    if {![regexp {<items>} $db]} { error "[lindex $dbs 0]: not a report database" }

    set faults {}
    if {$rc != 0} { lappend faults "run_drc.py exited $rc" }
    if {$n != 0} { lappend faults "$n DRC errors in the extra rules" }
    if {![regexp {KLayout DRC Check Passed} $text]} { lappend faults "run_drc.py does not say the check passed" }
    foreach {- layer pct} [regexp -all -inline {(\S+)\s+Density % =\s*([\d.]+)%} $text] {
        puts "  density $layer $pct %"
    }
    set items [regexp -all {<item>} $db]
    if {$items} {
        lappend faults "$items items in [lindex $dbs 0]"
        set per {}
        foreach {- rule} [regexp -all -inline {<category>'?([^<']+)'?</category>} $db] {
            dict incr per $rule
        }
        dict for {rule k} $per { puts "  $rule: $k" }
    }
    return $faults
}

# Run the kit's deck into RUN; its log ends with run_drc.py's exit status
proc run_drc {run gds top mode cmd} {
    file delete -force $run
    file mkdir $run
    set log [file join $run run_drc.log]
    set drc_args [list --path=$gds --topcell=$top --run_dir=$run --mp=1 --density_thr=1]
    if {$mode eq "cell"} { lappend drc_args --no_density }
    logged::run $log run_drc.py {*}$cmd {*}$drc_args
}

if {[lindex $argv 0] eq "-judge" && [llength $argv] == 4} {
    lassign $argv - run top mode
} elseif {[llength $argv] >= 5} {
    lassign $argv run gds top mode
    set cmd [lrange $argv 4 end]
} else {
    puts stderr "usage: tclsh tests/kit_drc.tcl RUN_DIR GDS TOPCELL cell|chip RUN_DRC...\n       tclsh tests/kit_drc.tcl -judge RUN_DIR TOPCELL cell|chip"
    exit 2
}
if {$mode ni {cell chip}} { puts stderr "mode '$mode': want cell or chip"; exit 2 }
if {[info exists cmd] && [catch {run_drc $run $gds $top $mode $cmd} err]} {
    puts "$top: kit DRC could not run: $err"; exit 2
}
if {[catch {judge $run $top $mode} faults]} { puts "$top: kit DRC could not be judged: $faults"; exit 2 }
if {[llength $faults]} { puts "FAIL: $top: [join $faults {; }]"; exit 1 }
puts "$top: kit DRC clean ([expr {$mode eq "chip" ? "main, extra and density rules" : "main and extra rules, no density"}])"
