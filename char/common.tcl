# Shared by the characterisation steps of dtsaff_1 (char/char.tcl).
# A deck holds several copies of the cell, each with its own supply source
# (its energy is read from that source), its own driving cells and loads.

source [file join [file dirname [info script]] .. sim bench.tcl]

namespace eval char {
    # table indexes: a subset of the kit's (ns, pF)
    variable slews {0.0186 0.174 0.6408}
    variable loads {0.001 0.0234 0.108}
    # setup/hold: constrained (data) and related (CLK) slews, a 2 x 2 table
    variable cons_slews {0.0186 0.6408}
    # clock period of the CLK->Q decks: the slowest output edge (slow
    # corner, 0.6408 ns, 0.108 pF) settles within the high phase
    variable period 7e-9
    # ideal edges that drive the driving cells
    variable edge 30e-12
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

# One copy of the cell, index I. Each of INP INN CLK is
# {ideal V0 EDGES} (an ideal source) or {driver V0 EDGES C} (the kit
# inverter, its input the inverse of the wave, into capacitance C): the
# pin starts at V0 and steps through EDGES (see steps). CQ/CQN: loads (F).
proc char::copy {i vdd inp inn clk cq cqn} {
    set lines [list "vd$i vd$i 0 $vdd" \
        "x$i inp$i inn$i clk$i q$i qn$i vd$i vss dtsaff_1" \
        "cq$i q$i vss [num $cq]" "cqn$i qn$i vss [num $cqn]"]
    foreach pin {inp inn clk} spec [list $inp $inn $clk] {
        lassign $spec kind v0 edges c
        switch $kind {
            ideal { lappend lines "v$pin$i $pin$i 0 [steps $v0 $edges]" }
            driver {
                set inv {}
                foreach {t v} $edges { lappend inv $t [expr {$vdd - $v}] }
                lappend lines "v${pin}a$i ${pin}a$i 0 [steps [expr {$vdd - $v0}] $inv]"
                lappend lines [bench::driver $pin$i ${pin}a$i $pin$i [num $c]]
            }
            default { error "copy $i: bad input spec $spec" }
        }
    }
    return [join $lines \n]
}

# Energy (J) drawn by copy I from its own supply over [T0, T1].
proc char::energy {w i vdd t0 t1} {
    # ngspice's source current flows into the + node: delivered is negative
    expr {-$vdd * [bench::integ $w i(vd$i) $t0 $t1]}
}

# Liberty templates of the tables the cell groups use (written once in the
# library header by char/library.tcl)
proc char::templates {} {
    variable slews; variable loads; variable cons_slews
    set s [join $slews ", "]; set l [join $loads ", "]; set c [join $cons_slews ", "]
    return [string map [list @S $s @L $l @C $c] {  lu_table_template (vs_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("@S");
    index_2 ("@L");
  }
  power_lut_template (vs_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("@S");
    index_2 ("@L");
  }
  power_lut_template (vs_passive_3) {
    variable_1 : input_transition_time;
    index_1 ("@S");
  }
  lu_table_template (vs_constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("@C");
    index_2 ("@C");
  }}]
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
