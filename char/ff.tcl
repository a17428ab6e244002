# Characterisation of a flip-flop (char/char.tcl) from its declaration:
# the pins' roles from ff {IQ IQN clocked_on CLK next_state D ...},
# complement and function (ff_bench.tcl), no pin named here. Every table
# and figure is measured, none interpolated:
#   arcs         clock -> every output, rising_edge, non_unate, on the
#                index slews x loads (ff_arcs.tcl); internal power on the
#                first IQ output only
#   constraints  setup_rising and hold_rising of the next_state pin and
#                its complements, on cons_slews x cons_slews (ff_cons.tcl),
#                with a guard band where they bend (ff_guard_band)
#   pulse_width  the clock's minimum high and low pulse over cons_slews
#   pin_power    the clock's passive energy per edge
#   leakage, cap per state, per input pin (ff_static.tcl)
#   figures      at point_slew, point_load: CLK->IQ, setup, hold (the
#                largest over edges and data pins, measured at the table
#                point, without the guard band), energy per cycle toggling
#                and idle
# Order: the states every run starts from, the driving cells, the arcs,
# the CLK->output references of the constraints, the constraints, static.

set here [file dirname [info script]]
foreach f {ff_bench ff_arcs ff_cons ff_static} { source [file join $here $f.tcl] }

namespace eval char {
    # setup and hold brackets (s), doubled at most twice where the answer
    # is outside
    variable setup_bracket {-1e-9 1e-9}
    variable hold_bracket {-0.25e-9 1.75e-9}
    # how far the guard band leaves a table's interpolation below the
    # constraint at a cell centre (s): within the 5 ps that
    # tests/constraint_interp.tcl allows on the unsafe side, so that the
    # table is no more pessimistic than that allows
    variable gb_allow 3e-12
}

