# Decision bench of dtsaff_1 (issue 2, 3f).
#
#   tclsh sim/decide.tcl NETLIST CORNER RUNDIR ?-expect right|wrong?
#
# Clocks the cell seven times, each decision the opposite of the one
# before, so every decision has to flip the outputs: an output stuck at
# either value fails. Decisions: -10 mV (sets Q low), +10, -10, +1, -1 mV
# at Vcm 0.9 V, then full-swing inputs (+, -) for the digital CLK->Q that
# tests/sta_arc.tcl compares with the Liberty. The inputs settle in the
# middle of the low phase, before the rising CLK edge.
# CLK comes from the kit inverter into a capacitance tuned to a 20-80 %
# slew of CLK_SLEW; Q and QN are loaded with LOAD: one point of the
# Liberty tables.
# Each decision must give Q high iff INP > INN (with -expect wrong: the
# opposite, for a planted fault), Q and QN within 5 % of the rails at the
# end of the evaluation and through the whole following reset phase.
# Exit 0: met; 1: the bench ran and the check is not met; 2: did not run.
# Writes RUNDIR/decisions.tsv and (expecting right decisions)
# RUNDIR/clkq.tsv, the digital CLK->Q.

source [file join [file dirname [info script]] bench.tcl]

set CLK_SLEW ${bench::point_slew}e-9
set LOAD ${bench::point_load}e-12
set VCM 0.9
set PERIOD 4e-9
set DECISIONS {-10m +10m -10m +1m -1m dig+ dig-}

if {[llength $argv] ni {3 5} || ([llength $argv] == 5 && ([lindex $argv 3] ne "-expect"
        || [lindex $argv 4] ni {right wrong}))} {
    puts stderr "usage: tclsh sim/decide.tcl NETLIST CORNER RUNDIR ?-expect right|wrong?"
    exit 2
}
lassign $argv netlist cname dir - expect
if {$expect eq ""} { set expect right }
set corner [bench::corner $cname]
set vdd [dict get $corner vdd]
bench::rundir $dir
# no result of an earlier run may outlive this one
file delete [file join $dir decisions.tsv] [file join $dir clkq.tsv]

# CLK driver input: ideal 30 ps edges, inverted by the driver.
proc clock_source {n} {
    global PERIOD vdd
    set pts "0 $vdd"
    for {set k 0} {$k < $n} {incr k} {
        set tr [expr {1e-9 + $k * $PERIOD}]
        set tf [expr {$tr + $PERIOD / 2}]
        append pts " $tr $vdd [expr {$tr + 30e-12}] 0 $tf 0 [expr {$tf + 30e-12}] $vdd"
    }
    return "vclk a 0 pwl($pts)"
}

proc dut {} {
    global vdd LOAD
    return "vdut vdut 0 $vdd\nxdut inp inn clk q qn vdut vss dtsaff_1\ncq q vss $LOAD\ncqn qn vss $LOAD"
}

# Tuning deck: one rising CLK edge, inputs at a full-swing value.
proc clock_slew {caps} {
    global dir corner netlist vdd
    set body "[clock_source 1]\n[bench::driver clk a clk [dict get $caps clk]]\n[dut]"
    append body "\nvinp inp 0 $vdd\nvinn inn 0 0"
    bench::deck $dir tune $corner $netlist $body 2.5e-9 {v(clk)}
    set w [dict get [bench::run $dir tune] tune]
    set s [bench::slew $w v(clk) $vdd rise 0.5e-9]
    if {$s eq ""} { bench::fail "[file join $dir tune.sp]: CLK has no rising edge" }
    return [dict create clk $s]
}
set caps [bench::tune [dict create clk $CLK_SLEW] clock_slew]

# Input levels of each decision, settled a quarter period before its edge.
proc input_sources {} {
    global DECISIONS PERIOD VCM vdd
    foreach pin {inp inn} { set pts($pin) "0 $VCM" }
    set k 0
    foreach d $DECISIONS {
        if {[regexp {^dig([+-])$} $d -> s]} {
            set p [expr {$s eq "+" ? $vdd : 0}]; set n [expr {$vdd - $p}]
        } else {
            set dv [expr {[string map {m e-3} $d]}]
            set p [expr {$VCM + $dv / 2}]; set n [expr {$VCM - $dv / 2}]
        }
        set t [expr {1e-9 + $k * $PERIOD - $PERIOD / 4}]
        foreach pin {inp inn} v [list $p $n] {
            append pts($pin) " $t [lindex $pts($pin) end] [expr {$t + 50e-12}] $v"
        }
        incr k
    }
    return "vinp inp 0 pwl($pts(inp))\nvinn inn 0 pwl($pts(inn))"
}

