# A kit cell's Liberty against our characterisation of it (char/char.tcl
# -kit on the Magic extraction of the kit's layout), point by point, for
# the kit findings.
#
#   tclsh char/kit_compare.tcl MEASURED.tcl KIT.lib OUT.tsv
#
# OUT.tsv: type, entry, index_1, index_2, kit, ours, diff (ours - kit, in
# the entry's unit: ns, pF, pJ, pW) and pct (diff over |kit|, %; "-" when
# the kit's is 0), one row per point both have; type is delay,
# transition, power, setup, hold, pulse_width, capacitance or leakage. A
# group of the kit that ours has no counterpart of is one row of type
# kit_only, its entry naming it (the other fields "-").
#   timing arcs     each table of the kit's timing group of the same pin
#                   pair and timing_type
#   arc power       an output edge's energy: ours puts all of it on the
#                   arc's output, the kit splits a flip-flop's over its
#                   outputs, so the kit's is the sum over the outputs that
#                   switch together (a complement output's other edge)
#   clock power     ours (the data equal to the stored value, clear and
#                   preset inactive) against the mean of the kit's groups
#                   of those states
#   constraints     setup, hold and min_pulse_width
#   capacitance     capacitance, rise_ and fall_capacitance of each input
#   leakage         each state both list (the same inputs; the kit's may
#                   name the outputs too) and cell_leakage_power (each
#                   side's mean over its states)
# Only points on both indexes count. A group ours measures that the kit
# lacks stops with an error naming the file. Fixed number formats: the
# same inputs give the same bytes.

set here [file dirname [info script]]
source [file join $here common.tcl]
source [file join $here ff_bench.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh char/kit_compare.tcl MEASURED.tcl KIT.lib OUT.tsv"
    exit 2
}
lassign $argv mfile lib out
if {[catch {open $mfile} fh]} { bench::fail "$mfile: no measurements (run char/char.tcl -kit)" }
set m [read $fh]; close $fh
if {[catch {dict get $m cell name} name]} { bench::fail "$mfile: not a measured.tcl of char/char.tcl" }
set cell [dict get $m cell]
if {![file readable $lib]} { bench::fail "nokit: cannot read the kit's Liberty $lib" }
set g [liberty::parse [liberty::cell_text $lib $name] $lib]
proc kitfail {msg} { global lib name; bench::fail "$lib: $name: $msg" }

set rows {}
proc point {type entry i1 i2 kit ours} {
    global rows
    set d [expr {$ours - $kit}]
    set pct -
    if {$kit != 0} { set pct [format %.2f [expr {100.0 * $d / abs($kit)}]] }
    lappend rows [list $type $entry $i1 $i2 [format %.6g $kit] [format %.6g $ours] [format %.6g $d] $pct]
}

# points of a kit table group: {x y value}, "-" for an axis it lacks (a
# scalar table: one point {- - value})
proc kit_points {t} {
    lassign [liberty::table $t] i1 i2 vals
    if {![llength $i1]} { return [list [list - - [lindex $vals 0 0]]] }
    if {![llength $i2]} { return [lmap x $i1 v [lindex $vals 0] { list $x - $v }] }
    set out {}
    foreach x $i1 row $vals { foreach y $i2 v $row { lappend out [list $x $y $v] } }
    return $out
}
# value of a kit table group at X, Y ("-" for an axis); a scalar's value
# holds everywhere; "" where the table has no such point
proc kit_at {t x y} {
    foreach p [kit_points $t] {
        lassign $p px py v
        if {$px eq "-"} { return $v }
        if {abs($px - $x) < 1e-9 && ($py eq "-" || abs($py - $y) < 1e-9)} { return $v }
    }
    return ""
}
# one row per point of OURS (index -> value, or index -> index -> value)
# that every kit table group of TS has: the kit's figure is their sum
# over DIV (1: a sum, their count: a mean)
proc compare {type entry ts ours {div 1}} {
    set n 0
    dict for {x row} $ours {
        dict for {y o} [expr {[llength $row] > 1 ? $row : [list - $row]}] {
            set sum 0.0
            foreach t $ts {
                set v [kit_at $t $x $y]
                if {$v eq ""} { set sum ""; break }
                set sum [expr {$sum + $v}]
            }
            if {$sum eq ""} continue
            point $type $entry $x $y [expr {$sum / $div}] $o
            incr n
        }
    }
    if {!$n} { kitfail "$entry: no point of ours on the kit's index" }
}
proc sub {grp type} {
    set s [liberty::groups $grp $type]
    if {[llength $s] != 1} { kitfail "[llength $s] $type groups where one is wanted" }
    lindex $s 0
}
proc kpin {p} {
    global g
    set pg [liberty::group $g pin $p]
    if {$pg eq ""} { kitfail "no pin $p" }
    return $pg
}
# literals of a Liberty "when" product term: dict pin -> 0|1
proc literals {when} {
    set d {}
    foreach w [regexp -all -inline {!?\w+} $when] {
        if {[string index $w 0] eq "!"} { dict set d [string range $w 1 end] 0 } else { dict set d $w 1 }
    }
    return $d
}

