# Setup, hold and minimum pulse width of a flip-flop (char/ff.tcl), by
# bisection, at the tables' points and, for the guard band, between them
# (which tests/constraint_interp.tcl reads).
#
# Every copy starts in a state (ff_states), the clock low, and sees one
# rising clock edge from its driving cell, the outputs loaded with
# cons_load; a data edge is the next_state pin and its complements
# switching together, each from its own driving cell, their inputs
# stepped at the same instant. Constraints are timed from each data pin's
# own 50 % crossing to the clock's.
#   reference: the data settled (since the state) at the value opposite to
#     the stored one: CLK->output of every output.
#   setup: the data edge arrives x before the clock edge; passes when every
#     output takes the new value with CLK->output at most pushout times its
#     reference (same clock slew and load) and ends within glitch of its
#     rail.
#   hold_a: the data is settled at the value opposite to the stored one and
#     leaves x after the clock edge; passes as setup does.
#   hold_b: the data is settled at the stored value and leaves x after the
#     clock edge; passes when no output moves by glitch of its supply.
#   hold is the larger of hold_a and hold_b: hold_b is run once at the
#     hold_a answer, and bisected only where it fails there.
# The bisection's runs stop once the outputs are due and the data pins
# have crossed 50 %, but for the last, which goes on until the clock and
# data edges are complete: their slews must be the index's.

namespace eval char {
    variable pushout 1.10
    variable glitch 0.10
    # bisection resolution (s)
    variable cons_res 1e-12
    # load on every output (pF): the second index point
    variable cons_load [lindex $loads 1]
    # half width of a bracket around a near answer (s): the other data
    # edge's, the other captured value's
    variable near 16e-12
    # clock references: {KEY V} -> output -> {delay transition} (s), KEY
    # the clock's driving cell, V the captured value; and KEY -> delay
    # from the driving cell's input to the clock's rising 50 % crossing
    variable refs {}
    variable ref_clock {}
}

# Measure the references of clock driving cells KEYS (their rising edge:
# for a cell tuned for falling edges, a low pulse's trailing edge), both
# captured values. LONG (s) is a bound of CLK->output plus settling, which
# the runs check.
proc char::ff_refs {dir corner netlist keys long} {
    variable tmin; variable cons_load; variable refs; variable ref_clock; variable settle
    set items {}
    foreach key $keys {
        foreach v {0 1} {
            lappend items [dict create state [list 0 $v [expr {!$v}]] load [expr {$cons_load * 1e-12}] \
                tend [expr {$tmin + 2 * [ff_delay $key] + $long}] \
                clock [list driver [list $tmin 1] [ff_cap $key]] data {ideal {}} ckey $key]
        }
    }
    foreach r [ff_run $dir ref $corner $netlist $items] it $items {
        lassign $r w i where
        lassign [dict get $it state] - v
        set key [dict get $it ckey]
        ff_check_start $corner $w $i $where [dict get $it state]
        lassign $key clk e s
        if {$e eq "rise"} {
            set tc [ff_clock_edge $corner $w $i $where rise $tmin $s]
        } else {
            set tc [ff_cross $corner $w $i $where $clk rise $tmin]
        }
        ff_held $corner $w $i $where $v [expr {[dict get $it tend] - 10e-12}] [dict get $it tend] $settle
        dict set ref_clock $key [expr {$tc - $tmin}]
        foreach o [ff_outputs] {
            set e [expr {[ff_out $o $v] ? "rise" : "fall"}]
            set t [ff_cross $corner $w $i $where $o $e $tmin]
            set tt [ff_slew $corner $w $i $where $o $e $tmin]
            dict set refs [list $key $v] $o [list [expr {$t - $tc}] $tt]
        }
    }
}

# The reference of clock key KEY and captured value V: output -> {delay tt}
proc char::ff_ref {key v} {
    variable refs
    if {![dict exists $refs [list $key $v]]} { bench::fail "no CLK->output reference for $key, value $v" }
    dict get $refs [list $key $v]
}
# the time the outputs may take after the clock edge under KEY, V; and
# the time then to reach their rails
proc char::ff_deadline {key v} {
    variable pushout
    set d 0
    dict for {o r} [ff_ref $key $v] { set d [expr {max($d, $pushout * [lindex $r 0])}] }
    return $d
}
proc char::ff_settle {key v} {
    set d 0
    dict for {o r} [ff_ref $key $v] { set d [expr {max($d, [lindex $r 1])}] }
    expr {0.05e-9 + $d}
}

