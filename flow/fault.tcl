# Make the source of a planted fault: a copy of the cell's two files with
# the fault's edit applied to the layout source (tests/cases/faults/planted.tcl).
#
#   tclsh flow/fault.tcl PLANTED.tcl NAME CELLDIR OUTDIR
#
# Writes OUTDIR/<cell>/<cell>.tcl and .cdl, each only when its text
# changes (make then rebuilds only what the fault changed). The edit must
# change exactly the lines it names, or nothing is written and the error
# names PLANTED.tcl and the fault's line.
lassign $argv planted name celldir outdir
proc fail {msg} { puts stderr $msg; exit 1 }
proc slurp {f} {
    if {[catch {open $f} fh]} { fail "$f: cannot read" }
    set t [read $fh]; close $fh; return $t
}
proc write_if_changed {f text} {
    if {[file exists $f] && [slurp $f] eq $text} return
    file mkdir [file dirname $f]
    set fh [open $f.tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $f.tmp $f
}

set n 0; set found ""
foreach l [split [slurp $planted] \n] {
    incr n
    if {[regexp {^\s*(#|$)} $l]} continue
    if {[catch {llength $l} k] || $k != 3} { fail "$planted:$n: want NAME CELL EDIT" }
    if {[lindex $l 0] eq $name} { set found [list $n {*}$l]; break }
}
if {$found eq ""} { fail "$planted: no fault $name" }
lassign $found n - cell edit
set where "$planted:$n"
set src [file join $celldir $cell $cell.tcl]
set lines [split [slurp $src] \n]
switch -- [lindex $edit 0] {
    swap_pins {
        lassign [lrange $edit 1 end] p q
        set ip [lsearch -all -regexp $lines "^\\s*vs::pin $p\\s"]
        set iq [lsearch -all -regexp $lines "^\\s*vs::pin $q\\s"]
        if {[llength $ip] != 1 || [llength $iq] != 1} { fail "$where: $src must have one vs::pin line for each of $p and $q" }
        # each label moves to the other's place; the lines keep their
        # order, which is the port order
        regexp "^(\\s*vs::pin $p\\s)(.*)$" [lindex $lines $ip] -> hp rp
        regexp "^(\\s*vs::pin $q\\s)(.*)$" [lindex $lines $iq] -> hq rq
        lset lines $ip $hp$rq
        lset lines $iq $hq$rp
    }
    replace {
        lassign [lrange $edit 1 end] re text
        set i [lsearch -all -regexp $lines $re]
        if {[llength $i] != 1} { fail "$where: /$re/ matches [llength $i] lines of $src, want 1" }
        if {[lindex $lines $i] eq $text} { fail "$where: the replacement changes nothing" }
        lset lines $i $text
    }
    default { fail "$where: unknown edit '[lindex $edit 0]' (swap_pins, replace)" }
}
write_if_changed [file join $outdir $cell $cell.tcl] [join $lines \n]
write_if_changed [file join $outdir $cell $cell.cdl] [slurp [file join $celldir $cell $cell.cdl]]
