# The benches of a flip-flop (char/ff.tcl): the pins' roles from the
# declaration, the states a copy starts in, the driving cells, runs of
# many copies packed into decks, and bisection.
#
# A copy is an "item", a dict:
#   state  {C D Q}  the state it starts in (clock, next_state pin, stored
#                   IQ; 0|1): every internal node of the copy is set to its
#                   value in that state (ff_states) for the operating point
#                   at t = 0, so no clock cycle is spent setting it
#   clock  {ideal EDGES} | {driver EDGES C}   EDGES {time level...}, levels
#   data   {ideal EDGES} | {driver EDGES CAPS}, levels 0|1 of the next_state
#                   pin; the complement pins are driven as the inverse, each
#                   from its own driving cell (CAPS: pin -> capacitance)
#   load   capacitance on every output (F)
#   tend   end of the run (s)
# Static pins (clear, preset) sit at their inactive level throughout.

namespace eval char {
    # the roles of the pins (ff_roles)
    variable ff {}
    # the states (ff_states): {C D Q} -> {node value...}, internal nodes
    variable states {}
    # driving cells (ff_tune): key {PIN rise|fall SLEW} -> {cap delay}; the
    # delays of the last tuning run
    variable drv {}
    variable tune_delays {}
    # no driving-cell input moves before tmin: t = 0 is an operating point
    variable tmin 0.1e-9
    # the low phase a copy has seen before t = 0 (ff_states)
    variable state_low 10e-9
    # copies per deck at most (each copy's edges add time steps for all: a
    # copy costs a quarter more in a deck of 20 than in one of 5); a copy
    # joins a deck whose longest run is at most deck_pad longer than its
    # own (starting a deck costs about as much as 0.7 ns of a copy's run)
    variable deck_copies 6
    variable deck_pad 0.7e-9
}

# Roles of the pins from the declaration's ff, complement and function:
# dict clock PIN data PIN comps {PIN...} static {PIN LEVEL...} (clear and
# preset pins, held inactive) forces {PIN Q...} (the value IQ takes when
# the pin is active) q {OUT...} (function IQ) qn {OUT...} (function IQN).
# Anything else is an error.
proc char::ff_roles {} {
    variable cell; variable ff
    set name [dict get $cell name]
    if {![dict exists $cell ff]} { bench::fail "$name: the declaration has no ff" }
    set decl [dict get $cell ff]
    if {[llength $decl] < 2 || [llength $decl] % 2} {
        bench::fail "$name: ff '$decl': want {IQ IQN key value...}"
    }
    set attrs [lassign $decl iq iqn]
    set inputs [decl::inputs $cell]
    foreach k {clocked_on next_state} {
        if {![dict exists $attrs $k]} { bench::fail "$name: ff has no $k" }
        if {[dict get $attrs $k] ni $inputs} {
            bench::fail "$name: ff $k '[dict get $attrs $k]': want an input pin"
        }
    }
    set clock [dict get $attrs clocked_on]
    set data [dict get $attrs next_state]
    set comps {}
    if {[dict exists $cell complement]} {
        dict for {p of} [dict get $cell complement] {
            if {$of ne $data || $p ni $inputs} {
                bench::fail "$name: complement $p of $of: only an input driven as !$data is characterised"
            }
            lappend comps $p
        }
    }
    # clear and preset: held at the first assignment (counting up) of
    # their pins under which they are false
    set static {}; set forces {}
    dict for {k f} $attrs {
        switch $k {
            clocked_on - next_state - clear_preset_var1 - clear_preset_var2 {}
            clear - preset {
                set pins [decl::support $f]
                set inactive {}
                for {set n 0} {$n < (1 << [llength $pins])} {incr n} {
                    set vals {}; set j 0
                    foreach p $pins { dict set vals $p [expr {($n >> $j) & 1}]; incr j }
                    if {![decl::eval_fn $f $vals]} { set inactive $vals; break }
                }
                if {$inactive eq ""} { bench::fail "$name: ff $k '$f' is never inactive" }
                dict for {p v} $inactive {
                    if {$p ni $inputs || ([dict exists $static $p] && [dict get $static $p] != $v)} {
                        bench::fail "$name: ff $k '$f': pin $p cannot be held inactive"
                    }
                    dict set static $p $v
                    dict set forces $p [expr {$k eq "preset"}]
                }
            }
            default { bench::fail "$name: ff attribute $k is not characterised" }
        }
    }
    foreach p $inputs {
        if {$p ne $clock && $p ne $data && $p ni $comps && ![dict exists $static $p]} {
            bench::fail "$name: input $p has no role in the flip-flop"
        }
    }
    set q {}; set qn {}
    foreach o [decl::outputs $cell] {
        set f [string trim [dict get $cell function $o]]
        if {$f eq $iq} { lappend q $o } elseif {$f eq $iqn} { lappend qn $o } else {
            bench::fail "$name: output $o: function '$f' is neither $iq nor $iqn"
        }
    }
    if {![llength $q]} { bench::fail "$name: no output of function $iq" }
    set ff [dict create clock $clock data $data comps $comps static $static forces $forces q $q qn $qn]
}

