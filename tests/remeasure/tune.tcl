# Driving cells of the re-measurement bench (tests/remeasure.tcl): the
# capacitance on a kit inverter's output that gives an input pin a 20-80 %
# slew of TARGET. Two caps per edge, then one more at their straight-line
# answer, and a secant step from the two nearest: slew is close to linear
# in the capacitance. The runs that use it measure the slew they got;
# Liberty tables are read at that slew.

# EDGES: dict key -> {PIN DIR COPY}, COPY making one DIR edge of PIN from a
# {drive C ...} source (C replaced here) after t = 0. Returns key -> C (F).
proc rm::tune {dir corner netlist edges target} {
    set guess {0.25e-12 0.5e-12}
    set pts {}
    foreach round {0 1} {
        set keys {}; set copies {}
        dict for {key e} $edges {
            lassign $e pin d copy
            set caps [expr {$round ? [list [tune_next [dict get $pts $key] $target]] : $guess}]
            foreach c $caps {
                set src [dict get $copy inputs $pin]
                lappend copies [dict set copy inputs $pin [lreplace $src 1 1 $c]]
                lappend keys [list $key $pin $d $c]
            }
        }
        foreach r [simulate $dir tune$round $corner $netlist $copies 20e-12] k $keys {
            lassign $r w i where
            lassign $k key pin d c
            set s [slew $w v([node $pin $i]) [pinv $corner $pin] $d 0]
            if {$s eq ""} { fail "$where: no $d edge of $pin" }
            dict lappend pts $key $c $s
        }
    }
    dict map {key p} $pts { tune_next $p $target }
}

# the capacitance for TARGET from the two points of P ({C slew ...})
# nearest to it
proc rm::tune_next {p target} {
    set by {}
    foreach {c s} $p { lappend by [list [expr {abs($s - $target)}] $c $s] }
    lassign [lsort -real -index 0 $by] a b
    lassign $a - c0 s0; lassign $b - c1 s1
    if {$s1 == $s0} { fail "driving cell: slew $s0 s at [num $c0] F and [num $c1] F" }
    set c [expr {$c0 + ($target - $s0) * ($c1 - $c0) / ($s1 - $s0)}]
    if {$c < 0} { fail "driving cell: a slew of $target s is faster than the kit inverter gives" }
    return $c
}
