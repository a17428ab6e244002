# Re-measure every Liberty entry of one cell at one corner, by a bench of
# its own (tests/remeasure/: no code of char/ or sim/), at one point
# between the tables' indexes, the same for every cell; the judge is
# tests/liberty_agree.tcl.
#
#   tclsh tests/remeasure.tcl NETLIST CELLDIR CELL CORNER RUNDIR
#
# NETLIST is the cell's extracted netlist; the cell's pins and functions
# come from its declaration and CDL (tcl/vulpes/decl.tcl reads them), the
# corner from mk/corners.mk. Decks run in RUNDIR. Writes
# RUNDIR/measured.tsv, a row per entry (tab separated):
#   entry    delay transition internal_power setup_rising hold_rising
#            min_pulse_width capacitance leakage_power cell_leakage_power;
#            what the cell does (unit -): level (an output's level in an
#            input state), captured (a flip-flop output's level after
#            the capturing edge, for a state of the data pins),
#            clocked_on (the clock's capturing edge), timing_sense,
#            timing_type; rail (unit V: an output's high and low level)
#   pin      the Liberty pin group (- for the cell)
#   related  related_pin (- where none), for leakage_power, level and
#            captured the state
#   edge     rise|fall: the table (cell_rise, rise_transition, rise_power,
#            rise_constraint, rise_capacitance), - for capacitance; high
#            or low for rail
#   point    where it was measured: slew load (an input's 20-80 % slew at
#            the pin, ns; output load, pF), data clock (the data pin's and
#            the clock's slews, ns), clock, or -
#   value unit   ns, pF, pJ (internal energy), pW, V; a word or 0|1, -
# Kinds: flip-flops (remeasure/ff.tcl, ff_cons.tcl), every other cell
# (remeasure/comb.tcl). Exit 0 when measured, 2 when it could not be.

set here [file dirname [info script]]
foreach f {spice cell tune static comb ff ff_cons} { source [file join $here remeasure $f.tcl] }
lappend auto_path [file join $here .. tcl]
package require vulpes_decl

namespace eval rm {
    # the point, between the kit's index points of every table: each
    # input's slew (the clock's and the data's too) and the outputs' load
    variable slew 0.25e-9
    variable load 0.05e-12
    # the outputs' load in constraint and pulse width runs: the
    # characterisation's, as their tables name none
    variable cons_load 0.0234e-12
}

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tests/remeasure.tcl NETLIST CELLDIR CELL CORNER RUNDIR"
    exit 2
}
lassign $argv netlist celldir name cname dir
rm::kit
if {[catch {decl::load $celldir $name} d]} { rm::fail $d }
if {![file readable $netlist]} { rm::fail "$netlist: cannot read the netlist" }
rm::declared $d $name
set corner [rm::corner $cname]

set out [file join $dir measured.tsv]
rm::rundir $dir
set t0 [clock milliseconds]
if {[dict get $d kind] eq "flipflop"} { rm::ff $dir $corner $netlist } else { rm::comb $dir $corner $netlist }
set fh [open $out.tmp w]
puts $fh [join {entry pin related edge point value unit} \t]
puts $fh [join $rm::rows \n]
close $fh
file rename -force $out.tmp $out
puts [format "%s %s: %d entries re-measured in %.1f s (wall)" $name $cname [llength $rm::rows] [expr {([clock milliseconds] - $t0) / 1000.0}]]
