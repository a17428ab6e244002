# Characterise dtsaff_1 at one corner with ngspice.
#
#   tclsh char/char.tcl NETLIST CORNER RUNDIR
#
# Runs the decks in RUNDIR (at most CHAR_JOBS, default 2, side by side)
# and writes RUNDIR/measured.tcl, a Tcl dict of every measured table and
# figure (SI units turned into ns, pF, pJ, pW); char/cell_lib.tcl turns it
# into the Liberty cell group and the datasheet figures.

set here [file dirname [info script]]
source [file join $here common.tcl]
foreach step {tune arcs constraints static} { source [file join $here $step.tcl] }

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh char/char.tcl NETLIST CORNER RUNDIR"
    exit 2
}
lassign $argv netlist cname dir
if {![file readable $netlist]} { bench::fail "$netlist: cannot read the netlist" }
set corner [bench::corner $cname]
bench::rundir $dir

# progress on stdout: step and its wall time
proc step {name script} {
    set t0 [clock milliseconds]
    set r [uplevel 1 $script]
    puts [format "%-12s %6.1f s" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $r
}
set m [dict create corner $corner netlist $netlist]
set caps [step tune {char::tune $dir $corner $netlist}]
dict set m arcs [step arcs {char::arcs $dir $corner $netlist $caps}]
dict set m constraints [step constraints {char::constraints $dir $corner $netlist $caps [dict get $m arcs]}]
dict set m static [step static {char::static $dir $corner $netlist}]

set tmp [file join $dir measured.tcl.tmp]
set fh [open $tmp w]; puts $fh $m; close $fh
file rename -force $tmp [file join $dir measured.tcl]
