# A planted fault must be the cell source with only the fault in it:
# apart from comment lines, the two files differ in exactly one line per
# PATTERN: each differing line of the fault matches a PATTERN, and each
# PATTERN matches exactly one differing line.
#   tclsh tests/fault_source.tcl CELL.tcl FAULT.tcl PATTERN...
lassign $argv good bad
proc body {f} {
    set fh [open $f]; set ls [split [read $fh] \n]; close $fh
    return [lsearch -all -inline -not -regexp $ls {^#}]
}
set a [body $good]; set b [body $bad]
set want [lrange $argv 2 end]
if {[llength $a] != [llength $b]} { puts "FAIL: $bad has other lines than $good"; exit 1 }
set hits [lrepeat [llength $want] 0]
foreach x $a y $b {
    if {$x eq $y} continue
    puts "differs: $y"
    set hit 0
    foreach p $want i [lsearch -all $want *] {
        if {[regexp -- $p $y]} { lset hits $i [expr {[lindex $hits $i] + 1}]; set hit 1 }
    }
    if {!$hit} { puts "FAIL: unexpected difference"; exit 1 }
}
set ok 1
foreach p $want n $hits {
    puts "/$p/: $n differing line(s), want 1"
    if {$n != 1} { set ok 0 }
}
exit [expr {!$ok}]
