# Setup and hold of the data inputs to the rising CLK edge, by bisection.
#
# The cell's data input is the pair INP/INN; in a digital block INN is the
# inverse of INP, so a data edge is INP and INN switching together in
# opposite directions, each from its own driving cell, their driving
# cells' inputs stepped at the same instant. A rising data edge (INP up,
# INN down) is INP's rise constraint and INN's fall constraint, measured
# from that pin's own 50 % crossing; the same runs give both pins.
# A first CLK pulse sets the state (preset), the second is measured.
#   setup: the state is the opposite value, the new value arrives x before
#     the edge (driving-cell input time); passes when Q takes the new value
#     with CLK->Q no more than 10 % above its value with the data long
#     settled (the CLK->Q table of char/arcs.tcl, same slew and load).
#     setup = t50(CLK) - t50(pin) at the last passing x.
#   hold: the value to capture is there from the start (the preset stores
#     it too, so it is settled at the edge) and leaves x after the edge;
#     passes when Q stays within 10 % of the supply of its value
#     throughout (no glitch). hold = t50(pin) - t50(CLK) at the last
#     passing x.
# x is bisected between a failing and a passing bound in a fixed number of
# steps, all copies of a step in the same runs (one deck per CLK slew,
# side by side); a case that never fails or never passes is an error.
# Q and QN carry the middle table load.

namespace eval char {
    # per CLK slew, driving-cell input times (s): preset edge, its fall,
    # measured edge, end of run. The preset decision is stored before its
    # fall; data arriving at the passing setup bound finds the cell reset;
    # Q settles before the end at the slow corner.
    variable cons_t {
        0.0186 {0.1e-9 1.3e-9 2.1e-9 3.6e-9}
        0.6408 {0.1e-9 2.2e-9 4.1e-9 6.3e-9}
    }
    # bisection bounds of x (s) and number of steps
    variable cons_lo -1.0e-9
    variable cons_hi 0.75e-9
    variable cons_steps 8
    variable cons_pushout 1.10
}

# Copies of the table: list of {kind dir data_slew clk_slew}
proc char::cons_cases {} {
    variable cons_slews
    set out {}
    foreach kind {setup hold} {
        foreach dir {rise fall} {
            foreach sd $cons_slews {
                foreach sc $cons_slews { lappend out [list $kind $dir $sd $sc] }
            }
        }
    }
    return $out
}

# Netlist of case CASE at bisection value X, copy index I.
proc char::cons_copy {i case x corner caps} {
    variable cons_t; variable loads
    lassign $case kind dir sd sc
    lassign [dict get $cons_t $sc] tp tpf tm
    set vdd [dict get $corner vdd]
    set new [expr {$dir eq "rise" ? 1 : 0}]
    if {$kind eq "setup"} {
        set edges [list [expr {$tm - $x}] $new]
    } else {
        set edges [list [expr {$tm + $x}] $new]
    }
    set d0 [expr {!$new}]
    set pe {}; set ne {}
    foreach {t v} $edges { lappend pe $t [expr {$v * $vdd}]; lappend ne $t [expr {(1 - $v) * $vdd}] }
    set cp [dict get $caps [list $dir $sd]]
    set cn [dict get $caps [list [expr {$dir eq "rise" ? "fall" : "rise"}] $sd]]
    set cl [expr {[lindex $loads 1] * 1e-12}]
    copy $i $vdd [list driver [expr {$d0 * $vdd}] $pe $cp] \
        [list driver [expr {(1 - $d0) * $vdd}] $ne $cn] \
        [list driver 0 [list $tp $vdd $tpf 0 $tm $vdd] [dict get $caps [list clk $sc]]] $cl $cl
}

