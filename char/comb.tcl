# Characterisation of a cell without state (combinational, isolation and
# level-shifter cells), from its declared output functions.
#
# Arcs: every input a function reads, to that output, with the other
# inputs at the first state (in binary order) that lets the input through;
# its timing_sense from the function. Per arc, input edge and slew one
# deck, a copy per load of the kit's 7 x 7 index: the input, from a kit
# inverter tuned to the slew, makes the edge and the output follows.
#   delay 50 % to 50 % of each pin's own supply, transition 20-80 %;
#   internal energy of an edge: what the copy's supplies deliver from just
#   before the input edge to the end of the run, less the charge the load
#   took from the supply (C * dV at the output's supply voltage) when the
#   output rises (Liberty's internal power).
# Leakage: an operating point at every input state. Input capacitance:
# the charge an ideal ramp delivers into the pin over its edge (both
# directions, in the pin's arc state), divided by the swing.

namespace eval char {
    # an arc copy runs settle + 4 input slews past its input edge: the
    # slowest output (slow corner, largest load) settles within it
    variable comb_settle 6e-9
}

# Arcs of the cell: list of {from to sense side} (side: dict of the other
# inputs' values that let FROM through to TO).
proc char::comb_arcs {} {
    variable cell
    set ins [decl::inputs $cell]
    set arcs {}
    foreach o [decl::outputs $cell] {
        set f [dict get $cell function $o]
        foreach p [decl::support $f] {
            if {$p ni $ins} { bench::fail "[dict get $cell src]: function of $o reads $p, not an input" }
            set others [lsearch -all -inline -not -exact $ins $p]
            # side: the first state that lets p through ({} for one input)
            set side ""; set senses {}
            for {set k 0} {$k < (1 << [llength $others])} {incr k} {
                set v {}
                set j [llength $others]
                foreach q $others { dict set v $q [expr {($k >> [incr j -1]) & 1}] }
                set hi [decl::eval_fn $f [dict merge $v [list $p 1]]]
                set lo [decl::eval_fn $f [dict merge $v [list $p 0]]]
                if {$hi == $lo} continue
                if {![llength $senses]} { set side $v }
                lappend senses [expr {$hi ? "positive_unate" : "negative_unate"}]
            }
            if {![llength $senses]} continue
            set senses [lsort -unique $senses]
            if {[llength $senses] > 1} { bench::fail "$p -> $o is not unate: not supported by char/comb.tcl" }
            lappend arcs [list $p $o [lindex $senses 0] $side]
        }
    }
    if {![llength $arcs]} { bench::fail "[dict get $cell name]: no input reaches an output" }
    return $arcs
}

# An arc copy's input edge and the end of its run, at input slew S (ns)
proc char::comb_times {s} {
    variable comb_settle
    list 0.5e-9 [expr {0.5e-9 + $comb_settle + 4 * $s * 1e-9}]
}

# Inputs of a copy of ARC: FROM from a driver with capacitance C making
# one edge D (rise|fall) at T0, the others held at the side values.
proc char::comb_inputs {corner arc d t0 c} {
    variable cell
    lassign $arc from to sense side
    set vf [bench::supply $corner [decl::supply $cell $from]]
    set v0 [expr {$d eq "rise" ? 0 : $vf}]
    set in [dict create $from [list driver $v0 [list $t0 [expr {$vf - $v0}]] $c]]
    dict for {q v} $side {
        dict set in $q [list ideal [expr {$v * [bench::supply $corner [decl::supply $cell $q]]}] {}]
    }
    return $in
}

# Outputs loaded with C (F)
proc char::comb_loads {c} {
    variable cell
    set l {}
    foreach o [decl::outputs $cell] { dict set l $o $c }
    return $l
}