# Outputs of copy I after a clock edge at TC that captures V under clock
# KEY: pass (1) when each crosses 50 % toward its new value by the
# deadline and is within glitch of its rail at TEND.
proc char::ff_captured {corner w i key v tc tend} {
    variable pushout; variable glitch
    set ref [ff_ref $key $v]
    foreach o [ff_outputs] {
        set vo [ff_v $corner $o]
        set f [ff_out $o $v]
        set t [bench::cross $w v([node $o $i]) [expr {$vo / 2}] [expr {$f ? "rise" : "fall"}] $tc]
        lassign [bench::range $w v([node $o $i]) [expr {$tend - 10e-12}] $tend] lo hi
        if {$t eq "" || $t - $tc > $pushout * [lindex [dict get $ref $o] 0]
                || abs($lo - $f * $vo) > $glitch * $vo || abs($hi - $f * $vo) > $glitch * $vo} {
            return 0
        }
    }
    return 1
}

# --- setup and hold
# A case: kind setup|hold_a|hold_b, e the next_state pin's edge (rise|fall),
# sd data slew, sc clock slew (ns, tuned keys), lo hi expand (ff_bisect);
# on its last step (last 1), the run watches the clock and data edges to
# their end, for their slews.

# Item of CASE at X.
proc char::ff_cons_item {x case} {
    variable tmin; variable cons_load
    dict with case {}
    set ev [expr {$e eq "rise"}]
    set keys [ff_data_keys $e $sd]
    set dd [ff_delay [dict get $keys [ff_pin data]]]
    set ckey [list [ff_pin clock] rise $sc]
    set dc [ff_delay $ckey]
    # the data pin's 50 % crossing relative to the clock's
    set rel [expr {$kind eq "setup" ? -$x : $x}]
    set tc [expr {$tmin + max($dc, $dd - $rel)}]
    set td [expr {$tc + $rel}]
    set q0 [expr {$kind eq "hold_a" ? $ev : !$ev}]
    set vcap [expr {$kind eq "setup" ? $ev : !$ev}]
    # the last data pin's 50 % crossing
    set tdl [expr {$td - $dd + [tcl::mathfunc::max {*}[lmap k [dict values $keys] { ff_delay $k }]]}]
    set tend [expr {max($tc + [ff_deadline $ckey $vcap] + [ff_settle $ckey $vcap], $tdl + 0.1e-9)}]
    if {[ff_last $case]} {
        set tend [expr {max($tend, $tdl + 0.7 * $sd * 1e-9 + 0.1e-9, $tc + 0.7 * $sc * 1e-9 + 0.1e-9)}]
    }
    dict create state [list 0 [expr {!$ev}] $q0] load [expr {$cons_load * 1e-12}] tend $tend \
        clock [list driver [list [expr {$tc - $dc}] 1] [ff_cap $ckey]] \
        data [list driver [list [expr {$td - $dd}] $ev] [ff_data_caps $keys]] \
        tc $tc td $td vcap $vcap ckey $ckey
}

proc char::ff_last {case} { expr {[dict exists $case last] && [dict get $case last]} }

