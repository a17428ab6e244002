# Magic DRC of a cell: the cell was loaded (non-empty bounding box) and
# the full-style count after `drc catchup` is 0.
#   tclsh tests/drc_magic.tcl REPORT
# REPORT (flow/magic_drc.tcl): "bbox X1 Y1 X2 Y2", "count N", then the
# errors. Exit 0: met; 1: not met; 2: no report, or not one of that form.
proc judge {report} {
    if {![file readable $report]} { error "$report: no report" }
    set fh [open $report]; set lines [split [string trim [read $fh]] \n]; close $fh
    set box [lassign [lindex $lines 0] key]
    if {$key ne "bbox" || [llength $box] != 4 || ![string is list $box]
            || [llength [lmap v $box { expr {[string is double -strict $v] ? $v : [continue]} }]] != 4} {
        error "$report:1: not 'bbox X1 Y1 X2 Y2'"
    }
    lassign [lindex $lines 1] key count
    if {$key ne "count" || ![string is integer -strict $count] || $count < 0} { error "$report:2: not 'count N'" }
    foreach l [lrange $lines 2 end] { puts $l }
    puts "Magic DRC errors: $count"
    lassign $box x1 y1 x2 y2
    set faults {}
    if {$x2 <= $x1 || $y2 <= $y1} { lappend faults "$report: empty cell (was the layout loaded?)" }
    if {$count != 0} { lappend faults "$report: $count Magic DRC errors" }
    return $faults
}
if {[llength $argv] != 1} { puts stderr "usage: tclsh tests/drc_magic.tcl REPORT"; exit 2 }
if {[catch {judge [lindex $argv 0]} faults]} { puts "could not judge: $faults"; exit 2 }
foreach f $faults { puts "FAIL: $f" }
exit [expr {[llength $faults] > 0}]
