# The Liberty entries that no number shows, against what the cell was
# measured to do (tests/liberty_agree.tcl sources this; the rows of unit
# - and V of tests/remeasure.tcl's table). Each judgement prints "agree
# ..." or calls the judge's disagree.
#
#   behaviour::judge HEAD CELL BEH
# HEAD the library's attributes (liberty::parse), CELL the cell group,
# BEH {entry pin related edge} -> {value line}.

lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl

namespace eval behaviour {}

proc behaviour::ok {msg} { puts "agree    $msg" }

# the measured rows of ENTRY: list of {pin related edge value}
proc behaviour::rows {beh entry} {
    set out {}
    dict for {k v} $beh {
        if {[lindex $k 0] eq $entry} { lappend out [list {*}[lrange $k 1 3] [lindex $v 0]] }
    }
    return $out
}
# a measured state "A&!ISO" as pin -> 0|1
proc behaviour::levels {state} {
    set out {}
    foreach lit [split $state &] { dict set out [string trimleft $lit !] [expr {![string match !* $lit]}] }
    return $out
}
# value of Liberty function F at LEVELS, or an error naming a pin it
# reads that LEVELS lacks
proc behaviour::value {f levels} {
    foreach p [decl::support $f] {
        if {$p ni {0 1} && ![dict exists $levels $p]} { error "it reads $p, which the measurement does not set" }
    }
    decl::eval_fn $f $levels
}

proc behaviour::judge {head g beh} {
    set pins {}
    foreach pg [liberty::groups $g pin] { dict set pins [lindex $pg 1 0] $pg }
    arcs $pins $beh
    functions $g $pins $beh
    isolation $g $pins $beh
    rails $head $g $pins $beh
}

# timing_sense and timing_type of every delay arc, and a measured sense
# for each
proc behaviour::arcs {pins beh} {
    set seen {}
    dict for {pin pg} $pins {
        foreach tg [liberty::groups $pg timing] {
            set type [liberty::attr $tg timing_type combinational]
            if {$type ni {combinational rising_edge falling_edge}} continue
            set rel [liberty::attr $tg related_pin]
            set what "pin $pin $type $rel"
            foreach a {timing_sense timing_type} got [list [liberty::attr $tg timing_sense] $type] {
                set key [list $a $pin $rel -]
                lappend seen $key
                if {![dict exists $beh $key]} { ::disagree "$what: $a $got, not measured ($key)"; continue }
                set m [lindex [dict get $beh $key] 0]
                if {$got ne $m} { ::disagree "$what: $a '$got', measured $m" } else { ok "$what: $a $got as measured" }
            }
        }
    }
    foreach a {timing_sense timing_type} {
        foreach r [rows $beh $a] {
            lassign $r pin rel
            if {[list $a $pin $rel -] ni $seen} { ::disagree "measured $a of $rel -> $pin ([lindex $r 3]): the Liberty has no such arc" }
        }
    }
}

# each output's function against its measured levels; a flip-flop's ff
# group against what the clock's edge captured
proc behaviour::functions {g pins beh} {
    set ff [lindex [liberty::groups $g ff] 0]
    set clocked [rows $beh clocked_on]
    if {[llength $clocked] && $ff eq ""} {
        ::disagree "measured a clocked cell (clock [lindex $clocked 0 0]): the Liberty has no ff group"
        set clocked {}
    }
    foreach r $clocked {
        lassign $r clk - - edge
        set on [liberty::attr $ff clocked_on]
        if {[catch {list [value $on [list $clk 0]] [value $on [list $clk 1]]} lv]} {
            ::disagree "ff clocked_on \"$on\": $lv"
        } elseif {$lv ne [expr {$edge eq "rise" ? {0 1} : {1 0}}]} {
            ::disagree "ff clocked_on \"$on\": it does not rise when $clk makes its measured capturing edge ($edge)"
        } else { ok "ff clocked_on \"$on\": rises with $clk's $edge, the measured capturing edge" }
        set clocks [lmap {p pg} $pins { expr {[liberty::attr $pg clock] eq "true" ? $p : [continue]} }]
        if {$clocks ne [list $clk]} { ::disagree "clock : true on \"$clocks\", measured clock $clk" } else { ok "clock : true on $clk, the measured clock" }
    }
    set judged {}
    foreach r [concat [rows $beh level] [rows $beh captured]] {
        lassign $r pin state - level
        lappend judged $pin
        set pg [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : ""}]
        set f [liberty::attr $pg function]
        if {$f eq ""} { ::disagree "pin $pin: no function, measured $level at $state"; continue }
        if {[dict exists $beh [list level $pin $state -]]} {
            set what "pin $pin function \"$f\" at $state"
            set err [catch {value $f [levels $state]} got]
        } else {
            # captured: IQ from next_state at the data state, then the output's function of it
            set what "pin $pin function \"$f\" after the capturing edge at $state"
            if {$ff eq ""} { ::disagree "$what: no ff group"; continue }
            set err [catch {
                set iq [value [liberty::attr $ff next_state] [levels $state]]
                value $f [dict create [lindex $ff 1 0] $iq [lindex $ff 1 1] [expr {!$iq}]]
            } got]
            append what " (next_state \"[liberty::attr $ff next_state]\")"
        }
        if {$err} { ::disagree "$what: $got"
        } elseif {$got != $level} { ::disagree "$what gives $got, measured $level"
        } else { ok "$what gives $got as measured" }
    }
    dict for {pin pg} $pins {
        if {[liberty::attr $pg direction] eq "output" && $pin ni $judged} { ::disagree "pin $pin: its function is not measured" }
    }
}

