# Test block.lvs: the kit's LVS (run_lvs.py, deep mode) of the final GDS
# against the block CDL (write_cdl with fill cells, kit and project masters).
#
#   tclsh tests/block_lvs.tcl RUN_DIR FINAL.gds BLOCK.cdl TOPCELL RUN_LVS...
#
# run_lvs.py exits 0 and prints "Status PASS" even when its run fails, so
# the test reads the outcome line: met only on "Comparison mode: PASS".
# Top ports are compared: the port check is never switched off.
lassign $argv run gds cdl top
set run_lvs [lrange $argv 4 end]
file delete -force $run
file mkdir $run
set log [file join $run run_lvs.log]
set rc [catch {exec {*}$run_lvs --layout=$gds --netlist=$cdl --topcell=$top \
    --run_dir=$run --run_mode=deep > $log 2>@1}]
set fh [open $log]; set text [read $fh]; close $fh
set faults {}
if {$rc} { lappend faults "run_lvs.py exited nonzero" }
if {![regexp {Comparison mode: PASS} $text]} {
    if {[regexp {Outcome\s*\|\s*([^|]+)\|} $text -> outcome]} {
        lappend faults "outcome: [string trim $outcome]"
    } else {
        lappend faults "no comparison outcome in $log"
    }
    foreach line [split $text \n] {
        if {[regexp {ERROR} $line]} { puts "  [string trim $line]" }
    }
}
if {[llength [glob -nocomplain -directory $run *.lvsdb]] != 1} { lappend faults "no LVS database in $run" }
if {[llength $faults]} { puts "FAIL: $top: [join $faults {; }]"; exit 1 }
puts "$top: kit LVS PASS (deep mode, top ports compared)"