# the kit's state KL is ours OL: the same inputs; the kit may name the
# outputs too (they follow from the inputs)
proc same_state {kl ol} {
    global cell
    dict for {p v} $ol { if {![dict exists $kl $p] || [dict get $kl $p] != $v} { return 0 } }
    dict for {p v} $kl { if {![dict exists $ol $p] && $p ni [decl::outputs $cell]} { return 0 } }
    return 1
}

# the kit groups ours has a counterpart of: {pin kind k}
set used {}
proc use {pin kind k} { global used; dict set used [list $pin $kind $k] 1 }
# the groups of kit pin PIN of KIND for which TEST (a script of the group
# in $s, giving 0 or 1) gives 1; each is marked used
proc pick {pin kind test} {
    set out {}; set k 0
    foreach s [liberty::groups [kpin $pin] $kind] {
        if {[apply [list s $test] $s]} { lappend out $s; use $pin $kind $k }
        incr k
    }
    return $out
}

# --- timing arcs and their internal power
set ff [expr {[dict exists $cell ff] ? [dict get $cell ff] : ""}]
foreach arc [dict get $m arcs] {
    set from [dict get $arc from]; set to [dict get $arc to]
    set tt [dict get $arc type]
    set t [pick $to timing [format {expr {[liberty::attr $s related_pin] eq "%s" && [liberty::attr $s timing_type combinational] eq "%s" && [liberty::attr $s when] eq ""}} $from $tt]]
    if {[llength $t] != 1} { kitfail "[llength $t] $tt timing groups of $to to $from, want one" }
    foreach tab {cell_rise cell_fall rise_transition fall_transition} {
        compare [expr {[string match cell_* $tab] ? "delay" : "transition"}] "$from->$to $tab" \
            [list [sub [lindex $t 0] $tab]] [dict get $arc $tab]
    }
    if {![dict exists $arc rise_power]} continue
    # the outputs that switch with TO, with the same edge or the other
    set moves [list $to same]
    if {$ff ne ""} {
        set moves {}
        foreach o [decl::outputs $cell] {
            set f [dict get $cell function $o]
            if {$f in [lrange $ff 0 1]} { lappend moves $o [expr {$f eq [dict get $cell function $to] ? "same" : "other"}] }
        }
    }
    foreach e {rise fall} {
        set ts {}; set names {}
        foreach {o how} $moves {
            set ip [pick $o internal_power [format {expr {[liberty::attr $s related_pin] eq "%s" && [liberty::attr $s when] eq ""}} $from]]
            if {[llength $ip] != 1} { kitfail "[llength $ip] internal_power groups of $o to $from, want one" }
            set oe [expr {$how eq "same" ? $e : ($e eq "rise" ? "fall" : "rise")}]
            lappend ts [sub [lindex $ip 0] ${oe}_power]
            lappend names "$o ${oe}_power"
        }
        compare power "$from->$to ${e}_power (kit: [join $names { + }])" $ts [dict get $arc ${e}_power]
    }
}

