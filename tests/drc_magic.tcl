# Magic DRC of a cell: the cell was loaded (non-empty bounding box) and
# the full-style count after `drc catchup` is 0.
#   tclsh tests/drc_magic.tcl REPORT
lassign $argv report
set fh [open $report]; set lines [split [string trim [read $fh]] \n]; close $fh
lassign [lindex $lines 0] key x1 y1 x2 y2
if {$key ne "bbox" || ($x2-$x1)*($y2-$y1) <= 0} {
    puts "FAIL: $report: empty cell (was the layout loaded?)"; exit 1
}
lassign [lindex $lines 1] key count
if {$key ne "count" || ![string is integer -strict $count]} { puts "FAIL: $report: no count"; exit 1 }
foreach l [lrange $lines 2 end] { puts $l }
puts "Magic DRC errors: $count"
exit [expr {$count != 0}]
