# The datasheet figures of the kit's sg13g2_dfrbp_1, from the kit's
# Liberty of a corner, at the point of our own figures (char/cell_lib.tcl).
#
#   tclsh char/kitref.tcl CORNER KIT.lib OUT.tsv
#
# clk_q_*: CLK->Q at CLK slew point_slew, load point_load (a kit table
# point). setup/hold: the larger of D rising and falling, interpolated at
# data and CLK slew point_slew. leakage: cell_leakage_power.
# Energy from internal power (pJ) at CLK slew point_slew, 1 fF on Q and
# Q_N, RESET_B high; as for our cell, the CLK pin's power is the kit's
# for edges that leave Q as it is, and the arcs hold the rest:
#   energy_idle   = CLK rise + fall, D equal to Q;
#   energy (toggle) = mean over Q rising and falling of (Q and Q_N arc
#     energy) + CLK rise with D unlike Q + CLK fall with D equal to Q
#     + C*V^2 for the output that rises.

set here [file dirname [info script]]
source [file join $here common.tcl]
source [file join $here liberty_read.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh char/kitref.tcl CORNER KIT.lib OUT.tsv"
    exit 2
}
lassign $argv cname lib out
set corner [bench::corner $cname]
set vdd [dict get $corner vdd]
if {![file readable $lib]} { bench::fail "nokit: cannot read the kit's Liberty $lib" }
set cell [liberty::parse [liberty::cell_text $lib sg13g2_dfrbp_1] $lib]
set ps $bench::point_slew; set pl $bench::point_load; set cl [lindex $char::loads 0]

# value of a table group at X (index_1) and Y (index_2, if any)
proc at {g x {y ""}} {
    lassign [liberty::table $g] i1 i2 rows
    if {![llength $i1]} { return [lindex $rows 0 0] }
    if {![llength $i2]} { return [char::interp1 $i1 [lindex $rows 0] $x] }
    char::interp2 $i1 $i2 $rows $x $y
}

proc pin {name} {
    global cell
    set p [liberty::group $cell pin $name]
    if {$p eq ""} { puts stderr "sg13g2_dfrbp_1 has no pin $name"; exit 2 }
    return $p
}

proc timing {pin related type} {
    foreach t [liberty::groups [pin $pin] timing] {
        if {[liberty::attr $t related_pin] eq $related && [liberty::attr $t timing_type] eq $type} { return $t }
    }
    puts stderr "sg13g2_dfrbp_1: no $type timing of $pin to $related"; exit 2
}

proc sub {g type} {
    set s [liberty::groups $g $type]
    if {![llength $s]} { puts stderr "sg13g2_dfrbp_1: no $type group"; exit 2 }
    lindex $s 0
}

# the literal value of NAME in a "when" condition (1, 0, or "" if absent)
proc lit {when name} {
    foreach w [regexp -all -inline {!?\w+} $when] {
        if {$w eq $name} { return 1 }
        if {$w eq "!$name"} { return 0 }
    }
    return ""
}

set fig {}
lappend fig [list clk_slew $ps ns] [list load $pl pF]
set arc [timing Q CLK rising_edge]
lappend fig [list clk_q_rise [format %.4f [at [sub $arc cell_rise] $ps $pl]] ns]
lappend fig [list clk_q_fall [format %.4f [at [sub $arc cell_fall] $ps $pl]] ns]
foreach kind {setup hold} {
    set t [timing D CLK ${kind}_rising]
    set v [expr {max([at [sub $t rise_constraint] $ps $ps], [at [sub $t fall_constraint] $ps $ps])}]
    lappend fig [list $kind [format %.4f $v] ns]
}

# energy
foreach p {Q Q_N} {
    foreach ip [liberty::groups [pin $p] internal_power] {
        if {[liberty::attr $ip related_pin] eq "CLK"} {
            set e($p,rise) [at [sub $ip rise_power] $ps $cl]
            set e($p,fall) [at [sub $ip fall_power] $ps $cl]
        }
    }
    if {![info exists e($p,rise)]} { puts stderr "sg13g2_dfrbp_1: no CLK internal power on $p"; exit 2 }
}
foreach k {same_rise same_fall diff_rise diff_fall} { set sum($k) 0.0; set cnt($k) 0 }
foreach ip [liberty::groups [pin CLK] internal_power] {
    set when [liberty::attr $ip when]
    if {[lit $when RESET_B] ne "1"} continue
    set k [expr {[lit $when D] == [lit $when Q] ? "same" : "diff"}]
    foreach edge {rise fall} {
        set sum(${k}_$edge) [expr {$sum(${k}_$edge) + [at [sub $ip ${edge}_power] $ps]}]
        incr cnt(${k}_$edge)
    }
}
foreach k [array names cnt] {
    if {!$cnt($k)} { puts stderr "sg13g2_dfrbp_1: no CLK internal power for $k"; exit 2 }
    set avg($k) [expr {$sum($k) / $cnt($k)}]
}
set idle [expr {$avg(same_rise) + $avg(same_fall)}]
set arcs [expr {($e(Q,rise) + $e(Q_N,fall) + $e(Q,fall) + $e(Q_N,rise)) / 2}]
set toggle [expr {$arcs + $avg(diff_rise) + $avg(same_fall) + $cl * $vdd * $vdd}]
lappend fig [list energy_load $cl pF]
lappend fig [list energy [format %.6f $toggle] pJ]
lappend fig [list energy_idle [format %.6f $idle] pJ]
lappend fig [list leakage [format %.3f [liberty::attr $cell cell_leakage_power]] pW]
lappend fig [list cap_clk [format %.6f [liberty::attr [pin CLK] capacitance]] pF]
lappend fig [list cap_d [format %.6f [liberty::attr [pin D] capacitance]] pF]

set fh [open $out w]
puts $fh "name\tvalue\tunit"
foreach r $fig { puts $fh [join $r \t] }
close $fh