set n [llength $DECISIONS]
set tstop [expr {1e-9 + $n * $PERIOD}]
set body "[clock_source $n]\n[bench::driver clk a clk [dict get $caps clk]]\n[dut]\n[input_sources]"
bench::deck $dir decide $corner $netlist $body $tstop {v(clk) v(q) v(qn) v(inp) v(inn)}
set w [dict get [bench::run $dir decide] decide]

set lo [expr {0.05 * $vdd}]; set hi [expr {0.95 * $vdd}]
proc level {v} {
    global lo hi
    expr {$v >= $hi ? 1 : ($v <= $lo ? 0 : "x")}
}
set ok 1
set rows [list "decision\tright_Q\tQ\tQN\tclk_q_ps\tQ_min_max_reset\tQN_min_max_reset\tverdict"]
set k 0
foreach d $DECISIONS {
    set right [expr {[string match *+* $d] ? 1 : 0}]
    # the value required of Q: the right one, or (planted fault) the wrong one
    set want [expr {$expect eq "wrong" ? !$right : $right}]
    set t0 [expr {1e-9 + $k * $PERIOD - 0.2e-9}]
    set tc [bench::cross $w v(clk) [expr {$vdd / 2}] rise $t0]
    set tf [expr {$tc eq "" ? "" : [bench::cross $w v(clk) [expr {$vdd / 2}] fall $tc]}]
    if {$tc eq "" || $tf eq ""} { bench::fail "[file join $dir decide.sp]: no CLK pulse for decision $k" }
    set tn [bench::cross $w v(clk) [expr {$vdd / 2}] rise $tf]
    if {$tn eq ""} { set tn $tstop }
    # values at the end of evaluation, then the range through reset
    lassign [bench::range $w v(q) [expr {$tf - 20e-12}] $tf] q
    lassign [bench::range $w v(qn) [expr {$tf - 20e-12}] $tf] qn
    set qr [bench::range $w v(q) $tf $tn]
    set qnr [bench::range $w v(qn) $tf $tn]
    set gq [level $q]; set gqn [level $qn]
    set why {}
    if {$gq eq "x" || $gqn eq "x" || $gq == $gqn} {
        lappend why "outputs not full swing and complementary"
    } elseif {$gq != $want} {
        lappend why [expr {$expect eq "wrong" ? "right decision (a wrong one is required)" : "wrong decision"}]
    }
    foreach r [list $qr $qnr] g [list $gq $gqn] pin {Q QN} {
        if {$g ne "x" && [level [lindex $r [expr {$g ? 0 : 1}]]] ne $g} {
            lappend why "$pin not held through reset"
        }
    }
    # each decision after the first (which sets the state from power-up)
    # must move Q: a 50 % crossing during evaluation
    set tq [bench::cross $w v(q) [expr {$vdd / 2}] [expr {$want ? "rise" : "fall"}] $tc]
    if {$k == 0} {
        set dly -
    } elseif {$tq eq "" || $tq > $tf} {
        set dly -
        lappend why "Q did not switch"
    } else {
        set dly [bench::ps [expr {$tq - $tc}]]
        if {[string match dig* $d]} { set clkq([expr {$want ? "rise" : "fall"}]) $dly }
    }
    set verdict [expr {[llength $why] ? "FAIL: [join $why {; }]" : "ok"}]
    if {[llength $why]} { set ok 0 }
    lappend rows [join [list $d $right [format %.3f $q] [format %.3f $qn] $dly \
        [format %.3f/%.3f {*}$qr] [format %.3f/%.3f {*}$qnr] $verdict] \t]
    incr k
}

set fh [open [file join $dir decisions.tsv] w]; puts $fh [join $rows \n]; close $fh
puts "dtsaff_1 decision bench: $netlist, corner $cname ([dict get $corner mos], $vdd V, [dict get $corner temp] C)"
puts "Vcm $VCM V, CLK slew [expr {$CLK_SLEW * 1e9}] ns (20-80 %, from $bench::driver), Q/QN load [expr {$LOAD * 1e12}] pF, expecting $expect decisions"
puts [join $rows \n]
if {$expect eq "right" && [info exists clkq(rise)] && [info exists clkq(fall)]} {
    set fh [open [file join $dir clkq.tsv] w]
    puts $fh "clk_slew_ns\t[expr {$CLK_SLEW * 1e9}]\nload_pf\t[expr {$LOAD * 1e12}]"
    puts $fh "clk_q_rise_ps\t$clkq(rise)\nclk_q_fall_ps\t$clkq(fall)"
    close $fh
    puts "CLK->Q full-swing inputs (50 % to 50 %): rise $clkq(rise) ps, fall $clkq(fall) ps"
}
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
