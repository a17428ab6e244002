# Decision bench of a sense-amplifier flip-flop, from its declaration
# (tcl/vulpes/decl.tcl): the inputs from sense {POS NEG}, the clock from
# ff (clocked_on), the outputs from function (IQ, IQN); other inputs (a
# clear or preset) held inactive (char/ff_bench.tcl).
#
#   tclsh sim/decide.tcl NETLIST CELLDIR CELL CORNER RUNDIR ?-expect right|wrong?
#
# Clocks the cell seven times, each decision the opposite of the one
# before, so every decision has to flip the outputs: an output stuck at
# either value fails. Decisions: -10 mV (IQ low), +10, -10, +1, -1 mV of
# POS - NEG at Vcm 0.9 V, then full-swing inputs (+, -) for the digital
# CLK->Q that tests/sta_arc.tcl compares with the Liberty. The inputs
# settle a quarter period before the rising clock edge.
# The clock comes from the kit inverter into a capacitance tuned to a
# 20-80 % slew of point_slew; every output is loaded with point_load: one
# point of the Liberty tables.
# Each decision must give IQ high iff POS > NEG (with -expect wrong: the
# opposite, for a planted fault), every output within 5 % of its rail (IQN
# outputs the complement) at the end of the evaluation and through the
# whole following reset phase.
# Exit 0: met; 1: the bench ran and the check is not met; 2: did not run.
# Writes RUNDIR/decisions.tsv and (expecting right decisions)
# RUNDIR/clkq.tsv, the digital CLK->Q of the first IQ output.

set here [file dirname [info script]]
source [file join $here .. char common.tcl]
source [file join $here .. char ff_bench.tcl]

set CLK_SLEW ${bench::point_slew}e-9
set LOAD ${bench::point_load}e-12
set VCM 0.9
set PERIOD 4e-9
set DECISIONS {-10m +10m -10m +1m -1m dig+ dig-}

if {[llength $argv] ni {5 7} || ([llength $argv] == 7 && ([lindex $argv 5] ne "-expect"
        || [lindex $argv 6] ni {right wrong}))} {
    puts stderr "usage: tclsh sim/decide.tcl NETLIST CELLDIR CELL CORNER RUNDIR ?-expect right|wrong?"
    exit 2
}
lassign $argv netlist celldir name cname dir - expect
if {$expect eq ""} { set expect right }
set corner [bench::corner $cname]
set cell [char::use $celldir $name]
if {![dict exists $cell sense] || [llength [dict get $cell sense]] != 2} {
    bench::fail "$name declares no sense {POS NEG}"
}
lassign [dict get $cell sense] pos neg
char::ff_roles
set clk [char::ff_pin clock]
set iq [lindex [char::ff_pin q] 0]
set outs [char::ff_outputs]
foreach p [list $pos $neg] {
    if {$p ni [decl::inputs $cell]} { bench::fail "$name: sense pin $p is not an input" }
}
set vdd [bench::supply $corner [decl::supply $cell $pos]]
if {[bench::supply $corner [decl::supply $cell $neg]] != $vdd} { bench::fail "$name: $pos and $neg swing to different supplies" }
if {![file readable $netlist]} { bench::fail "$netlist: cannot read the netlist" }
bench::rundir $dir
# no result of an earlier run may outlive this one
file delete [file join $dir decisions.tsv] [file join $dir clkq.tsv]

# One copy: the clock's pin edges CLKEDGES (volts) from its driving cell
# loaded by C, the sense pins' levels POSPTS NEGPTS ({time volts...}),
# the other inputs inactive.
proc dut {clkedges c pospts negpts} {
    global corner clk pos neg outs LOAD
    set in [dict create $clk [list driver 0 $clkedges $c] \
        $pos [list ideal [lindex $pospts 1] [lrange $pospts 2 end]] \
        $neg [list ideal [lindex $negpts 1] [lrange $negpts 2 end]]]
    dict for {p l} [char::ff_pin static] { dict set in $p [list ideal [expr {$l * [char::ff_v $corner $p]}] {}] }
    set loads {}
    foreach o $outs { dict set loads $o $LOAD }
    char::copy 0 $corner $in $loads
}

# the clock's pin edges of N cycles
proc clock_edges {n} {
    global PERIOD vdd
    set e {}
    for {set k 0} {$k < $n} {incr k} {
        set tr [expr {1e-9 + $k * $PERIOD}]
        lappend e $tr $vdd [expr {$tr + $PERIOD / 2}] 0
    }
    return $e
}

# Tuning deck: one rising clock edge, the inputs at a full-swing value.
proc clock_slew {caps} {
    global dir corner netlist vdd clk
    set body [dut [clock_edges 1] [dict get $caps clk] [list 0 $vdd] {0 0}]
    bench::deck $dir tune $corner $netlist $body 2.5e-9 [list v([char::node $clk 0])]
    set w [dict get [bench::run $dir tune] tune]
    set s [bench::slew $w v([char::node $clk 0]) $vdd rise 0.5e-9]
    if {$s eq ""} { bench::fail "[file join $dir tune.sp]: $clk has no rising edge" }
    return [dict create clk $s]
}
set caps [bench::tune [dict create clk $CLK_SLEW] clock_slew]

