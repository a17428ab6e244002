# Shared by the characterisation steps (char/char.tcl), for any cell: the
# cell under test is the declaration char::cell (tcl/vulpes/decl.tcl).
# A deck holds several copies of the cell, each with its own supply
# sources (its energy is read from them), its own driving cells and loads.

source [file join [file dirname [info script]] .. sim bench.tcl]
source [file join [file dirname [info script]] liberty_read.tcl]
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl

namespace eval char {
    # table indexes: the kit's (ns, pF)
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    # setup/hold: constrained (data) and related (CLK) slews; the kit's
    # 4 x 4 index and the points between them the interpolation needs
    variable cons_slews {0.0186 0.174 0.51636 1.263 2.5074}
    # ideal edges that drive the driving cells
    variable edge 30e-12
    # the cell under test (decl::load), set by char::use; the decks
    # instantiate its subcircuit "subckt" when it has one, else its name
    variable cell {}
}

# Characterise CELL of folder CELLDIR from here on.
proc char::use {celldir name} {
    variable cell
    if {[catch {decl::load $celldir $name} cell]} { bench::fail $cell }
    return $cell
}

# The declaration of kit cell NAME, from the kit's CDL (pins) and Liberty
# (functions; a flip-flop's ff group), for the same benches as ours.
proc char::kit_decl {cdl lib name} {
    set pi [decl::pininfo $cdl $name]
    set g [liberty::parse [liberty::cell_text $lib $name] $lib]
    set ffs [liberty::groups $g ff]
    set d [dict create name $name title "kit cell" footprint $name description "" site CoreSite supplies {VDD primary_power VSS primary_ground} \
        ports [dict get $pi ports] dir [dict get $pi dir] compare {} pins {} function {} \
        kind [expr {[llength $ffs] ? "flipflop" : "combinational"}]]
    if {[llength $ffs]} {
        set ff [lindex $ffs 0 1]
        foreach k {clocked_on next_state clear preset} {
            if {[liberty::attr [lindex $ffs 0] $k] ne ""} { lappend ff $k [liberty::attr [lindex $ffs 0] $k] }
        }
        dict set d ff $ff
    }
    foreach p [dict get $pi ports] {
        if {$p in {VDD VSS}} continue
        dict set d pins $p [list VDD ""]
        set f [liberty::attr [liberty::group $g pin $p] function]
        if {$f ne ""} { dict set d function $p $f }
    }
    return $d
}

proc char::num {x} { format %.8g $x }

# pwl() text from a list of {time value} pairs
proc char::pwl {pts} {
    set out {}
    foreach {t v} $pts { lappend out [num $t] [num $v] }
    return "pwl([join $out])"
}

# A waveform that starts at V0 and steps through EDGES, a list of
# {time value}; each step an ideal ramp of $edge.
proc char::steps {v0 edges} {
    variable edge
    set pts [list 0 $v0]
    set v $v0
    foreach {t nv} $edges {
        lappend pts $t $v [expr {$t + $edge}] $nv
        set v $nv
    }
    return [pwl $pts]
}

# Node of PIN in copy I (lower case: SPICE names are case-blind).
proc char::node {pin i} { return [string tolower $pin]$i }

# One copy of the cell, index I, at CORNER. INPUTS: dict pin -> spec, one
# per input pin: {ideal V0 EDGES} (an ideal source) or {driver V0 EDGES C}
# (the kit inverter, its input the inverse of the wave, into capacitance
# C): the pin starts at V0 and steps through EDGES (see steps); levels are
# volts. LOADS: dict output -> capacitance (F). Each supply pin has its
# own source v<pin><i> (read its current as i(v<pin><i>)).
proc char::copy {i corner inputs loads} {
    variable cell
    set lines {}; set nodes {}
    set gnd [decl::ground $cell]
    foreach p [dict get $cell ports] {
        if {$p eq $gnd} { lappend nodes vss; continue }
        lappend nodes [node $p $i]
        if {[dict exists $cell supplies $p]} {
            lappend lines "v[node $p $i] [node $p $i] 0 [bench::supply $corner $p]"
        }
    }
    lappend lines "x$i $nodes [expr {[dict exists $cell subckt] ? [dict get $cell subckt] : [dict get $cell name]}]"
    foreach o [decl::outputs $cell] {
        if {![dict exists $loads $o]} { error "copy $i: no load for $o" }
        lappend lines "c[node $o $i] [node $o $i] vss [num [dict get $loads $o]]"
    }
    foreach pin [decl::inputs $cell] {
        if {![dict exists $inputs $pin]} { error "copy $i: no source for $pin" }
        lassign [dict get $inputs $pin] kind v0 edges c
        set n [node $pin $i]
        switch $kind {
            ideal { lappend lines "v$n $n 0 [steps $v0 $edges]" }
            driver {
                set vdd [bench::supply $corner [decl::supply $cell $pin]]
                set inv {}
                foreach {t v} $edges { lappend inv $t [expr {$vdd - $v}] }
                lappend lines "v${n}a ${n}a 0 [steps [expr {$vdd - $v0}] $inv]"
                lappend lines [bench::driver $n ${n}a $n [num $c] [decl::supply $cell $pin]]
            }
            default { error "copy $i: bad input spec $kind" }
        }
    }
    return [join $lines \n]
}

# Supply pins of the cell (not the ground), in port order.
proc char::supplies {} {
    variable cell
    set gnd [decl::ground $cell]
    lmap p [dict get $cell ports] { expr {[dict exists $cell supplies $p] && $p ne $gnd ? $p : [continue]} }
}

# Probes of every supply current of copy I.
proc char::supply_probes {i} { lmap p [supplies] { format i(v%s) [node $p $i] } }

