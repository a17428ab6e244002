# The extracted netlist against the Verilog model: one input sequence run
# in ngspice on NETLIST and in Icarus on the cell's module of VERILOG.v,
# every output sampled at the end of every period in both.
#
#   tclsh sim/equiv.tcl NETLIST CELLDIR CELL CORNER RUNDIR VERILOG.v
#   tclsh sim/equiv.tcl -judge SAMPLES.tsv RUNDIR
#
# The sequence comes from the cell's declaration (tcl/vulpes/decl.tcl):
#   - a flip-flop: a seeded pseudo-random value of each data input per
#     cycle, set at the start of the cycle and clocked in a quarter period
#     later; a 'complement' pin is the inverse of its partner, clear and
#     preset pins stay inactive;
#   - any other cell: every input state reached from every other (all
#     ordered pairs of states, an Eulerian circuit), one per period.
# ngspice: ideal input ramps of $EDGE to the pin's supply, each output
# loaded with the table point's load (bench::point_load). Icarus (with
# the model's path delays): each input changes at the middle of its ramp.
# Fails if a sample differs or an ngspice output is not within 10 % of
# its rail (VSS, or the supply the pin swings to): 9.99 % from it is a
# level, 10.00 % (to 0.01 %) is not.
# The runs write RUNDIR/samples.tsv: time (ns), inputs, per output O its
# ngspice volts O_V, its supply O_rail_V and the Verilog level O_verilog;
# judged into RUNDIR/equiv.tsv: time, inputs, ngspice outputs (volts,
# level), Verilog outputs, verdict. -judge judges a SAMPLES.tsv only.
# Exit 0: all agree; 1: they do not; 2: did not run (any error of this
# script included: it must never read as 1).

source [file join [file dirname [info script]] .. char common.tcl]

set PERIOD 4000 ;# ps
set EDGE 50     ;# ps, input ramps
set SAMPLE 50   ;# ps before the end of a period
set CYCLES 24
set SEED 11

# Every ordered pair of the N states 0..N-1 as one walk from state 0
# (Hierholzer): a circuit of N(N-1) steps.
proc euler {n} {
    for {set u 0} {$u < $n} {incr u} { set next($u) 1 }
    set stack 0; set walk {}
    while {[llength $stack]} {
        set u [lindex $stack end]
        if {$next($u) < $n} {
            lappend stack [expr {($u + $next($u)) % $n}]
            incr next($u)
        } else {
            lappend walk $u
            set stack [lrange $stack 0 end-1]
        }
    }
    lreverse $walk
}

# The sequence of CELL: {vectors clock}, vectors one dict pin -> 0|1 per
# period (a flip-flop's clock at its inactive level), clock {pin inactive
# active} or {}
proc sequence {cell} {
    global CYCLES SEED
    set name [dict get $cell name]
    set ins [decl::inputs $cell]
    set vectors {}
    if {[dict get $cell kind] ne "flipflop"} {
        foreach s [euler [expr {1 << [llength $ins]}]] {
            set v {}; set i 0
            foreach p $ins { dict set v $p [expr {($s >> $i) & 1}]; incr i }
            lappend vectors $v
        }
        return [list $vectors {}]
    }
    set ff [lrange [dict get $cell ff] 2 end]
    set clk [decl::support [dict get $ff clocked_on]]
    if {[llength $clk] != 1} { bench::fail "$name: clocked_on [dict get $ff clocked_on]: want one clock pin" }
    foreach b {0 1} { set level([decl::eval_fn [dict get $ff clocked_on] [dict create $clk $b]]) $b }
    # clear and preset: the first values of their pins that make both inactive
    set ctl {}
    foreach k {clear preset} { if {[dict exists $ff $k]} { lappend ctl [dict get $ff $k] } }
    set fixed {}
    if {[llength $ctl]} {
        set pins [decl::support [join $ctl " "]]
        for {set k 0} {$k < (1 << [llength $pins])} {incr k} {
            set v {}; set i 0
            foreach p $pins { dict set v $p [expr {($k >> $i) & 1}]; incr i }
            if {![llength [lmap f $ctl { expr {[decl::eval_fn $f $v] ? 1 : [continue]} }]]} { set fixed $v; break }
        }
        if {![dict size $fixed]} { bench::fail "$name: no input values make [join $ctl { and }] inactive" }
    }
    set comp {}
    if {[dict exists $cell complement]} { set comp [dict get $cell complement] }
    set data [lmap p $ins { expr {$p eq $clk || [dict exists $fixed $p] || [dict exists $comp $p] ? [continue] : $p} }]
    expr {srand($SEED)}
    for {set k 0} {$k < $CYCLES} {incr k} {
        set v [dict merge [dict create $clk $level(0)] $fixed]
        foreach p $data { dict set v $p [expr {rand() < 0.5 ? 0 : 1}] }
        dict for {p q} $comp { dict set v $p [expr {![dict get $v $q]}] }
        lappend vectors $v
    }
    # the sequence must clock in both changes of every data input
    foreach p $data {
        set seq [join [lmap v $vectors { dict get $v $p }] ""]
        if {![string match *01* $seq] || ![string match *10* $seq]} {
            bench::fail "$name: seed $SEED gives $p no rising and falling change in $CYCLES cycles"
        }
    }
    list $vectors [list $clk $level(0) $level(1)]
}

