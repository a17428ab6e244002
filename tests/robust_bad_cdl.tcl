# Test robust.bad_cdl: malformed copies of a cell's CDL, fed to the build
# through CELL_DIR (beside the cell's own layout source), each stop make
# with an error naming the file and the line, and leave what was built
# before untouched.
#
#   tclsh tests/robust_bad_cdl.tcl RUN_DIR CELLDIR CELL
#
# Run from the repository root. The build goes to RUN_DIR/build: first the
# good CDL (its outputs hashed), then each defect.
lassign $argv run celldir cell
file delete -force $run
file mkdir $run
set run [file normalize $run]
set build [file join $run build]
set src $celldir/$cell/$cell.cdl
set targets [list $build/$cell/cdl/checked.cdl $build/$cell/schem/netlist.spice]
set errors 0
proc bad {msg} { global errors; puts "FAIL: $msg"; incr errors }

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

proc make_targets {celldir} {
    global build targets
    foreach v {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain ::env($v) }
    set rc [catch {exec make BUILD=$build CELL_DIR=$celldir {*}$targets 2>@1} out]
    return [list $rc $out]
}

proc digest {} {
    global targets build
    set d {}
    foreach t $targets { lappend d $t [exec sha256sum $t] }
    # and no temporary file left beside them
    lappend d tmp [lsort [glob -nocomplain $build/*/*/*.tmp*]]
    return $d
}

# lines of the good CDL, and the line numbers a defect refers to
set lines [split [string trimright [slurp $src] \n] \n]
proc lineof {pattern} {
    global lines src
    set i [lsearch -regexp $lines $pattern]
    if {$i < 0} { puts "FAIL: $src has no line matching $pattern"; exit 1 }
    return $i
}
set subckt [lineof {^\.SUBCKT }]
set pininfo [lineof {^\*\.PININFO }]
set ends [lineof {^\.ENDS}]
set m1 [lineof {^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos }]
set m2 [lsearch -start [expr {$m1 + 1}] -regexp $lines {^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_}]
if {![regexp {\s(\S+):O(\s|$)} [lindex $lines $pininfo] -> outpin]} {
    puts "FAIL: $src: no output pin in *.PININFO"; exit 1
}

# defect name -> {new lines, lines (1-based) where the error may point}
set defects {}
set l $lines; lset l $m1 [join [lrange [lindex $lines $m1] 0 2]]
dict set defects truncated_device [list $l [expr {$m1 + 1}]]
set l [lrange $lines 0 [expr {$m2 - 1}]]; lappend l [string range [lindex $lines $m2] 0 20]
dict set defects truncated_file [list $l [list [expr {$m2 + 1}] [expr {$subckt + 1}]]]
set l [lreplace $lines $ends $ends]
dict set defects missing_ends [list $l [list [expr {$subckt + 1}] [llength $l]]]
set l $lines; lset l $m1 [regsub {sg13_lv_nmos} [lindex $lines $m1] sg13_lv_nmoz]
dict set defects unknown_model [list $l [expr {$m1 + 1}]]
set l $lines; lset l $pininfo [regsub " $outpin:O" [lindex $lines $pininfo] ""]
dict set defects pininfo_missing_pin [list $l [list [expr {$pininfo + 1}] [expr {$subckt + 1}]]]
set l $lines; lset l $pininfo "[lindex $lines $pininfo] $outpin:X"
dict set defects pininfo_bad_direction [list $l [expr {$pininfo + 1}]]
set l $lines; lset l $m1 [regsub {w=(\S+)} [lindex $lines $m1] {w=1.0.0u}]
dict set defects bad_width [list $l [expr {$m1 + 1}]]
set l $lines; lset l $m1 [regsub { l=\S+} [lindex $lines $m1] ""]
dict set defects missing_length [list $l [expr {$m1 + 1}]]
set l $lines; lset l $m2 [lreplace [lindex $lines $m2] 0 0 [lindex [lindex $lines $m1] 0]]
dict set defects duplicate_device [list $l [expr {$m2 + 1}]]
set l [linsert $lines [expr {$m1 + 1}] "R1 [lindex [lindex $lines $m1] 1] [lindex [lindex $lines $m1] 3] 1k"]
dict set defects unsupported_element [list $l [expr {$m1 + 2}]]
dict set defects empty_file [list {} {0 1}]

# 1. the good netlist builds
lassign [make_targets $celldir] rc out
if {$rc} { puts "$out\nFAIL: the good $src does not build"; exit 1 }
set before [digest]

# 2. each defect stops make at FILE:LINE and destroys nothing
dict for {name spec} $defects {
    lassign $spec text where
    set dir [file join $run cdl $name]
    file mkdir [file join $dir $cell]
    file copy -force [file join $celldir $cell $cell.tcl] [file join $dir $cell]
    set f [file join $dir $cell $cell.cdl]
    set fh [open $f w]; puts -nonewline $fh [join $text \n][expr {[llength $text] ? "\n" : ""}]; close $fh
    lassign [make_targets $dir] rc out
    puts "--- $name (error expected at line [join $where { or }])\n$out"
    if {!$rc} { bad "$name: make exited 0" }
    set named 0
    foreach n $where { if {[string first "$f:$n:" $out] >= 0} { set named 1 } }
    if {!$named} { bad "$name: no error naming $f:[join $where { or }]" }
    if {[digest] ne $before} { bad "$name: the earlier build was changed" }
}
if {$errors} { puts "$errors fault(s)"; exit 1 }
puts "[dict size $defects] malformed CDLs stopped the build at file and line; nothing built was lost"