# Energy (J) drawn by copy I from all its supplies over [T0, T1].
proc char::energy {w i corner t0 t1} {
    set e 0.0
    foreach p [supplies] {
        # ngspice's source current flows into the + node: delivered is negative
        set e [expr {$e - [bench::supply $corner $p] * [bench::integ $w i(v[node $p $i]) $t0 $t1]}]
    }
    return $e
}

# Liberty templates of the tables the cell groups use (written once in the
# library header by char/library.tcl)
proc char::templates {} {
    variable slews; variable loads; variable cons_slews
    set s [join $slews ", "]; set l [join $loads ", "]; set c [join $cons_slews ", "]
    set ns [llength $slews]; set nl [llength $loads]; set nc [llength $cons_slews]
    return [string map [list @S $s @L $l @C $c @D ${ns}x$nl @P $ns @K ${nc}x$nc @Q $nc] {  lu_table_template (vs_delay_@D) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("@S");
    index_2 ("@L");
  }
  power_lut_template (vs_power_@D) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("@S");
    index_2 ("@L");
  }
  power_lut_template (vs_passive_@P) {
    variable_1 : input_transition_time;
    index_1 ("@S");
  }
  lu_table_template (vs_constraint_@K) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("@C");
    index_2 ("@C");
  }
  lu_table_template (vs_mpw_@Q) {
    variable_1 : related_pin_transition;
    index_1 ("@C");
  }}]
}
# The template names, as cell_lib.tcl writes them
proc char::template {kind} {
    variable slews; variable loads; variable cons_slews
    switch $kind {
        delay { return vs_delay_[llength $slews]x[llength $loads] }
        power { return vs_power_[llength $slews]x[llength $loads] }
        passive { return vs_passive_[llength $slews] }
        constraint { return vs_constraint_[llength $cons_slews]x[llength $cons_slews] }
        mpw { return vs_mpw_[llength $cons_slews] }
    }
}

# Bilinear interpolation (extrapolation outside) of a table VALUES (rows
# along IDX1) at X, Y, as STA tools read a Liberty table.
proc char::interp2 {idx1 idx2 values x y} {
    lassign [bracket $idx1 $x] i fx
    lassign [bracket $idx2 $y] j fy
    set v00 [lindex $values $i $j]; set v01 [lindex $values $i [expr {$j + 1}]]
    set v10 [lindex $values [expr {$i + 1}] $j]; set v11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $fx) * ((1 - $fy) * $v00 + $fy * $v01) + $fx * ((1 - $fy) * $v10 + $fy * $v11)}
}

# Linear interpolation (extrapolation outside) of VALUES along IDX at X.
proc char::interp1 {idx values x} {
    lassign [bracket $idx $x] i fx
    expr {(1 - $fx) * [lindex $values $i] + $fx * [lindex $values [expr {$i + 1}]]}
}

proc char::bracket {idx x} {
    set n [llength $idx]
    if {$n < 2} { error "index of fewer than two points: $idx" }
    set i 0
    while {$i < $n - 2 && $x > [lindex $idx [expr {$i + 1}]]} { incr i }
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i + 1}]]
    list $i [expr {($x - $a) / double($b - $a)}]
}

# --- extrema: each takes its candidates as arguments (tests/extrema.tcl
# runs it on unequal candidates, in both orders)

# max_capacitance of an output (char/cell_lib.tcl): the last load of LOADS
# unless a transition row (one per arc and output edge, at the largest
# input slew, along LOADS) passes LIMIT within the table: then the least,
# over the rows, of the load (interpolated) where the row reaches LIMIT.
# An error when a row passes LIMIT at the smallest load.
proc char::max_cap {loads limit rows} {
    set cap [lindex $loads end]
    foreach row $rows {
        if {[lindex $row end] <= $limit} continue
        for {set i 1} {$i < [llength $loads]} {incr i} {
            if {[lindex $row $i] > $limit} break
        }
        if {$i == 0 || [lindex $row 0] > $limit} { error "transition over $limit ns at the smallest load" }
        set c0 [lindex $loads [expr {$i - 1}]]; set c1 [lindex $loads $i]
        set t0 [lindex $row [expr {$i - 1}]]; set t1 [lindex $row $i]
        set cap [expr {min($cap, $c0 + ($limit - $t0) * ($c1 - $c0) / ($t1 - $t0))}]
    }
    return $cap
}

# A datasheet's setup or hold figure from its candidates (ns): the
# largest, the one a design must meet. Ours over both data edges and
# every data pin (char/ff.tcl), the kit cell's over its rise and fall
# constraints (char/kitref.tcl).
proc char::constraint_figure {values} {
    if {![llength $values]} { error "no setup or hold value" }
    tcl::mathfunc::max {*}$values
}

# The largest value of each key: PAIRS a list of {KEY VALUE}, KEY a list
# of dict keys; returns the nested dict, keys in the order first seen. A
# flip-flop's pin capacitance over the clock's states (ff_static.tcl), its
# minimum pulse width over both captured values (ff_cons.tcl).
proc char::largest_by {pairs} {
    set out {}
    foreach kv $pairs {
        lassign $kv k v
        if {![dict exists $out {*}$k] || $v > [dict get $out {*}$k]} { dict set out {*}$k $v }
    }
    return $out
}

# leakage (pW) as the Liberty writes it (char/cell_lib.tcl): 6 significant
# digits, at most 3 decimals and at least none; the digits past them are
# the operating point's numerical noise, which differs by host
proc char::leak {x} {
    if {$x == 0} { return 0.000 }
    set e [expr {int(floor(log10(abs($x))))}]
    set q [expr {pow(10, $e - 5)}]
    format %.[expr {max(0, min(3, 5 - $e))}]f [expr {round($x / $q) * $q}]
}