proc char::ff_pin {role} { variable ff; dict get $ff $role }
# every output, in port order
proc char::ff_outputs {} { variable cell; decl::outputs $cell }
# value (0|1) of output O when IQ is Q
proc char::ff_out {o q} { expr {$o in [ff_pin q] ? $q : !$q} }
# supply voltage of pin P
proc char::ff_v {corner p} { variable cell; bench::supply $corner [decl::supply $cell $p] }

# char::copy's input specs of a pin from a {kind EDGES ?C?} spec (levels 0|1)
proc char::ff_spec {corner pin v0 spec {invert 0}} {
    lassign $spec kind edges c
    set v [ff_v $corner $pin]
    set lv [expr {($invert ? !$v0 : $v0) * $v}]
    set ev {}
    foreach {t l} $edges { lappend ev $t [expr {($invert ? !$l : $l) * $v}] }
    if {$kind eq "ideal"} { return [list ideal $lv $ev] }
    list driver $lv $ev $c
}

# Netlist of ITEM as copy I.
proc char::ff_copy {i corner item} {
    lassign [dict get $item state] c d
    set in {}
    dict set in [ff_pin clock] [ff_spec $corner [ff_pin clock] $c [dict get $item clock]]
    lassign [dict get $item data] kind edges caps
    foreach p [concat [ff_pin data] [ff_pin comps]] {
        set spec [list $kind $edges [expr {$kind eq "driver" ? [dict get $caps $p] : ""}]]
        dict set in $p [ff_spec $corner $p $d $spec [expr {$p ne [ff_pin data]}]]
    }
    dict for {p l} [ff_pin static] { dict set in $p [list ideal [expr {$l * [ff_v $corner $p]}] {}] }
    set loads {}
    foreach o [ff_outputs] { dict set loads $o [dict get $item load] }
    char::copy $i $corner $in $loads
}

# Probes of copy I: every signal pin and supply current.
proc char::ff_probes {i} {
    variable cell
    concat [lmap pin [concat [decl::inputs $cell] [ff_outputs]] { format v(%s) [node $pin $i] }] [supply_probes $i]
}

# Initial conditions (.ic: held during the operating point, free from
# t = 0 on) or node set (.nodeset: a guess) of copy I in STATE
proc char::ff_init {cmd i state} {
    variable states
    if {![dict exists $states $state]} { bench::fail "no state $state (ff_states)" }
    set out {}
    foreach {n v} [dict get $states $state] { lappend out "v(x$i.$n)=$v" }
    return "$cmd [join $out]"
}

