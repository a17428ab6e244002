# The Liberty files hold what issue 2 (4a) asks of them.
#
#   tclsh tests/liberty_content.tcl LIB...
#
# Per file: library named after the file, voltage_map VDD/VSS; cell
# dtsaff_1 with pg_pin VDD (primary_power) and VSS (primary_ground), area,
# leakage, an ff group clocked on CLK; every signal pin with
# related_power_pin VDD and related_ground_pin VSS; inputs with
# capacitance; CLK a clock with internal power; INP and INN with setup and
# hold (rise and fall) to CLK; Q and QN with a rising_edge arc from CLK
# (cell_rise/fall, rise/fall_transition, every value positive) and Q with
# internal power.

source [file join [file dirname [info script]] .. char liberty_read.tcl]

set ok 1
proc bad {msg} { global ok; puts "FAIL: $msg"; set ok 0 }

foreach f $argv {
    if {![file readable $f]} { bad "$f: cannot read"; continue }
    set fh [open $f]; set lib [liberty::parse [read $fh] $f]; close $fh
    set name [file rootname [file tail $f]]
    if {[lindex $lib 0] ne "library" || [lindex $lib 1 0] ne $name} { bad "$f: not library ($name)" }
    set vmap {}
    foreach a [lindex $lib 2] { if {[lindex $a 0] eq "voltage_map"} { dict set vmap {*}[lindex $a 1] } }
    foreach s {VDD VSS} { if {![dict exists $vmap $s]} { bad "$f: no voltage_map $s" } }
    set cell [liberty::group $lib cell dtsaff_1]
    if {$cell eq ""} { bad "$f: no cell dtsaff_1"; continue }
    foreach {pg type} {VDD primary_power VSS primary_ground} {
        set g [liberty::group $cell pg_pin $pg]
        if {$g eq "" || [liberty::attr $g pg_type] ne $type || [liberty::attr $g voltage_name] ne $pg} {
            bad "$f: no pg_pin $pg of type $type"
        }
    }
    foreach a {area cell_leakage_power} {
        if {![string is double -strict [liberty::attr $cell $a]]} { bad "$f: no $a" }
    }
    if {![llength [liberty::groups $cell leakage_power]]} { bad "$f: no leakage_power groups" }
    set ff [liberty::groups $cell ff]
    if {[llength $ff] != 1 || [liberty::attr [lindex $ff 0] clocked_on] ne "CLK"
            || [liberty::attr [lindex $ff 0] next_state] eq ""} {
        bad "$f: no ff group clocked on CLK with a next_state"
    }
    set pins [liberty::groups $cell pin]
    if {[lsort [lmap p $pins {lindex $p 1 0}]] ne {CLK INN INP Q QN}} { bad "$f: pins are not CLK INN INP Q QN" }
    foreach p $pins {
        set pn [lindex $p 1 0]
        if {[liberty::attr $p related_power_pin] ne "VDD" || [liberty::attr $p related_ground_pin] ne "VSS"} {
            bad "$f: pin $pn lacks related_power_pin VDD / related_ground_pin VSS"
        }
        set timing [liberty::groups $p timing]
        if {[liberty::attr $p direction] eq "input"} {
            if {![string is double -strict [liberty::attr $p capacitance]]} { bad "$f: $pn has no capacitance" }
        }
        switch $pn {
            CLK {
                if {[liberty::attr $p clock] ne "true"} { bad "$f: CLK is not a clock" }
                if {![llength [liberty::groups $p internal_power]]} { bad "$f: CLK has no internal power" }
            }
            INP - INN {
                foreach type {setup_rising hold_rising} {
                    set t [lsearch -inline -exact -index 0 [lmap g $timing {list [liberty::attr $g timing_type] $g}] $type]
                    if {$t eq "" || [liberty::attr [lindex $t 1] related_pin] ne "CLK"} { bad "$f: $pn has no $type to CLK"; continue }
                    foreach tab {rise_constraint fall_constraint} {
                        if {![llength [liberty::groups [lindex $t 1] $tab]]} { bad "$f: $pn $type has no $tab" }
                    }
                }
            }
            Q - QN {
                set t [lsearch -inline -exact -index 0 [lmap g $timing {list [liberty::attr $g timing_type] $g}] rising_edge]
                if {$t eq "" || [liberty::attr [lindex $t 1] related_pin] ne "CLK"} { bad "$f: $pn has no rising_edge arc from CLK"; continue }
                foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                    set g [liberty::groups [lindex $t 1] $tab]
                    if {![llength $g]} { bad "$f: $pn has no $tab"; continue }
                    foreach row [lindex [liberty::table [lindex $g 0]] 2] {
                        foreach v $row {
                            if {![string is double -strict $v] || $v <= 0} { bad "$f: $pn $tab value '$v'" }
                        }
                    }
                }
                if {$pn eq "Q" && ![llength [liberty::groups $p internal_power]]} { bad "$f: Q has no internal power" }
            }
        }
    }
    if {$ok} { puts "ok $f" }
}
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