# --- a flip-flop's clock power, constraints, pulse width
if {$ff ne ""} {
    set char::cell $cell
    char::ff_roles
    set dpin [char::ff_pin data]; set q [lindex [char::ff_pin q] 0]
    set held [char::ff_pin static]
    dict for {pin pp} [dict get $m pin_power] {
        set ips [pick $pin internal_power [format {
            set l [literals [liberty::attr $s when]]
            set ok [expr {[dict exists $l %1$s] && [dict exists $l %2$s] && [dict get $l %1$s] == [dict get $l %2$s]}]
            dict for {p v} {%3$s} { if {![dict exists $l $p] || [dict get $l $p] != $v} { set ok 0 } }
            set ok} $dpin $q $held]]
        if {![llength $ips]} { kitfail "no internal_power of $pin with $dpin equal to $q" }
        foreach e {rise fall} {
            compare power "$pin ${e}_power (passive; kit: mean of [llength $ips] states)" \
                [lmap i $ips { sub $i ${e}_power }] [dict get $pp $e] [llength $ips]
        }
    }
    foreach c [dict get $m constraints] {
        set pin [dict get $c pin]; set rel [dict get $c related]; set tt [dict get $c type]
        set t [pick $pin timing [format {expr {[liberty::attr $s related_pin] eq "%s" && [liberty::attr $s timing_type] eq "%s"}} $rel $tt]]
        if {[llength $t] != 1} { kitfail "[llength $t] $tt groups of $pin to $rel, want one" }
        foreach tab {rise_constraint fall_constraint} {
            compare [lindex [split $tt _] 0] "$pin $tt $tab" [list [sub [lindex $t 0] $tab]] [dict get $c $tab]
        }
    }
    dict for {pin pw} [dict get $m pulse_width] {
        set t [pick $pin timing [format {expr {[liberty::attr $s related_pin] eq "%s" && [liberty::attr $s timing_type] eq "min_pulse_width"}} $pin]]
        if {[llength $t] != 1} { kitfail "[llength $t] min_pulse_width groups of $pin, want one" }
        foreach tab {rise_constraint fall_constraint} level {high low} {
            compare pulse_width "$pin min_pulse_width $tab ($level)" [list [sub [lindex $t 0] $tab]] [dict get $pw $level]
        }
    }
}

# --- input capacitance
dict for {pin rf} [dict get $m cap] {
    set pg [kpin $pin]
    set r [dict get $rf rise]; set f [dict get $rf fall]
    foreach a {capacitance rise_capacitance fall_capacitance} o [list [expr {($r + $f) / 2}] $r $f] {
        set v [liberty::attr $pg $a]
        if {![string is double -strict $v]} { kitfail "pin $pin has no $a" }
        point capacitance "$pin $a" - - $v $o
    }
}

# --- leakage: per state, and the cell's
set sum 0.0
foreach l [dict get $m leakage] {
    lassign $l when v
    set sum [expr {$sum + $v}]
    set k 0
    foreach s [liberty::groups $g leakage_power] {
        if {[same_state [literals [liberty::attr $s when]] [literals $when]]} {
            point leakage "leakage_power $when" - - [liberty::attr $s value] $v
            use "" leakage_power $k
        }
        incr k
    }
}
set cl [liberty::attr $g cell_leakage_power]
if {![string is double -strict $cl]} { kitfail "no cell_leakage_power" }
point leakage "cell_leakage_power (mean over each one's states)" - - $cl [expr {$sum / [llength [dict get $m leakage]]}]

# --- what the kit has and ours not
set k 0
foreach s [liberty::groups $g leakage_power] {
    if {![dict exists $used [list "" leakage_power $k]]} {
        lappend rows [list kit_only "leakage_power [liberty::attr $s when]" - - - - - -]
    }
    incr k
}
foreach p [liberty::groups $g pin] {
    set pin [lindex $p 1 0]
    foreach kind {timing internal_power} {
        set k 0
        foreach s [liberty::groups $p $kind] {
            if {![dict exists $used [list $pin $kind $k]]} {
                set what [expr {$kind eq "timing" ? [liberty::attr $s timing_type combinational] : "internal_power"}]
                set rel [liberty::attr $s related_pin]
                set when [liberty::attr $s when]
                lappend rows [list kit_only [string trim "$pin $what[expr {$rel ne "" ? " related $rel" : ""}][expr {$when ne "" ? " when $when" : ""}]"] - - - - - -]
            }
            incr k
        }
    }
}

file mkdir [file dirname $out]
set fh [open $out.tmp w]
puts $fh [join {type entry index_1 index_2 kit ours diff pct} \t]
foreach r $rows { puts $fh [join $r \t] }
close $fh
file rename -force $out.tmp $out
