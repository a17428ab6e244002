# Every Liberty file holds what each cell's declaration says, in the form
# OpenSTA and other tools read.
#
#   tclsh tests/liberty_content.tcl CELLDIR LIB...
#
# Per file: library named after the file, voltage_map of VDD, VDDH, VSS;
# per cell: pg_pin groups of the declared supplies with their pg_type,
# area, leakage, every declared signal pin and no other, each with
# related_power_pin (its declared supply) and related_ground_pin; inputs
# with capacitance and max_transition; outputs with the declared function,
# min/max_capacitance and a timing arc from every input the function
# reads (combinational) or from the clock (rising_edge), every table
# value a positive number; a flip-flop's ff group as declared, its clock
# pin a clock with min_pulse_width, setup and hold on every data pin; an
# isolation cell's is_isolation_cell and enable/data pin attributes.
# Exit 0: met; 1: not met; 2: could not run (a file unreadable or not
# Liberty, a declaration in error, any error of this script).
source [file join [file dirname [info script]] .. char liberty_read.tcl]
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl

if {[llength $argv] < 2} { puts stderr "usage: tclsh tests/liberty_content.tcl CELLDIR LIB..."; exit 2 }
set libs [lassign $argv celldir]
set ok 1
proc cannot {msg} { puts "could not run: $msg"; exit 2 }
proc bad {msg} { global ok; puts "FAIL: $msg"; set ok 0 }
proc timing_of {p type {related ""}} {
    foreach t [liberty::groups $p timing] {
        if {[liberty::attr $t timing_type] eq $type && ($related eq "" || [liberty::attr $t related_pin] eq $related)} { return $t }
    }
    return ""
}
# every value of every table group of G named in TABS is a positive number
proc positive {where g tabs} {
    foreach tab $tabs {
        set tg [liberty::groups $g $tab]
        if {![llength $tg]} { bad "$where: no $tab"; continue }
        foreach row [lindex [liberty::table [lindex $tg 0]] 2] {
            foreach v $row { if {![string is double -strict $v] || $v <= 0} { bad "$where $tab: value '$v'" } }
        }
    }
}

