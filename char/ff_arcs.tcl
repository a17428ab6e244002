# CLK->output tables and clock energy of a flip-flop (char/ff.tcl).
#
# Two copies per (clock slew, load), every output loaded with the load,
# the clock from its driving cell tuned for the rising edge, the data
# settled at the value opposite to the stored one (the state, ff_states):
# one rising edge makes IQ rise in one copy, fall in the other. Each
# edge's energy is read from the copy's own supplies, from the driving
# cell's input edge to the end of the run; by then the clock and every
# output must be within settle of their rails.
# Passive clock energy, per slew, with the data equal to the stored value
# (both values, averaged) and the smallest load: a rising edge from the
# driving cell tuned for rising edges, a falling edge from the one tuned
# for falling edges (the inverter's falling edge is a quarter faster).
# Internal energy of an edge that moves the outputs: its energy less the
# passive rising edge's and less C*V^2 of every output it charges; all of
# it is the first IQ output's (rise_power when IQ rises), the other
# outputs carry none, so nothing is counted twice.

namespace eval char {
    # from the driving cell's input edge: a clock edge of slew S (ns) is
    # settled within edge_time; the outputs of load C (pF) after a rising
    # edge within high_time. Sized on the slowest case (slow corner,
    # 2.5074 ns, 0.3 pF: output at 98 % 8.0 ns after the input edge, the
    # clock 5.7 ns), checked in every run: a settled node is within settle
    # of its rail (a fraction of its supply)
    variable settle 0.02
}
proc char::ff_edge_time {s} { expr {(0.6 + 2.4 * $s) * 1e-9} }
proc char::ff_high_time {s c} { expr {(1.6 + 2.6 * $s + 17.0 * $c) * 1e-9} }

# Clock edge of copy I: its 50 % time after FROM, and its slew, which must
# be the index slew S (ns) within 3 %.
proc char::ff_clock_edge {corner w i where dir from s} {
    set clk [ff_pin clock]
    set t [ff_cross $corner $w $i $where $clk $dir $from]
    set sl [ff_slew $corner $w $i $where $clk $dir $from]
    if {abs($sl / ($s * 1e-9) - 1) > 0.03} {
        bench::fail "$where: $clk $dir slew [bench::ps $sl] ps, index $s ns"
    }
    return $t
}

# Every output of copy I within FRAC of its level in state Q over [T0, T1].
proc char::ff_held {corner w i where q t0 t1 frac} {
    foreach o [ff_outputs] {
        set l [ff_out $o $q]
        set v [ff_v $corner $o]
        lassign [bench::range $w v([node $o $i]) $t0 $t1] lo hi
        if {abs($lo - $l * $v) > $frac * $v || abs($hi - $l * $v) > $frac * $v} {
            bench::fail "$where: $o not within [expr {$frac * 100}] % of $l over \[[bench::ps $t0], [bench::ps $t1]\] ps"
        }
    }
}
# The clock of copy I within SETTLE of level C at T.
proc char::ff_clock_at {corner w i where c t} {
    variable settle
    set clk [ff_pin clock]
    set v [ff_v $corner $clk]
    lassign [bench::range $w v([node $clk $i]) [expr {$t - 10e-12}] $t] lo hi
    if {abs($lo - $c * $v) > $settle * $v || abs($hi - $c * $v) > $settle * $v} {
        bench::fail "$where: $clk not settled at $c by [bench::ps $t] ps"
    }
}

