# A cell without state (tests/remeasure.tcl): combinational, isolation
# and level-shifter cells. What the cell does is measured, not read from
# its declaration:
#   truth table: every input state held (static.tcl): each output's
#     level (rows level), its voltage high and low in the first state
#     (counting up) it is high or low (rows rail), leakage of every state.
#   arcs: every input on which an output's level depends in some state,
#     to that output; sense from the truth table (positive_unate when the
#     output never falls as the input rises, negative_unate never rises,
#     else non_unate; rows timing_sense, timing_type combinational). Each
#     arc is driven in the first state of the other inputs (counting up,
#     the first input the highest bit) in which it moves the output; the
#     input from a kit inverter tuned to the point's slew, the outputs
#     loaded with the point's load; one copy per arc and input edge. The
#     output must then make the edge the truth table gives. Delay 50 % to
#     50 % of each pin's supply, transition 20-80 %, internal energy: what
#     the supplies deliver from the input edge until all has settled, less
#     C * V * dV of an output that rises.
#   capacitance of each input in the state of its first arc, from that
#     state's hold.

# Assignments of PINS, counting up (the first pin the highest bit)
proc rm::counting {pins} {
    set out {}
    for {set n 0} {$n < (1 << [llength $pins])} {incr n} {
        set v {}; set b [llength $pins]
        foreach p $pins { dict set v $p [expr {($n >> [incr b -1]) & 1}] }
        lappend out $v
    }
    return $out
}

# A state's key in the truth table: its inputs' levels in port order
proc rm::key {st} { join [lmap p [pins I] { dict get $st $p }] "" }

# Arcs from the truth table: list of {FROM TO SENSE SIDE}, SIDE pin ->
# 0|1 the first state of the other inputs in which FROM moves TO, SENSE
# how it moves it there; and the rows of each arc's overall sense
proc rm::comb_arcs {{rows 0}} {
    variable truth; variable cell
    set ins [pins I]
    set arcs {}
    foreach o [pins O] {
        foreach p $ins {
            set first ""; set up 0; set down 0
            foreach side [counting [lsearch -all -inline -not -exact $ins $p]] {
                set d [expr {[dict get $truth [key [dict replace $side $p 1]] $o] - [dict get $truth [key [dict replace $side $p 0]] $o]}]
                if {$d == 0} continue
                if {$d > 0} { incr up } else { incr down }
                if {$first eq ""} { set first [list $p $o [expr {$d > 0 ? "positive_unate" : "negative_unate"}] $side] }
            }
            if {$first eq ""} continue
            lappend arcs $first
            if {$rows} {
                row timing_sense $o $p - - [expr {!$down ? "positive_unate" : !$up ? "negative_unate" : "non_unate"}] -
                row timing_type $o $p - - combinational -
            }
        }
    }
    if {![llength $arcs]} { fail "[dict get $cell name]: no input moves an output" }
    return $arcs
}

# Copy of ARC with its input making edge D from a driving cell with C
proc rm::comb_copy {corner arc d c tend} {
    variable load
    lassign $arc from to sense side
    set v [pinv $corner $from]
    set in [dict create $from [list drive $c [expr {$d eq "rise" ? 0 : $v}] [list 0.1e-9 [expr {$d eq "rise" ? $v : 0}]]]]
    dict for {p l} $side { dict set in $p [list dc [expr {$l * [pinv $corner $p]}]] }
    dict create inputs $in load $load tend $tend
}

