# A flip-flop (tests/remeasure.tcl), from its declaration's ff and
# complement: the clock, the next_state pin and the pins driven as its
# inverse (the data pins), outputs IQ and IQN.
#
# The states {C D Q} come from a history, one run per state: from an
# operating point with the clock low and the data at Q, the clock rises
# at tcap (capturing Q), falls at tfall unless the state's clock is high,
# the data moves to D at tdata, and at tstate, 5 ns after the clock fell,
# every node of the cell is recorded (the floating nodes of a clocked
# cell drift while the clock is low: CLK->Q grows by 1.6 % from 0.5 ns
# low to 10 ns, by 0.2 % from 5 ns to 10 ns; hold by 1.6 ps from 3.5 ns
# to 5 ns). Every measuring copy starts from its state's nodes (.ic) and
# its events begin at tready. All clock and data edges come from kit
# inverters tuned to the point's slew; the clock's rising and falling
# edges each from their own.
#   arcs (load the point's): CLK->every output, data opposite to Q;
#     internal energy of the edge: its energy less the mean passive
#     rising edge (data equal to Q, both values) less C * V^2 of each
#     output it raises, all on the first IQ output (rise_power when it
#     rises); the clock's passive rising and falling edges are its pin's.
#   references (load cons_load): CLK->outputs with the data settled
#     opposite to Q, under each clock driving cell.
#   behaviour, as measured: the clock's falling edge with the data
#     opposite to Q moves no output (a copy of its own), its rising edge
#     does (the arcs): rows clocked_on (rise), timing_type rising_edge
#     and timing_sense of every output (non_unate when it rose in one arc
#     and fell in the other); each output's level after the rising edge
#     for each data value (rows captured, the state of the data pins);
#     each output's voltage high and low in the first state it is
#     (rows rail).
#   setup: the data edge x before the clock; passes when every output
#     takes the new value, crossing 50 % within pushout times its
#     reference, and ends within glitch of its rail. hold: the larger of
#     hold_a (data settled opposite to Q, leaving x after the clock,
#     passes as setup does) and hold_b (data equal to Q, leaving x after
#     the clock: passes when no output moves by glitch of its supply),
#     hold_b run at hold_a's answer and bisected above it where it fails.
#     Each data pin's value from its own 50 % crossing to the clock's.
#   min_pulse_width: high, the clock rises and falls x later; low, from
#     the state with the clock high and the data opposite to Q, it falls
#     and rises x later; passes when the outputs take the data as for
#     setup, under the reference of the pulse's rising edge; the width
#     at the pin, 50 % to 50 %; the larger over both data values.
# Bisection by a fixed count of steps to res; a bracket that does not
# hold the answer grows, twice at most.

namespace eval rm {
    variable tcap 0.1e-9
    variable tfall 1.6e-9
    variable tdata 2.1e-9
    variable tstate 6.6e-9
    variable tready 0.1e-9
    # run after the last clock edge for a CLK->output (checked settled)
    variable tq 4e-9
    variable pushout 1.10
    variable glitch 0.10
    variable res 1e-12
    # pins by role: clock data comps q qn; states {C D Q} -> the nodes
    # (copy key ic); driving cells {PIN EDGE} -> C;
    # references {KEY V} -> output -> {delay transition}, KEY -> clock
    # delay from its driving cell's input, slew_EDGE -> the slew of the
    # clock's EDGE from the driving cell tuned for it
    variable ff {}
    variable states {}
    variable drv {}
    variable refs {}
}

