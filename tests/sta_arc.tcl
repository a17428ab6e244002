# OpenSTA on a sense-amplifier flip-flop against its direct decision
# bench, per corner.
#
#   tclsh tests/sta_arc.tcl RUNDIR CELLDIR CELL CORNER=LIB=CLKQ.tsv...
#   tclsh tests/sta_arc.tcl -judge CELLDIR CELL CORNER=STA_LOG=CLKQ.tsv...
#
# The cell sits alone between ports (netlist written here from the
# declaration), clocked from a port with the bench's CLK slew, its outputs
# loaded with the bench's load; sta's output, ending with its exit
# status, goes to RUNDIR/CORNER.log (-judge judges such logs without
# running sta). Requires, per corner: sta exits 0 with no warning or
# error; the data pin (next_state) has a setup check against the clock;
# the clock->Q arc, rising and falling, at the bench's slew and load
# (CLKQ.tsv of sim/decide.tcl) within 3 % of the bench.
# Exit 0: met; 1: not met; 2: could not run (no bench figures, no sta
# log or exit status, any error of this script).
lappend auto_path [file join [file dirname [info script]] .. tcl]
source [file join [file dirname [info script]] logged.tcl]
package require vulpes_decl
set judge_only [expr {[lindex $argv 0] eq "-judge"}]
if {$judge_only} { set argv [lrange $argv 1 end] } else { set argv [lassign $argv dir] }
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh tests/sta_arc.tcl RUNDIR CELLDIR CELL CORNER=LIB=CLKQ.tsv...\n       tclsh tests/sta_arc.tcl -judge CELLDIR CELL CORNER=STA_LOG=CLKQ.tsv..."
    exit 2
}
set corners [lassign $argv celldir cell]
set ok 1
proc bad {msg} { global ok; puts "FAIL: $msg"; set ok 0 }
proc cannot {msg} { puts "could not run: $msg"; exit 2 }
if {[catch {decl::load $celldir $cell} d]} { cannot $d }
set ff [dict get $d ff]
set clk [dict get $ff clocked_on]; set data [dict get $ff next_state]
set q [lindex [lmap o [decl::outputs $d] { expr {[dict get $d function $o] eq [lindex $ff 0] ? $o : [continue]} }] 0]

proc read_tsv {f} {
    if {![file readable $f]} { cannot "$f: no bench figures (did the decision bench run?)" }
    set fh [open $f]; set r {}
    foreach l [split [string trim [read $fh]] \n] { dict set r {*}[split $l \t] }
    close $fh
    foreach k {clk_slew_ns load_pf clk_q_rise_ps clk_q_fall_ps} {
        if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} { cannot "$f: no $k (did the decision bench run?)" }
    }
    return $r
}

# sta on the cell at CORNER's LIB and the bench's slew and load; its
# output and exit status in LOG
proc run_sta {corner lib bench log} {
    global dir d cell clk data q
    set pins [dict keys [dict get $d pins]]
    set v [file join $dir pt.v]
    set fh [open $v w]
    puts $fh "module pt ([join $pins {, }]);"
    foreach p $pins { puts $fh "  [expr {[dict get $d dir $p] eq "I" ? "input" : "output"}] $p;" }
    puts $fh "  $cell u_pt ([join [lmap p $pins { format .%s(%s) $p $p }] {, }]);\nendmodule"
    close $fh
    set ins [lsearch -all -inline -not -exact [decl::inputs $d] $clk]
    set outs [decl::outputs $d]
    set script [file join $dir $corner.sta]
    set fh [open $script w]
    puts $fh "read_liberty [file normalize $lib]
read_verilog [file normalize $v]
link_design pt
create_clock -name clk -period 5 \[get_ports $clk\]
set_propagated_clock \[all_clocks\]
set_input_delay 0 -clock clk \[get_ports {$ins}\]
set_input_transition [dict get $bench clk_slew_ns] \[get_ports $clk\]
set_load [dict get $bench load_pf] \[get_ports {$outs}\]
puts \"=== setup\"
report_checks -to \[get_pins u_pt/$data\] -format full_clock_expanded -digits 4
puts \"=== arc\"
report_dcalc -from \[get_pins u_pt/$clk\] -to \[get_pins u_pt/$q\] -digits 4"
    close $fh
    logged::run $log sta sta -no_init -no_splash -exit $script
}

# Judge sta's LOG at CORNER against the BENCH figures
proc judge {corner log bench} {
    global clk data q
    if {![file readable $log]} { cannot "$log: no sta log" }
    set fh [open $log]; set out [read $fh]; close $fh
    puts $out
    if {[set rc [logged::status $out sta]] eq ""} { cannot "$log: no exit status of sta" }
    if {$rc ne "0"} { bad "$corner: sta exited with status $rc" }
    foreach l [split $out \n] { if {[regexp -nocase {warning|error} $l]} { bad "$corner: $l" } }
    array unset part
    foreach p [split [string map {"=== " \x01} $out] \x01] { set part([lindex [split $p \n] 0]) $p }
    if {![info exists part(arc)] || ![info exists part(setup)]} { bad "$corner: a report is missing"; return }
    if {![regexp {library setup time} $part(setup)] || ![regexp "u_pt/$data " $part(setup)]} { bad "$corner: no setup check at u_pt/$data" }
    foreach edge {rise fall} sym {{\^} v} {
        set re "$clk \\^ -> $q $sym\\n.*?input_net_transition = (\[0-9.\]+)\\n.*?total_output_net_capacitance = (\[0-9.\]+)\\n.*?Delay = (\[0-9.\]+)\\n"
        if {![regexp $re $part(arc) -> slew cap delay]} { bad "$corner: no $clk->$q $edge delay"; continue }
        set ref [expr {[dict get $bench clk_q_${edge}_ps] / 1000.0}]
        set err [expr {$delay / $ref - 1}]
        puts [format "%s: %s->%s %s at slew %s ns, load %s pF: STA %.4f ns, bench %.4f ns, %+.2f %%" \
            $corner $clk $q $edge $slew $cap $delay $ref [expr {100 * $err}]]
        if {abs($slew - [dict get $bench clk_slew_ns]) > 1e-4 || abs($cap - [dict get $bench load_pf]) > 1e-4} {
            bad "$corner: STA's arc is not at the bench's slew and load"
        }
        if {abs($err) > 0.03} { bad "$corner: $clk->$q $edge differs from the bench by more than 3 %" }
    }
}

if {!$judge_only} {
    file delete -force $dir
    file mkdir $dir
}
foreach c $corners {
    lassign [split $c =] corner file clkq
    puts "== $corner: $file"
    if {[catch {read_tsv $clkq} bench]} { cannot "$clkq: $bench" }
    if {$judge_only} {
        set log $file
    } else {
        set log [file join $dir $corner.log]
        if {[catch {run_sta $corner $file $bench $log} err]} { cannot "$corner: $err" }
    }
    if {[catch {judge $corner $log $bench} err]} { cannot "$corner: $err" }
}
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
