# The kit's KLayout DRC on a GDS, judged from everything it leaves behind.
#
#   tclsh tests/kit_drc.tcl RUN_DIR GDS TOPCELL cell|chip RUN_DRC...
#
# cell: main and extra rules (density is a chip's rule, not a cell's);
# chip: also the density rules (the GDS must carry fill). One thread:
# --mp=1 runs the main rules as one table, faster here than split.
# Met when run_drc.py exits 0, its log shows every rule set ran (the extra
# rules have their own "maximum rule set" count: main-rule violations are
# not in it), it says the check passed, and its report database holds no
# item. Violations are listed by rule.
lassign $argv run gds top mode
set run_drc [lrange $argv 4 end]
file delete -force $run
file mkdir $run
set log [file join $run run_drc.log]
set opts [list --path=$gds --topcell=$top --run_dir=$run --mp=1 --density_thr=1]
if {$mode eq "cell"} { lappend opts --no_density }
set rc [catch {exec {*}$run_drc {*}$opts > $log 2>@1}]
set fh [open $log]; set text [read $fh]; close $fh
set faults {}
if {$rc} { lappend faults "run_drc.py exited nonzero" }
if {![regexp {Number of DRC errors for maximum rule set: (\d+)} $text -> n]} {
    lappend faults "no error count for the maximal rule set in $log"
} elseif {$n != 0} {
    lappend faults "$n DRC errors in the extra rules"
}
if {![regexp {KLayout DRC run for tables 'main' completed} $text]} { lappend faults "the main rules did not complete" }
if {$mode eq "chip" && ![regexp {KLayout DRC run for density table completed} $text]} {
    lappend faults "the density rules did not run"
}
if {![regexp {KLayout DRC Check Passed} $text]} { lappend faults "run_drc.py does not say the check passed" }
foreach {- layer pct} [regexp -all -inline {(\S+)\s+Density % =\s*([\d.]+)%} $text] {
    puts "  density $layer $pct %"
}
set dbs [glob -nocomplain -directory $run *_full.lyrdb]
if {[llength $dbs] != 1} {
    lappend faults "want one *_full.lyrdb in $run, found [llength $dbs]"
} else {
    set fh [open [lindex $dbs 0]]; set db [read $fh]; close $fh
    set per {}
    foreach {- rule} [regexp -all -inline {<category>'?([^<']+)'?</category>} $db] {
        dict incr per $rule
    }
    set items [regexp -all {<item>} $db]
    if {$items} {
        lappend faults "$items items in [lindex $dbs 0]"
        dict for {rule k} $per { puts "  $rule: $k" }
    }
}
if {[llength $faults]} { puts "FAIL: $top: [join $faults {; }]"; exit 1 }
puts "$top: kit DRC clean ([expr {$mode eq "chip" ? "main, extra and density rules" : "main and extra rules, no density"}])"
