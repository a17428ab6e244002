# Setup, hold, minimum pulse width and the static entries of a flip-flop
# (tests/remeasure.tcl; definitions in ff.tcl), by bisection.

# Bisection of CASES, dicts: lo hi (x; a case fails at lo, passes at hi),
# grow (how often its bracket may still grow), build (prefix: x case ->
# copy), judge (prefix: w k where copy case -> dict pass ...), and failed
# 1 when lo is known to fail. Each step runs every unfinished case at the
# middle of its bracket, all together, for a fixed count of steps that
# takes the bracket to res; a case that never failed (passed) has its
# answer below (above): its bracket doubles on that side and it goes on.
# Returns the cases with hi and result, the judge's dict of the run at hi.
proc rm::bisect {dir tag corner netlist cases} {
    set cases [lmap c $cases {
        set w [expr {[dict get $c hi] - [dict get $c lo]}]
        dict merge {passed 0 failed 0 result {}} $c [dict create width $w left [steps $w]]
    }]
    for {set step 0} 1 {incr step} {
        set active {}; set copies {}
        set i 0
        foreach c $cases {
            if {[dict get $c left]} {
                set x [expr {([dict get $c lo] + [dict get $c hi]) / 2.0}]
                lappend active [list $i $x]
                lappend copies [{*}[dict get $c build] $x $c]
            }
            incr i
        }
        if {![llength $active]} break
        foreach r [simulate $dir $tag$step $corner $netlist $copies 50e-12] a $active cp $copies {
            lassign $r w k where
            lassign $a i x
            set c [lindex $cases $i]
            set j [{*}[dict get $c judge] $w $k $where $cp $c]
            dict incr c left -1
            if {[dict get $j pass]} {
                dict set c hi $x; dict set c passed 1; dict set c result $j
            } else {
                dict set c lo $x; dict set c failed 1
            }
            if {![dict get $c left] && !([dict get $c passed] && [dict get $c failed])} {
                if {[dict get $c grow] <= 0} {
                    fail "$where: [dict get $c what] [expr {[dict get $c passed] ? "below" : "above"}] its bracket"
                }
                set w [expr {2 * [dict get $c width]}]
                if {[dict get $c passed]} { dict set c lo [expr {[dict get $c hi] - $w}] } else { dict set c hi [expr {[dict get $c lo] + $w}] }
                dict set c width $w
                dict set c left [steps $w]
                dict incr c grow -1
            }
            lset cases $i $c
        }
    }
    return $cases
}
# steps that take a bracket of width W to res
proc rm::steps {w} {
    variable res
    expr {max(1, int(ceil(log($w / $res) / log(2))))}
}

# the time the outputs may take after the clock when they capture V under
# the clock's driving cell KEY, and the run until they have settled
proc rm::deadline {key v} {
    variable refs; variable pushout
    set d 0
    dict for {o r} [dict get $refs [list $key $v]] { set d [expr {max($d, $pushout * [lindex $r 0])}] }
    return $d
}
proc rm::settle {key v} {
    variable refs
    set d 0
    dict for {o r} [dict get $refs [list $key $v]] { set d [expr {max($d, 2 * [lindex $r 1])}] }
    expr {$d + 0.2e-9}
}
# every output of copy K takes V after the clock's 50 % crossing TC, each
# within pushout times its reference, and ends within glitch of its rail
proc rm::captured {corner w k key v tc tend} {
    variable refs; variable pushout; variable glitch
    foreach o [pins O] {
        set vo [pinv $corner $o]
        set f [outl $o $v]
        set t [cross $w v([node $o $k]) [expr {$vo / 2}] [expr {$f ? "rise" : "fall"}] $tc]
        lassign [span $w v([node $o $k]) [expr {$tend - 0.1e-9}] $tend] lo hi
        if {$t eq "" || $t - $tc > $pushout * [lindex [dict get $refs [list $key $v] $o] 0]
            || abs($lo - $f * $vo) > $glitch * $vo || abs($hi - $f * $vo) > $glitch * $vo} { return 0 }
    }
    return 1
}

