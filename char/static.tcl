# Leakage per state and input pin capacitance, from ideal sources.
#   leakage: operating point of each static state. A short transient
#     clocks the state in; its last values of every node of the cell are
#     the .nodeset of the operating point (a transient alone would need
#     microseconds for the floating internal nodes to settle, and a
#     nodeset on Q/QN alone lets the latch sit at its metastable point);
#     the operating point must hold the state.
#     States: CLK low with each data value and each stored Q, CLK high
#     with Q equal to the data.
#   capacitance: the charge an ideal ramp source delivers into the pin over
#     the edge and its settling, divided by the supply voltage. CLK is
#     measured with the data settled; INP and INN with CLK low and with CLK
#     high (the larger is kept), the other data pin held low.
# Returns dict leakage {CLK D Q} -> pW, cap PIN rise|fall -> pF.

proc char::static {dir corner netlist} {
    set vdd [dict get $corner vdd]
    set tset 3e-9
    set states {}; set i 0
    set body(leakset) {}; set body(leak) {}
    foreach {clk d q} {0 0 0  0 0 1  0 1 0  0 1 1  1 0 0  1 1 1} {
        # clock Q in, then (CLK low) set the data, or (CLK high) stay high
        set ce [expr {$clk ? [list 0.1e-9 $vdd] : [list 0.1e-9 $vdd 1.2e-9 0]}]
        set de [list 1.6e-9 [expr {$d * $vdd}]]; set nde [list 1.6e-9 [expr {(1 - $d) * $vdd}]]
        lappend body(leakset) [copy $i $vdd [list ideal [expr {$q * $vdd}] $de] \
            [list ideal [expr {(1 - $q) * $vdd}] $nde] [list ideal 0 $ce] 1e-15 1e-15]
        lappend body(leak) [copy $i $vdd [list ideal [expr {$d * $vdd}] {}] \
            [list ideal [expr {(1 - $d) * $vdd}] {}] [list ideal [expr {$clk * $vdd}] {}] 1e-15 1e-15]
        lappend states [list $i $clk $d $q]
        incr i
    }
    bench::deck $dir leakset $corner $netlist [join $body(leakset) \n] $tset all

    # capacitance copies: {copy pin other-static-values}
    set cbody {}; set probes {}; set caps {}; set i 0
    set ramp [list 1e-9 $vdd 3e-9 0]
    lappend cbody [copy $i $vdd [list ideal $vdd {}] [list ideal 0 {}] [list ideal 0 $ramp] 1e-15 1e-15]
    lappend caps [list $i clk]; lappend probes i(vclk$i); incr i
    foreach pin {inp inn} {
        foreach clk {0 1} {
            set c [list ideal 0 [expr {$clk ? [list 0.1e-9 $vdd] : {}}]]
            set data [list [list ideal 0 $ramp] [list ideal 0 {}]]
            if {$pin eq "inn"} { set data [lreverse $data] }
            lappend cbody [copy $i $vdd {*}$data $c 1e-15 1e-15]
            lappend caps [list $i $pin]; lappend probes i(v$pin$i); incr i
        }
    }
    bench::deck $dir pincap $corner $netlist [join $cbody \n] 4e-9 $probes

    set waves [bench::run $dir {leakset pincap}]
    set w [dict get $waves leakset]
    set nodeset {}
    dict for {v values} $w {
        # node voltages of the copies (Magic names nodes a_1_2#); no currents
        if {[regexp {^x\d+\.} $v] && ![string match *#branch $v]} {
            lappend nodeset "v($v)=[lindex $values end]"
        }
    }
    set probes {}
    foreach s $states { lassign $s i; lappend probes i(vd$i) v(q$i) v(qn$i) }
    bench::deck $dir leak $corner $netlist \
        [join [concat $body(leak) [list ".nodeset [join $nodeset]"]] \n] op $probes
    set w [dict get [bench::run $dir leak] leak]
    set r {}
    foreach s $states {
        lassign $s i clk d q
        set vq [lindex [bench::vec $w v(q$i)] 0]; set vqn [lindex [bench::vec $w v(qn$i)] 0]
        if {abs($vq - $q * $vdd) > 0.05 * $vdd || abs($vqn - (1 - $q) * $vdd) > 0.05 * $vdd} {
            bench::fail "[file join $dir leak.sp] copy $i: the operating point does not hold Q=$q"
        }
        dict set r leakage [list $clk $d $q] [expr {-[lindex [bench::vec $w i(vd$i)] 0] * $vdd * 1e12}]
    }
    set w [dict get $waves pincap]
    foreach c $caps {
        lassign $c i pin
        foreach edge {rise fall} t0 {0.95e-9 2.95e-9} {
            set q [bench::integ $w i(v$pin$i) $t0 [expr {$t0 + 1e-9}]]
            set cap [expr {abs($q) / $vdd * 1e12}]
            if {![dict exists $r cap $pin $edge] || $cap > [dict get $r cap $pin $edge]} {
                dict set r cap $pin $edge $cap
            }
        }
    }
    return $r
}