# Pass or fail of a case's run: dict pass, value (pin -> constraint, s,
# from each data pin's own crossing) and, on the last step, slews (pin ->
# s, the clock's too).
proc char::ff_cons_judge {corner w i where item case} {
    variable glitch
    dict with item {}
    set kind [dict get $case kind]
    ff_check_start $corner $w $i $where $state
    set clk [ff_pin clock]
    set t0 [expr {$tc - [ff_delay $ckey]}]
    set tcm [ff_cross $corner $w $i $where $clk rise $t0]
    set full [ff_last $case]
    set r [dict create slews {}]
    if {$full} { dict set r slews $clk [ff_slew $corner $w $i $where $clk rise $t0] }
    dict for {p key} [ff_data_keys [dict get $case e] [dict get $case sd]] {
        set pe [lindex $key 1]
        set from [expr {$td - [ff_delay $key]}]
        set tp [ff_cross $corner $w $i $where $p $pe $from]
        dict set r value $p [expr {$kind eq "setup" ? $tcm - $tp : $tp - $tcm}]
        if {$full} { dict set r slews $p [ff_slew $corner $w $i $where $p $pe $from] }
    }
    if {$kind ne "hold_b"} {
        dict set r pass [ff_captured $corner $w $i $ckey $vcap $tcm $tend]
        return $r
    }
    dict set r pass 1
    foreach o [ff_outputs] {
        set v [ff_v $corner $o]
        set f [ff_out $o $vcap]
        lassign [bench::range $w v([node $o $i]) 0 $tend] lo hi
        if {abs($lo - $f * $v) > $glitch * $v || abs($hi - $f * $v) > $glitch * $v} { dict set r pass 0 }
    }
    return $r
}

# Setup and hold at the points PTS ({SD SC}, ns: slews with tuned driving
# cells and references), for both edges of the data. BRACKET: command
# prefix called with kind (setup|hold) e sd sc, returning {lo hi} (s);
# a bracket grows at most EXPAND times. PAIR 1: only the rising data edge
# has BRACKET, the falling edge's is near the rising edge's answer, its
# driving cell's input at the same instant: it holds the answer when the
# constraint follows the data's driving-cell input (as it does for a pin
# and its complement switching together), and grows where it does not.
# Returns dict {kind e sd sc} -> dict status ok|below|above and, unless
# above, value (pin -> s, of hold the largest of the hold runs) and
# slews (pin -> s).
proc char::ff_setup_hold {dir corner netlist pts bracket expand pair} {
    variable cons_res; variable near
    set judge [list char::ff_cons_judge $corner]
    set cases {}
    foreach pt $pts {
        lassign $pt sd sc
        foreach kind {setup hold_a} {
            foreach e [expr {$pair ? "rise" : {rise fall}}] {
                lassign [{*}$bracket [lindex [split $kind _] 0] $e $sd $sc] lo hi
                lappend cases [dict create kind $kind e $e sd $sd sc $sc lo $lo hi $hi expand $expand]
            }
        }
    }
    set done [ff_bisect $dir cons $corner $netlist $cases $cons_res char::ff_cons_item $judge]
    if {$pair} {
        set cases {}
        foreach c $done {
            dict with c {}
            if {$status ne "ok"} {
                lassign [{*}$bracket [lindex [split $kind _] 0] fall $sd $sc] lo hi
                lappend cases [dict create kind $kind e fall sd $sd sc $sc lo $lo hi $hi expand $expand]
                continue
            }
            # the falling edge's x with its driving cell's input where the
            # rising edge's was
            set dr [ff_delay [list [ff_pin data] rise $sd]]
            set df [ff_delay [list [ff_pin data] fall $sd]]
            set x [expr {$hi + ($kind eq "setup" ? $dr - $df : $df - $dr)}]
            lappend cases [dict create kind $kind e fall sd $sd sc $sc lo [expr {$x - $near}] hi [expr {$x + $near}] \
                expand [ff_near_expand $expand]]
        }
        lappend done {*}[ff_bisect $dir consf $corner $netlist $cases $cons_res char::ff_cons_item $judge]
    }
    set out {}; set checks {}
    foreach c $done {
        dict with c {}
        set key [list [lindex [split $kind _] 0] $e $sd $sc]
        dict set out $key [dict create status $status slews [dict get $final slews]]
        if {$status eq "above"} continue
        dict set out $key value [dict get $result value]
        if {$kind eq "hold_a"} { lappend checks [dict create kind hold_b e $e sd $sd sc $sc x $hi] }
    }
    # hold_b once at each hold_a answer, and bisected just above it where
    # it fails there
    set items [lmap c $checks { ff_cons_item [dict get $c x] $c }]
    set again {}
    foreach r [ff_run $dir holdb $corner $netlist $items] it $items c $checks {
        lassign $r w i where
        set j [ff_cons_judge $corner $w $i $where $it $c]
        set key [list hold [dict get $c e] [dict get $c sd] [dict get $c sc]]
        if {[dict get $j pass]} {
            dict set out $key value [ff_max [dict get $out $key value] [dict get $j value]]
        } else {
            set x [dict get $c x]
            lappend again [dict merge $c [dict create lo $x hi [expr {$x + $near}] expand [ff_near_expand $expand]]]
        }
    }
    foreach c [ff_bisect $dir holdb_ $corner $netlist $again $cons_res char::ff_cons_item $judge] {
        dict with c {}
        set key [list hold $e $sd $sc]
        if {$status eq "above"} { dict set out $key status above; continue }
        dict set out $key status ok
        dict set out $key value [ff_max [dict get $out $key value] [dict get $result value]]
        dict set out $key slews [dict get $final slews]
    }
    # the edges of the answers must have the index slews
    dict for {key r} $out {
        if {[dict get $r status] eq "above"} continue
        lassign $key kind e sd sc
        dict for {p s} [dict get $r slews] {
            set want [expr {$p eq [ff_pin clock] ? $sc : $sd}]
            if {abs($s / ($want * 1e-9) - 1) > 0.03} {
                bench::fail "$dir: $kind $e at data slew $sd, clock slew $sc: $p slew [bench::ps $s] ps, index $want ns"
            }
        }
    }
    return $out
}

