# Liberty cell group and datasheet figures of one cell from measured.tcl.
#
#   tclsh char/cell_lib.tcl RUNDIR LEF
#
# Reads RUNDIR/measured.tcl (char/char.tcl: the measurements and the
# cell's declaration) and the cell's SIZE from LEF; writes
# RUNDIR/<cell>.libcell (for char/library.tcl) and RUNDIR/figures.tsv
# (name, value, unit). Fixed number formats: the same measurements give
# the same bytes.
#
# Limits: inputs take the kit's max_transition (the last slew index);
# an output's max_capacitance is the kit's (the last load index) unless
# its transition at the largest input slew would pass max_transition
# there: then the load (interpolated) where it reaches it, so that the
# limits never contradict each other.

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] .. flow lef_read.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh char/cell_lib.tcl RUNDIR LEF"
    exit 2
}
lassign $argv dir lef

set f [file join $dir measured.tcl]
if {![file readable $f]} { bench::fail "$f: no measurements (run char/char.tcl)" }
set fh [open $f]; set m [read $fh]; close $fh
set cell [dict get $m cell]
set name [dict get $cell name]
if {[catch {lef::macro $lef $name} macro]} { bench::fail $macro }
set area [expr {[dict get $macro w] * [dict get $macro h]}]
set S $char::slews; set L $char::loads; set C $char::cons_slews
set maxslew [lindex $S end]