# --- setup and hold: case {what kind e}, kind setup|hold_a|hold_b, e the
# next_state pin's edge; x the data's driving-cell input before (setup)
# or after (hold) the clock's
proc rm::cons_copy {corner x case} {
    variable tready; variable refs; variable cons_load
    dict with case {}
    set ev [expr {$e eq "rise"}]
    if {$kind eq "setup"} {
        set tc [expr {$tready + max(0, $x)}]; set td [expr {$tc - $x}]
    } else {
        set tc [expr {$tready + max(0, -$x)}]; set td [expr {$tc + $x}]
    }
    set vcap [expr {$kind eq "setup" ? $ev : !$ev}]
    set st [list 0 [expr {!$ev}] [expr {$kind eq "hold_a" ? $ev : !$ev}]]
    set tend [expr {max($tc + [dict get $refs rise] + [deadline rise $vcap] + [settle rise $vcap], $td + 1.2e-9)}]
    dict merge [ff_copy $corner $st [list rise [list $tc 1]] [list $e [list $td $ev]] $cons_load $tend] \
        [dict create tc $tc td $td vcap $vcap q [lindex $st 2]]
}
proc rm::cons_judge {corner w k where copy case} {
    variable tready; variable glitch
    dict with copy {}
    set kind [dict get $case kind]; set e [dict get $case e]
    set clk [role clock]
    set tcm [ff_cross $corner $w $k $where $clk rise $tc]
    set r [dict create slews [dict create $clk [ff_slew $corner $w $k $where $clk rise $tc]]]
    foreach p [datapins] {
        set pe [expr {$p eq [role data] ? $e : [other $e]}]
        set tp [ff_cross $corner $w $k $where $p $pe $td]
        dict set r value $p [expr {$kind eq "setup" ? $tcm - $tp : $tp - $tcm}]
        dict set r slews $p [ff_slew $corner $w $k $where $p $pe $td]
    }
    if {$kind eq "hold_b"} {
        dict set r pass [ff_held $corner $w $k $q $tready $tend $glitch]
    } else {
        dict set r pass [captured $corner $w $k rise $vcap $tcm $tend]
    }
    return $r
}

# --- minimum pulse width: case {what kind v}, kind high|low; x the width
# of the clock's driving-cell input pulse. A narrow pulse need not reach
# 20 % of its swing: its slew is its driving cell's full edge's.
proc rm::mpw_copy {corner x case} {
    variable tready; variable refs; variable cons_load
    dict with case {}
    set key [expr {$kind eq "high" ? "rise" : "fall"}]
    set c [expr {$kind eq "low"}]
    set tend [expr {$tready + $x + [dict get $refs $key] + [deadline $key $v] + [settle $key $v]}]
    dict merge [ff_copy $corner [list $c $v [expr {!$v}]] [list $key [list $tready [expr {!$c}] [expr {$tready + $x}] $c]] \
        {rise {}} $cons_load $tend] [dict create key $key]
}
proc rm::mpw_judge {corner w k where copy case} {
    variable tready; variable refs
    dict with copy {}
    set clk [role clock]
    set vc [pinv $corner $clk]
    set lead [expr {[dict get $case kind] eq "high" ? "rise" : "fall"}]
    set t1 [cross $w v([node $clk $k]) [expr {$vc / 2}] $lead $tready]
    if {$t1 eq ""} { return {pass 0} }
    set t2 [cross $w v([node $clk $k]) [expr {$vc / 2}] [other $lead] $t1]
    if {$t2 eq ""} { return {pass 0} }
    set tc [expr {$lead eq "rise" ? $t1 : $t2}]
    dict create pass [captured $corner $w $k $key [dict get $case v] $tc $tend] \
        value [dict create $clk [expr {$t2 - $t1}]] slews [dict create $clk [dict get $refs slew_$key]]
}

# per pin the larger value of two judge dicts, with its run's slews
proc rm::larger {a b} {
    set out $a
    dict for {p v} [dict get $b value] {
        if {$v > [dict get $a value $p]} {
            dict set out value $p $v
            foreach s [dict keys [dict get $b slews]] { dict set out slews $s [dict get $b slews $s] }
        }
    }
    return $out
}

# Bisect CASES (decks TAG...), then run each hold_a answer as hold_b and
# each pulse width's answer with the other data value, bisected above it
# where that fails: dict key -> the larger result of each key
proc rm::cons_results {dir tag corner netlist cases} {
    set first [bisect $dir $tag $corner $netlist $cases]
    # hold_b at hold_a's answer, the other data value at the pulse's;
    # bisected above it where it fails there
    set checks {}
    foreach c $first {
        switch [dict get $c kind] {
            setup continue
            hold_a { set c [dict merge $c {kind hold_b}]; dict append c what " (hold_b)" }
            default { set c [dict merge $c {v 0}]; dict append c what " (data 0)" }
        }
        set x [dict get $c hi]
        lappend checks [dict merge $c [dict create lo $x hi [expr {$x + 16e-12}] grow 7 passed 0 failed 0 result {}]]
    }
    set copies [lmap c $checks { {*}[dict get $c build] [dict get $c lo] $c }]
    set again {}; set second {}
    foreach r [simulate $dir ${tag}_check $corner $netlist $copies 50e-12] c $checks cp $copies {
        lassign $r w k where
        set j [{*}[dict get $c judge] $w $k $where $cp $c]
        if {[dict get $j pass]} { lappend second [dict set c result $j] } else { lappend again [dict set c failed 1] }
    }
    lappend second {*}[bisect $dir ${tag}_again $corner $netlist $again]
    set res {}
    foreach c [concat $first $second] {
        set k [dict get $c key]
        set j [dict get $c result]
        dict set res $k [expr {[dict exists $res $k] ? [larger [dict get $res $k] $j] : $j}]
    }
    return $res
}