# Run ITEMS (a list) in decks TAG_0, TAG_1 ... of DIR: items of similar
# length share a deck (its length is its longest item's). Returns a list,
# per item, of {WAVES I WHERE}: the deck's waves, the copy's index and the
# copy's name for messages.
proc char::ff_run {dir tag corner netlist items} {
    variable deck_copies; variable deck_pad
    set order [lsort -real -decreasing -indices [lmap it $items { dict get $it tend }]]
    set decks {}; set cur {}; set top 0
    foreach k $order {
        set t [dict get [lindex $items $k] tend]
        if {[llength $cur] && ([llength $cur] >= $deck_copies || $t < $top - $deck_pad)} {
            lappend decks $cur; set cur {}
        }
        if {![llength $cur]} { set top $t }
        lappend cur $k
    }
    if {[llength $cur]} { lappend decks $cur }
    set names {}; set where {}
    set n 0
    foreach ks $decks {
        set name ${tag}_$n
        set body {}; set probes {}; set tstop 0
        foreach k $ks {
            set it [lindex $items $k]
            lappend body [ff_copy $k $corner $it] [ff_init .ic $k [dict get $it state]]
            lappend probes {*}[ff_probes $k]
            set tstop [expr {max($tstop, [dict get $it tend])}]
            dict set where $k $name
        }
        lappend names [bench::deck $dir $name $corner $netlist [join $body \n] [num $tstop] $probes]
        incr n
    }
    set waves [bench::run $dir $names]
    set out {}
    for {set k 0} {$k < [llength $items]} {incr k} {
        set name [dict get $where $k]
        lappend out [list [dict get $waves $name] $k "[file join $dir $name.sp] copy $k"]
    }
    return $out
}