# Driver capacitances for every arc, input direction and slew: dict
# {arc-index rise|fall slew} -> F
proc char::comb_tune {dir corner netlist arcs} {
    variable slews
    set targets {}
    set i 0
    foreach arc $arcs {
        foreach s $slews { foreach d {rise fall} { dict set targets [list $i $d $s] [expr {$s * 1e-9}] } }
        incr i
    }
    bench::tune $targets [list char::comb_tune_measure $dir $corner $netlist $arcs]
}
proc char::comb_tune_measure {dir corner netlist arcs caps} {
    variable cell; variable slews; variable loads
    set body {}; set probes {}; set keys {}
    set k 0; set i 0
    set tstop 0
    foreach arc $arcs {
        set from [lindex $arc 0]
        set vf [bench::supply $corner [decl::supply $cell $from]]
        foreach s $slews {
            lassign [comb_times $s] t0 te
            foreach d {rise fall} {
                set c [dict get $caps [list $i $d $s]]
                lappend body [copy $k $corner [comb_inputs $corner $arc $d $t0 $c] [comb_loads [expr {[lindex $loads 1] * 1e-12}]]]
                lappend probes v([node $from $k])
                lappend keys [list $i $d $s] $k $vf
                incr k
            }
            set tstop [expr {max($tstop, $te)}]
        }
        incr i
    }
    bench::deck $dir tune $corner $netlist [join $body \n] $tstop $probes
    set w [dict get [bench::run $dir tune] tune]
    set out {}
    foreach {key k vf} $keys {
        lassign $key i d s
        set from [lindex $arcs $i 0]
        set m [bench::slew $w v([node $from $k]) $vf $d 0]
        if {$m eq ""} { bench::fail "[file join $dir tune.sp]: no $d edge on $from (copy $k)" }
        dict set out $key $m
    }
    return $out
}

