# The Liberty's own limits hold together: OpenSTA drives every input of
# every cell at its max_transition and loads every output with its
# max_capacitance, and finds no slew, capacitance or fanout violation.
#
#   tclsh tests/liberty_limits.tcl RUNDIR LIB KITLIB
#   tclsh tests/liberty_limits.tcl -judge LOG
#
# The netlist holds each cell of LIB once between ports (written here
# from the Liberty: its cells and their pins). sta's output, ending with
# its exit status, goes to RUNDIR/limits.log; -judge judges such a log
# without running sta. Met: sta exits 0 with no warning or error, counts
# 0 violations of each kind, and the design holds at least one instance.
# Exit 0: met; 1: not met; 2: could not run (no log, a count missing).
source [file join [file dirname [info script]] .. char liberty_read.tcl]
source [file join [file dirname [info script]] logged.tcl]

proc run_sta {dir lib kitlib log} {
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
    set script [file join $dir limits.sta]
    set fh [open $script w]
    puts $fh "read_liberty [file normalize $kitlib]\nread_liberty [file normalize $lib]
read_verilog [file normalize [file join $dir limits.v]]\nlink_design limits
[join $sdc \n]
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts \"instances: \[llength \[get_cells *\]\]\"
puts \"slew violations: \[sta::max_slew_violation_count\]\"
puts \"capacitance violations: \[sta::max_capacitance_violation_count\]\"
puts \"fanout violations: \[sta::max_fanout_violation_count\]\"
report_check_types -max_slew -max_capacitance -max_fanout"
    close $fh
    logged::run $log sta sta -no_init -no_splash -exit $script
}

# Faults of sta's LOG; an error when it cannot be judged
proc judge {log} {
    if {![file readable $log]} { error "$log: no sta log" }
    set fh [open $log]; set out [read $fh]; close $fh
    puts $out
    if {[set rc [logged::status $out sta]] eq ""} { error "$log: no exit status of sta" }
    set faults {}
    if {$rc ne "0"} { lappend faults "sta exited with status $rc" }
    foreach l [split $out \n] { if {[regexp -nocase {warning|error} $l]} { lappend faults $l } }
    foreach what {instances {slew violations} {capacitance violations} {fanout violations}} {
        if {![regexp -line "^$what: (\\d+)$" $out -> n($what)]} {
            if {$rc eq "0"} { error "$log: no count of $what" }
            return $faults
        }
    }
    if {$n(instances) == 0} { lappend faults "no cell in the design" }
    foreach what {slew capacitance fanout} {
        if {$n($what violations)} { lappend faults "$n($what violations) $what violation(s)" }
    }
    return $faults
}

if {[lindex $argv 0] eq "-judge" && [llength $argv] == 2} {
    set log [lindex $argv 1]
} elseif {[llength $argv] == 3} {
    lassign $argv dir lib kitlib
    set log [file join $dir limits.log]
    if {[catch {run_sta $dir $lib $kitlib $log} err]} { puts "could not run: $err"; exit 2 }
} else {
    puts stderr "usage: tclsh tests/liberty_limits.tcl RUNDIR LIB KITLIB\n       tclsh tests/liberty_limits.tcl -judge LOG"
    exit 2
}
if {[catch {judge $log} faults]} { puts "could not judge: $faults"; exit 2 }
foreach f $faults { puts "FAIL: $f" }
puts [expr {[llength $faults] ? "FAIL" : "PASS"}]
exit [expr {[llength $faults] > 0}]