# Input events {ps pin value} in time order: each period's values at its
# start, the clock active from a quarter to three quarters of it
proc events {vectors clock} {
    global PERIOD
    set events {}
    set k 0
    foreach v $vectors {
        dict for {p b} $v { lappend events [list [expr {$k * $PERIOD}] $p $b] }
        if {[llength $clock]} {
            lassign $clock clk off on
            lappend events [list [expr {$k * $PERIOD + $PERIOD / 4}] $clk $on] \
                [list [expr {$k * $PERIOD + 3 * $PERIOD / 4}] $clk $off]
        }
        incr k
    }
    lsort -integer -index 0 $events
}

# ngspice waves of the outputs of CELL under EVENTS over NPER periods
proc spice {cell corner netlist dir events nper} {
    global PERIOD
    set inputs {}
    foreach p [decl::inputs $cell] {
        set vdd [bench::supply $corner [decl::supply $cell $p]]
        set last ""; set edges {}
        foreach e $events {
            lassign $e t q b
            if {$q ne $p || $b eq $last} continue
            if {$last eq ""} { set v0 $b } else { lappend edges [expr {$t * 1e-12}] [expr {$b * $vdd}] }
            set last $b
        }
        dict set inputs $p [list ideal [expr {$v0 * $vdd}] $edges]
    }
    set loads {}
    foreach o [decl::outputs $cell] { dict set loads $o [expr {$bench::point_load * 1e-12}] }
    set probes [lmap o [decl::outputs $cell] { format v(%s) [char::node $o 0] }]
    bench::deck $dir equiv $corner $netlist [char::copy 0 $corner $inputs $loads] [expr {$nper * $PERIOD * 1e-12}] $probes
    dict get [bench::run $dir equiv] equiv
}

# Value of vector V of waves W at time T (s), interpolated
proc at {w v t} {
    set times [bench::vec $w time]
    set y [bench::vec $w $v]
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0 || $i >= [llength $times] - 1} { bench::fail "no sample of $v at $t s" }
    set t0 [lindex $times $i]; set t1 [lindex $times $i+1]
    set y0 [lindex $y $i]
    expr {$y0 + ([lindex $y $i+1] - $y0) * ($t - $t0) / ($t1 - $t0)}
}