# growths of a near bracket: as many more as take it to 2 ns, unless
# brackets may not grow at all
proc char::ff_near_expand {expand} {
    variable near
    expr {$expand ? $expand + [ff_steps 2e-9 $near] : 0}
}

# per pin, the larger of two dicts pin -> value
proc char::ff_max {a b} { dict map {p v} $a { expr {max($v, [dict get $b $p])} } }

# --- minimum pulse width
# A case: kind high|low, v the captured value, sc clock slew (ns), lo hi
# expand (ff_bisect), x the driving cell's input pulse width (s).
#   high: the clock rises and falls again x later (its driving cell tuned
#     for rising edges), the data settled at v, opposite to the stored
#     value: passes when the outputs take v as for a setup case.
#   low: the clock is high (the state after a capture), falls and rises
#     again x later (its driving cell tuned for falling edges), the data
#     settled at v, opposite to the stored value: passes when the rising
#     edge makes the outputs take v as for a setup case (under the
#     reference of that driving cell's rising edge).
# The pulse's leading edge has the index slew; its width is measured at
# the pin, 50 % to 50 %. A pulse that does not reach 50 % fails.

proc char::ff_mpw_item {x case} {
    variable tmin; variable cons_load; variable ref_clock
    dict with case {}
    set clk [ff_pin clock]
    if {$kind eq "high"} {
        set key [list $clk rise $sc]
        # the falling edge's 50 % crossing, about
        set tr [expr {$tmin + $x + [ff_delay $key]}]
        set tend [expr {max($tmin + [ff_delay $key] + [ff_deadline $key $v], $tr) + [ff_settle $key $v]}]
        set state [list 0 $v [expr {!$v}]]
        set edges [list $tmin 1 [expr {$tmin + $x}] 0]
    } else {
        set key [list $clk fall $sc]
        set tr [expr {$tmin + $x + [dict get $ref_clock $key]}]
        set tend [expr {$tr + [ff_deadline $key $v] + [ff_settle $key $v]}]
        set state [list 1 $v [expr {!$v}]]
        set edges [list $tmin 0 [expr {$tmin + $x}] 1]
    }
    dict create state $state load [expr {$cons_load * 1e-12}] tend $tend \
        clock [list driver $edges [ff_cap $key]] data {ideal {}} ckey $key
}

# dict pass, value (the pulse width at the pin, when it reaches 50 %)
proc char::ff_mpw_judge {corner w i where item case} {
    variable tmin
    dict with item {}
    ff_check_start $corner $w $i $where $state
    set clk [ff_pin clock]
    set v [ff_v $corner $clk]
    set lead [expr {[dict get $case kind] eq "high" ? "rise" : "fall"}]
    set t1 [bench::cross $w v([node $clk $i]) [expr {$v / 2}] $lead $tmin]
    if {$t1 eq ""} { return {pass 0} }
    set t2 [ff_cross $corner $w $i $where $clk [ff_other $lead] $t1]
    set tc [expr {$lead eq "rise" ? $t1 : $t2}]
    dict create pass [ff_captured $corner $w $i $ckey [dict get $case v] $tc $tend] value [expr {$t2 - $t1}]
}