# an isolation cell's enable and data pins against the truth table
proc behaviour::isolation {g pins beh} {
    if {[liberty::attr $g is_isolation_cell] ne "true"} return
    foreach role {enable data} {
        set $role [lmap {p pg} $pins { expr {[liberty::attr $pg isolation_cell_${role}_pin] eq "true" ? $p : [continue]} }]
    }
    if {[llength $enable] != 1 || [llength $data] != 1} {
        ::disagree "is_isolation_cell: isolation_cell_enable_pin on \"$enable\", isolation_cell_data_pin on \"$data\": want one of each"
        return
    }
    set outs [lsort -unique [lmap r [rows $beh level] { lindex $r 0 }]]
    if {![llength $outs]} { ::disagree "is_isolation_cell: no measured truth table"; return }
    foreach o $outs {
        set fits {}
        foreach e {0 1} {
            set clamp {}; set follows 1
            foreach r [rows $beh level] {
                lassign $r pin state - level
                if {$pin ne $o} continue
                set lv [levels $state]
                if {![dict exists $lv $enable] || ![dict exists $lv $data]} { ::disagree "is_isolation_cell: the state $state does not set $enable and $data"; return }
                if {[dict get $lv $enable] == $e} { lappend clamp $level } elseif {$level != [dict get $lv $data]} { set follows 0 }
            }
            if {[llength [lsort -unique $clamp]] == 1 && $follows} { lappend fits $e }
        }
        set what "isolation roles, enable $enable, data $data"
        if {[llength $fits] == 1} {
            ok "$what: $o is held while $enable is [lindex $fits 0] and follows $data otherwise, as measured"
        } else {
            ::disagree "$what: measured, $o is not held by one level of $enable while following $data at the other"
        }
    }
}

# the voltages of each output's related power and ground pins against the
# measured high and low levels
proc behaviour::rails {head g pins beh} {
    set vmap {}
    foreach a [lindex $head 2] { if {[lindex $a 0] eq "voltage_map"} { dict set vmap {*}[lindex $a 1] } }
    set high {}; set seen {}
    foreach r [rows $beh rail] {
        if {[lindex $r 2] eq "high"} { dict set high [lindex $r 0] [lindex $r 3] }
        lappend seen [list [lindex $r 0] [lindex $r 2]]
    }
    dict for {pin pg} $pins {
        if {[liberty::attr $pg direction] ne "output"} continue
        foreach which {high low} {
            if {[list $pin $which] ni $seen} { ::disagree "pin $pin: its $which level is not measured" }
        }
    }
    foreach r [rows $beh rail] {
        lassign $r pin - which v
        set attr [expr {$which eq "high" ? "related_power_pin" : "related_ground_pin"}]
        set pg [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : ""}]
        set sup [liberty::attr $pg $attr]
        set name [liberty::attr [liberty::group $g pg_pin $sup] voltage_name]
        set what "pin $pin $attr \"$sup\""
        if {$sup eq "" || $name eq "" || ![dict exists $vmap $name]} { ::disagree "$what: no pg_pin with a voltage_map voltage, measured $which at $v V"; continue }
        if {![dict exists $high $pin]} { ::disagree "$what: no measured high level of $pin"; continue }
        set lim [expr {0.05 * [dict get $high $pin]}]
        set x [dict get $vmap $name]
        if {abs($x - $v) > $lim} { ::disagree "$what: voltage_map $name $x V, measured $which level $v V (limit 5 % of [dict get $high $pin] V)"
        } else { ok "$what: $name $x V, measured $which level $v V" }
    }
}