# The states {C D Q}, 0|1 each, as the voltages of the cell's internal
# nodes: one copy per state clocks Q in with ideal edges, then (C = 0)
# lets the clock fall, sets the data and stays low for state_low. A copy
# started from these values continues as the cell would after that
# history. A DC operating point would not do: the floating nodes of a
# clocked cell drift for microseconds while the clock is low (a sense
# amplifier, slow: CLK->Q fall 698 ps after a 0.5 ns low phase, 713 ps
# after 30 ns, 733 ps from the DC point), and a node set on the outputs alone lets a
# latch sit at its metastable point.
proc char::ff_states {dir corner netlist} {
    variable states; variable state_low
    # the cell's internal nodes, from an operating point of one copy
    set item [dict create state {0 0 0} load 1e-15 clock {ideal {}} data {ideal {}}]
    bench::deck $dir nodes $corner $netlist [ff_copy 0 $corner $item] op all
    set nodes {}
    dict for {name -} [dict get [bench::run $dir nodes] nodes] {
        if {[regexp {^x0\.(.*)$} $name -> n] && ![string match *#branch $n]} { lappend nodes $n }
    }
    if {![llength $nodes]} { bench::fail "[file join $dir nodes.sp]: the cell has no internal node" }
    set tf 3e-9; set td [expr {$tf + 0.5e-9}]; set tend [expr {$tf + $state_low}]
    set body {}; set probes {}; set keys {}
    set k 0
    foreach c {0 1} {
        foreach d {0 1} {
            foreach q {0 1} {
                set item [dict create state [list 0 $q $q] load 1e-15 \
                    clock [list ideal [expr {$c ? [list 0.1e-9 1] : [list 0.1e-9 1 $tf 0]}]] \
                    data [list ideal [list $td $d]]]
                lappend body [ff_copy $k $corner $item]
                lappend probes {*}[lmap o [ff_outputs] { format v(%s) [node $o $k] }] \
                    {*}[lmap n $nodes { format v(x%d.%s) $k $n }]
                lappend keys [list $c $d $q]
                incr k
            }
        }
    }
    bench::deck $dir states $corner $netlist [join $body \n] [num $tend] $probes
    set w [dict get [bench::run $dir states] states]
    set states {}
    set k 0
    foreach key $keys {
        set q [lindex $key 2]
        foreach o [ff_outputs] {
            set v [ff_v $corner $o]
            set end [lindex [bench::vec $w v([node $o $k])] end]
            if {abs($end - [ff_out $o $q] * $v) > 0.05 * $v} {
                bench::fail "[file join $dir states.sp] copy $k: $o is $end V, not the state $key"
            }
        }
        set ns {}
        foreach n $nodes { lappend ns $n [format %.8e [lindex [bench::vec $w v(x$k.$n)] end]] }
        dict set states $key $ns
        incr k
    }
}

# The outputs of copy I must hold the item's state at t = 0.
proc char::ff_check_start {corner w i where state} {
    set q [lindex $state 2]
    foreach o [ff_outputs] {
        set v [ff_v $corner $o]
        set v0 [lindex [bench::vec $w v([node $o $i])] 0]
        if {abs($v0 - [ff_out $o $q] * $v) > 0.1 * $v} {
            bench::fail "$where: $o starts at $v0 V, not in the state $state"
        }
    }
}

# Time of the 50 % crossing of PIN's DIR edge in copy I after FROM, or an error.
proc char::ff_cross {corner w i where pin dir from} {
    set t [bench::cross $w v([node $pin $i]) [expr {[ff_v $corner $pin] / 2}] $dir $from]
    if {$t eq ""} { bench::fail "$where: no $dir edge of $pin after [bench::ps $from] ps" }
    return $t
}
proc char::ff_slew {corner w i where pin dir from} {
    set s [bench::slew $w v([node $pin $i]) [ff_v $corner $pin] $dir $from]
    if {$s eq ""} { bench::fail "$where: no full $dir edge of $pin after [bench::ps $from] ps" }
    return $s
}
proc char::ff_other {dir} { expr {$dir eq "rise" ? "fall" : "rise"} }

# Driving cells: tune the capacitances so that the edges have the index
# slews at the pins, with the cell's own pin as part of the load: the
# clock's edges CLK_EDGES (rise, fall) at CLK_SLEWS, the data pins (the next_state pin
# and its complements, driven together) rising and falling at DATA_SLEWS
# with the clock low (with it high the slews differ by less than 1 %; the
# runs check their own). The tuning runs last twice the slew, for the
# first guesses. Sets char::drv: key {PIN rise|fall SLEW} -> {cap delay},
# delay from the driving cell's input edge to the pin's 50 % crossing.
proc char::ff_tune {dir corner netlist clk_slews data_slews {clk_edges {rise fall}}} {
    variable drv
    set targets {}
    foreach s $clk_slews {
        foreach e $clk_edges { dict set targets [list [ff_pin clock] $e $s] [expr {$s * 1e-9}] }
    }
    foreach s $data_slews {
        foreach e {rise fall} {
            foreach key [dict values [ff_data_keys $e $s]] { dict set targets $key [expr {$s * 1e-9}] }
        }
    }
    set caps [bench::tune $targets [list char::ff_tune_measure $dir $corner $netlist $clk_slews $clk_edges $data_slews]]
    # the last run measured these capacitances
    variable tune_delays
    dict for {k c} $caps { dict set drv $k [list $c [dict get $tune_delays $k]] }
}

proc char::ff_tune_measure {dir corner netlist clk_slews clk_edges data_slews caps} {
    variable tmin; variable tune_delays
    set items {}; set what {}
    foreach s $clk_slews {
        set tend [expr {$tmin + 0.15e-9 + 2 * $s * 1e-9}]
        foreach e $clk_edges {
            set c0 [expr {$e eq "fall"}]
            set key [list [ff_pin clock] $e $s]
            lappend items [dict create state [list $c0 0 0] load 1e-15 tend $tend \
                clock [list driver [list $tmin [expr {!$c0}]] [dict get $caps $key]] data {ideal {}}]
            lappend what [list $key]
        }
    }
    foreach s $data_slews {
        set tend [expr {$tmin + 0.15e-9 + 2 * $s * 1e-9}]
        foreach e {rise fall} d0 {0 1} {
            set keys [ff_data_keys $e $s]
            lappend items [dict create state [list 0 $d0 $d0] load 1e-15 tend $tend clock {ideal {}} \
                data [list driver [list $tmin [expr {!$d0}]] [ff_data_caps $keys $caps]]]
            lappend what [dict values $keys]
        }
    }
    set out {}
    foreach r [ff_run $dir tune $corner $netlist $items] keys $what {
        lassign $r w i where
        foreach key $keys {
            lassign $key pin e
            dict set out $key [ff_slew $corner $w $i $where $pin $e 0]
            dict set tune_delays $key [expr {[ff_cross $corner $w $i $where $pin $e 0] - $tmin}]
        }
    }
    return $out
}

# Keys of the driving cells of a data edge, the next_state pin's edge E
# (rise|fall) at slew S: pin -> key (the complement pins have the other
# edge).
proc char::ff_data_keys {e s} {
    set out [dict create [ff_pin data] [list [ff_pin data] $e $s]]
    foreach p [ff_pin comps] { dict set out $p [list $p [ff_other $e] $s] }
    return $out
}
# CAPS of a data item from KEYS (ff_data_keys); CAPS the tuned ones by default
proc char::ff_data_caps {keys {caps ""}} {
    dict map {p k} $keys { expr {$caps eq "" ? [ff_cap $k] : [dict get $caps $k]} }
}

# Driving cell of KEY: capacitance, delay
proc char::ff_cap {key} {
    variable drv
    if {![dict exists $drv $key]} { bench::fail "no driving cell tuned for $key" }
    lindex [dict get $drv $key] 0
}
proc char::ff_delay {key} { variable drv; lindex [dict get $drv $key] 1 }

# Bisection of CASES, dicts with lo hi (a case fails at lo and passes at
# hi, in its own unit x) and expand (how many times the bracket may grow):
# each step runs every unfinished case at the middle of its bracket, all
# in one ff_run, until the bracket is RES wide (a fixed number of steps,
# ff_steps). A case that passed (failed) at every step has its answer
# below (above) the bracket: the bracket then doubles on that side, from
# the nearest run, and the bisection goes on, at most expand times.
# BUILD x case -> item (case with last 1 on its last step); JUDGE w i
# where item case -> dict with pass 0|1 (and what the caller wants of the
# run). Returns the cases with status
# ok|below|above, result and failure, the judge's dicts of the last
# passing run (hi is its x) and of the last failing one (lo).
proc char::ff_bisect {dir tag corner netlist cases res build judge} {
    set cases [lmap c $cases {
        set w [expr {[dict get $c hi] - [dict get $c lo]}]
        dict merge $c [dict create passed 0 failed 0 result {} failure {} width $w left [ff_steps $w $res]]
    }]
    for {set step 0} 1 {incr step} {
        set active {}; set items {}
        set k 0
        foreach c $cases {
            if {[dict get $c left] > 0} {
                set x [expr {([dict get $c lo] + [dict get $c hi]) / 2}]
                dict set c last [expr {[dict get $c left] == 1}]
                lappend active [list $k $x $c]
                lappend items [{*}$build $x $c]
            }
            incr k
        }
        if {![llength $items]} break
        foreach r [ff_run $dir ${tag}$step $corner $netlist $items] a $active it $items {
            lassign $r w i where
            lassign $a k x c
            set j [{*}$judge $w $i $where $it $c]
            dict set c final $j
            dict incr c left -1
            if {[dict get $j pass]} {
                dict set c hi $x; dict set c passed 1; dict set c result $j
            } else {
                dict set c lo $x; dict set c failed 1; dict set c failure $j
            }
            if {[dict get $c left] == 0 && !([dict get $c passed] && [dict get $c failed]) && [dict get $c expand] > 0} {
                set w [expr {2 * [dict get $c width]}]
                if {[dict get $c passed]} {
                    dict set c lo [expr {[dict get $c hi] - $w}]
                } else {
                    dict set c hi [expr {[dict get $c lo] + $w}]
                }
                dict set c width $w
                dict set c left [ff_steps $w $res]
                dict incr c expand -1
            }
            lset cases $k $c
        }
    }
    lmap c $cases {
        dict set c status [expr {![dict get $c failed] ? "below" : (![dict get $c passed] ? "above" : "ok")}]
    }
}

# Number of bisection steps that take a bracket of width W to RES or less.
proc char::ff_steps {w res} {
    set n 0
    while {$w > $res} { set w [expr {$w / 2.0}]; incr n }
    return $n
}
