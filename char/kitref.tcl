# The datasheet figures of a cell's kit compare cell, read from the kit's
# Liberty of a corner at the table point of our own figures, and named as
# our cell's figures through the declaration's compare map
# (compare {KITCELL {OURPIN KITPIN ...}}).
#
#   tclsh char/kitref.tcl CELLDIR CELL CORNER KIT.lib KIT.lef OUT.tsv
#
# Every cell: area (um2, the kit LEF's SIZE, as ours), leakage (pW,
# cell_leakage_power) and cap_<PIN> (pF) for each of our inputs the map
# names. A figure of a pin the map leaves out is not written.
# Without state: slew, load (the table point) and, for every input an
# output's function reads, <FROM>_<TO>_rise/_fall: cell_rise/cell_fall of
# the kit arc map(FROM)->map(TO) at point_slew, point_load (the same output
# edge, whatever the arcs' senses).
# Flip-flops: clk_slew, load; clk_q_*: the clock->Q rising_edge arc;
# setup/hold: the larger of the rise and fall constraints of the mapped
# next_state pin at point_slew on both pins. Energy from internal power
# (pJ) at clock slew point_slew, energy_load on every output of the ff,
# each clear/preset pin held inactive; as for our cell, the clock pin's
# power is the kit's for edges that leave Q as it is, and the arcs hold
# the rest:
#   energy_idle = clock rise + fall, D equal to Q;
#   energy      = mean over Q rising and falling of the outputs' arc
#                 energies + clock rise with D unlike Q + clock fall with D
#                 equal to Q + C*V^2 for each output that rises.
# D and Q are the kit pins the map gives to our next_state and to the
# output whose function is the ff's state. A fault names FILE:LINE.

set here [file dirname [info script]]
source [file join $here common.tcl]
source [file join $here .. flow lef_read.tcl]

if {[llength $argv] != 6} {
    puts stderr "usage: tclsh char/kitref.tcl CELLDIR CELL CORNER KIT.lib KIT.lef OUT.tsv"
    exit 2
}
lassign $argv celldir name cname lib lef out
set corner [bench::corner $cname]
if {![file readable $lib]} { bench::fail "nokit: cannot read the kit's Liberty $lib" }
if {[catch {decl::load $celldir $name} d]} { bench::fail $d }
set src [dict get $d src]
set where $src:[lindex [decl::block $src] 1]
lassign [dict get $d compare] kit map
set g [liberty::parse [liberty::cell_text $lib $kit] $lib]
set ps $bench::point_slew; set pl $bench::point_load

proc kitfail {msg} { global kit lib; bench::fail "$lib: $kit: $msg" }

# two of our pins may map to one kit pin (an isolation cell's A and ISO
# are both held against an AND's A)
dict for {ours theirs} $map {
    if {![dict exists $d pins $ours]} { bench::fail "$where: compare maps $ours, not a signal pin of $name" }
    if {[liberty::group $g pin $theirs] eq ""} { bench::fail "$where: compare maps $ours to $theirs, not a pin of $kit in $lib" }
}

# value of a table group at X (index_1) and Y (index_2, if any)
proc at {t x {y ""}} {
    lassign [liberty::table $t] i1 i2 rows
    if {![llength $i1]} { return [lindex $rows 0 0] }
    if {![llength $i2]} { return [char::interp1 $i1 [lindex $rows 0] $x] }
    char::interp2 $i1 $i2 $rows $x $y
}
proc pin {p} { global g; liberty::group $g pin $p }
proc sub {grp type} {
    set s [liberty::groups $grp $type]
    if {[llength $s] != 1} { kitfail "[llength $s] $type groups where one is wanted" }
    lindex $s 0
}
# the one timing group of kit pin PIN to RELATED of TYPE
proc timing {pin related type} {
    set found {}
    foreach t [liberty::groups [pin $pin] timing] {
        if {[liberty::attr $t related_pin] eq $related && [liberty::attr $t timing_type combinational] eq $type} {
            lappend found $t
        }
    }
    if {[llength $found] != 1} { kitfail "[llength $found] $type timing groups of $pin to $related, want one" }
    lindex $found 0
}
# the literal value of NAME in a product-term "when" (1, 0, or "" if absent)
proc lit {when name} {
    foreach w [regexp -all -inline {!?\w+} $when] {
        if {$w eq $name} { return 1 }
        if {$w eq "!$name"} { return 0 }
    }
    return ""
}
proc kitpin {ours} { global map; expr {[dict exists $map $ours] ? [dict get $map $ours] : ""} }

set fig {}
proc put {name value unit} { global fig; lappend fig [list $name $value $unit] }

