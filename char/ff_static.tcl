# Leakage per state and input pin capacitance of a flip-flop (char/ff.tcl),
# from ideal sources.
#   leakage: the operating point of every state {C D Q} (ff_states: the
#     state's node voltages are the .nodeset of the operating point, which
#     must hold the state), from all supplies.
#   capacitance: the charge an ideal 30 ps ramp on the pin delivers over
#     the edge and its settling (1 ns), over the pin's supply voltage. The
#     clock with the data settled at the stored value; each data pin with
#     the clock low and with it high (the larger is kept), the other data
#     pins held low; a clear or preset pin from its inactive level to its
#     active one and back, the stored value the one it forces.

# Liberty boolean of state {C D Q}: the clock, then the other inputs in
# port order, then the outputs.
proc char::ff_when {state} {
    variable cell
    lassign $state c d q
    set lv [dict create [ff_pin clock] $c [ff_pin data] $d]
    foreach p [ff_pin comps] { dict set lv $p [expr {!$d}] }
    dict for {p l} [ff_pin static] { dict set lv $p $l }
    foreach o [ff_outputs] { dict set lv $o [ff_out $o $q] }
    set pins [concat [ff_pin clock] [lsearch -all -inline -not -exact [decl::inputs $cell] [ff_pin clock]] [ff_outputs]]
    join [lmap p $pins { expr {[dict get $lv $p] ? $p : "!$p"} }] &
}

# dict leakage {WHEN pW ...} (char.tcl's list), cap pin -> {rise pF fall pF}
proc char::ff_static {dir corner netlist} {
    variable cell; variable states
    # leakage
    set body {}; set probes {}; set keys [dict keys $states]
    set i 0
    foreach key $keys {
        lappend body [ff_copy $i $corner [dict create state $key load 1e-15 \
            clock [list ideal {}] data [list ideal {}]]] [ff_init .nodeset $i $key]
        lappend probes {*}[ff_probes $i]
        incr i
    }
    bench::deck $dir leak $corner $netlist [join $body \n] op $probes
    set w [dict get [bench::run $dir leak] leak]
    set leakage {}
    set i 0
    foreach key $keys {
        foreach o [ff_outputs] {
            set v [ff_v $corner $o]
            set x [lindex [bench::vec $w v([node $o $i])] 0]
            if {abs($x - [ff_out $o [lindex $key 2]] * $v) > 0.05 * $v} {
                bench::fail "[file join $dir leak.sp] copy $i: the operating point does not hold the state $key ($o at $x V)"
            }
        }
        set p 0.0
        foreach s [supplies] {
            set p [expr {$p - [bench::supply $corner $s] * [lindex [bench::vec $w i(v[node $s $i])] 0]}]
        }
        lappend leakage [list [ff_when $key] [format %.3f [expr {$p * 1e12}]]]
        incr i
    }
    # capacitance: {pin state levels} per copy, levels the inputs' (0|1)
    set copies {}
    set inputs [decl::inputs $cell]
    set clk [ff_pin clock]
    set base [dict create]
    foreach p $inputs { dict set base $p 0 }
    dict for {p l} [ff_pin static] { dict set base $p $l }
    set lv [dict merge $base [dict create [ff_pin data] 1]]
    foreach p [ff_pin comps] { dict set lv $p 0 }
    lappend copies [list $clk {0 1 1} $lv]
    foreach p [concat [ff_pin data] [ff_pin comps]] {
        foreach c {0 1} { lappend copies [list $p [list $c 0 0] [dict merge $base [dict create $clk $c]]] }
    }
    dict for {p q} [ff_pin forces] {
        lappend copies [list $p [list 0 $q $q] [dict merge $base [dict create [ff_pin data] $q]]]
    }
    set body {}; set probes {}
    set i 0
    foreach cp $copies {
        lassign $cp pin state lv
        set in {}
        dict for {p l} $lv {
            set v [ff_v $corner $p]
            if {$p eq $pin} {
                dict set in $p [list ideal [expr {$l * $v}] [list 1e-9 [expr {!$l * $v}] 3e-9 [expr {$l * $v}]]]
            } else {
                dict set in $p [list ideal [expr {$l * $v}] {}]
            }
        }
        set loads {}
        foreach o [ff_outputs] { dict set loads $o 1e-15 }
        lappend body [char::copy $i $corner $in $loads] [ff_init .nodeset $i $state]
        lappend probes i(v[node $pin $i])
        incr i
    }
    bench::deck $dir pincap $corner $netlist [join $body \n] 4e-9 $probes
    set w [dict get [bench::run $dir pincap] pincap]
    # candidates {{pin edge} pF}: the larger of a pin's states is kept
    set cands {}
    set i 0
    foreach cp $copies {
        lassign $cp pin state lv
        # the first edge of a pin held at 1 falls
        set edges [expr {[dict get $lv $pin] ? {fall rise} : {rise fall}}]
        foreach e $edges t0 {0.95e-9 2.95e-9} {
            set c [expr {abs([bench::integ $w i(v[node $pin $i]) $t0 [expr {$t0 + 1e-9}]]) / [ff_v $corner $pin] * 1e12}]
            lappend cands [list [list $pin $e] $c]
        }
        incr i
    }
    set cap [largest_by $cands]
    dict create leakage $leakage cap [dict map {p rf} $cap {
        dict create rise [format %.6f [dict get $rf rise]] fall [format %.6f [dict get $rf fall]]
    }]
}
