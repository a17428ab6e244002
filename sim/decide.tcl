# Decision bench of a sense-amplifier flip-flop, from its declaration
# (tcl/vulpes/decl.tcl): the inputs from sense {POS NEG}, the clock from
# ff (clocked_on), the outputs from function (IQ, IQN); other inputs (a
# clear or preset) held inactive (char/ff_bench.tcl).
#
#   tclsh sim/decide.tcl NETLIST CELLDIR CELL CORNER RUNDIR ?-expect right|wrong?
#   tclsh sim/decide.tcl -judge MEASURED.tsv CELLDIR CELL CORNER RUNDIR ?-expect right|wrong?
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
# outputs the complement) over the last 20 ps of the evaluation and
# through the whole following reset phase (4.99 % from the rail is a
# level, 5.00 % to 0.01 % is not), and each decision after the first move
# IQ (its 50 % crossing during the evaluation).
# The bench writes its measurements to RUNDIR/measured.tsv: per decision
# the clock's 50 % crossings (rising, falling, next rising; ns), IQ's
# first rising and falling 50 % crossings from the clock's rise ("-":
# none), and per output O its range over the end of the evaluation and
# through reset (O_end_min_V O_end_max_V O_reset_min_V O_reset_max_V).
# The judge (alone with -judge, on such a file) writes
# RUNDIR/decisions.tsv and (expecting right decisions) RUNDIR/clkq.tsv,
# the digital CLK->Q of the first IQ output.
# Exit 0: met; 1: the bench ran and the check is not met; 2: did not run.

set here [file dirname [info script]]
source [file join $here .. char common.tcl]
source [file join $here .. char ff_bench.tcl]

set CLK_SLEW ${bench::point_slew}e-9
set LOAD ${bench::point_load}e-12
set VCM 0.9
set PERIOD 4e-9
set DECISIONS {-10m +10m -10m +1m -1m dig+ dig-}