if {[dict get $d kind] eq "flipflop"} {
    set ffs [liberty::groups $g ff]
    if {[llength $ffs] != 1} { kitfail "no ff group: not a flip-flop for $name to compare with" }
    set kff [lindex $ffs 0]
    set ff [dict get $d ff]
    set clk [kitpin [dict get $ff clocked_on]]
    set dpin [kitpin [dict get $ff next_state]]
    if {$clk eq "" || $clk ne [liberty::attr $kff clocked_on]} {
        bench::fail "$where: compare maps the clock [dict get $ff clocked_on] to '$clk'; $kit is clocked on [liberty::attr $kff clocked_on]"
    }
    if {$dpin eq "" || $dpin ne [liberty::attr $kff next_state]} {
        bench::fail "$where: compare maps the data [dict get $ff next_state] to '$dpin'; $kit's next_state is [liberty::attr $kff next_state]"
    }
    set q ""
    foreach o [decl::outputs $d] { if {[dict get $d function $o] eq [lindex $ff 0]} { set q [kitpin $o] } }
    if {$q eq ""} { bench::fail "$where: compare maps no output of $name whose function is [lindex $ff 0]" }

    set cl [lindex $char::loads 0]
    set vdd [dict get $corner vdd]
    put clk_slew $ps ns; put load $pl pF
    set arc [timing $q $clk rising_edge]
    put clk_q_rise [format %.4f [at [sub $arc cell_rise] $ps $pl]] ns
    put clk_q_fall [format %.4f [at [sub $arc cell_fall] $ps $pl]] ns
    foreach kind {setup hold} {
        set t [timing $dpin $clk ${kind}_rising]
        put $kind [format %.4f [char::constraint_figure [list [at [sub $t rise_constraint] $ps $ps] [at [sub $t fall_constraint] $ps $ps]]]] ns
    }

    # clear and preset held inactive: the first assignment of their pins
    # (binary order) that makes every one of them false
    set exprs [lmap k {clear preset} { expr {[liberty::attr $kff $k] ne "" ? [liberty::attr $kff $k] : [continue]} }]
    set held {}
    if {[llength $exprs]} {
        set pins [decl::support [join $exprs " "]]
        set n [llength $pins]
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set v {}; set j $n
            foreach p $pins { dict set v $p [expr {($k >> [incr j -1]) & 1}] }
            if {![tcl::mathop::+ {*}[lmap e $exprs { decl::eval_fn $e $v }]]} { set held $v; break }
        }
        if {$held eq ""} { kitfail "clear/preset ($exprs) cannot all be inactive" }
    }

    # the outputs' clock arcs: a Q-like output rises with Q, a QN-like one falls
    lassign [lindex $kff 1] iq iqn
    set arcs 0.0; set nout 0
    foreach p [liberty::groups $g pin] {
        set f [liberty::attr $p function]
        if {$f ne $iq && $f ne $iqn} continue
        set ip [lmap i [liberty::groups $p internal_power] { expr {[liberty::attr $i related_pin] eq $clk ? $i : [continue]} }]
        if {[llength $ip] != 1} { kitfail "[llength $ip] internal_power groups of [lindex $p 1 0] to $clk, want one" }
        set ip [lindex $ip 0]
        set arcs [expr {$arcs + ([at [sub $ip rise_power] $ps $cl] + [at [sub $ip fall_power] $ps $cl]) / 2}]
        incr nout
    }
    # the clock pin's own power, by D against Q, clear/preset inactive
    foreach k {same_rise same_fall diff_rise diff_fall} { set sum($k) 0.0; set cnt($k) 0 }
    foreach ip [liberty::groups [pin $clk] internal_power] {
        set when [liberty::attr $ip when]
        set ok [expr {[lit $when $dpin] ne "" && [lit $when $q] ne ""}]
        dict for {p v} $held { if {[lit $when $p] ne $v} { set ok 0 } }
        if {!$ok} continue
        set k [expr {[lit $when $dpin] == [lit $when $q] ? "same" : "diff"}]
        foreach edge {rise fall} {
            set sum(${k}_$edge) [expr {$sum(${k}_$edge) + [at [sub $ip ${edge}_power] $ps]}]
            incr cnt(${k}_$edge)
        }
    }
    foreach k [array names cnt] {
        if {!$cnt($k)} { kitfail "no internal power of $clk for $k (D against Q)" }
        set avg($k) [expr {$sum($k) / $cnt($k)}]
    }
    put energy_load $cl pF
    put energy [format %.6f [expr {$arcs + $avg(diff_rise) + $avg(same_fall) + $nout * $cl * $vdd * $vdd / 2}]] pJ
    put energy_idle [format %.6f [expr {$avg(same_rise) + $avg(same_fall)}]] pJ
} else {
    put slew $ps ns; put load $pl pF
    foreach o [decl::outputs $d] {
        foreach p [decl::support [dict get $d function $o]] {
            if {[kitpin $p] eq "" || [kitpin $o] eq ""} continue
            set arc [timing [kitpin $o] [kitpin $p] combinational]
            foreach e {rise fall} {
                put ${p}_${o}_$e [format %.4f [at [sub $arc cell_$e] $ps $pl]] ns
            }
        }
    }
}

if {[catch {lef::macro $lef $kit} m]} { bench::fail $m }
put area [format %.2f [expr {[dict get $m w] * [dict get $m h]}]] um2
set leak [liberty::attr $g cell_leakage_power]
if {![string is double -strict $leak]} { kitfail "no cell_leakage_power" }
put leakage [format %.3f $leak] pW
foreach p [decl::inputs $d] {
    if {[kitpin $p] eq ""} continue
    set c [liberty::attr [pin [kitpin $p]] capacitance]
    if {![string is double -strict $c]} { kitfail "pin [kitpin $p] has no capacitance" }
    put cap_$p [format %.6f $c] pF
}

file mkdir [file dirname $out]
set fh [open $out.tmp w]
puts $fh "name\tvalue\tunit"
foreach r $fig { puts $fh [join $r \t] }
close $fh
file rename -force $out.tmp $out
