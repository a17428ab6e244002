# Liberty cell group and datasheet figures of dtsaff_1 from measured.tcl.
#
#   tclsh char/cell_lib.tcl RUNDIR LEF
#
# Reads RUNDIR/measured.tcl (char/char.tcl) and the cell's SIZE from LEF;
# writes RUNDIR/dtsaff_1.libcell (for char/library.tcl) and
# RUNDIR/figures.tsv (name, value, unit). Fixed number formats: the same
# measurements give the same bytes.

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] .. flow lef_read.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh char/cell_lib.tcl RUNDIR LEF"
    exit 2
}
lassign $argv dir lef
set cell dtsaff_1

set f [file join $dir measured.tcl]
if {![file readable $f]} { bench::fail "$f: no measurements (run char/char.tcl)" }
set fh [open $f]; set m [read $fh]; close $fh
if {[catch {lef::macro $lef $cell} macro]} { bench::fail $macro }
set area [expr {[dict get $macro w] * [dict get $macro h]}]
set vdd [dict get $m corner vdd]

proc f4 {x} { format %.4f $x }
proc f6 {x} { format %.6f $x }

# values ("a, b", "c, d") of a nested dict d1 -> d2 -> value
proc table2 {d idx1 idx2 fmt} {
    set rows {}
    foreach a $idx1 {
        set row {}
        foreach b $idx2 { lappend row [format $fmt [dict get $d $a $b]] }
        lappend rows "\"[join $row {, }]\""
    }
    return [join $rows ", \\\n            "]
}

proc group2 {name template d idx1 idx2 fmt} {
    return "        $name ($template) {
          index_1 (\"[join $idx1 {, }]\");
          index_2 (\"[join $idx2 {, }]\");
          values ([table2 $d $idx1 $idx2 $fmt]);
        }"
}

proc group1 {name template d idx fmt} {
    set row {}
    foreach a $idx { lappend row [format $fmt [dict get $d $a]] }
    return "        $name ($template) {
          index_1 (\"[join $idx {, }]\");
          values (\"[join $row {, }]\");
        }"
}

set pg {      related_power_pin : "VDD";
      related_ground_pin : "VSS";}
set arcs [dict get $m arcs]
set st [dict get $m static]
set cons [dict get $m constraints]
set S $char::slews; set L $char::loads; set C $char::cons_slews
set maxslew [lindex $S end]

proc caps {st pin} {
    set r [dict get $st cap $pin rise]; set f [dict get $st cap $pin fall]
    return "      capacitance : [f6 [expr {($r + $f) / 2}]];
      rise_capacitance : [f6 $r];
      fall_capacitance : [f6 $f];"
}

set out {}
lappend out "  /* $cell: double-tail sense-amplifier flip-flop.
     INP/INN are a differential data input. In a digital block INN must be
     the inverse of INP; the cell then stores INP on the rising CLK edge,
     which is the function given here (next_state \"INP\").
     Setup and hold: INP and INN switch together in opposite directions,
     each from its own driving cell; a pin's rise_constraint is for that
     pin rising (the other one falling), timed from its own 50 % point.
     Setup: Q still takes the new value with CLK->Q at most 10 % above
     its value with the data settled; hold: Q keeps the stored value
     without a glitch over 10 % of the supply. Found by bisection
     (char/constraints.tcl).
     CLK->Q and CLK->QN tables: Q and QN carry the same load. The energy of
     a decision is Q's internal power; QN has none (char/arcs.tcl). */"
lappend out "  cell ($cell) {"
lappend out "    area : [f4 $area];"
lappend out "    cell_footprint : \"dtsaff\";"
lappend out "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }"
lappend out "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }"
set leak [dict get $st leakage]
set sum 0.0
dict for {k v} $leak { set sum [expr {$sum + $v}] }
set leak_mean [expr {$sum / [dict size $leak]}]
lappend out "    cell_leakage_power : [format %.3f $leak_mean];"
dict for {k v} $leak {
    lassign $k clk d q
    set when [join [list [expr {$clk ? "CLK" : "!CLK"}] [expr {$d ? "INP&!INN" : "!INP&INN"}] \
        [expr {$q ? "Q&!QN" : "!Q&QN"}]] &]
    lappend out "    leakage_power () {\n      when : \"$when\";\n      value : [format %.3f $v];\n      related_pg_pin : VDD;\n    }"
}
lappend out "    ff (IQ,IQN) {\n      clocked_on : \"CLK\";\n      next_state : \"INP\";\n    }"

# CLK
set cp [dict get $arcs clk_power]
lappend out "    pin (CLK) {
      direction : \"input\";
      clock : true;
$pg
      max_transition : $maxslew;
[caps $st clk]
      internal_power () {
        related_pg_pin : VDD;
[group1 rise_power vs_passive_3 [dict get $cp rise] $S %.6f]
[group1 fall_power vs_passive_3 [dict get $cp fall] $S %.6f]
      }
    }"

# INP, INN
foreach pin {INP INN} {
    set p [string tolower $pin]
    set timing {}
    foreach kind {setup hold} {
        set t [dict get $cons $kind $p]
        lappend timing "      timing () {
        related_pin : \"CLK\";
        timing_type : ${kind}_rising;
[group2 rise_constraint vs_constraint_2x2 [dict get $t rise] $C $C %.4f]
[group2 fall_constraint vs_constraint_2x2 [dict get $t fall] $C $C %.4f]
      }"
    }
    lappend out "    pin ($pin) {
      direction : \"input\";
[expr {$pin eq "INP" ? "      nextstate_type : \"data\";\n" : ""}]$pg
      max_transition : $maxslew;
[caps $st $p]
[join $timing \n]
    }"
}