proc rm::ff_roles {} {
    variable cell; variable ff
    set name [dict get $cell name]
    set attrs [lassign [dict get $cell ff] iq iqn]
    foreach k [dict keys $attrs] {
        if {$k ni {clocked_on next_state}} { fail "$name: ff $k is not re-measured by this bench" }
    }
    set clock [dict get $attrs clocked_on]; set data [dict get $attrs next_state]
    set comps {}
    dict for {p of} [dict get $cell complement] { if {$of eq $data} { lappend comps $p } }
    foreach p [pins I] {
        if {$p ni [concat $clock $data $comps]} { fail "$name: input $p is neither clock, next_state nor its complement" }
    }
    set q {}; set qn {}
    foreach o [pins O] {
        switch -- [string trim [dict get $cell func $o]] $iq { lappend q $o } $iqn { lappend qn $o } default {
            fail "$name: output $o is neither $iq nor $iqn"
        }
    }
    if {![llength $q]} { fail "$name: no output is $iq" }
    set ff [dict create clock $clock data $data comps $comps q $q qn $qn]
}
proc rm::role {r} { variable ff; dict get $ff $r }
proc rm::other {e} { expr {$e eq "rise" ? "fall" : "rise"} }
# level of output O when IQ is Q; of data pin P when next_state is D
proc rm::outl {o q} { expr {$o in [role q] ? $q : !$q} }
proc rm::datal {p d} { expr {$p in [role comps] ? !$d : $d} }
# output -> level when IQ is Q
proc rm::ff_outs {q} { set out {}; foreach o [pins O] { dict set out $o [outl $o $q] }; return $out }
proc rm::datapins {} { concat [role data] [role comps] }

# Copy in STATE {C D Q} (its nodes), then from tready CLOCK {KEY EVENTS}
# (KEY rise|fall: the clock's driving cell tuned for that edge) and DATA
# {E EVENTS} (E the next_state pin's edge the data's driving cells are
# tuned for); EVENTS {t level...}, levels 0|1 of the clock and of the
# next_state pin.
proc rm::ff_copy {corner state clock data load tend} {
    variable states
    lassign $state c d q
    set copy [ff_driven $corner $c [lindex $clock 0] [lindex $clock 1] $d [lindex $data 0] [lindex $data 1] $load $tend]
    dict set copy ic [dict get $states $state]
    return $copy
}
# A copy whose clock starts at C0 and moves through CEVENTS from its
# driving cell KEY, the data from D0 through DEVENTS from the cells tuned
# for the next_state pin's edge E
proc rm::ff_driven {corner c0 key cevents d0 e devents load tend} {
    variable drv
    set clk [role clock]
    set v [pinv $corner $clk]
    set in [dict create $clk [list drive [dict get $drv [list $clk $key]] [expr {$c0 * $v}] \
        [concat {*}[lmap {t l} $cevents { list $t [expr {$l * $v}] }]]]]
    foreach p [datapins] {
        set v [pinv $corner $p]
        set pe [expr {$p eq [role data] ? $e : [other $e]}]
        dict set in $p [list drive [dict get $drv [list $p $pe]] [expr {[datal $p $d0] * $v}] \
            [concat {*}[lmap {t l} $devents { list $t [expr {[datal $p $l] * $v}] }]]]
    }
    dict create inputs $in load $load tend $tend
}

# The states: every {C D Q} through its history (see the header)
proc rm::ff_states {dir corner netlist} {
    variable tcap; variable tfall; variable tdata; variable tstate; variable states; variable load
    set inner [inner_nodes $netlist]
    set keys {}; set copies {}
    foreach c {0 1} {
        foreach d {0 1} {
            foreach q {0 1} {
                set cp [ff_driven $corner 0 rise [concat $tcap 1 [expr {$c ? {} : [list $tfall 0]}]] \
                    $q rise [list $tdata $d] $load $tstate]
                lappend copies [dict set cp inner $inner]
                lappend keys [list $c $d $q]
            }
        }
    }
    set rails {}
    foreach r [simulate $dir state $corner $netlist $copies 50e-12] key $keys {
        lassign $r w k where
        set ic {}
        foreach o [pins O] {
            set v [pinv $corner $o]
            set x [at $w v([node $o $k]) $tstate]
            set l [outl $o [lindex $key 2]]
            if {abs($x - $l * $v) > 0.05 * $v} { fail "$where: $o at $x V, not in the state $key" }
            dict set ic pins $o $x
            set rk [list $o [expr {$l ? "high" : "low"}]]
            if {![dict exists $rails $rk]} { dict set rails $rk $x }
        }
        foreach n $inner { dict set ic inner $n [at $w v(x$k.$n) $tstate] }
        dict set states $key $ic
    }
    dict for {rk x} $rails { row rail [lindex $rk 0] - [lindex $rk 1] - $x V }
}