# Icarus: the outputs of CELL's module in VFILE at each of SAMPLES (ps),
# a list of levels per sample, under EVENTS each at the middle of its ramp
proc verilog {cell vfile dir events samples} {
    global EDGE
    set ins [decl::inputs $cell]
    set outs [decl::outputs $cell]
    set tb "`timescale 1ns/1ps\nmodule equiv_tb;\n"
    append tb "\treg [join $ins {, }];\n\twire [join $outs {, }];\n"
    append tb "\t[dict get $cell name] dut ([join [lmap p [concat $ins $outs] { string cat .$p ($p) }] {, }]);\n"
    append tb "\tinitial begin\n"
    set items {}
    foreach e $events {
        lassign $e t p b
        lappend items [list [expr {$t == 0 ? 0 : $t + $EDGE / 2}] "$p = 1'b$b;"]
    }
    set k 0
    foreach t $samples {
        lappend items [list $t "\$display(\"S $k [string repeat %b [llength $outs]]\", [join $outs {, }]);"]
        incr k
    }
    set now 0
    foreach it [lsort -integer -index 0 $items] {
        lassign $it t s
        if {$t > $now} { append tb "\t\t#[format %.3f [expr {($t - $now) / 1000.0}]];\n"; set now $t }
        append tb "\t\t$s\n"
    }
    append tb "\tend\nendmodule\n"
    set tbf [file join $dir equiv_tb.v]
    set fh [open $tbf w]; puts -nonewline $fh $tb; close $fh
    set vvp [file join $dir equiv.vvp]
    if {[catch {exec iverilog -gspecify -o $vvp $vfile $tbf 2>@1} out]} {
        set out [lsearch -all -inline -not [split $out \n] "*Timing checks are not supported*"]
        bench::fail "iverilog on $vfile with $tbf: [join $out \n]"
    }
    if {[catch {exec vvp -n $vvp} out]} { bench::fail "vvp $vvp: $out" }
    set got {}
    foreach l [split $out \n] {
        if {[regexp {^S (\d+) (\S+)$} $l -> k bits]} { dict set got $k [split $bits ""] }
    }
    set k 0
    lmap t $samples {
        set vl [lrepeat [llength $outs] none]
        if {[dict exists $got $k]} { set vl [dict get $got $k] }
        incr k
        set vl
    }
}

proc main {argv} {
    global PERIOD SAMPLE
    lassign $argv netlist celldir name cname dir vfile
    set cell [char::use $celldir $name]
    set corner [bench::corner $cname]
    if {![file readable $vfile]} { bench::fail "$vfile: cannot read" }
    bench::rundir $dir
    file delete [file join $dir equiv.tsv] [file join $dir samples.tsv]
    set char::edge [expr {$::EDGE * 1e-12}]
    set ins [decl::inputs $cell]
    set outs [decl::outputs $cell]

    lassign [sequence $cell] vectors clock
    set nper [llength $vectors]
    set events [events $vectors $clock]
    set samples {}
    for {set k 1} {$k <= $nper} {incr k} { lappend samples [expr {$k * $PERIOD - $SAMPLE}] }
    set vlog [verilog $cell $vfile $dir $events $samples]
    set w [spice $cell $corner $netlist $dir $events $nper]

    set head [concat t_ns $ins [lmap o $outs { string cat ${o}_V }] [lmap o $outs { string cat ${o}_rail_V }] \
        [lmap o $outs { string cat ${o}_verilog }]]
    set rails [lmap o $outs { bench::supply $corner [decl::supply $cell $o] }]
    set rows [list [join $head \t]]
    foreach t $samples v $vectors vl $vlog {
        set volts [lmap o $outs { format %.7f [at $w v([char::node $o 0]) [expr {$t * 1e-12}]] }]
        lappend rows [join [concat [format %.3f [expr {$t / 1000.0}]] [lmap p $ins { dict get $v $p }] $volts $rails $vl] \t]
    }
    set fh [open [file join $dir samples.tsv] w]; puts $fh [join $rows \n]; close $fh
    lassign [judge [file join $dir samples.tsv] $dir] bad n
    if {$bad} {
        puts "$name, $cname: $bad of $n samples do not agree; see [file join $dir equiv.tsv]"
        exit 1
    }
    puts "$name, $cname: ngspice on [file tail $netlist] and Icarus on $vfile agree on all $n samples"
}