proc rm::comb {dir corner netlist} {
    foreach step {comb_truth comb_timing comb_caps} { timed $step $dir $corner $netlist }
}
# Every input state held: the truth table, the outputs' rails, leakage
proc rm::comb_truth {dir corner netlist} {
    variable truth; variable ends; variable cell
    set states [counting [pins I]]
    set holds [lmap st $states { list [when $st] [dict map {p l} $st { list dc [expr {$l * [pinv $corner $p]}] }] {} }]
    set held [holds $dir $corner $netlist $holds]
    set truth {}; set ends {}; set rails {}; set leaks {}
    foreach st $states h $held {
        set lv [lindex $h 1]
        set levels [dict map {o x} $lv { lindex $x 0 }]
        dict set truth [key $st] $levels
        dict set ends [key $st] [lindex $h 2]
        lappend leaks [list [when [dict merge $st $levels]]]
        dict for {o x} $lv {
            lassign $x l v
            row level $o [when $st] - - $l -
            set r [list $o [expr {$l ? "high" : "low"}]]
            if {![dict exists $rails $r]} { dict set rails $r $v }
        }
    }
    leakage $leaks $held
    foreach o [pins O] {
        foreach r {high low} {
            if {![dict exists $rails [list $o $r]]} { fail "[dict get $cell name]: $o is never $r in any input state" }
            row rail $o - $r - [dict get $rails [list $o $r]] V
        }
    }
}
proc rm::comb_timing {dir corner netlist} {
    variable slew; variable load
    set arcs [comb_arcs 1]
    # input edge at 0.1 ns; all settled 4 ns later (checked)
    set tend 4.1e-9
    set edges {}
    foreach arc $arcs {
        foreach d {rise fall} { dict set edges [list $arc $d] [list [lindex $arc 0] $d [comb_copy $corner $arc $d 0 1.3e-9]] }
    }
    set caps [tune $dir $corner $netlist $edges $slew]
    set keys [dict keys $caps]
    set copies [lmap key $keys { comb_copy $corner {*}$key [dict get $caps $key] $tend }]
    foreach r [simulate $dir arc $corner $netlist $copies 50e-12] key $keys {
        lassign $r w k where
        lassign $key arc d
        lassign $arc from to sense
        set vi [pinv $corner $from]; set vo [pinv $corner $to]
        set od [expr {($d eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
        set ti [cross $w v([node $from $k]) [expr {$vi / 2}] $d 0]
        set si [slew $w v([node $from $k]) $vi $d 0]
        set to_t [cross $w v([node $to $k]) [expr {$vo / 2}] $od 0]
        set so [slew $w v([node $to $k]) $vo $od 0]
        if {$ti eq "" || $si eq ""} { fail "$where: no $d edge of $from" }
        if {$to_t eq "" || $so eq ""} { fail "$where: $to does not $od after $from ${d}s, as the truth table has it" }
        set v0 [at $w v([node $to $k]) 0.1e-9]
        lassign [span $w v([node $to $k]) [expr {$tend - 0.3e-9}] $tend] lo hi
        set want [expr {$od eq "rise" ? $vo : 0}]
        if {abs($v0 - ($vo - $want)) > 0.02 * $vo || abs($lo - $want) > 0.02 * $vo || abs($hi - $want) > 0.02 * $vo} {
            fail "$where: $to not at its rail before the edge or not settled by [num $tend] s"
        }
        set e [energy $w $k $corner 0.05e-9 $tend]
        if {$od eq "rise"} { set e [expr {$e - $load * $vo * ($hi - $v0)}] }
        set pt [point slew $si load $load]
        row delay $to $from $od $pt [expr {($to_t - $ti) * 1e9}] ns
        row transition $to $from $od $pt [expr {$so * 1e9}] ns
        row internal_power $to $from $od $pt [expr {$e * 1e12}] pJ
    }
}
# capacitance of each input in its first arc's state, from that state's hold
proc rm::comb_caps {dir corner netlist} {
    variable cell; variable truth; variable ends
    set arcs [comb_arcs]
    set caps {}; set from {}
    foreach p [pins I] {
        set arc [lsearch -inline -index 0 $arcs $p]
        if {$arc eq ""} { fail "[dict get $cell name]: input $p moves no output" }
        set st [dict merge [lindex $arc 3] [list $p 0]]
        lappend caps [list $p [dict map {q l} $st { list dc [expr {$l * [pinv $corner $q]}] }] [dict get $truth [key $st]]]
        lappend from [dict get $ends [key $st]]
    }
    caps $dir $corner $netlist $caps $from
}
