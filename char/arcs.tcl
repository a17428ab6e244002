# CLK->Q and CLK->QN tables and the energy of each clock edge.
#
# One copy per (CLK slew, load), Q and QN both loaded with the load (the
# inverters that drive them keep each output's delay nearly independent of
# the other's load, and it halves the runs). Full-swing data (INN = !INP, the
# digital use) settles a fifth of a period before each rising CLK edge:
#   cycle 0 D=1 (sets the state), 1 D=1 (Q stays 1), 2 D=0 (Q falls),
#   3 D=0 (Q stays 0), 4 D=1 (Q rises).
# Energy of an edge: from the copy's own supply, from just before the
# driving cell's input edge to just before the next edge (or data change).
#   CLK pin, rise: the rising edges that leave Q as it is (cycles 1, 3);
#   CLK pin, fall: every falling edge (the outputs never move on it);
#   Q arc: the energy of the rising edge that moves the outputs, less the
#   CLK pin's and less C*V^2 for the load the edge charges (Q's when Q
#   rises, QN's when Q falls). QN carries no internal power:
#   Q's arc holds the whole decision, so nothing is counted twice.
# Returns a dict of tables (ns, pJ) and figures.

proc char::arcs {dir corner netlist caps} {
    variable slews; variable loads; variable period
    set vdd [dict get $corner vdd]
    set data {1 1 0 0 1}
    set n [llength $data]
    set clk_edges {}; set d_edges {}
    for {set k 0} {$k < $n} {incr k} {
        set tr [expr {1e-9 + $k * $period}]
        lappend clk_edges $tr $vdd [expr {$tr + $period / 2}] 0
        if {$k > 0} { lappend d_edges [expr {$tr - $period / 5}] [expr {[lindex $data $k] * $vdd}] }
    }
    set d0 [expr {[lindex $data 0] * $vdd}]
    set nd_edges {}
    foreach {t v} $d_edges { lappend nd_edges $t [expr {$vdd - $v}] }
    set tstop [expr {1e-9 + $n * $period}]

    # two decks, run side by side
    set names {arcs0 arcs1}
    foreach name $names { set body($name) {}; set probes($name) {} }
    set copies {}; set i 0
    foreach s $slews {
        foreach c $loads {
            set name [lindex $names [expr {$i % 2}]]
            set cl [expr {$c * 1e-12}]
            lappend body($name) [copy $i $vdd [list ideal $d0 $d_edges] [list ideal [expr {$vdd - $d0}] $nd_edges] \
                [list driver 0 $clk_edges [dict get $caps [list clk $s]]] $cl $cl]
            lappend probes($name) v(clk$i) v(q$i) v(qn$i) i(vd$i)
            lappend copies [list $name $i $s $c]
            incr i
        }
    }
    foreach name $names {
        bench::deck $dir $name $corner $netlist [join $body($name) \n] $tstop $probes($name)
    }
    set waves [bench::run $dir $names]

    set r {}
    foreach cp $copies {
        lassign $cp name i s c
        set w [dict get $waves $name]
        set where "[file join $dir $name.sp] copy $i"
        # edge times and energies per cycle
        for {set k 0} {$k < $n} {incr k} {
            set tr [expr {1e-9 + $k * $period}]
            set tc($k) [bench::cross $w v(clk$i) [expr {$vdd / 2}] rise [expr {$tr - 0.1e-9}]]
            set tf($k) [expr {$tr + $period / 2}]
            if {$tc($k) eq "" || $tc($k) > $tf($k)} { bench::fail "$where: no rising CLK in cycle $k" }
            set t0 [expr {$tr - 0.2e-9}]; set t1 [expr {$tf($k) - 0.2e-9}]
            set t2 [expr {$tr + $period - $period / 5 - 0.05e-9}]
            # the outputs must have settled (2 %) inside the rising edge's window
            foreach out {q qn} {
                lassign [bench::range $w v($out$i) [expr {$t1 - 20e-12}] $t1] v
                if {$v > 0.02 * $vdd && $v < 0.98 * $vdd} {
                    bench::fail "$where: $out still moving at the end of cycle $k's energy window"
                }
            }
            set er($k) [energy $w $i $vdd $t0 $t1]
            set ef($k) [energy $w $i $vdd $t1 $t2]
        }
        set sm [bench::slew $w v(clk$i) $vdd rise [expr {$tc(2) - $period / 4}]]
        if {abs($sm / ($s * 1e-9) - 1) > 0.03} {
            bench::fail "$where: CLK slew [expr {$sm * 1e9}] ns, index $s ns"
        }
        # output edges: Q rises in cycle 4 and falls in cycle 2, QN the
        # other way round; each must have held its value before the edge
        foreach out {q qn} {
            foreach k {4 2} qd {rise fall} {
                set d [expr {$out eq "q" ? $qd : ($qd eq "rise" ? "fall" : "rise")}]
                set t [bench::cross $w v($out$i) [expr {$vdd / 2}] $d $tc($k)]
                set tt [bench::slew $w v($out$i) $vdd $d [expr {$tc($k) - 0.05e-9}]]
                if {$t eq "" || $t > $tf($k) || $tt eq ""} { bench::fail "$where: $out does not $d in cycle $k" }
                lassign [bench::range $w v($out$i) [expr {$tc($k) - $period / 2}] $tc($k)] lo hi
                if {($d eq "rise" && $hi > 0.05 * $vdd) || ($d eq "fall" && $lo < 0.95 * $vdd)} {
                    bench::fail "$where: $out not held before cycle $k"
                }
                dict set r $out cell_$d $s $c [expr {($t - $tc($k)) * 1e9}]
                dict set r $out ${d}_transition $s $c [expr {$tt * 1e9}]
            }
        }
        foreach k {1 2 3 4} { dict set r energy $s $c $k [list $er($k) $ef($k)] }
    }

    # energies (pJ); passive CLK edges from the smallest-load copy
    set c0 [lindex $loads 0]
    foreach s $slews {
        set e [dict get $r energy $s $c0]
        lassign [dict get $e 1] r1 f1; lassign [dict get $e 3] r3 f3
        lassign [dict get $e 2] r2 f2; lassign [dict get $e 4] r4 f4
        set pr [expr {($r1 + $r3) / 2}]
        dict set r clk_power rise $s [expr {$pr * 1e12}]
        dict set r clk_power fall $s [expr {($f1 + $f2 + $f3 + $f4) / 4 * 1e12}]
        dict set r cycle_toggle $s [expr {($r2 + $f2 + $r4 + $f4) / 2 * 1e12}]
        dict set r cycle_idle $s [expr {($r1 + $f1 + $r3 + $f3) / 2 * 1e12}]
        foreach c $loads {
            set e [dict get $r energy $s $c]
            set cl [expr {$c * 1e-12}]
            dict set r q_power rise $s $c [expr {([lindex [dict get $e 4] 0] - $pr - $cl * $vdd * $vdd) * 1e12}]
            dict set r q_power fall $s $c [expr {([lindex [dict get $e 2] 0] - $pr - $cl * $vdd * $vdd) * 1e12}]
        }
    }
    dict unset r energy
    return $r
}
