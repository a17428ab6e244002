# Every Liberty entry of a cell against an independent re-measurement
# (tests/remeasure.tcl's table): each table read at the measured point by
# bilinear interpolation, as STA tools read it, must agree within 5 % of
# the measured value or 2 ps, whichever is larger, for a time (delay,
# transition, setup, hold, min_pulse_width), 5 % for a capacitance, 10 %
# for internal energy and leakage. Every entry of the cell needs a
# measurement and every measurement an entry.
#
# The entries no number shows, against what the cell was measured to do
# (rows of unit - and V):
#   timing_sense, timing_type of every delay arc: the measured ones;
#   an output's function: at every measured input state (rows level) its
#     value is the output's measured level; a flip-flop's: the ff group's
#     next_state, through the output's function of IQ and IQN, gives each
#     output's level captured for each data state (rows captured), and
#     clocked_on rises when the measured clock edge does (row clocked_on),
#     whose pin alone is the Liberty's clock : true;
#   an isolation cell's roles: with its isolation_cell_enable_pin at one
#     level every output is the same in every measured state, at the
#     other level it is the isolation_cell_data_pin's level;
#   an output's related_power_pin and related_ground_pin: their
#     voltage_map voltages are the measured high and low levels (rows
#     rail), within 5 % of the high level.
#
#   tclsh tests/liberty_agree.tcl LIB CELL MEASURED
#
# Prints a line per entry and the worst of each entry type; exit 0 when
# all agree, 1 with a line "DISAGREE ..." per entry that does not (or
# has no measurement), 2 when the check could not be made (a file that
# cannot be read, a unit or table variable it does not know, a point not
# between index points).
source [file join [file dirname [info script]] .. char liberty_read.tcl]
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl

proc stop {msg} { puts stderr "error: $msg"; exit 2 }
if {[llength $argv] != 3} { stop "usage: tclsh tests/liberty_agree.tcl LIB CELL MEASURED" }
lassign $argv lib cell mfile

# --- the measurements: key {entry pin related edge} -> {point value unit}
if {[catch {open $mfile} fh]} { stop "$mfile: cannot read" }
set lines [split [string trimright [read $fh] \n] \n]; close $fh
if {[lindex $lines 0] ne [join {entry pin related edge point value unit} \t]} { stop "$mfile:1: not a table of tests/remeasure.tcl" }
set meas {}; set beh {}
set n 1
foreach l [lrange $lines 1 end] {
    incr n
    set f [split $l \t]
    if {[llength $f] != 7 || ([lindex $f 6] ne "-" && ![string is double -strict [lindex $f 5]])} { stop "$mfile:$n: want 7 fields, the sixth a number: $l" }
    lassign $f entry pin related edge point value unit
    if {$unit ni {ns pF pJ pW V -}} { stop "$mfile:$n: unit '$unit'" }
    if {$unit in {V -}} {
        set key [list $entry $pin $related $edge]
        if {[dict exists $beh $key]} { stop "$mfile:$n: $key measured twice" }
        dict set beh $key [list $value $n]
        continue
    }
    set pt {}
    if {$point ne "-"} {
        foreach kv [split $point " "] {
            if {![regexp {^(\w+)=([-0-9.eE+]+)$} $kv -> k v]} { stop "$mfile:$n: point '$point'" }
            dict set pt $k $v
        }
    }
    set key [list $entry $pin $related $edge]
    if {[dict exists $meas $key]} { stop "$mfile:$n: $key measured twice" }
    dict set meas $key [list $pt $value $unit $n]
}

