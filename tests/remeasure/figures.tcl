# The datasheet's own figures (tests/remeasure_figures.tcl): what a page
# states beside the Liberty's entries, re-measured at the page's point by
# this bench's own procedures (ff.tcl, ff_cons.tcl, comb.tcl, static.tcl;
# no code of char/ or sim/). Definitions, as char/ff.tcl states them
# (the measurement, not its code):
#   energy       per clock cycle with the outputs toggling: the mean over
#                both captured values of what the cell's supplies deliver
#                over a rising clock edge that moves the outputs (data
#                settled opposite to the stored value), plus the mean of a
#                falling clock edge with the data equal to the stored
#                value; every output loaded with energy_load
#   energy_idle  the same with the outputs holding: a rising edge with the
#                data equal to the stored value, plus the falling edge
#   setup, hold  at the point's slews (clock and data) and load, the
#                largest over both data edges and every data pin, each
#                from its own 50 % crossing, without any guard band
#                (ff_cons.tcl's setup, hold_a and hold_b)
#   window       setup + hold
# A cell without state (the kit cell a page puts beside ours, run on the
# kit's netlist): <FROM>_<TO>_rise|fall (the output's edge) at the point,
# leakage (the mean over every input state), cap_<PIN>, from comb.tcl's
# and static.tcl's rows at the point.
# Every figure is written with the point it was measured at; a slew more
# than slew_tol off the point's stops the bench.

namespace eval rm {
    # output load of the energy figures (F)
    variable energy_load 1e-15
    # how long the clock was low before the state a run starts from (s)
    variable fig_low 10e-9
    # measured slews within this share of the point's
    variable slew_tol 0.03
    # figures: name -> {value unit}, in order
    variable figs {}
}

proc rm::fig {name value unit} {
    variable figs
    dict set figs $name [list $value $unit]
}
# a measured slew S (s) against the point's
proc rm::fig_slew {where s} {
    variable slew; variable slew_tol
    if {abs($s / $slew - 1) > $slew_tol} {
        fail "$where: slew [format %.4g [expr {$s * 1e9}]] ns, the point's is [format %.4g [expr {$slew * 1e9}]] ns"
    }
}

# --- flip-flop
proc rm::fig_ff {dir corner netlist} {
    variable slew; variable load; variable energy_load; variable cons_load
    variable tfall; variable tstate; variable fig_low
    ff_roles
    set tstate [expr {$tfall + $fig_low}]
    fig clk_slew [expr {$slew * 1e9}] ns
    fig load [expr {$cons_load * 1e12}] pF
    fig energy_load [expr {$energy_load * 1e12}] pF
    # the driving cells and the states' histories see the energy load
    set load $energy_load
    foreach step {ff_tune ff_states fig_ff_energy fig_ff_cons} { timed $step $dir $corner $netlist }
}

# Energy per cycle and the clock's references (ff_cons.tcl's cases need
# them): one run of every copy
proc rm::fig_ff_energy {dir corner netlist} {
    variable tready; variable tq; variable energy_load; variable cons_load; variable refs
    set tend [expr {$tready + $tq}]
    set copies {}; set what {}
    foreach v {0 1} {
        # kind: clock key, the state {C D Q}, load
        foreach {kind key st l} [list \
            move rise [list 0 $v [expr {!$v}]] $energy_load \
            still rise [list 0 $v $v] $energy_load \
            fall fall [list 1 $v $v] $energy_load \
            ref rise [list 0 $v [expr {!$v}]] $cons_load] {
            set c [lindex $st 0]
            lappend copies [ff_copy $corner $st [list $key [list $tready [expr {!$c}]]] {rise {}} $l $tend]
            lappend what [list $kind $key $v $st]
        }
    }
    set e {}
    foreach r [simulate $dir energy $corner $netlist $copies 50e-12] wh $what {
        lassign $r w k where
        lassign $wh kind key v st
        set q [lindex $st 2]
        ff_ready $corner $w $k $where $q
        set clk [role clock]
        fig_slew "$where: $clk" [ff_slew $corner $w $k $where $clk $key $tready]
        if {$kind in {still fall}} {
            if {![ff_held $corner $w $k $q $tready $tend 0.02]} { fail "$where: an output moved on a clock edge that should leave it" }
        } elseif {![ff_held $corner $w $k $v [expr {$tend - 0.3e-9}] $tend 0.02]} {
            fail "$where: the outputs have not taken $v by [num $tend] s"
        }
        if {$kind eq "ref"} {
            lassign [ff_clkq $corner $w $k $where $v rise] tc sc out
            dict set refs [list rise $v] $out
            dict set refs rise [expr {$tc - $tready}]
            continue
        }
        dict lappend e $kind [energy $w $k $corner $tready $tend]
    }
    set m [dict map {kind l} $e { expr {[tcl::mathop::+ {*}$l] / [llength $l]} }]
    fig energy [expr {([dict get $m move] + [dict get $m fall]) * 1e12}] pJ
    fig energy_idle [expr {([dict get $m still] + [dict get $m fall]) * 1e12}] pJ
}

# Setup and hold at the point: ff_cons.tcl's cases for both data edges,
# bisected together; hold_b at each hold_a answer, bisected above it
# where it fails there
proc rm::fig_ff_cons {dir corner netlist} {
    set res [cons_results $dir fcons $corner $netlist [setup_hold_cases $corner]]
    set clk [role clock]
    set sum 0.0
    foreach kind {setup hold} {
        set vs {}
        foreach e {rise fall} {
            set j [dict get $res [list $kind $e]]
            dict for {p s} [dict get $j slews] { fig_slew "$dir: $kind, data $e: $p" $s }
            foreach p [datapins] {
                set pe [expr {$p eq [role data] ? $e : [other $e]}]
                set v [expr {[dict get $j value $p] * 1e9}]
                fig $kind.$p.$pe $v ns
                lappend vs $v
            }
        }
        set m [largest $vs]
        fig $kind $m ns
        set sum [expr {$sum + $m}]
    }
    fig window $sum ns
}

# the largest of VALUES: a datasheet's setup or hold over edges and pins
proc rm::largest {values} {
    if {![llength $values]} { fail "no value to take the largest of" }
    tcl::mathfunc::max {*}$values
}

# --- a cell without state: comb.tcl's arcs and static.tcl's entries,
# their rows at the point
proc rm::fig_comb {dir corner netlist} {
    variable slew; variable load; variable rows
    fig slew [expr {$slew * 1e9}] ns
    fig load [expr {$load * 1e12}] pF
    set rows {}
    comb $dir $corner $netlist
    set caps {}
    foreach r $rows {
        lassign [split $r \t] entry pin related edge point value unit
        switch $entry {
            delay {
                if {![regexp {slew=([-0-9.eE+]+)} $point -> s]} { fail "$dir: a delay row without its slew: $r" }
                fig_slew "$dir: $related->$pin" [expr {$s * 1e-9}]
                fig ${related}_${pin}_$edge $value $unit
            }
            cell_leakage_power { fig leakage $value $unit }
            capacitance { if {$edge eq "-"} { dict set caps cap_$pin [list $value $unit] } }
        }
    }
    dict for {k vu} $caps { fig $k {*}$vu }
}