# Input levels of each decision, settled a quarter period before its edge
# (ideal edges of char::edge, each step from the level before).
set pts(p) [list 0 $VCM]; set pts(n) [list 0 $VCM]
set k 0
foreach d $DECISIONS {
    if {[regexp {^dig([+-])$} $d -> s]} {
        set p [expr {$s eq "+" ? $vdd : 0}]; set n [expr {$vdd - $p}]
    } else {
        set dv [expr {[string map {m e-3} $d]}]
        set p [expr {$VCM + $dv / 2}]; set n [expr {$VCM - $dv / 2}]
    }
    set t [expr {1e-9 + $k * $PERIOD - $PERIOD / 4}]
    lappend pts(p) $t $p; lappend pts(n) $t $n
    incr k
}

set n [llength $DECISIONS]
set tstop [expr {1e-9 + $n * $PERIOD}]
set probes [lmap p [concat $clk $outs $pos $neg] { format v(%s) [char::node $p 0] }]
bench::deck $dir decide $corner $netlist [dut [clock_edges $n] [dict get $caps clk] $pts(p) $pts(n)] $tstop $probes
set w [dict get [bench::run $dir decide] decide]

set lo [expr {0.05 * $vdd}]; set hi [expr {0.95 * $vdd}]
proc level {v} {
    global lo hi
    expr {$v >= $hi ? 1 : ($v <= $lo ? 0 : "x")}
}
proc vv {pin} { format v(%s) [char::node $pin 0] }
set ok 1
set head [list decision right_$iq {*}$outs clk_q_ps {*}[lmap o $outs { format %s_min_max_reset $o }] verdict]
set rows [list [join $head \t]]
set k 0
foreach d $DECISIONS {
    set right [expr {[string match *+* $d] ? 1 : 0}]
    # the value required of IQ: the right one, or (planted fault) the wrong one
    set want [expr {$expect eq "wrong" ? !$right : $right}]
    set t0 [expr {1e-9 + $k * $PERIOD - 0.2e-9}]
    set tc [bench::cross $w [vv $clk] [expr {$vdd / 2}] rise $t0]
    set tf [expr {$tc eq "" ? "" : [bench::cross $w [vv $clk] [expr {$vdd / 2}] fall $tc]}]
    if {$tc eq "" || $tf eq ""} { bench::fail "[file join $dir decide.sp]: no $clk pulse for decision $k" }
    set tn [bench::cross $w [vv $clk] [expr {$vdd / 2}] rise $tf]
    if {$tn eq ""} { set tn $tstop }
    # values at the end of evaluation, then the range through reset
    set vals {}; set ranges {}; set why {}
    foreach o $outs {
        lassign [bench::range $w [vv $o] [expr {$tf - 20e-12}] $tf] v
        lappend vals $v
        lappend ranges [bench::range $w [vv $o] $tf $tn]
    }
    set g [level [lindex $vals [lsearch -exact $outs $iq]]]
    set swing [expr {$g ne "x"}]
    foreach o $outs v $vals {
        if {$g eq "x" || [level $v] ne [char::ff_out $o $g]} { set swing 0 }
    }
    if {!$swing} {
        lappend why "outputs not full swing and complementary"
    } elseif {$g != $want} {
        lappend why [expr {$expect eq "wrong" ? "right decision (a wrong one is required)" : "wrong decision"}]
    }
    if {$swing} {
        foreach o $outs r $ranges {
            set l [char::ff_out $o $g]
            if {[level [lindex $r [expr {$l ? 0 : 1}]]] ne $l} { lappend why "$o not held through reset" }
        }
    }
    # each decision after the first (which sets the state from power-up)
    # must move IQ: a 50 % crossing during evaluation
    set tq [bench::cross $w [vv $iq] [expr {$vdd / 2}] [expr {$want ? "rise" : "fall"}] $tc]
    if {$k == 0} {
        set dly -
    } elseif {$tq eq "" || $tq > $tf} {
        set dly -
        lappend why "$iq did not switch"
    } else {
        set dly [bench::ps [expr {$tq - $tc}]]
        if {[string match dig* $d]} { set clkq([expr {$want ? "rise" : "fall"}]) $dly }
    }
    set verdict [expr {[llength $why] ? "FAIL: [join $why {; }]" : "ok"}]
    if {[llength $why]} { set ok 0 }
    lappend rows [join [list $d $right {*}[lmap v $vals { format %.3f $v }] $dly \
        {*}[lmap r $ranges { format %.3f/%.3f {*}$r }] $verdict] \t]
    incr k
}

set fh [open [file join $dir decisions.tsv] w]; puts $fh [join $rows \n]; close $fh
puts "$name decision bench: $netlist, corner $cname ([dict get $corner mos], $vdd V, [dict get $corner temp] C)"
puts "$pos - $neg at Vcm $VCM V, $clk slew [expr {$CLK_SLEW * 1e9}] ns (20-80 %, from $bench::driver), [join $outs /] load [expr {$LOAD * 1e12}] pF, expecting $expect decisions"
puts [join $rows \n]
if {$expect eq "right" && [info exists clkq(rise)] && [info exists clkq(fall)]} {
    set fh [open [file join $dir clkq.tsv] w]
    puts $fh "clk_slew_ns\t[expr {$CLK_SLEW * 1e9}]\nload_pf\t[expr {$LOAD * 1e12}]"
    puts $fh "clk_q_rise_ps\t$clkq(rise)\nclk_q_fall_ps\t$clkq(fall)"
    close $fh
    puts "$clk->$iq full-swing inputs (50 % to 50 %): rise $clkq(rise) ps, fall $clkq(fall) ps"
}
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