# The outputs of copy K hold state Q (within 10 %) at tready
proc rm::ff_ready {corner w k where q} {
    variable tready
    foreach o [pins O] {
        set v [pinv $corner $o]
        if {abs([at $w v([node $o $k]) $tready] - [outl $o $q] * $v) > 0.1 * $v} {
            fail "$where: $o not in the state Q=$q when the measurement starts"
        }
    }
}
# 50 % crossing of PIN's edge E after FROM, or an error
proc rm::ff_cross {corner w k where pin e from} {
    set t [cross $w v([node $pin $k]) [expr {[pinv $corner $pin] / 2}] $e $from]
    if {$t eq ""} { fail "$where: no $e edge of $pin after [num $from] s" }
    return $t
}
proc rm::ff_slew {corner w k where pin e from} {
    set s [slew $w v([node $pin $k]) [pinv $corner $pin] $e $from]
    if {$s eq ""} { fail "$where: no full $e edge of $pin after [num $from] s" }
    return $s
}
# every output of copy K within FRAC of its level when IQ is Q over [T0, T1]
proc rm::ff_held {corner w k q t0 t1 frac} {
    foreach o [pins O] {
        set v [pinv $corner $o]
        lassign [span $w v([node $o $k]) $t0 $t1] lo hi
        set l [expr {[outl $o $q] * $v}]
        if {abs($lo - $l) > $frac * $v || abs($hi - $l) > $frac * $v} { return 0 }
    }
    return 1
}

# Driving cells: the clock's rising and falling edges, each data pin's
# both edges (the other pins still), at the point's slew
proc rm::ff_tune {dir corner netlist} {
    variable drv; variable slew; variable load
    set clk [role clock]
    set edges {}
    foreach e {rise fall} {
        set in {}
        foreach p [datapins] { dict set in $p [list dc [expr {[datal $p 0] * [pinv $corner $p]}]] }
        set c0 [expr {$e eq "rise" ? 0 : [pinv $corner $clk]}]
        dict set in $clk [list drive 0 $c0 [list 0.1e-9 [expr {[pinv $corner $clk] - $c0}]]]
        dict set edges [list $clk $e] [list $clk $e [dict create inputs $in load $load tend 1.3e-9]]
        foreach p [datapins] {
            set in [dict create $clk {dc 0}]
            foreach o [datapins] { dict set in $o [list dc [expr {[datal $o 0] * [pinv $corner $o]}]] }
            set v [pinv $corner $p]
            set l0 [expr {$e eq "rise" ? 0 : $v}]
            dict set in $p [list drive 0 $l0 [list 0.1e-9 [expr {$v - $l0}]]]
            dict set edges [list $p $e] [list $p $e [dict create inputs $in load $load tend 1.3e-9]]
        }
    }
    set drv [tune $dir $corner $netlist $edges $slew]
}

# CLK->output of copy K after the clock edge E at tready capturing V:
# clock edge time, its slew, output -> {delay transition}
proc rm::ff_clkq {corner w k where v e} {
    variable tready
    set clk [role clock]
    set tc [ff_cross $corner $w $k $where $clk $e $tready]
    set sc [ff_slew $corner $w $k $where $clk $e $tready]
    set out {}
    foreach o [pins O] {
        set oe [expr {[outl $o $v] ? "rise" : "fall"}]
        dict set out $o [list [expr {[ff_cross $corner $w $k $where $o $oe $tc] - $tc}] [ff_slew $corner $w $k $where $o $oe $tc]]
    }
    list $tc $sc $out
}

