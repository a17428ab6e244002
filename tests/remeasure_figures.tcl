# Re-measure the figures a cell's datasheet states that are not Liberty
# entries, at the page's point, by the bench of tests/remeasure/ (no code
# of char/ or sim/); the judge is tests/datasheet_agree.tcl.
#
#   tclsh tests/remeasure_figures.tcl [-energy_load PF] NETLIST CELLDIR CELL CORNER RUNDIR
#   tclsh tests/remeasure_figures.tcl -kit KITCELL CORNER RUNDIR
#
# The point: every input's slew mk/corners.mk's point_slew (ns), the
# outputs' load its point_load (pF); a flip-flop's energy figures with
# every output loaded with PF (default 0.001, the smallest load of the
# tables). The first form measures a cell of CELLDIR on NETLIST, its
# extracted netlist, from its declaration and CDL: a flip-flop's energy
# per cycle toggling and holding, setup, hold and their sum (definitions
# in tests/remeasure/figures.tcl); a cell without state has no such
# figure and gets its conditions only. The second measures kit cell
# KITCELL (without state) on the kit's own netlist, declared from the
# kit's CDL (ports, directions) and the corner's kit Liberty (functions),
# supplies VDD and VSS as the kit's cells have them: the figures a page
# puts in its "(our bench)" columns, in the kit's pin names.
# Writes RUNDIR/figures.tsv: name<TAB>value<TAB>unit. Exit 0 when
# measured, 2 when it could not be.

set here [file dirname [info script]]
foreach f {spice cell tune static comb ff ff_cons figures} { source [file join $here remeasure $f.tcl] }
source [file join $here .. char liberty_read.tcl]
lappend auto_path [file join $here .. tcl]
package require vulpes_decl

namespace eval rm {
    variable slew 0; variable load 0; variable cons_load 0
}
proc usage {} {
    puts stderr "usage: tclsh tests/remeasure_figures.tcl \[-energy_load PF\] NETLIST CELLDIR CELL CORNER RUNDIR | -kit KITCELL CORNER RUNDIR"
    exit 2
}

# the point of mk/corners.mk
proc point {what} {
    set f [file join $rm::root mk corners.mk]
    if {[catch {open $f} fh]} { rm::fail "$f: cannot read" }
    set t [read $fh]; close $fh
    if {![regexp -line "^point_$what\\s*:=\\s*(\\S+)\\s*$" $t -> v] || ![string is double -strict $v]} { rm::fail "$f: no point_$what" }
    return $v
}

set kit ""
if {[lindex $argv 0] eq "-energy_load"} {
    set argv [lassign $argv - el]
    if {![string is double -strict $el] || $el <= 0} { rm::fail "-energy_load '$el': want a load in pF" }
    set rm::energy_load [expr {$el * 1e-12}]
}
if {[lindex $argv 0] eq "-kit"} {
    if {[llength $argv] != 4} usage
    lassign $argv - kit cname dir
} else {
    if {[llength $argv] != 5} usage
    lassign $argv netlist celldir name cname dir
}
set kitdir [rm::kit]
set corner [rm::corner $cname]
set rm::slew [expr {[point slew] * 1e-9}]
set rm::load [expr {[point load] * 1e-12}]
set rm::cons_load $rm::load
rm::rundir $dir

if {$kit eq ""} {
    if {[catch {decl::load $celldir $name} d]} { rm::fail $d }
    rm::declared $d $name
    set kind [dict get $d kind]
} else {
    # the kit cell: ports and directions from the kit's CDL, functions
    # from its Liberty; its subcircuit copied under a name of its own
    # (every deck includes the kit's netlist for the driving cells)
    set cdl [file join $kitdir libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set spice [file join $kitdir libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![dict exists $corner lib]} { rm::fail "mk/corners.mk: corner $cname has no corner_lib" }
    set lib [file join $kitdir libs.ref sg13g2_stdcell lib sg13g2_stdcell_[dict get $corner lib].lib]
    if {[catch {decl::pininfo $cdl $kit} pi]} { rm::fail $pi }
    if {[catch {liberty::parse [liberty::cell_text $lib $kit] $lib} g]} { rm::fail $g }
    if {[llength [liberty::groups $g ff]] || [llength [liberty::groups $g latch]]} {
        rm::fail "$lib: $kit has state: the kit bench measures cells without state"
    }
    set supply {}; set func {}
    foreach p [dict get $pi ports] {
        if {$p in {VDD VSS}} continue
        if {[dict get $pi dir $p] ni {I O}} { rm::fail "$cdl: $kit pin $p is neither input nor output" }
        dict set supply $p VDD
        if {[dict get $pi dir $p] eq "O"} {
            set f [liberty::attr [liberty::group $g pin $p] function]
            if {$f eq ""} { rm::fail "$lib: $kit output $p has no function" }
            dict set func $p $f
        }
    }
    set name ${kit}_figures
    if {[catch {open $spice} fh]} { rm::fail "$spice: cannot read" }
    set text [read $fh]; close $fh
    set block {}; set in 0
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq $kit} {
            set in 1
            set l [join [lreplace $w 1 1 $name]]
        }
        if {$in} { lappend block $l }
        if {$in && [string equal -nocase [lindex $w 0] .ends]} break
    }
    if {![llength $block] || ![string equal -nocase [lindex $block end 0] .ends]} { rm::fail "$spice: no .subckt $kit ... .ends" }
    set block [join $block \n]
    set netlist [file join $dir $name.spice]
    set fh [open $netlist w]; puts $fh $block; close $fh
    set rm::cell [dict create name $name ports [dict get $pi ports] dir [dict get $pi dir] gnd VSS powers VDD \
        supply $supply func $func ff {} complement {}]
    set kind combinational
}
if {![file readable $netlist]} { rm::fail "$netlist: cannot read the netlist" }

set t0 [clock milliseconds]
if {$kind eq "flipflop"} {
    rm::fig_ff $dir $corner $netlist
} elseif {$kit ne ""} {
    rm::fig_comb $dir $corner $netlist
} else {
    rm::fail "$name is a $kind cell: its page states no figure beyond its Liberty's (tests/datasheet_agree.tcl reads those from the Liberty)"
}
set out [file join $dir figures.tsv]
set fh [open $out.tmp w]
puts $fh [join {name value unit} \t]
dict for {k vu} $rm::figs { puts $fh [join [list $k [format %.6g [lindex $vu 0]] [lindex $vu 1]] \t] }
close $fh
file rename -force $out.tmp $out
puts [format "%s %s: %d figures in %.1f s (wall)" [expr {$kit eq "" ? $name : $kit}] $cname [dict size $rm::figs] \
    [expr {([clock milliseconds] - $t0) / 1000.0}]]
