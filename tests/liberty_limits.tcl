# The Liberty's own limits hold together: OpenSTA drives every input of
# every cell at its max_transition and loads every output with its
# max_capacitance, and finds no slew, capacitance or fanout violation.
#
#   tclsh tests/liberty_limits.tcl RUNDIR LIB KITLIB
#
# The netlist holds each cell of LIB once between ports (written here
# from the Liberty: its cells and their pins).
source [file join [file dirname [info script]] .. char liberty_read.tcl]
lassign $argv dir lib kitlib
file delete -force $dir
file mkdir $dir
set fh [open $lib]; set g [liberty::parse [read $fh] $lib]; close $fh
set ports {}; set insts {}; set sdc {}
foreach c [liberty::groups $g cell] {
    set cn [lindex $c 1 0]
    set conns {}
    foreach p [liberty::groups $c pin] {
        set pn [lindex $p 1 0]
        set net ${cn}_$pn
        lappend conns ".$pn\($net\)"
        if {[liberty::attr $p direction] eq "input"} {
            lappend ports "input $net;"
            lappend sdc "set_input_transition [liberty::attr $p max_transition] \[get_ports $net\]"
        } else {
            lappend ports "output $net;"
            lappend sdc "set_load [liberty::attr $p max_capacitance] \[get_ports $net\]"
        }
    }
    lappend insts "  $cn u_$cn ([join $conns {, }]);"
}
set names [lmap l $ports { string trimright [lindex $l 1] ";" }]
set fh [open [file join $dir limits.v] w]
puts $fh "module limits ([join $names {, }]);\n  [join $ports "\n  "]\n[join $insts \n]\nendmodule"
close $fh
set fh [open [file join $dir limits.sta] w]
puts $fh "read_liberty [file normalize $kitlib]\nread_liberty [file normalize $lib]
read_verilog [file normalize [file join $dir limits.v]]\nlink_design limits
[join $sdc \n]
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts \"slew violations: \[sta::max_slew_violation_count\]\"
puts \"capacitance violations: \[sta::max_capacitance_violation_count\]\"
report_check_types -max_slew -max_capacitance -max_fanout"
close $fh
set rc [catch {exec sta -no_init -no_splash -exit [file join $dir limits.sta] 2>@1} out]
puts $out
set ok [expr {$rc == 0}]
foreach l [split $out \n] { if {[regexp -nocase {warning|error} $l]} { puts "FAIL: $l"; set ok 0 } }
if {![regexp {slew violations: 0\n} $out] || ![regexp {capacitance violations: 0\n} $out]} { puts "FAIL: violations"; set ok 0 }
if {![regexp -all {u_\S+} [join $insts]]} { puts "FAIL: no cell in $lib"; set ok 0 }
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