# Arcs, clock pin energy, references
proc rm::ff_fixed {dir corner netlist} {
    variable tready; variable tq; variable load; variable cons_load; variable refs
    set tend [expr {$tready + $tq}]
    set what {}; set copies {}
    foreach v {0 1} {
        foreach kind {arc ref_rise ref_fall prise pfall nfall} {
            set key [expr {$kind in {ref_fall pfall nfall} ? "fall" : "rise"}]
            set c [expr {$kind in {pfall nfall}}]
            set st [list $c $v [expr {$kind in {prise pfall} ? $v : !$v}]]
            set l [expr {$kind in {ref_rise ref_fall} ? $cons_load : $load}]
            lappend copies [ff_copy $corner $st [list $key [list $tready [expr {!$c}]]] {rise {}} $l $tend]
            lappend what [list $kind $v $st]
        }
    }
    set arcs {}; set energy {}; set after {}
    foreach r [simulate $dir fixed $corner $netlist $copies 50e-12] wh $what {
        lassign $r w k where
        lassign $wh kind v st
        ff_ready $corner $w $k $where [lindex $st 2]
        if {$kind eq "nfall"} {
            if {![ff_held $corner $w $k [lindex $st 2] $tready $tend 0.02]} { fail "$where: an output moved on the clock's falling edge" }
            continue
        }
        set e [energy $w $k $corner $tready $tend]
        if {$kind in {prise pfall}} {
            if {![ff_held $corner $w $k $v $tready $tend 0.02]} { fail "$where: an output moved on a passive clock edge" }
            set ce [expr {$kind eq "prise" ? "rise" : "fall"}]
            set sc [ff_slew $corner $w $k $where [role clock] $ce $tready]
            dict lappend energy $kind [list $e $sc]
            dict set refs slew_$ce $sc
            continue
        }
        if {![ff_held $corner $w $k $v [expr {$tend - 0.3e-9}] $tend 0.02]} { fail "$where: the outputs have not settled by [num $tend] s" }
        lassign [ff_clkq $corner $w $k $where $v rise] tc sc out
        if {$kind eq "arc"} {
            dict set arcs $v [list $sc $out $e]
            foreach o [pins O] { dict set after $v $o [expr {[at $w v([node $o $k]) $tend] > [pinv $corner $o] / 2}] }
        } else {
            set key [string range $kind 4 end]
            dict set refs [list $key $v] $out
            dict set refs $key [expr {$tc - $tready}]
        }
    }
    set clk [role clock]
    behaviour $after
    foreach v {0 1} {
        lassign [dict get $arcs $v] sc out
        foreach o [pins O] {
            lassign [dict get $out $o] d tt
            set oe [expr {[outl $o $v] ? "rise" : "fall"}]
            row delay $o $clk $oe [point slew $sc load $load] [expr {$d * 1e9}] ns
            row transition $o $clk $oe [point slew $sc load $load] [expr {$tt * 1e9}] ns
        }
    }
    foreach kind {prise pfall} e {rise fall} {
        lassign [mean [dict get $energy $kind]] ev sv
        dict set passive $e $ev
        row internal_power $clk - $e [point slew $sv] [expr {$ev * 1e12}] pJ
    }
    set iq [lindex [role q] 0]
    foreach v {0 1} e {fall rise} {
        lassign [dict get $arcs $v] sc out en
        foreach o [pins O] {
            if {[outl $o $v]} { set en [expr {$en - $load * [pinv $corner $o] ** 2}] }
        }
        row internal_power $iq $clk $e [point slew $sc load $load] [expr {($en - [dict get $passive rise]) * 1e12}] pJ
    }
}
# Rows of what the clock's rising edge did: AFTER, data value (of the
# next_state pin) -> output -> level after it, each output having moved
# from the other level (ff_fixed's arcs, whose falling edges move none)
proc rm::behaviour {after} {
    set clk [role clock]
    row clocked_on $clk - - - rise -
    foreach v {0 1} {
        set data {}
        foreach p [datapins] { dict set data $p [datal $p $v] }
        foreach o [pins O] { row captured $o [when $data] - - [dict get $after $v $o] - }
    }
    foreach o [pins O] {
        set moves [lsort -unique [lmap v {0 1} { dict get $after $v $o }]]
        if {[llength $moves] != 2} { fail "[dict get $rm::cell name]: $o took the same level for both data values" }
        row timing_type $o $clk - - rising_edge -
        row timing_sense $o $clk - - non_unate -
    }
}
# element-wise mean of a list of equal lists of numbers
proc rm::mean {l} {
    set sum [lrepeat [llength [lindex $l 0]] 0.0]
    foreach x $l { set sum [lmap a $sum b $x { expr {$a + $b} }] }
    lmap a $sum { expr {$a / [llength $l]} }
}
