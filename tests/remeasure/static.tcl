# Leakage and input capacitance (tests/remeasure.tcl), from ideal sources.
#   hold: a copy per state moves its inputs through the state's history
#     (a flip-flop's) and holds them for hold: floating nodes of a clocked
#     cell drift for about a millisecond before they settle (a sense
#     amplifier with CLK high and the data changed after the edge turns a
#     clamp half on). Each output must then be within 5 % of a rail: the
#     level measured, which must be the state's where the caller gives one.
#   leakage: the mean power all supplies deliver over the last fifth of
#     the hold, settled: within 2 % (and 1 pW) of the mean over the fifth
#     before its half.
#   capacitance: a new run from each capacitance state's nodes at the end
#     of its hold (.ic: long steps blur edges, so no edge follows a hold
#     in the same run), the other inputs at their last levels: the pin
#     rises in one ramp and falls 2 ns later; the charge its source
#     delivers over 1.5 ns from each ramp, over its supply voltage. Where
#     a pin has several states the largest per edge is kept.

namespace eval rm {
    variable hold 20e-3
}

# Nodes of the subcircuit in NETLIST that are not its ports (device lines
# X M C R D of a Magic or KLayout extraction)
proc rm::inner_nodes {netlist} {
    variable cell
    if {[catch {open $netlist} fh]} { fail "$netlist: cannot read the netlist" }
    set text [read $fh]; close $fh
    set nodes {}; set in 0
    foreach l [split [string map {"\n+" " "} $text] \n] {
        set w [regexp -all -inline {\S+} [string tolower $l]]
        switch -glob -- [lindex $w 0] {
            .subckt { set in [expr {[lindex $w 1] eq [string tolower [dict get $cell name]]}]; set ports [lrange $w 2 end] }
            .ends { set in 0 }
            x* {
                if {!$in} continue
                set end [lsearch -glob $w *=*]
                if {$end < 0} { set end [llength $w] }
                lappend nodes {*}[lrange $w 1 $end-2]
            }
            m* { if {$in} { lappend nodes {*}[lrange $w 1 4] } }
            [crd]* { if {$in} { lappend nodes {*}[lrange $w 1 2] } }
        }
    }
    lmap n [lsort -unique $nodes] { expr {$n in $ports || $n eq "0" ? [continue] : $n} }
}

# The largest capacitance of each pin and edge over its states: CANDS a
# list of {PIN EDGE VALUE}; returns dict pin -> edge -> value, pins and
# edges in the order first seen
proc rm::largest_per_edge {cands} {
    set got {}
    foreach c $cands {
        lassign $c pin e q
        if {![dict exists $got $pin $e] || $q > [dict get $got $pin $e]} { dict set got $pin $e $q }
    }
    return $got
}

# the level a source ends at
proc rm::last {src} {
    lassign $src kind v0 events
    if {$kind ne "dc" && [llength $events]} { return [lindex $events end] }
    return $v0
}

# LEAKS: list of {WHEN INPUTS OUTS}, OUTS output -> 0|1 in that state;
# CAPS: list of {PIN INPUTS OUTS}, PIN at 0 when the hold ends. Rows
# leakage_power per WHEN, cell_leakage_power (their mean),
# rise_capacitance, fall_capacitance, capacitance (their mean).
proc rm::static {dir corner netlist leaks caps} {
    set held [holds $dir $corner $netlist [concat $leaks $caps]]
    leakage $leaks [lrange $held 0 [llength $leaks]-1]
    caps $dir $corner $netlist $caps [lmap h [lrange $held [llength $leaks] end] { lindex $h 2 }]
}
# Rows leakage_power of each of LEAKS from its hold HELD, and their mean
proc rm::leakage {leaks held} {
    set sum 0.0
    foreach s $leaks h $held {
        row leakage_power - [lindex $s 0] - - [expr {[lindex $h 0] * 1e12}] pW
        set sum [expr {$sum + [lindex $h 0]}]
    }
    row cell_leakage_power - - - - [expr {$sum / [llength $leaks] * 1e12}] pW
}

# Hold each of STATES ({WHEN INPUTS OUTS} as LEAKS above, OUTS possibly
# empty): per state {P LEVELS END}, P the mean power settled, LEVELS
# output -> {0|1 V} as measured, END the nodes when the hold ends (copy
# key ic).
proc rm::holds {dir corner netlist states} {
    variable hold
    set inner [inner_nodes $netlist]
    set copies {}
    foreach s $states {
        lappend copies [dict create inputs [lindex $s 1] load 1e-15 tend $hold inner $inner]
    }
    set res [simulate $dir hold $corner $netlist $copies [expr {$hold / 200}] {abstol=1e-14 method=gear}]
    set out {}
    foreach s $states r $res {
        lassign $r w k where
        lassign $s when - outs
        set end {}; set lv {}
        foreach o [pins O] {
            set v [pinv $corner $o]
            set x [at $w v([node $o $k]) $hold]
            set l [expr {$x > 0.95 * $v ? 1 : $x < 0.05 * $v ? 0 : ""}]
            if {$l eq ""} { fail "$where: $o at $x V after the hold, at neither rail (state $when)" }
            if {[dict exists $outs $o] && [dict get $outs $o] != $l} { fail "$where: $o at $x V after the hold, not in the state $when" }
            dict set lv $o [list $l $x]
            dict set end pins $o $x
        }
        foreach n $inner { dict set end inner $n [at $w v(x$k.$n) $hold] }
        set p [expr {[energy $w $k $corner [expr {0.8 * $hold}] $hold] / (0.2 * $hold)}]
        set p2 [expr {[energy $w $k $corner [expr {0.3 * $hold}] [expr {0.5 * $hold}]] / (0.2 * $hold)}]
        if {abs($p - $p2) > 0.02 * abs($p) + 1e-12} {
            fail "$where: leakage not settled in [expr {$hold * 1e3}] ms ([num $p2] W before half, [num $p] W at the end)"
        }
        lappend out [list $p $lv $end]
    }
    return $out
}

# Capacitance of each of CAPS ({PIN INPUTS ...}) from the nodes ENDS of
# its hold
proc rm::caps {dir corner netlist caps ends} {
    set copies {}
    foreach c $caps end $ends {
        lassign $c pin in
        set in [dict map {p src} $in { list dc [last $src] }]
        dict set in $pin [list wave 0 [list 0.5e-9 [pinv $corner $pin] 2.5e-9 0]]
        lappend copies [dict create inputs $in load 1e-15 tend 4e-9 ic $end]
    }
    set cands {}
    foreach c $caps r [simulate $dir cap $corner $netlist $copies 20e-12] {
        lassign $r w k where
        set pin [lindex $c 0]
        foreach e {rise fall} t {0.5e-9 2.5e-9} {
            set q [expr {abs([integ $w i(v[node $pin $k]) [expr {$t - 0.05e-9}] [expr {$t + 1.5e-9}]]) / [pinv $corner $pin]}]
            lappend cands [list $pin $e $q]
        }
    }
    set got [largest_per_edge $cands]
    dict for {pin rf} $got {
        set r [dict get $rf rise]; set f [dict get $rf fall]
        row capacitance $pin - rise - [expr {$r * 1e12}] pF
        row capacitance $pin - fall - [expr {$f * 1e12}] pF
        row capacitance $pin - - - [expr {($r + $f) / 2 * 1e12}] pF
    }
}
