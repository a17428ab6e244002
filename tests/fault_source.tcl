# A planted fault must be the cell source with only the fault in it:
# apart from comment lines, the two files differ in exactly one line per
# PATTERN, and each differing line of the fault matches a PATTERN.
#   tclsh tests/fault_source.tcl CELL.tcl FAULT.tcl PATTERN...
lassign $argv good bad
proc body {f} {
    set fh [open $f]; set ls [split [read $fh] \n]; close $fh
    return [lsearch -all -inline -not -regexp $ls {^#}]
}
set a [body $good]; set b [body $bad]
set want [lrange $argv 2 end]
if {[llength $a] != [llength $b]} { puts "FAIL: $bad has other lines than $good"; exit 1 }
set n 0
foreach x $a y $b {
    if {$x eq $y} continue
    incr n
    puts "differs: $y"
    set hit 0
    foreach p $want { if {[regexp -- $p $y]} { set hit 1 } }
    if {!$hit} { puts "FAIL: unexpected difference"; exit 1 }
}
puts "$n differing line(s), want [llength $want]"
exit [expr {$n != [llength $want]}]