proc f4 {x} { format %.4f $x }
proc f6 {x} { format %.6f $x }
# leakage (pW): char::leak (6 significant digits, at most 3 decimals)
proc leak {x} { char::leak $x }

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
proc group2 {ind name template d idx1 idx2 fmt} {
    return "$ind$name ($template) {
$ind  index_1 (\"[join $idx1 {, }]\");
$ind  index_2 (\"[join $idx2 {, }]\");
$ind  values ([table2 $d $idx1 $idx2 $fmt]);
$ind}"
}
proc group1 {ind name template d idx fmt} {
    set row [lmap a $idx { format $fmt [dict get $d $a] }]
    return "$ind$name ($template) {
$ind  index_1 (\"[join $idx {, }]\");
$ind  values (\"[join $row {, }]\");
$ind}"
}

set gnd [decl::ground $cell]
proc pg {pin} {
    global cell gnd
    return "      related_power_pin : \"[decl::supply $cell $pin]\";
      related_ground_pin : \"$gnd\";"
}

# max_capacitance of output OUT (see the header): char::max_cap over the
# transition rows of every arc to OUT, at the largest input slew
proc max_cap {out} {
    global m L maxslew
    set rows {}
    foreach a [dict get $m arcs] {
        if {[dict get $a to] ne $out} continue
        foreach t {rise_transition fall_transition} {
            lappend rows [lmap c $L { dict get $a $t $maxslew $c }]
        }
    }
    if {[catch {char::max_cap $L $maxslew $rows} cap]} { bench::fail "$out: $cap" }
    return [format %.4f $cap]
}

set kind [dict get $cell kind]
set out {}
lappend out "  /* $name: [dict get $cell title]. Characterised by char/char.tcl on the
     extracted netlist: delays from 50 % to 50 % of each pin's supply,
     transitions 20-80 %, inputs from the kit's inverters. */"
lappend out "  cell ($name) {"
lappend out "    area : [f4 $area];"
lappend out "    cell_footprint : \"[dict get $cell footprint]\";"
if {$kind eq "isolation"} { lappend out "    is_isolation_cell : true;" }
dict for {p t} [dict get $cell supplies] {
    lappend out "    pg_pin ($p) {\n      pg_type : $t;\n      voltage_name : \"$p\";\n    }"
}
set leak [dict get $m leakage]
set sum 0.0
foreach l $leak { set sum [expr {$sum + [lindex $l 1]}] }
set leak_mean [expr {$sum / [llength $leak]}]
lappend out "    cell_leakage_power : [leak $leak_mean];"
foreach l $leak {
    lassign $l when v
    lappend out "    leakage_power () {\n      when : \"$when\";\n      value : [leak $v];\n    }"
}
if {[dict exists $cell ff]} {
    set ff [dict get $cell ff]
    lassign $ff iq iqn
    set attrs {}
    foreach {k v} [lrange $ff 2 end] { lappend attrs "      $k : \"$v\";" }
    lappend out "    ff ($iq,$iqn) {\n[join $attrs \n]\n    }"
}

set arcs [dict get $m arcs]
set cons [dict get $m constraints]
foreach pin [dict get $cell ports] {
    if {![dict exists $cell pins $pin]} continue
    set io [dict get $cell dir $pin]
    set body {}
    if {$io eq "I"} {
        lappend body "      direction : \"input\";"
        if {[dict exists $cell ff] && [dict get $cell ff clocked_on] eq $pin} { lappend body "      clock : true;" }
        if {[dict exists $cell ff] && [dict get $cell ff next_state] eq $pin} { lappend body "      nextstate_type : \"data\";" }
        if {$kind eq "isolation"} {
            if {[dict get $cell isolation enable] eq $pin} { lappend body "      isolation_cell_enable_pin : true;" }
            if {[dict get $cell isolation data] eq $pin} { lappend body "      isolation_cell_data_pin : true;" }
        }
        lappend body [pg $pin]
        lappend body "      max_transition : $maxslew;"
        set r [dict get $m cap $pin rise]; set fl [dict get $m cap $pin fall]
        lappend body "      capacitance : [f6 [expr {($r + $fl) / 2}]];\n      rise_capacitance : [f6 $r];\n      fall_capacitance : [f6 $fl];"
        if {[dict exists $m pin_power $pin]} {
            set pp [dict get $m pin_power $pin]
            lappend body "      internal_power () {
        related_pg_pin : \"[decl::supply $cell $pin]\";
[group1 {        } rise_power [char::template passive] [dict get $pp rise] $S %.6f]
[group1 {        } fall_power [char::template passive] [dict get $pp fall] $S %.6f]
      }"
        }
        if {[dict exists $m pulse_width $pin]} {
            set pw [dict get $m pulse_width $pin]
            lappend body "      timing () {
        related_pin : \"$pin\";
        timing_type : min_pulse_width;
[group1 {        } rise_constraint [char::template mpw] [dict get $pw high] $C %.4f]
[group1 {        } fall_constraint [char::template mpw] [dict get $pw low] $C %.4f]
      }"
        }
        foreach c $cons {
            if {[dict get $c pin] ne $pin} continue
            lappend body "      timing () {
        related_pin : \"[dict get $c related]\";
        timing_type : [dict get $c type];
[group2 {        } rise_constraint [char::template constraint] [dict get $c rise_constraint] $C $C %.4f]
[group2 {        } fall_constraint [char::template constraint] [dict get $c fall_constraint] $C $C %.4f]
      }"
        }
    } else {
        lappend body "      direction : \"output\";"
        lappend body "      function : \"[dict get $cell function $pin]\";"
        lappend body [pg $pin]
        lappend body "      min_capacitance : [lindex $L 0];\n      max_capacitance : [max_cap $pin];"
        foreach a $arcs {
            if {[dict get $a to] ne $pin} continue
            set when [expr {[dict get $a when] ne "" ? "        when : \"[dict get $a when]\";\n" : ""}]
            set t [list "      timing () {
        related_pin : \"[dict get $a from]\";
${when}        timing_sense : [dict get $a sense];
        timing_type : [dict get $a type];"]
            foreach tab {cell_rise rise_transition cell_fall fall_transition} {
                lappend t [group2 {        } $tab [char::template delay] [dict get $a $tab] $S $L %.4f]
            }
            lappend body "[join $t \n]\n      }"
            if {[dict exists $a rise_power] && [dict size [dict get $a rise_power]]} {
                lappend body "      internal_power () {
        related_pin : \"[dict get $a from]\";
${when}        related_pg_pin : \"[decl::supply $cell $pin]\";
[group2 {        } rise_power [char::template power] [dict get $a rise_power] $S $L %.6f]
[group2 {        } fall_power [char::template power] [dict get $a fall_power] $S $L %.6f]
      }"
            }
        }
    }
    lappend out "    pin ($pin) {\n[join $body \n]\n    }"
}
lappend out "  }"

set tmp [file join $dir $name.libcell.tmp]
set fh [open $tmp w]; puts $fh [join $out \n]; close $fh
file rename -force $tmp [file join $dir $name.libcell]

# Datasheet figures: the characterisation's own, area, leakage, input caps
set fh [open [file join $dir figures.tsv.tmp] w]
puts $fh "name\tvalue\tunit"
dict for {k vu} [dict get $m figures] { puts $fh [join [list $k {*}$vu] \t] }
puts $fh "area\t[format %.2f $area]\tum2"
puts $fh "leakage\t[leak $leak_mean]\tpW"
foreach p [decl::inputs $cell] {
    set r [dict get $m cap $p rise]; set fl [dict get $m cap $p fall]
    puts $fh "cap_$p\t[f6 [expr {($r + $fl) / 2}]]\tpF"
}
close $fh
file rename -force [file join $dir figures.tsv.tmp] [file join $dir figures.tsv]