# Run the cases at the values XS (one per case), one deck per CLK slew;
# returns a list of result dicts: pass 0|1 (setup: Q takes the new value;
# hold: Q never leaves the stored one), delay (s, setup), inp/inn (t50 of
# the pin minus t50 of CLK), slews (data edge, CLK edge).
proc char::cons_run {dir corner netlist caps cases xs} {
    variable cons_t
    set vdd [dict get $corner vdd]
    set names {}
    set i 0
    foreach case $cases x $xs {
        set sc [lindex $case 3]
        lappend body($sc) [cons_copy $i $case $x $corner $caps]
        lappend probes($sc) v(clk$i) v(inp$i) v(inn$i) v(q$i)
        incr i
    }
    foreach {sc t} $cons_t {
        if {![info exists body($sc)]} continue
        lappend names [bench::deck $dir cons_$sc $corner $netlist [join $body($sc) \n] [lindex $t 3] $probes($sc)]
    }
    set waves [bench::run $dir $names]
    set out {}
    set i 0
    foreach case $cases x $xs {
        lassign $case kind dir_ sd sc
        lassign [dict get $cons_t $sc] tp tpf tm tstop
        set w [dict get $waves cons_$sc]
        set where "[file join $dir cons_$sc.sp] copy $i"
        set tc [bench::cross $w v(clk$i) [expr {$vdd / 2}] rise [expr {$tm - 0.1e-9}]]
        if {$tc eq ""} { bench::fail "$where: no rising CLK" }
        set new [expr {$dir_ eq "rise"}]
        set te [expr {$kind eq "setup" ? $tm - $x : $tm + $x}]
        set ndir [expr {$dir_ eq "rise" ? "fall" : "rise"}]
        set tp [bench::cross $w v(inp$i) [expr {$vdd / 2}] $dir_ [expr {$te - 0.1e-9}]]
        set tn [bench::cross $w v(inn$i) [expr {$vdd / 2}] $ndir [expr {$te - 0.1e-9}]]
        set r [dict create delay ""]
        if {$kind eq "setup"} {
            set tq [bench::cross $w v(q$i) [expr {$vdd / 2}] [expr {$new ? "rise" : "fall"}] $tc]
            lassign [bench::range $w v(q$i) [expr {$tstop - 20e-12}] $tstop] qend
            dict set r pass [expr {$tq ne "" && ($new ? $qend >= 0.95 * $vdd : $qend <= 0.05 * $vdd)}]
            if {$tq ne ""} { dict set r delay [expr {$tq - $tc}] }
        } else {
            lassign [bench::range $w v(q$i) [expr {$tm - 0.1e-9}] $tstop] lo hi
            dict set r pass [expr {$new ? $hi <= 0.1 * $vdd : $lo >= 0.9 * $vdd}]
        }
        foreach key {inp inn} t [list $tp $tn] {
            dict set r $key [expr {$t eq "" ? "" : $t - $tc}]
        }
        dict set r slews [list [bench::slew $w v(inp$i) $vdd $dir_ [expr {$te - 0.1e-9}]] \
            [bench::slew $w v(clk$i) $vdd rise [expr {$tm - 0.1e-9}]]]
        lappend out $r
        incr i
    }
    return $out
}

# ARCS: the result of char::arcs (reference CLK->Q of setup, ns).
# Returns dict {setup|hold} {inp|inn} {rise|fall} sd sc -> constraint (ns)
proc char::constraints {dir corner netlist caps arcs} {
    variable cons_lo; variable cons_hi; variable cons_steps; variable cons_pushout; variable loads
    set cases [cons_cases]
    set n [llength $cases]
    foreach case $cases {
        lassign $case kind dir_ sd sc
        lappend ref [expr {[dict get $arcs q cell_$dir_ $sc [lindex $loads 1]] * 1e-9}]
        lappend lo $cons_lo; lappend hi $cons_hi; lappend best {}; lappend failed 0
    }
    for {set step 0} {$step < $cons_steps} {incr step} {
        set mid {}
        foreach a $lo b $hi { lappend mid [expr {($a + $b) / 2}] }
        set res [cons_run $dir $corner $netlist $caps $cases $mid]
        for {set i 0} {$i < $n} {incr i} {
            set r [lindex $res $i]
            set ok [dict get $r pass]
            if {$ok && [lindex $cases $i 0] eq "setup"} {
                set ok [expr {[dict get $r delay] <= $cons_pushout * [lindex $ref $i]}]
            }
            if {$ok} {
                lset hi $i [lindex $mid $i]; lset best $i $r
            } else {
                lset lo $i [lindex $mid $i]; lset failed $i 1
            }
        }
    }
    set out {}
    foreach case $cases r $best f $failed {
        lassign $case kind dir_ sd sc
        if {!$f} { bench::fail "$dir: [join $case] passes down to x = $cons_lo s: widen the bounds" }
        if {$r eq ""} { bench::fail "$dir: [join $case] fails up to x = $cons_hi s: widen the bounds" }
        # the edges must have their index slews (a hold case's late data
        # edge may outlast the run: its driving cell is the setup case's)
        lassign [dict get $r slews] sdm scm
        if {$kind eq "hold"} { set sdm [expr {$sd * 1e-9}] }
        if {$sdm eq "" || $scm eq "" || abs($sdm / ($sd * 1e-9) - 1) > 0.03
                || abs($scm / ($sc * 1e-9) - 1) > 0.03} {
            bench::fail "$dir: [join $case]: slews '$sdm' / '$scm' s off the index"
        }
        set ndir [expr {$dir_ eq "rise" ? "fall" : "rise"}]
        foreach pin {inp inn} pd [list $dir_ $ndir] {
            set t [dict get $r $pin]
            dict set out $kind $pin $pd $sd $sc [expr {($kind eq "setup" ? -$t : $t) * 1e9}]
        }
    }
    return $out
}