# Q, QN
foreach pin {Q QN} {
    set p [string tolower $pin]
    set a [dict get $arcs $p]
    set power {}
    if {$pin eq "Q"} {
        set qp [dict get $arcs q_power]
        set power "\n      internal_power () {
        related_pin : \"CLK\";
        related_pg_pin : VDD;
[group2 rise_power vs_power_3x3 [dict get $qp rise] $S $L %.6f]
[group2 fall_power vs_power_3x3 [dict get $qp fall] $S $L %.6f]
      }"
    }
    lappend out "    pin ($pin) {
      direction : \"output\";
      function : \"[expr {$pin eq "Q" ? "IQ" : "IQN"}]\";
$pg
      min_capacitance : [lindex $L 0];
      max_capacitance : [lindex $L end];
      timing () {
        related_pin : \"CLK\";
        timing_sense : non_unate;
        timing_type : rising_edge;
[group2 cell_rise vs_delay_3x3 [dict get $a cell_rise] $S $L %.4f]
[group2 rise_transition vs_delay_3x3 [dict get $a rise_transition] $S $L %.4f]
[group2 cell_fall vs_delay_3x3 [dict get $a cell_fall] $S $L %.4f]
[group2 fall_transition vs_delay_3x3 [dict get $a fall_transition] $S $L %.4f]
      }$power
    }"
}
lappend out "  }"

set tmp [file join $dir $cell.libcell.tmp]
set fh [open $tmp w]; puts $fh [join $out \n]; close $fh
file rename -force $tmp [file join $dir $cell.libcell]

# Datasheet figures at one table point (bench::point_slew/point_load);
# setup and hold are the larger of rising and falling data on INP,
# interpolated at data and CLK slew point_slew as an STA tool would;
# energy: per clock cycle with Q toggling, energy_idle with Q steady, from
# the supply with energy_load on Q and QN (char/arcs.tcl).
set ps $bench::point_slew; set pl $bench::point_load
set fig {}
lappend fig [list clk_slew $ps ns] [list load $pl pF]
lappend fig [list clk_q_rise [f4 [dict get $arcs q cell_rise $ps $pl]] ns]
lappend fig [list clk_q_fall [f4 [dict get $arcs q cell_fall $ps $pl]] ns]
foreach kind {setup hold} {
    set worst -Inf
    foreach d {rise fall} {
        set t [dict get $cons $kind inp $d]
        set rows {}
        foreach a $C { set row {}; foreach b $C { lappend row [dict get $t $a $b] }; lappend rows $row }
        set worst [expr {max($worst, [char::interp2 $C $C $rows $ps $ps])}]
    }
    lappend fig [list $kind [f4 $worst] ns]
}
lappend fig [list energy_load [lindex $L 0] pF]
lappend fig [list energy [f6 [dict get $arcs cycle_toggle $ps]] pJ]
lappend fig [list energy_idle [f6 [dict get $arcs cycle_idle $ps]] pJ]
lappend fig [list leakage [format %.3f $leak_mean] pW]
foreach pin {clk inp inn} {
    set r [dict get $st cap $pin rise]; set f [dict get $st cap $pin fall]
    lappend fig [list cap_$pin [f6 [expr {($r + $f) / 2}]] pF]
}
set tmp [file join $dir figures.tsv.tmp]
set fh [open $tmp w]
puts $fh "name\tvalue\tunit"
foreach r $fig { puts $fh [join $r \t] }
close $fh
file rename -force $tmp [file join $dir figures.tsv]
