# Tune the driving cells' load capacitances so that the edges reaching the
# cell's pins have the index slews (20-80 %): per slew, one capacitance for
# a rising CLK edge, one for a rising data edge and one for a falling data
# edge (INP and INN are alike; a data edge is tuned on the pin that
# carries it, with the cell's own input capacitance in the load).
# Returns dict {clk|rise|fall SLEW_NS} -> capacitance (F).

proc char::tune_measure {dir corner netlist caps} {
    variable slews
    set vdd [dict get $corner vdd]
    set body {}
    set i 0
    foreach s $slews {
        lappend body [copy $i $vdd \
            [list driver 0 [list 0.5e-9 $vdd] [dict get $caps [list rise $s]]] \
            [list driver $vdd [list 0.5e-9 0] [dict get $caps [list fall $s]]] \
            [list driver 0 [list 3e-9 $vdd] [dict get $caps [list clk $s]]] \
            1e-15 1e-15]
        incr i
    }
    set probes {}
    for {set k 0} {$k < $i} {incr k} { lappend probes v(inp$k) v(inn$k) v(clk$k) }
    bench::deck $dir tune $corner $netlist [join $body \n] 5.5e-9 $probes
    set w [dict get [bench::run $dir tune] tune]
    set out {}
    set i 0
    foreach s $slews {
        foreach {key v dirn from} [list rise v(inp$i) rise 0 fall v(inn$i) fall 0 clk v(clk$i) rise 2.5e-9] {
            set m [bench::slew $w $v $vdd $dirn $from]
            if {$m eq ""} { bench::fail "[file join $dir tune.sp]: no $dirn edge on $v" }
            dict set out [list $key $s] $m
        }
        incr i
    }
    return $out
}

proc char::tune {dir corner netlist} {
    variable slews
    set targets {}
    foreach s $slews {
        foreach key {rise fall clk} { dict set targets [list $key $s] [expr {$s * 1e-9}] }
    }
    bench::tune $targets [list char::tune_measure $dir $corner $netlist]
}