# Minimum pulse width, high and low, at clock slews SCS (ns, tuned keys,
# references): dict high|low -> sc -> s, the larger over both captured
# values (v = 1 bisected, v = 0 run once at its answer and bisected just
# above it where it fails there). Brackets from 0 to the largest reference
# delay, growing at most EXPAND times.
proc char::ff_mpw {dir corner netlist scs expand} {
    variable near
    set cases {}
    foreach kind {high low} {
        foreach sc $scs {
            set key [list [ff_pin clock] [expr {$kind eq "high" ? "rise" : "fall"}] $sc]
            set top 0
            foreach v {0 1} { dict for {o r} [ff_ref $key $v] { set top [expr {max($top, [lindex $r 0])}] } }
            lappend cases [dict create kind $kind v 1 sc $sc lo 0 hi $top expand $expand]
        }
    }
    # candidates {{kind sc} width}: the larger of each kind and slew is kept
    set cands {}
    set first [ff_mpw_bisect $dir mpw $corner $netlist $cases]
    set checks [lmap c $first { dict merge $c {v 0} }]
    set items [lmap c $checks { ff_mpw_item [dict get $c hi] $c }]
    set again {}
    foreach r [ff_run $dir mpwv $corner $netlist $items] it $items c $checks {
        lassign $r w i where
        set j [ff_mpw_judge $corner $w $i $where $it $c]
        if {[dict get $j pass]} {
            lappend cands [list [list [dict get $c kind] [dict get $c sc]] [dict get $j value]]
        } else {
            set x [dict get $c hi]
            lappend again [dict merge $c [dict create lo $x hi [expr {$x + $near}] expand [ff_near_expand $expand]]]
        }
    }
    foreach c [concat $first [ff_mpw_bisect $dir mpwv_ $corner $netlist $again]] {
        dict with c {}
        lappend cands [list [list $kind $sc] [dict get $result value]]
    }
    set out [largest_by $cands]
    set r {}
    foreach kind {high low} { foreach sc $scs { dict set r $kind $sc [dict get $out $kind $sc] } }
    return $r
}

# Bisect the pulse width CASES to cons_res of the input width; where the
# pin's width then still differs by more than cons_res between the last
# passing and failing pulses (a narrow pulse's width at the pin grows up
# to about twice as fast as its input's), two steps more. The answer must
# then be within cons_res of the width of the last failing pulse, when
# that one reached 50 %.
proc char::ff_mpw_bisect {dir tag corner netlist cases} {
    variable cons_res
    set judge [list char::ff_mpw_judge $corner]
    set out {}; set fine {}
    foreach c [ff_bisect $dir $tag $corner $netlist $cases $cons_res char::ff_mpw_item $judge] {
        dict with c {}
        if {$status ne "ok"} { bench::fail "$dir: min_pulse_width $kind, clock slew $sc, value $v: $status the bracket" }
        if {[ff_mpw_gap $c] > $cons_res} { lappend fine [dict merge $c {expand 0}] } else { lappend out $c }
    }
    foreach c [ff_bisect $dir ${tag}f $corner $netlist $fine [expr {$cons_res / 4}] char::ff_mpw_item $judge] old $fine {
        # the coarse steps' runs stand where the fine ones all passed or all failed
        foreach k {result failure} { if {[dict get $c $k] eq ""} { dict set c $k [dict get $old $k] } }
        if {[ff_mpw_gap $c] > $cons_res} {
            dict with c {}
            bench::fail "$dir: min_pulse_width $kind, clock slew $sc: passing and failing widths [bench::ps [dict get $result value]] and [bench::ps [dict get $failure value]] ps"
        }
        lappend out $c
    }
    return $out
}

# the pin's pulse width between the last passing and failing runs of a
# case (0 when the failing pulse did not reach 50 %)
proc char::ff_mpw_gap {c} {
    if {![dict exists $c failure value]} { return 0 }
    expr {abs([dict get $c result value] - [dict get $c failure value])}
}
