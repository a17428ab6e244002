# The cell a bench of tests/remeasure/ measures, and the rows it writes
# (tests/remeasure.tcl, tests/remeasure_figures.tcl).

namespace eval rm {
    variable rows {}
}

# The cell from its declaration D (decl::load) and NAME: rm::cell
proc rm::declared {d name} {
    variable cell
    set gnd ""; set powers {}
    dict for {p t} [dict get $d supplies] {
        if {$t eq "primary_ground"} { set gnd $p } else { lappend powers $p }
    }
    if {$gnd eq ""} { fail "[dict get $d src]: no primary_ground supply" }
    set cell [dict create name $name ports [dict get $d ports] dir [dict get $d dir] gnd $gnd powers $powers \
        supply [dict map {p v} [dict get $d pins] { lindex $v 0 }] func [dict get $d function] \
        ff [expr {[dict exists $d ff] ? [dict get $d ff] : {}}] \
        complement [expr {[dict exists $d complement] ? [dict get $d complement] : {}}]]
}

# a row: a number in UNIT, or of unit - a word
proc rm::row {entry pin related edge point value unit} {
    variable rows
    if {$unit ne "-"} { set value [format %.6g $value] }
    lappend rows [join [list $entry $pin $related $edge $point $value $unit] \t]
}
# "slew=0.2501 load=0.05": slews in ns (from s), loads in pF (from F)
proc rm::point {args} {
    join [lmap {k v} $args { format %s=%.5g $k [expr {$v * ($k eq "load" ? 1e12 : 1e9)}] }] " "
}
# Liberty boolean of an assignment (pin -> 0|1): A&!ISO&X
proc rm::when {levels} { join [lmap {p l} $levels { expr {$l ? $p : "!$p"} }] & }
# run step STEP ARGS..., printing its wall time
proc rm::timed {step args} {
    set t0 [clock milliseconds]
    $step {*}$args
    puts [format "  %-14s %6.1f s" $step [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
# signal pins of direction D (I|O), in port order
proc rm::pins {d} {
    variable cell
    lmap p [dict get $cell ports] { expr {[dict get $cell dir $p] eq $d && [dict exists $cell supply $p] ? $p : [continue]} }
}