set cells [decl::cells $celldir]
if {![llength $cells]} { cannot "$celldir: no cells" }
set decls {}
foreach c $cells {
    if {[catch {decl::load $celldir $c} d]} { cannot $d }
    dict set decls $c $d
}
if {[catch {
    foreach f $libs {
        if {![file readable $f]} { cannot "$f: cannot read" }
        set fh [open $f]; set lib [liberty::parse [read $fh] $f]; close $fh
        set name [file rootname [file tail $f]]
        if {[lindex $lib 0] ne "library" || [lindex $lib 1 0] ne $name} { bad "$f: not library ($name)" }
        set vmap {}
        foreach a [lindex $lib 2] { if {[lindex $a 0] eq "voltage_map"} { dict set vmap {*}[lindex $a 1] } }
        foreach s {VDD VDDH VSS} { if {![dict exists $vmap $s]} { bad "$f: no voltage_map $s" } }
        foreach c $cells {
            set d [dict get $decls $c]
            set cell [liberty::group $lib cell $c]
            if {$cell eq ""} { bad "$f: no cell $c"; continue }
            set w "$f: $c"
            dict for {pg type} [dict get $d supplies] {
                set g [liberty::group $cell pg_pin $pg]
                if {$g eq "" || [liberty::attr $g pg_type] ne $type || [liberty::attr $g voltage_name] ne $pg} {
                    bad "$w: no pg_pin $pg of type $type"
                }
            }
            foreach a {area cell_leakage_power} {
                if {![string is double -strict [liberty::attr $cell $a]]} { bad "$w: no $a" }
            }
            if {![llength [liberty::groups $cell leakage_power]]} { bad "$w: no leakage_power groups" }
            set pins [lsort [lmap p [liberty::groups $cell pin] {lindex $p 1 0}]]
            if {$pins ne [lsort [dict keys [dict get $d pins]]]} { bad "$w: pins $pins, declared [dict keys [dict get $d pins]]" }
            set kind [dict get $d kind]
            set clock ""
            if {[dict exists $d ff]} {
                set ff [liberty::groups $cell ff]
                set want [dict get $d ff]
                if {[llength $ff] != 1 || [lindex $ff 0 1] ne [lrange $want 0 1]} { bad "$w: no ff ([join [lrange $want 0 1] ,]) group" } else {
                    foreach {k v} [lrange $want 2 end] {
                        if {[liberty::attr [lindex $ff 0] $k] ne $v} { bad "$w: ff $k is not \"$v\"" }
                    }
                }
                set clock [dict get $want clocked_on]
            }
            if {$kind eq "isolation" && [liberty::attr $cell is_isolation_cell] ne "true"} { bad "$w: no is_isolation_cell" }
            foreach p [liberty::groups $cell pin] {
                set pn [lindex $p 1 0]
                if {![dict exists $d pins $pn]} continue
                set wp "$w pin $pn"
                if {[liberty::attr $p related_power_pin] ne [decl::supply $d $pn] || [liberty::attr $p related_ground_pin] ne [decl::ground $d]} {
                    bad "$wp: related_power_pin/related_ground_pin are not [decl::supply $d $pn]/[decl::ground $d]"
                }
                if {[dict get $d dir $pn] eq "I"} {
                    if {[liberty::attr $p direction] ne "input"} { bad "$wp: not an input" }
                    foreach a {capacitance max_transition} {
                        if {![string is double -strict [liberty::attr $p $a]]} { bad "$wp: no $a" }
                    }
                    if {$kind eq "isolation"} {
                        foreach {role attr} {enable isolation_cell_enable_pin data isolation_cell_data_pin} {
                            set is [expr {[dict get $d isolation $role] eq $pn}]
                            if {$is != ([liberty::attr $p $attr] eq "true")} { bad "$wp: $attr wrong" }
                        }
                    }
                    if {$pn eq $clock} {
                        if {[liberty::attr $p clock] ne "true"} { bad "$wp: not a clock" }
                        set t [timing_of $p min_pulse_width]
                        if {$t eq ""} { bad "$wp: no min_pulse_width" } else {
                            foreach tab {rise_constraint fall_constraint} {
                                foreach v [lindex [liberty::table [lindex [liberty::groups $t $tab] 0]] 2 0] {
                                    if {![string is double -strict $v] || $v <= 0} { bad "$wp min_pulse_width $tab: '$v'" }
                                }
                            }
                        }
                    } elseif {$clock ne ""} {
                        foreach type {setup_rising hold_rising} {
                            set t [timing_of $p $type $clock]
                            if {$t eq ""} { bad "$wp: no $type to $clock"; continue }
                            foreach tab {rise_constraint fall_constraint} {
                                if {![llength [liberty::groups $t $tab]]} { bad "$wp $type: no $tab" }
                            }
                        }
                    }
                } else {
                    if {[liberty::attr $p direction] ne "output"} { bad "$wp: not an output" }
                    if {[liberty::attr $p function] ne [dict get $d function $pn]} { bad "$wp: function is not \"[dict get $d function $pn]\"" }
                    foreach a {min_capacitance max_capacitance} {
                        if {![string is double -strict [liberty::attr $p $a]]} { bad "$wp: no $a" }
                    }
                    set from [expr {$clock ne "" ? $clock : [decl::support [dict get $d function $pn]]}]
                    foreach r $from {
                        set t [timing_of $p [expr {$clock ne "" ? "rising_edge" : "combinational"}] $r]
                        if {$t eq ""} { bad "$wp: no timing arc from $r"; continue }
                        positive "$wp arc from $r" $t {cell_rise cell_fall rise_transition fall_transition}
                    }
                }
            }
        }
        if {$ok} { puts "ok $f" }
    }
} err]} { cannot $err }
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