# Delay, transition and internal energy tables of every arc.
proc char::comb_tables {dir corner netlist arcs caps} {
    variable cell; variable slews; variable loads
    set names {}
    set i 0
    # one deck per arc, input slew and edge: a copy per load
    foreach arc $arcs {
        lassign $arc from to sense side
        foreach s $slews {
            lassign [comb_times $s] t0 te
            foreach d {rise fall} {
                set cd [dict get $caps [list $i $d $s]]
                set name arc${i}_[lsearch $slews $s]_$d
                set body {}; set probes {}
                set k 0
                foreach c $loads {
                    lappend body [copy $k $corner [comb_inputs $corner $arc $d $t0 $cd] [comb_loads [expr {$c * 1e-12}]]]
                    lappend probes v([node $from $k]) v([node $to $k]) {*}[supply_probes $k]
                    incr k
                }
                bench::deck $dir $name $corner $netlist [join $body \n] $te $probes
                lappend names $name
                dict set decks $name [list $i $s $d $t0 $te]
            }
        }
        incr i
    }
    set waves [bench::run $dir $names]
    set r {}
    foreach name $names {
        lassign [dict get $decks $name] i s d t0 t1
        lassign [lindex $arcs $i] from to sense side
        set vf [bench::supply $corner [decl::supply $cell $from]]
        set vt [bench::supply $corner [decl::supply $cell $to]]
        set w [dict get $waves $name]
        set od [expr {($d eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
        set k 0
        foreach c $loads {
            set where "[file join $dir $name.sp] copy $k"
            set ti [bench::cross $w v([node $from $k]) [expr {$vf / 2}] $d 0]
            set si [bench::slew $w v([node $from $k]) $vf $d 0]
            set to_t [bench::cross $w v([node $to $k]) [expr {$vt / 2}] $od 0]
            set so [bench::slew $w v([node $to $k]) $vt $od 0]
            if {$ti eq "" || $si eq ""} { bench::fail "$where: no $d edge on $from" }
            if {abs($si / ($s * 1e-9) - 1) > 0.03} { bench::fail "$where: $from slew [expr {$si * 1e9}] ns, index $s ns" }
            if {$to_t eq "" || $so eq ""} { bench::fail "$where: $to does not $od after $from ${d}s" }
            # held before the edge, settled within 2 % before the run ends
            lassign [bench::range $w v([node $to $k]) 0 [expr {$t0 - 0.1e-9}]] blo bhi
            lassign [bench::range $w v([node $to $k]) [expr {$t1 - 0.05e-9}] $t1] lo hi
            if {($od eq "rise" && ($bhi > 0.02 * $vt || $lo < 0.98 * $vt)) || ($od eq "fall" && ($blo < 0.98 * $vt || $hi > 0.02 * $vt))} {
                bench::fail "$where: $to not settled before the edge or before the end"
            }
            set e [energy $w $k $corner [expr {$t0 - 0.1e-9}] $t1]
            if {$od eq "rise"} { set e [expr {$e - $c * 1e-12 * $vt * ($hi - $bhi)}] }
            dict set r $i cell_$od $s $c [expr {($to_t - $ti) * 1e9}]
            dict set r $i ${od}_transition $s $c [expr {$so * 1e9}]
            dict set r $i ${od}_power $s $c [expr {$e * 1e12}]
            incr k
        }
    }
    set out {}
    set i 0
    foreach arc $arcs {
        lassign $arc from to sense side
        set a [dict create from $from to $to type combinational sense $sense when ""]
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict set a $t [dict get $r $i $t]
        }
        lappend out $a
        incr i
    }
    return $out
}

# Every input state: list of dicts pin -> 0|1, in binary order
proc char::comb_states {} {
    variable cell
    set ins [decl::inputs $cell]
    set out {}
    for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
        set v {}; set j [llength $ins]
        foreach p $ins { dict set v $p [expr {($k >> [incr j -1]) & 1}] }
        lappend out $v
    }
    return $out
}

# Liberty "when" of a state: A&!ISO
proc char::when {state} {
    join [lmap {p v} $state { expr {$v ? $p : "!$p"} }] &
}

# Leakage (pW) per input state: list of {WHEN PW}
proc char::comb_leakage {dir corner netlist} {
    variable cell
    set body {}; set probes {}; set k 0
    set states [comb_states]
    foreach st $states {
        set in {}
        dict for {p v} $st { dict set in $p [list ideal [expr {$v * [bench::supply $corner [decl::supply $cell $p]]}] {}] }
        lappend body [copy $k $corner $in [comb_loads 1e-15]]
        lappend probes {*}[supply_probes $k]
        foreach o [decl::outputs $cell] { lappend probes v([node $o $k]) }
        incr k
    }
    bench::deck $dir leak $corner $netlist [join $body \n] op $probes
    set w [dict get [bench::run $dir leak] leak]
    set out {}; set k 0
    foreach st $states {
        # the outputs must sit at their functions' values
        foreach o [decl::outputs $cell] {
            set want [decl::eval_fn [dict get $cell function $o] $st]
            set vo [lindex [bench::vec $w v([node $o $k])] 0]
            set vs [bench::supply $corner [decl::supply $cell $o]]
            if {abs($vo - $want * $vs) > 0.05 * $vs} {
                bench::fail "[file join $dir leak.sp] copy $k: $o = $vo V in state [when $st], want $want"
            }
        }
        set p 0.0
        foreach s [supplies] {
            set p [expr {$p - [lindex [bench::vec $w i(v[node $s $k])] 0] * [bench::supply $corner $s]}]
        }
        lappend out [list [when $st] [expr {$p * 1e12}]]
        incr k
    }
    return $out
}

# Input capacitance (pF): rise and fall, each pin in its first arc's state
proc char::comb_caps {dir corner netlist arcs} {
    variable cell
    set body {}; set probes {}; set k 0; set pins {}
    foreach p [decl::inputs $cell] {
        set arc [lsearch -inline -index 0 $arcs $p]
        if {$arc eq ""} { bench::fail "[dict get $cell name]: input $p reaches no output" }
        set v [bench::supply $corner [decl::supply $cell $p]]
        set in [dict create $p [list ideal 0 [list 1e-9 $v 3e-9 0]]]
        dict for {q x} [lindex $arc 3] { dict set in $q [list ideal [expr {$x * [bench::supply $corner [decl::supply $cell $q]]}] {}] }
        lappend body [copy $k $corner $in [comb_loads 1e-15]]
        lappend probes i(v[node $p $k])
        lappend pins $p $k $v
        incr k
    }
    bench::deck $dir pincap $corner $netlist [join $body \n] 5e-9 $probes
    set w [dict get [bench::run $dir pincap] pincap]
    set out {}
    foreach {p k v} $pins {
        foreach d {rise fall} t0 {0.95e-9 2.95e-9} {
            dict set out $p $d [expr {abs([bench::integ $w i(v[node $p $k]) $t0 [expr {$t0 + 1e-9}]]) / $v * 1e12}]
        }
    }
    return $out
}

proc char::characterise {dir corner netlist} {
    variable slews; variable loads
    set arcs [comb_arcs]
    set caps [comb_tune $dir $corner $netlist $arcs]
    set tables [comb_tables $dir $corner $netlist $arcs $caps]
    set m [dict create arcs $tables leakage [comb_leakage $dir $corner $netlist] \
        cap [comb_caps $dir $corner $netlist $arcs]]
    # datasheet figures: each arc at the datasheet's table point
    set ps $bench::point_slew; set pl $bench::point_load
    set fig [dict create slew [list $ps ns] load [list $pl pF]]
    foreach a $tables {
        foreach d {rise fall} {
            dict set fig "[dict get $a from]_[dict get $a to]_$d" [list [format %.4f [dict get $a cell_$d $ps $pl]] ns]
        }
    }
    dict set m figures $fig
    return $m
}
