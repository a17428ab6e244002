# A cell without state (tests/remeasure.tcl): combinational, isolation
# and level-shifter cells, from the outputs' functions.
#   arcs: every input a function reads, to that output, the other inputs
#     at their first values (counting up, the first input the highest
#     bit) that let it through; the input from a kit inverter tuned to
#     the point's slew, the outputs loaded with the point's load; one
#     copy per arc and input edge. Delay 50 % to 50 % of each pin's
#     supply, transition 20-80 %, internal energy: what the supplies
#     deliver from the input edge until all has settled, less C * V * dV
#     of an output that rises.
#   leakage at every input state; capacitance of each input in the state
#     of its first arc (static.tcl).

# Value (0|1) of Liberty function F with VALUES (pin -> 0|1): names, 0, 1,
# ! & * | + ^ and parentheses, two operands side by side an AND.
proc rm::fn {f values} {
    set e ""; set prev op
    foreach t [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+^()]|\S} $f] {
        set operand [regexp {^([A-Za-z_01]|[(!])} $t]
        if {$operand && $prev eq "val"} { append e " && " }
        switch -regexp -- $t {
            {^[A-Za-z_]} {
                if {![dict exists $values $t]} { fail "function '$f': no value for $t" }
                append e [dict get $values $t]; set prev val
            }
            {^[01]$} { append e $t; set prev val }
            {^[&*]$} { append e " && "; set prev op }
            {^[|+]$} { append e " || "; set prev op }
            {^\^$} { append e " ^ "; set prev op }
            {^!$} { append e "!"; set prev op }
            {^\($} { append e "("; set prev op }
            {^\)$} { append e ")"; set prev val }
            default { fail "function '$f': unexpected '$t'" }
        }
    }
    if {[catch {expr $e} v]} { fail "function '$f': $v" }
    expr {$v ? 1 : 0}
}
proc rm::names {f} { lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $f] }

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

# Arcs: list of {FROM TO SENSE SIDE}, SIDE pin -> 0|1
proc rm::comb_arcs {} {
    variable cell
    set ins [pins I]
    set arcs {}
    foreach o [pins O] {
        set f [dict get $cell func $o]
        foreach p [names $f] {
            if {$p ni $ins} { fail "[dict get $cell name]: the function of $o reads $p, not an input" }
            foreach side [counting [lsearch -all -inline -not -exact $ins $p]] {
                set hi [fn $f [dict replace $side $p 1]]
                if {$hi != [fn $f [dict replace $side $p 0]]} {
                    lappend arcs [list $p $o [expr {$hi ? "positive_unate" : "negative_unate"}] $side]
                    break
                }
            }
        }
    }
    if {![llength $arcs]} { fail "[dict get $cell name]: no input reaches an output" }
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
    foreach step {comb_timing comb_static} { timed $step $dir $corner $netlist }
}
proc rm::comb_timing {dir corner netlist} {
    variable slew; variable load
    set arcs [comb_arcs]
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
        if {$to_t eq "" || $so eq ""} { fail "$where: $to does not $od after $from ${d}s" }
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
# leakage at every input state, capacitance in the first arc's state
proc rm::comb_static {dir corner netlist} {
    variable cell
    set arcs [comb_arcs]
    set leaks {}
    foreach st [counting [pins I]] {
        set in [dict map {p l} $st { list dc [expr {$l * [pinv $corner $p]}] }]
        set outs {}
        foreach o [pins O] { dict set outs $o [fn [dict get $cell func $o] $st] }
        lappend leaks [list [when [dict merge $st $outs]] $in $outs]
    }
    set caps {}
    foreach p [pins I] {
        set arc [lsearch -inline -index 0 $arcs $p]
        if {$arc eq ""} { fail "[dict get $cell name]: input $p reaches no output" }
        set st [dict merge [lindex $arc 3] [list $p 0]]
        set in [dict map {q l} $st { list dc [expr {$l * [pinv $corner $q]}] }]
        set outs {}
        foreach o [pins O] { dict set outs $o [fn [dict get $cell func $o] $st] }
        lappend caps [list $p $in $outs]
    }
    static $dir $corner $netlist $leaks $caps
}
