# The two inputs the swap damage of each cell exchanges, from its
# declaration: the first pair in port order whose exchange changes the
# cell's logic, i.e. for some input state (a 'complement' pin the inverse
# of its partner, as the benches drive it) and flip-flop state, an
# output's function or a key of ff (clocked_on, next_state, clear,
# preset) takes another value with the two inputs' values exchanged.
#
#   tclsh flow/damage_pairs.tcl CELLDIR OUT.mk CELL...
#   tclsh flow/damage_pairs.tcl -check CELLDIR CELL
#
# OUT.mk, per cell: swap.C := P Q (the pair); when no pair changes the
# logic, swap_same.C := P Q (the first pair: exchanged, the extracted
# simulation must still agree with the model), or nothing with fewer than
# two inputs. A malformed declaration stops with FILE:LINE and leaves
# OUT.mk as it was.
# -check: the swap damage does not apply to CELL: exit 0 when no pair
# changes its logic (printing NOT APPLICABLE and each pair's verdict),
# 1 when one does (naming it and an input state that shows it).
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl

# The functions of cell D: {name function ...}
proc functions {d} {
    set fns {}
    dict for {o f} [dict get $d function] { lappend fns $o $f }
    if {[dict exists $d ff]} {
        foreach {k f} [lrange [dict get $d ff] 2 end] { lappend fns ff.$k $f }
    }
    return $fns
}

# Every input and state assignment the benches can make, as dicts
proc states {d} {
    set comp {}
    if {[dict exists $d complement]} { set comp [dict get $d complement] }
    set free [lmap p [decl::inputs $d] { expr {[dict exists $comp $p] ? [continue] : $p} }]
    if {[dict exists $d ff]} { lappend free {*}[lrange [dict get $d ff] 0 1] }
    set out {}
    for {set k 0} {$k < (1 << [llength $free])} {incr k} {
        set v {}; set i 0
        foreach p $free { dict set v $p [expr {($k >> $i) & 1}]; incr i }
        dict for {p q} $comp { dict set v $p [expr {![dict get $v $q]}] }
        lappend out $v
    }
    return $out
}

# Why exchanging P and Q changes D's logic ("" when it does not)
proc changes {d p q} {
    foreach v [states $d] {
        set w [dict replace $v $p [dict get $v $q] $q [dict get $v $p]]
        foreach {name f} [functions $d] {
            set a [decl::eval_fn $f $v]; set b [decl::eval_fn $f $w]
            if {$a != $b} {
                return "$name = $f is $a at [join [lmap {k x} $v { string cat $k=$x }]], $b with $p and $q exchanged"
            }
        }
    }
    return ""
}

# {pair same} of D: the first pair that changes its logic, else {{} first}
proc choose {d} {
    set ins [decl::inputs $d]
    set first {}
    for {set i 0} {$i < [llength $ins]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $ins]} {incr j} {
            set pq [list [lindex $ins $i] [lindex $ins $j]]
            if {$first eq ""} { set first $pq }
            if {[changes $d {*}$pq] ne ""} { return [list $pq {}] }
        }
    }
    return [list {} $first]
}

proc load {celldir cell} {
    if {[catch {decl::load $celldir $cell} d]} { puts stderr $d; exit 2 }
    return $d
}

if {[lindex $argv 0] eq "-check"} {
    lassign $argv - celldir cell
    set d [load $celldir $cell]
    set ins [decl::inputs $d]
    lassign [choose $d] pair
    if {[llength $pair]} {
        puts "FAIL: the swap damage applies to $cell: [changes $d {*}$pair]"
        exit 1
    }
    puts "NOT APPLICABLE: no two inputs of $cell change its logic when exchanged (inputs: [join $ins {, }])"
    for {set i 0} {$i < [llength $ins]} {incr i} {
        foreach q [lrange $ins $i+1 end] { puts "  [lindex $ins $i] and $q: the same logic" }
    }
    exit 0
}

lassign $argv celldir out
set lines {}
foreach cell [lrange $argv 2 end] {
    lassign [choose [load $celldir $cell]] pair same
    if {[llength $pair]} { lappend lines "swap.$cell := $pair" }
    if {[llength $same]} { lappend lines "swap_same.$cell := $same" }
}
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts $fh [join $lines \n]; close $fh
file rename -force $out.tmp $out
