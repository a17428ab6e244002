# Characterise one cell at one corner with ngspice, from its declaration.
#
#   tclsh char/char.tcl NETLIST CELLDIR CELL CORNER RUNDIR
#   tclsh char/char.tcl -kit KITCELL CORNER RUNDIR ?NETLIST?
#
# The first form characterises a cell of CELLDIR on NETLIST (its extracted
# netlist); the second runs the same benches on a kit cell, declared from
# the kit's CDL and Liberty (char::kit_decl): on the kit's own spice
# netlist, for the comparison in the datasheet, or on NETLIST, the Magic
# extraction of the kit's layout of it, for the kit findings. Every deck
# includes the kit's spice netlist (the driving cells), where the cell's
# name is taken (ngspice keeps the first of two definitions), so the
# extracted cell is renamed KITCELL_layout in a copy in RUNDIR. Decks run
# in RUNDIR (at most CHAR_JOBS side by side). Writes RUNDIR/measured.tcl,
# a dict (ns, pF, pJ, pW):
#   corner       the corner (bench::corner)
#   cell         the declaration (decl::load)
#   arcs         list of dicts: from PIN to PIN type TIMING_TYPE
#                sense positive_unate|negative_unate|non_unate when EXPR,
#                and tables cell_rise cell_fall rise_transition
#                fall_transition (slew -> load -> ns) and rise_power
#                fall_power (slew -> load -> pJ, internal energy)
#   constraints  list of dicts: pin PIN related PIN type setup_rising|
#                hold_rising rise_constraint fall_constraint
#                (data slew -> clock slew -> ns)
#   pulse_width  dict pin -> {high T low T}: min_pulse_width, T clock
#                slew -> ns (the index char::cons_slews)
#   pin_power    dict pin -> {rise T fall T} (slew -> pJ)
#   leakage      list of {WHEN PW}
#   cap          dict pin -> {rise PF fall PF}
#   figures      dict name -> {value unit}: figures of the datasheet that
#                no table holds (energy per cycle, setup and hold bisected
#                at the datasheet's slew, ...)
# A kind of cell is characterised by char/<step>.tcl: combinational,
# isolation and level_shifter cells by comb.tcl, flip-flops by ff.tcl; each
# defines char::characterise DIR CORNER NETLIST returning the dict above
# less corner and cell.

set here [file dirname [info script]]
source [file join $here common.tcl]

proc usage {} {
    puts stderr "usage: tclsh char/char.tcl NETLIST CELLDIR CELL CORNER RUNDIR | -kit KITCELL CORNER RUNDIR ?NETLIST?"
    exit 2
}
if {[lindex $argv 0] eq "-kit"} {
    if {[llength $argv] ni {4 5}} usage
    lassign $argv - name cname dir layout
    set kit [bench::kit]
    set netlist [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set corner [bench::corner $cname]
    set lib [file join $kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_[dict get $corner lib].lib]
    if {[catch {char::kit_decl [file join $kit libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl] $lib $name} cell]} {
        bench::fail $cell
    }
    if {$layout ne ""} {
        if {[catch {open $layout} fh]} { bench::fail "$layout: cannot read the netlist" }
        set text [read $fh]; close $fh
        if {[regsub -line -nocase "^(\\.subckt\\s+)${name}(\\s)" $text "\\1${name}_layout\\2" text] != 1} {
            bench::fail "$layout: no .subckt $name"
        }
        file mkdir $dir
        set netlist [file join $dir ${name}_layout.spice]
        set fh [open $netlist w]; puts -nonewline $fh $text; close $fh
        dict set cell subckt ${name}_layout
    }
    set char::cell $cell
} else {
    if {[llength $argv] != 5} usage
    lassign $argv netlist celldir name cname dir
    set corner [bench::corner $cname]
    char::use $celldir $name
}
if {![file readable $netlist]} { bench::fail "$netlist: cannot read the netlist" }
bench::rundir $dir

set kind [dict get $char::cell kind]
source [file join $here [expr {$kind eq "flipflop" ? "ff.tcl" : "comb.tcl"}]]

set t0 [clock milliseconds]
set m [char::characterise $dir $corner $netlist]
puts [format "%s %s: %.1f s" $name $cname [expr {([clock milliseconds] - $t0) / 1000.0}]]
foreach k {arcs constraints pulse_width pin_power leakage cap figures} {
    if {![dict exists $m $k]} { dict set m $k {} }
}
dict set m corner $corner
dict set m cell $char::cell

set tmp [file join $dir measured.tcl.tmp]
set fh [open $tmp w]; puts $fh $m; close $fh
file rename -force $tmp [file join $dir measured.tcl]