# The setup and hold_a cases of both data edges, bracketed by the
# largest CLK->output reference either way
proc rm::setup_hold_cases {corner} {
    variable refs
    set top 0
    foreach v {0 1} { dict for {o r} [dict get $refs [list rise $v]] { set top [expr {max($top, [lindex $r 0])}] } }
    set cases {}
    foreach e {rise fall} {
        foreach kind {setup hold_a} {
            lappend cases [dict create what "$kind $e" key [list [lindex [split $kind _] 0] $e] kind $kind e $e \
                lo [expr {-$top}] hi $top grow 2 build [list rm::cons_copy $corner] judge [list rm::cons_judge $corner]]
        }
    }
    return $cases
}

proc rm::ff_cons {dir corner netlist} {
    variable refs
    set clk [role clock]
    set cases [setup_hold_cases $corner]
    foreach kind {high low} key {rise fall} {
        set t 0
        dict for {o r} [dict get $refs [list $key 1]] { set t [expr {max($t, 2 * [lindex $r 0])}] }
        lappend cases [dict create what "min_pulse_width $kind" key [list mpw $key] kind $kind v 1 lo 0 hi $t grow 2 \
            build [list rm::mpw_copy $corner] judge [list rm::mpw_judge $corner]]
    }
    set res [cons_results $dir cons $corner $netlist $cases]
    foreach e {rise fall} {
        foreach kind {setup hold} {
            set j [dict get $res [list $kind $e]]
            foreach p [datapins] {
                set pe [expr {$p eq [role data] ? $e : [other $e]}]
                row ${kind}_rising $p $clk $pe [point data [dict get $j slews $p] clock [dict get $j slews $clk]] \
                    [expr {[dict get $j value $p] * 1e9}] ns
            }
        }
        set j [dict get $res [list mpw $e]]
        row min_pulse_width $clk $clk $e [point clock [dict get $j slews $clk]] [expr {[dict get $j value $clk] * 1e9}] ns
    }
}

# Leakage of every state {C D Q}; capacitance of the clock (the data equal
# to Q) and of each data pin (the clock low and high, the other data pins
# low), each after its history (ff.tcl), from ideal sources
proc rm::ff_static {dir corner netlist} {
    variable tcap; variable tfall; variable tdata
    set clk [role clock]
    set vc [pinv $corner $clk]
    set leaks {}
    foreach c {0 1} {
        foreach d {0 1} {
            foreach q {0 1} {
                set in [dict create $clk [list wave 0 [concat $tcap $vc [expr {$c ? {} : [list $tfall 0]}]]]]
                set full [dict create $clk $c]
                foreach p [datapins] {
                    set v [pinv $corner $p]
                    dict set in $p [list wave [expr {[datal $p $q] * $v}] [list $tdata [expr {[datal $p $d] * $v}]]]
                    dict set full $p [datal $p $d]
                }
                lappend leaks [list [when [dict merge $full [ff_outs $q]]] $in [ff_outs $q]]
            }
        }
    }
    set caps {}
    set in [dict create $clk [list wave 0 [list $tcap $vc $tfall 0]]]
    foreach p [datapins] { dict set in $p [list dc [expr {[datal $p 1] * [pinv $corner $p]}]] }
    lappend caps [list $clk $in [ff_outs 1]]
    foreach p [datapins] {
        foreach c {0 1} {
            set in [dict create $clk [list wave 0 [concat $tcap $vc [expr {$c ? {} : [list $tfall 0]}]]]]
            foreach o [datapins] { dict set in $o [list wave [expr {[datal $o 0] * [pinv $corner $o]}] [list $tdata 0]] }
            lappend caps [list $p $in [ff_outs 0]]
        }
    }
    static $dir $corner $netlist $leaks $caps
}

proc rm::ff {dir corner netlist} {
    ff_roles
    foreach step {ff_tune ff_states ff_fixed ff_cons ff_static} { timed $step $dir $corner $netlist }
}