# Level of V volts on a pin swinging to RAIL: 0 or 1 within 10 % of VSS
# or RAIL, counted in hundredths of a percent; "-" between
proc level {v rail} {
    set pct [expr {round(10000.0 * $v / $rail)}]
    expr {$pct < 1000 ? 0 : $pct > 9000 ? 1 : "-"}
}

# Judge SAMPLES (samples.tsv, as above) into DIR/equiv.tsv; returns
# {samples that do not agree, samples}
proc judge {samples dir} {
    if {![file readable $samples]} { bench::fail "$samples: no samples" }
    set fh [open $samples]; set lines [split [string trim [read $fh]] \n]; close $fh
    set head [split [lindex $lines 0] \t]
    set outs [lmap c $head { expr {[regexp {^(.+)_rail_V$} $c -> o] ? $o : [continue]} }]
    if {[lindex $head 0] ne "t_ns" || ![llength $outs]} { bench::fail "$samples:1: no t_ns and O_V, O_rail_V, O_verilog columns" }
    set col {}
    foreach o $outs {
        foreach k {V rail_V verilog} {
            set i [lsearch -exact $head ${o}_$k]
            if {$i < 0} { bench::fail "$samples:1: no column ${o}_$k" }
            dict set col $o $k $i
        }
    }
    set ins [lrange $head 1 [dict get $col [lindex $outs 0] V]-1]
    set rows [lrange $lines 1 end]
    if {![llength $rows]} { bench::fail "$samples: no sample" }
    set out [list [join [concat t_ns $ins [lmap o $outs { string cat ${o}_V }] [lmap o $outs { string cat ${o}_spice }] \
        [lmap o $outs { string cat ${o}_verilog }] verdict] \t]]
    set bad 0
    set n 1
    foreach r $rows {
        incr n
        set f [split $r \t]
        if {[llength $f] != [llength $head]} { bench::fail "$samples:$n: [llength $f] fields, the head has [llength $head]" }
        set volts {}; set levels {}; set vl {}
        set verdict agree
        foreach o $outs {
            lassign [lmap k {V rail_V verilog} { lindex $f [dict get $col $o $k] }] x rail v
            if {![string is double -strict $x] || ![string is double -strict $rail] || $rail <= 0} {
                bench::fail "$samples:$n: $o: '$x' volts on a '$rail' V rail"
            }
            lappend volts [string map {-0.000 0.000} [format %.3f $x]]
            lappend levels [level $x $rail]
            lappend vl $v
            if {[lindex $levels end] eq "-"} { set verdict "not full swing" }
        }
        if {$verdict eq "agree" && $levels ne $vl} { set verdict differ }
        if {$verdict ne "agree"} { incr bad }
        lappend out [join [concat [lindex $f 0] [lrange $f 1 [llength $ins]] $volts $levels $vl [list $verdict]] \t]
    }
    set fh [open [file join $dir equiv.tsv] w]; puts $fh [join $out \n]; close $fh
    foreach r [lrange $out 1 end] { if {![string match *\tagree $r]} { puts "FAIL: $r" } }
    if {$bad} { puts "([join [split [lindex $out 0] \t] { }])" }
    list $bad [llength $rows]
}

if {[lindex $argv 0] eq "-judge" && [llength $argv] == 3} {
    lassign $argv - samples dir
    if {[catch {
        file mkdir $dir
        file delete [file join $dir equiv.tsv]
        lassign [judge $samples $dir] bad n
    } err]} {
        puts stderr "error: $::errorInfo"
        exit 2
    }
    if {$bad} { puts "$bad of $n samples do not agree"; exit 1 }
    puts "all $n samples agree"
    exit 0
}
if {[llength $argv] != 6} {
    puts stderr "usage: tclsh sim/equiv.tcl NETLIST CELLDIR CELL CORNER RUNDIR VERILOG.v\n       tclsh sim/equiv.tcl -judge SAMPLES.tsv RUNDIR"
    exit 2
}
if {[catch {main $argv} err]} {
    puts stderr "error: $::errorInfo"
    exit 2
}