# Returns dict arcs (the list of char.tcl's contract), pin_power, and
# energy {toggle J idle J} at point_slew.
proc char::ff_arcs {dir corner netlist} {
    variable slews; variable loads; variable tmin; variable settle
    set clk [ff_pin clock]
    set c0 [lindex $loads 0]
    set items {}
    foreach s $slews {
        set ckey [list $clk rise $s]
        foreach c $loads {
            # q: the value IQ takes
            foreach q {0 1} {
                lappend items [dict create what arc s $s c $c q $q state [list 0 $q [expr {!$q}]] \
                    load [expr {$c * 1e-12}] tend [expr {$tmin + [ff_high_time $s $c]}] \
                    clock [list driver [list $tmin 1] [ff_cap $ckey]] data {ideal {}}]
            }
        }
        foreach q {0 1} {
            lappend items [dict create what rise s $s q $q state [list 0 $q $q] load [expr {$c0 * 1e-12}] \
                tend [expr {$tmin + [ff_high_time $s $c0]}] \
                clock [list driver [list $tmin 1] [ff_cap $ckey]] data {ideal {}}]
            lappend items [dict create what fall s $s q $q state [list 1 $q $q] load [expr {$c0 * 1e-12}] \
                tend [expr {$tmin + [ff_edge_time $s]}] \
                clock [list driver [list $tmin 0] [ff_cap [list $clk fall $s]]] data {ideal {}}]
        }
    }
    set tab {}; set energy {}
    foreach r [ff_run $dir arc $corner $netlist $items] it $items {
        lassign $r w i where
        dict with it {}
        ff_check_start $corner $w $i $where $state
        set c1 [expr {$what ne "fall"}]
        set tc [ff_clock_edge $corner $w $i $where [expr {$c1 ? "rise" : "fall"}] $tmin $s]
        ff_clock_at $corner $w $i $where $c1 $tend
        ff_held $corner $w $i $where $q [expr {$tend - 10e-12}] $tend $settle
        set ev [char::energy $w $i $corner $tmin $tend]
        if {$what ne "arc"} {
            # a passive edge: the outputs do not move
            ff_held $corner $w $i $where $q 0 $tend $settle
            dict lappend energy $what $s $ev
            continue
        }
        foreach o [ff_outputs] {
            set e [expr {[ff_out $o $q] ? "rise" : "fall"}]
            set t [ff_cross $corner $w $i $where $o $e $tmin]
            dict set tab $o cell_$e $s $c [expr {($t - $tc) * 1e9}]
            dict set tab $o ${e}_transition $s $c [expr {[ff_slew $corner $w $i $where $o $e $tmin] * 1e9}]
            # less C*V^2 of the outputs it charges
            if {[ff_out $o $q]} { set ev [expr {$ev - $c * 1e-12 * [ff_v $corner $o] ** 2}] }
        }
        dict set energy arc $s $c $q $ev
    }
    set iq [lindex [ff_pin q] 0]
    set arcs {}
    foreach o [ff_outputs] {
        set a [dict create from $clk to $o type rising_edge sense non_unate when ""]
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            dict set a $k [ff_table [dict get $tab $o $k] %.5f]
        }
        if {$o eq $iq} {
            foreach k {fall_power rise_power} q {0 1} {
                foreach s $slews {
                    set passive [ff_mean [dict get $energy rise $s]]
                    foreach c $loads {
                        dict set a $k $s $c [format %.6f [expr {([dict get $energy arc $s $c $q] - $passive) * 1e12}]]
                    }
                }
            }
        }
        lappend arcs $a
    }
    set pp {}
    foreach s $slews {
        foreach e {rise fall} { dict set pp $e $s [format %.6f [expr {[ff_mean [dict get $energy $e $s]] * 1e12}]] }
    }
    # per cycle at point_slew with the smallest load: the clock's rising
    # edge moving the outputs (mean of both), or passive, and its falling edge
    set ps $bench::point_slew
    set fall [ff_mean [dict get $energy fall $ps]]
    set moving {}
    foreach q {0 1} {
        set ev [dict get $energy arc $ps $c0 $q]
        foreach o [ff_outputs] {
            if {[ff_out $o $q]} { set ev [expr {$ev + $c0 * 1e-12 * [ff_v $corner $o] ** 2}] }
        }
        lappend moving $ev
    }
    dict create arcs $arcs pin_power [dict create $clk $pp] \
        energy [list toggle [expr {[ff_mean $moving] + $fall}] idle [expr {[ff_mean [dict get $energy rise $ps]] + $fall}]]
}

proc char::ff_mean {l} { expr {[tcl::mathop::+ {*}$l] / double([llength $l])} }
# a nested table (idx1 -> idx2 -> value) with every value in FMT
proc char::ff_table {d fmt} { dict map {a row} $d { dict map {b v} $row { format $fmt $v } } }