# progress on stdout: the step and its wall time
proc char::ff_step {name script} {
    set t0 [clock milliseconds]
    set r [uplevel 1 $script]
    puts [format "  %-12s %6.1f s" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $r
}

proc char::ff_bracket {kind e sd sc} {
    variable setup_bracket; variable hold_bracket
    expr {$kind eq "setup" ? $setup_bracket : $hold_bracket}
}

# The guard band of the constraint tables. STA tools interpolate a table
# bilinearly; where a constraint bends between the index points, the
# interpolation lies below it (the unsafe side). So the constraint is also
# measured at the centre of every cell of the table, and each index point
# is raised by the most that any cell it bounds exceeds its interpolation
# there, less gb_allow: the table's interpolation at every centre is then
# at most gb_allow below the measured constraint, and no higher above it
# than the bend needs. SH: ff_setup_hold's answers at the index points.
# Returns dict {kind e pin sd sc} -> raise (s, >= 0).
proc char::ff_guard_band {dir corner netlist sh} {
    variable cons_slews; variable gb_sh; variable gb_allow
    set gb_sh $sh
    set mids [lmap a [lrange $cons_slews 0 end-1] b [lrange $cons_slews 1 end] { format %.6g [expr {($a + $b) / 2.0}] }]
    set pts {}
    foreach sd $mids { foreach sc $mids { lappend pts [list $sd $sc] } }
    set mres [ff_setup_hold $dir $corner $netlist $pts char::ff_gb_bracket 2 1]
    set pins [concat [ff_pin data] [ff_pin comps]]
    ff_centres $dir $mres $pts $pins
    set pad {}
    foreach kind {setup hold} {
        foreach e {rise fall} {
            foreach p $pins {
                # each cell's excess, rows along the data slew
                set ex {}
                foreach sd $mids {
                    set row {}
                    foreach sc $mids {
                        set r [dict get $mres [list $kind $e $sd $sc]]
                        if {[dict get $r status] ne "ok"} {
                            bench::fail "$dir: $kind $e at the cell centre ($sd, $sc) ns: [dict get $r status] the bracket"
                        }
                        lappend row [expr {[dict get $r value $p] - [ff_gb_interp $kind $e $p $sd $sc] - $gb_allow}]
                    }
                    lappend ex $row
                }
                foreach sd $cons_slews raise [ff_gb_raise $ex] {
                    foreach sc $cons_slews v $raise { dict set pad [list $kind $e $p $sd $sc] $v }
                }
            }
        }
    }
    return $pad
}
# The constraints measured at the cells' centres, MRES at PTS, as the
# tables' own check reads them (tests/constraint_interp.tcl):
# DIR/centres.tsv, a row per kind, data edge and data pin (its own edge)
proc char::ff_centres {dir mres pts pins} {
    set rows [list [join {kind pin edge related data_slew_ns clock_slew_ns status measured_ns} \t]]
    foreach pt $pts {
        lassign $pt sd sc
        foreach kind {setup hold} {
            foreach e {rise fall} {
                set r [dict get $mres [list $kind $e $sd $sc]]
                foreach p $pins {
                    set pe [expr {$p eq [ff_pin data] ? $e : [ff_other $e]}]
                    set m [expr {[dict get $r status] eq "above" ? "-" : [format %.9f [expr {[dict get $r value $p] * 1e9}]]}]
                    lappend rows [join [list $kind $p $pe [ff_pin clock] $sd $sc [dict get $r status] $m] \t]
                }
            }
        }
    }
    set fh [open [file join $dir centres.tsv] w]; puts $fh [join $rows \n]; close $fh
}
# The raise of every index point from EX, the excess of each cell of the
# table (n-1 rows of n-1, rows along the data slew, for n x n points):
# the largest excess of the cells the point bounds (up to four), and 0
# when none is positive. Returns n rows of n.
proc char::ff_gb_raise {ex} {
    set n [expr {[llength $ex] + 1}]
    set out {}
    for {set a 0} {$a < $n} {incr a} {
        set row {}
        for {set b 0} {$b < $n} {incr b} {
            set r 0.0
            foreach i [list [expr {$a - 1}] $a] {
                foreach j [list [expr {$b - 1}] $b] {
                    if {$i < 0 || $j < 0 || $i > $n - 2 || $j > $n - 2} continue
                    set r [expr {max($r, [lindex $ex $i $j])}]
                }
            }
            lappend row $r
        }
        lappend out $row
    }
    return $out
}
# the bilinear interpolation (s) of the measured points of the guard band's answers
proc char::ff_gb_interp {kind e p sd sc} {
    variable cons_slews; variable gb_sh
    set rows [lmap a $cons_slews { lmap b $cons_slews { dict get $gb_sh [list $kind $e $a $b] value $p } }]
    interp2 $cons_slews $cons_slews $rows $sd $sc
}
# a cell centre's bracket: from just below the interpolation to well
# above it (a bent constraint lies above), growing if the answer is out
proc char::ff_gb_bracket {kind e sd sc} {
    set x [ff_gb_interp $kind $e [ff_pin data] $sd $sc]
    list [expr {$x - 8e-12}] [expr {$x + 56e-12}]
}

proc char::characterise {dir corner netlist} {
    variable slews; variable loads; variable cons_slews; variable cons_load
    ff_roles
    set clk [ff_pin clock]
    ff_step states { ff_states $dir $corner $netlist }
    # the constraints' index and the centres of its intervals (the guard band)
    set mids [lmap a [lrange $cons_slews 0 end-1] b [lrange $cons_slews 1 end] { format %.6g [expr {($a + $b) / 2.0}] }]
    ff_step tune { ff_tune $dir $corner $netlist [lsort -real -unique [concat $slews $cons_slews $mids]] [concat $cons_slews $mids] }
    set a [ff_step arcs { ff_arcs $dir $corner $netlist }]

    # references, the runs long enough for the slowest arc at cons_load
    set long 0
    foreach arc [dict get $a arcs] {
        foreach e {rise fall} {
            foreach s $slews {
                set t [expr {[dict get $arc cell_$e $s $cons_load] + 2 * [dict get $arc ${e}_transition $s $cons_load]}]
                set long [expr {max($long, 1.2e-9 * $t)}]
            }
        }
    }
    set keys {}
    foreach s $cons_slews { lappend keys [list $clk rise $s] [list $clk fall $s] }
    foreach s $mids { lappend keys [list $clk rise $s] }
    ff_step references { ff_refs $dir $corner $netlist $keys $long }

    set pts {}
    foreach sd $cons_slews { foreach sc $cons_slews { lappend pts [list $sd $sc] } }
    set sh [ff_step setup_hold { ff_setup_hold $dir $corner $netlist $pts char::ff_bracket 2 1 }]
    set pad [ff_step guard_band { ff_guard_band $dir $corner $netlist $sh }]
    set cons {}
    foreach p [concat [ff_pin data] [ff_pin comps]] {
        foreach kind {setup hold} {
            set c [dict create pin $p related $clk type ${kind}_rising]
            foreach e {rise fall} {
                # the pin's own edge: a complement's is the other one
                set pe [expr {$p eq [ff_pin data] ? $e : [ff_other $e]}]
                foreach pt $pts {
                    lassign $pt sd sc
                    set r [dict get $sh [list $kind $e $sd $sc]]
                    if {[dict get $r status] ne "ok"} {
                        bench::fail "$dir: $kind of $p $pe, data slew $sd, clock slew $sc: [dict get $r status] the bracket"
                    }
                    set v [expr {[dict get $r value $p] + [dict get $pad [list $kind $e $p $sd $sc]]}]
                    dict set c ${pe}_constraint $sd $sc [format %.5f [expr {$v * 1e9}]]
                }
            }
            lappend cons $c
        }
    }

    set mpw [ff_step pulse_width { ff_mpw $dir $corner $netlist $cons_slews 2 }]
    set st [ff_step static { ff_static $dir $corner $netlist }]

    # figures
    set ps $bench::point_slew; set pl $bench::point_load
    if {$ps ni $slews || $ps ni $cons_slews || $pl ni $loads} {
        bench::fail "point_slew $ps / point_load $pl: not index points"
    }
    set iq [lindex [ff_pin q] 0]
    foreach arc [dict get $a arcs] { if {[dict get $arc to] eq $iq} { set qarc $arc } }
    set fig [dict create clk_slew [list $ps ns] load [list $pl pF]]
    foreach e {rise fall} { dict set fig clk_q_$e [list [dict get $qarc cell_$e $ps $pl] ns] }
    # setup and hold as measured at the point (the tables add the guard band)
    foreach kind {setup hold} {
        set vs {}
        foreach e {rise fall} {
            dict for {p v} [dict get $sh [list $kind $e $ps $ps] value] { lappend vs [expr {$v * 1e9}] }
        }
        dict set fig $kind [list [format %.5f [constraint_figure $vs]] ns]
    }
    dict set fig energy_load [list [lindex $loads 0] pF]
    foreach k {energy energy_idle} e {toggle idle} {
        dict set fig $k [list [format %.6f [expr {[dict get $a energy $e] * 1e12}]] pJ]
    }

    dict create arcs [dict get $a arcs] constraints $cons \
        pulse_width [dict create $clk [dict map {k t} $mpw { dict map {s v} $t { format %.5f [expr {$v * 1e9}] } }]] \
        pin_power [dict get $a pin_power] leakage [dict get $st leakage] cap [dict get $st cap] figures $fig
}