# -judge: MEASURED.tsv in the place of NETLIST
set judge_only [expr {[lindex $argv 0] eq "-judge"}]
if {$judge_only} { set argv [lrange $argv 1 end] }
if {[llength $argv] ni {5 7} || ([llength $argv] == 7 && ([lindex $argv 5] ne "-expect"
        || [lindex $argv 6] ni {right wrong}))} {
    puts stderr "usage: tclsh sim/decide.tcl NETLIST CELLDIR CELL CORNER RUNDIR ?-expect right|wrong?
       tclsh sim/decide.tcl -judge MEASURED.tsv CELLDIR CELL CORNER RUNDIR ?-expect right|wrong?"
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
file mkdir $dir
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

# The bench: writes FILE, the measurements of every decision
proc measure {file} {
    global dir corner netlist vdd clk iq outs pos neg CLK_SLEW VCM PERIOD DECISIONS
    if {![file readable $netlist]} { bench::fail "$netlist: cannot read the netlist" }
    bench::rundir $dir
    file delete $file
    set caps [bench::tune [dict create clk $CLK_SLEW] clock_slew]
    # Input levels of each decision, settled a quarter period before its
    # edge (ideal edges of char::edge, each step from the level before).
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
    set probes [lmap p [concat $clk $outs $pos $neg] { vv $p }]
    bench::deck $dir decide $corner $netlist [dut [clock_edges $n] [dict get $caps clk] $pts(p) $pts(n)] $tstop $probes
    set w [dict get [bench::run $dir decide] decide]
    set half [expr {$vdd / 2}]
    set rows [list [join [concat decision t_clk_rise_ns t_clk_fall_ns t_clk_next_ns t_iq_rise_ns t_iq_fall_ns \
        {*}[lmap o $outs { list ${o}_end_min_V ${o}_end_max_V ${o}_reset_min_V ${o}_reset_max_V }]] \t]]
    set k 0
    foreach d $DECISIONS {
        set t0 [expr {1e-9 + $k * $PERIOD - 0.2e-9}]
        set tc [bench::cross $w [vv $clk] $half rise $t0]
        set tf [expr {$tc eq "" ? "" : [bench::cross $w [vv $clk] $half fall $tc]}]
        if {$tc eq "" || $tf eq ""} { bench::fail "[file join $dir decide.sp]: no $clk pulse for decision $k" }
        set tn [bench::cross $w [vv $clk] $half rise $tf]
        if {$tn eq ""} { set tn $tstop }
        set r [list $d]
        foreach t [list $tc $tf $tn [bench::cross $w [vv $iq] $half rise $tc] [bench::cross $w [vv $iq] $half fall $tc]] {
            lappend r [if {$t eq ""} { string cat - } { format %.9f [expr {$t * 1e9}] }]
        }
        foreach o $outs {
            foreach v [concat [bench::range $w [vv $o] [expr {$tf - 20e-12}] $tf] [bench::range $w [vv $o] $tf $tn]] {
                lappend r [format %.7f $v]
            }
        }
        lappend rows [join $r \t]
        incr k
    }
    set fh [open $file w]; puts $fh [join $rows \n]; close $fh
}

# Level of an output over a span: 1 if its minimum is within 5 % of the
# rail, 0 if its maximum is within 5 % of VSS (in hundredths of a
# percent), else x
proc level {min max} {
    global vdd
    expr {round(10000.0 * $min / $vdd) > 9500 ? 1 : round(10000.0 * $max / $vdd) < 500 ? 0 : "x"}
}

# The judge: the decisions of FILE; writes decisions.tsv (and clkq.tsv);
# 1 when every decision is as required
proc judge {file} {
    global dir iq outs expect
    if {![file readable $file]} { bench::fail "$file: no measurements" }
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    set head [split [lindex $lines 0] \t]
    set want_head [concat decision t_clk_rise_ns t_clk_fall_ns t_clk_next_ns t_iq_rise_ns t_iq_fall_ns \
        {*}[lmap o $outs { list ${o}_end_min_V ${o}_end_max_V ${o}_reset_min_V ${o}_reset_max_V }]]
    if {$head ne $want_head} { bench::fail "$file:1: not the head [join $want_head]" }
    if {[llength $lines] < 2} { bench::fail "$file: no decision" }
    set ok 1
    set rows [list [join [list decision right_$iq {*}$outs clk_q_ps {*}[lmap o $outs { format %s_min_max_reset $o }] verdict] \t]]
    set k 0
    foreach l [lrange $lines 1 end] {
        set f [split $l \t]
        lassign $f d tc tf tn trise tfall
        if {[llength $f] != [llength $head] || ![regexp {^([+-]\d+m|dig[+-])$} $d]
                || [llength [lmap x [concat $tc $tf $tn [lrange $f 6 end]] { expr {[string is double -strict $x] ? [continue] : $x} }]]
                || [llength [lmap x [list $trise $tfall] { expr {$x eq "-" || [string is double -strict $x] ? [continue] : $x} }]]} {
            bench::fail "$file:[expr {$k + 2}]: not a decision: $l"
        }
        set right [expr {[string match *+* $d] ? 1 : 0}]
        # the value required of IQ: the right one, or (planted fault) the wrong one
        set want [expr {$expect eq "wrong" ? !$right : $right}]
        set ends {}; set endmin {}; set resets {}; set why {}
        set i 6
        foreach o $outs {
            lassign [lrange $f $i [incr i 4]-1] emin emax rmin rmax
            dict set ends $o [level $emin $emax]
            dict set resets $o [list $rmin $rmax]
            dict set endmin $o $emin
        }
        set g [dict get $ends $iq]
        set swing [expr {$g ne "x"}]
        foreach o $outs {
            if {$g eq "x" || [dict get $ends $o] ne [char::ff_out $o $g]} { set swing 0 }
        }
        if {!$swing} {
            lappend why "outputs not full swing and complementary"
        } elseif {$g != $want} {
            lappend why [expr {$expect eq "wrong" ? "right decision (a wrong one is required)" : "wrong decision"}]
        }
        if {$swing} {
            foreach o $outs {
                if {[level {*}[dict get $resets $o]] ne [char::ff_out $o $g]} { lappend why "$o not held through reset" }
            }
        }
        # each decision after the first (which sets the state from
        # power-up) must move IQ: a 50 % crossing during evaluation
        set tq [expr {$want ? $trise : $tfall}]
        if {$k == 0} {
            set dly -
        } elseif {$tq eq "-" || $tq > $tf} {
            set dly -
            lappend why "$iq did not switch"
        } else {
            set dly [format %.1f [expr {1000.0 * ($tq - $tc)}]]
            if {[string match dig* $d]} { set clkq([expr {$want ? "rise" : "fall"}]) $dly }
        }
        set verdict [expr {[llength $why] ? "FAIL: [join $why {; }]" : "ok"}]
        if {[llength $why]} { set ok 0 }
        lappend rows [join [list $d $right {*}[lmap o $outs { format %.3f [dict get $endmin $o] }] $dly \
            {*}[lmap o $outs { format %.3f/%.3f {*}[dict get $resets $o] }] $verdict] \t]
        incr k
    }
    set fh [open [file join $dir decisions.tsv] w]; puts $fh [join $rows \n]; close $fh
    puts [join $rows \n]
    if {$expect eq "right" && [info exists clkq(rise)] && [info exists clkq(fall)]} {
        set fh [open [file join $dir clkq.tsv] w]
        puts $fh "clk_slew_ns\t[expr {$::CLK_SLEW * 1e9}]\nload_pf\t[expr {$::LOAD * 1e12}]"
        puts $fh "clk_q_rise_ps\t$clkq(rise)\nclk_q_fall_ps\t$clkq(fall)"
        close $fh
        puts "[char::ff_pin clock]->$iq full-swing inputs (50 % to 50 %): rise $clkq(rise) ps, fall $clkq(fall) ps"
    }
    return $ok
}

proc vv {pin} { format v(%s) [char::node $pin 0] }
if {$judge_only} {
    set measured $netlist
} else {
    set measured [file join $dir measured.tsv]
    if {[catch {measure $measured} err]} { bench::fail $::errorInfo }
    puts "$name decision bench: $netlist, corner $cname ([dict get $corner mos], $vdd V, [dict get $corner temp] C)"
    puts "$pos - $neg at Vcm $VCM V, $clk slew [expr {$CLK_SLEW * 1e9}] ns (20-80 %, from $bench::driver), [join $outs /] load [expr {$LOAD * 1e12}] pF"
}
puts "expecting $expect decisions"
if {[catch {judge $measured} ok]} { bench::fail $::errorInfo }
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