# --- the library: units, templates, the cell
if {[catch {open $lib} fh]} { stop "$lib: cannot read" }
set text [read $fh]; close $fh
if {![regexp -indices {\n\s*cell\s*\(} $text at]} { stop "$lib: no cell" }
set head [liberty::parse "[string range $text 0 [lindex $at 0]]\n\}" $lib]
set g [liberty::parse [liberty::cell_text $lib $cell] $lib]

# factor from the library's unit of ATTR to the table's unit
proc unit {attr table} {
    global head lib
    set a [liberty::attr $head $attr]
    if {$attr eq "capacitive_load_unit"} { set a [join $a ""] }
    if {![regexp -nocase {^([0-9.]+)\s*([a-z]+)$} $a -> x u]} { stop "$lib: $attr '$a'" }
    set u [string tolower $u]
    if {![dict exists $table $u]} { stop "$lib: $attr '$a' not known here" }
    expr {$x * [dict get $table $u]}
}
set to(ns) [unit time_unit {ps 1e-3 ns 1 us 1e3}]
set to(pF) [unit capacitive_load_unit {ff 1e-3 pf 1}]
set to(pW) [unit leakage_power_unit {nw 1e3 pw 1 uw 1e6 mw 1e9}]
set to(pJ) [expr {$to(pF) * [unit voltage_unit {mv 1e-3 v 1}] ** 2}]

set vars {input_net_transition slew input_transition_time slew total_output_net_capacitance load
    constrained_pin_transition data related_pin_transition clock}
set templates {}
foreach t [concat [liberty::groups $head lu_table_template] [liberty::groups $head power_lut_template]] {
    set v {}
    foreach i {1 2} {
        set name [liberty::attr $t variable_$i]
        if {$name eq ""} continue
        if {![dict exists $vars $name]} { stop "$lib: template [lindex $t 1 0]: variable '$name' not known here" }
        lappend v [dict get $vars $name]
    }
    lassign [liberty::table $t] i1 i2
    dict set templates [lindex $t 1 0] [list $v $i1 $i2]
}

# linear interpolation (extrapolation outside) of VALUES along IDX at X:
# {value i f}, X between IDX(i) and IDX(i+1) at fraction f
proc along {idx x} {
    set i 0
    while {$i < [llength $idx] - 2 && $x > [lindex $idx $i+1]} { incr i }
    set a [lindex $idx $i]; set b [lindex $idx $i+1]
    list $i [expr {($x - $a) / double($b - $a)}]
}
# a table group at POINT (dict var -> value), in its own unit; checks
# that the point lies between index points
proc table_at {tg point where} {
    global templates
    set tname [lindex $tg 1 0]
    if {![dict exists $templates $tname]} { stop "$where: template '$tname' not in the library" }
    lassign [dict get $templates $tname] vs t1 t2
    lassign [liberty::table $tg] i1 i2 rows
    # a table without its own index takes the template's
    if {![llength $i1]} { set i1 $t1 }
    if {![llength $i2]} { set i2 $t2 }
    set fr {}
    foreach var $vs idx [lrange [list $i1 $i2] 0 [llength $vs]-1] {
        if {![dict exists $point $var]} { stop "$where: the measurement has no $var" }
        if {[llength $idx] < 2} { stop "$where: an index of fewer than two points" }
        lassign [along $idx [dict get $point $var]] i f
        if {$f < 0.05 || $f > 0.95} { stop "$where: $var [dict get $point $var] is not between index points ($idx)" }
        lappend fr $i $f
    }
    lassign $fr i fi j fj
    if {[llength $vs] == 1} {
        set r [lindex $rows 0]
        return [expr {(1 - $fi) * [lindex $r $i] + $fi * [lindex $r $i+1]}]
    }
    set a [lindex $rows $i]; set b [lindex $rows $i+1]
    expr {(1 - $fi) * ((1 - $fj) * [lindex $a $j] + $fj * [lindex $a $j+1]) + $fi * ((1 - $fj) * [lindex $b $j] + $fj * [lindex $b $j+1])}
}

# --- the Liberty's entries: key -> {value-or-table-group unit what}
set entries {}
proc entry {key val unit what} {
    global entries lib cell
    if {[dict exists $entries $key]} { stop "$lib: cell $cell has two entries $key" }
    dict set entries $key [list $val $unit $what]
}
set v [liberty::attr $g cell_leakage_power]
if {$v ne ""} { entry {cell_leakage_power - - -} $v pW cell_leakage_power }
set leaks {}
foreach lg [liberty::groups $g leakage_power] {
    lappend leaks [list [liberty::attr $lg when] [liberty::attr $lg value]]
}
set timing_kinds {combinational {delay transition} rising_edge {delay transition} falling_edge {delay transition}}
foreach pg [liberty::groups $g pin] {
    set pin [lindex $pg 1 0]
    foreach a {capacitance rise_capacitance fall_capacitance} e {- rise fall} {
        set v [liberty::attr $pg $a]
        if {$v ne ""} { entry [list capacitance $pin - $e] $v pF "pin $pin $a" }
    }
    foreach tg [liberty::groups $pg timing] {
        set rel [liberty::attr $tg related_pin]
        set type [liberty::attr $tg timing_type combinational]
        foreach e {rise fall} {
            if {[dict exists $timing_kinds $type]} {
                lassign [dict get $timing_kinds $type] d t
                set tabs [list $d cell_$e $t ${e}_transition]
            } else {
                set tabs [list $type ${e}_constraint]
            }
            foreach {kind name} $tabs {
                foreach t [liberty::groups $tg $name] { entry [list $kind $pin $rel $e] $t ns "pin $pin $type $rel $name" }
            }
        }
    }
    foreach ig [liberty::groups $pg internal_power] {
        set rel [liberty::attr $ig related_pin -]
        foreach e {rise fall} {
            foreach t [liberty::groups $ig ${e}_power] { entry [list internal_power $pin $rel $e] $t pJ "pin $pin internal_power $rel ${e}_power" }
        }
    }
}
# a Liberty state matches the measured state whose assignment makes its
# "when" true; each must match exactly one
proc levels {when} {
    set out {}
    foreach lit [split $when &] { dict set out [string trimleft $lit !] [expr {![string match !* $lit]}] }
    return $out
}
set mleaks [lmap k [dict keys $meas] { expr {[lindex $k 0] eq "leakage_power" ? $k : [continue]} }]
foreach l $leaks {
    lassign $l when val
    set hits {}
    foreach k $mleaks {
        if {[catch {decl::eval_fn $when [levels [lindex $k 2]]} ok]} { stop "$lib: leakage_power when '$when': $ok" }
        if {$ok} { lappend hits $k }
    }
    set key [expr {[llength $hits] == 1 ? [lindex $hits 0] : [list leakage_power - $when -]}]
    entry $key $val pW "leakage_power when $when[expr {[llength $hits] > 1 ? " (matches [llength $hits] measured states)" : ""}]"
}

# --- compare
set limits {ns {0.05 0.002} pF {0.05 0} pJ {0.10 0} pW {0.10 0}}
# the limit of a measured value M: REL of |M| or FLOOR, whichever is larger
proc limit {rel floor m} { expr {max($rel * abs($m), $floor)} }
# WORST (dict kind -> {share pct what}) with an entry of KIND whose
# difference is the share R of its limit: kept when it is the largest
# share of its kind so far (the first on a tie)
proc worse {worst kind r pct what} {
    if {![dict exists $worst $kind] || $r > [lindex [dict get $worst $kind] 0]} { dict set worst $kind [list $r $pct $what] }
    return $worst
}
set bad 0; set worst {}
proc disagree {msg} { global bad; incr bad; puts "DISAGREE $msg" }
dict for {key e} $entries {
    lassign $e val unit what
    if {![dict exists $meas $key]} { disagree "$what: no measurement ($key)"; continue }
    lassign [dict get $meas $key] pt m munit n
    if {$munit ne $unit} { stop "$mfile:$n: unit $munit, the Liberty's $what is in $unit" }
    set x [expr {[llength $val] == 1 ? $val : [table_at $val $pt "$lib: $cell $what"]} * $to($unit)]
    lassign [dict get $limits $unit] rel floor
    set lim [limit $rel $floor $m]
    set d [expr {$x - $m}]
    set pct [expr {$m == 0 ? 0 : 100.0 * $d / abs($m)}]
    set kind [lindex $key 0]
    set r [expr {abs($d) / $lim}]
    set worst [worse $worst $kind $r $pct $what]
    set line [format "%s at %s: Liberty %.6g %s, measured %.6g %s, %+.2f %%%s (limit %s)" $what \
        [expr {[dict size $pt] ? [join [lmap {k v} $pt { string cat $k = $v }] " "] : "-"}] $x $unit $m $unit $pct \
        [expr {$unit eq "ns" ? [format " %+.2f ps" [expr {$d * 1000}]] : ""}] \
        [expr {$floor > 0 ? "[expr {int($rel * 100)}] % or [expr {$floor * 1000}] ps" : "[expr {int($rel * 100)}] %"}]]
    if {abs($d) > $lim} { disagree $line } else { puts "agree    $line" }
}
foreach key [dict keys $meas] {
    if {![dict exists $entries $key]} { disagree "measured $key ([lindex [dict get $meas $key] 1] [lindex [dict get $meas $key] 2]): the Liberty has no such entry" }
}

# --- the entries no number shows, against the measured behaviour
source [file join [file dirname [info script]] liberty_behaviour.tcl]
behaviour::judge $head $g $beh

puts "worst per entry type (share of the limit, % off, where):"
foreach kind [lsort [dict keys $worst]] {
    lassign [dict get $worst $kind] r pct what
    puts [format "  %-18s %5.2f  %+7.2f %%  %s" $kind $r $pct $what]
}
puts "$cell: [dict size $entries] Liberty entries, $bad disagree"
exit [expr {$bad > 0}]
