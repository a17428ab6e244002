# Read an LVS report and require the expected outcome: "match" or, for a
# planted fault or a damaged copy, "mismatch".
#   tclsh tests/lvs_result.tcl klayout|netgen REPORT match|mismatch ?-ports LAYOUT.mag NETLIST CELL?
# klayout: REPORT is run_lvs.py's log, ending with its exit status (the
# make rule appends it); the top cell's ports are always compared (strict
# port mode). Matched: "Comparison mode: PASS" and exit status 0;
# mismatched: "Comparison mode: FAIL".
# netgen: matched: "Circuits match uniquely." and no property error;
# mismatched: "Netlists do not match", "Property errors" or "failed pin
# matching". A report that says both is a mismatch.
# Both runners match ports by name, not by position. With -ports, the
# layout's port order (LAYOUT.mag's port numbers) is compared with the
# .SUBCKT CELL line of NETLIST, the netlist the runner compared with
# (tests/port_order.tcl): LVS matches only when the runner matched and
# the orders are the same; another order is a mismatch. Every cell's
# LVS is judged with -ports (mk/signoff.mk, mk/damage.mk,
# mk/damage_cdl.mk, mk/faults.mk, mk/shared_cases.mk).
# Exit 0: the outcome wanted; 1: the other one; 2: no outcome (no report,
# a comparison not in strict port mode, neither match nor mismatch, the
# port order unreadable).
source [file join [file dirname [info script]] port_order.tcl]
proc outcome {tool report} {
    if {![file readable $report]} { error "$report: no report" }
    set fh [open $report]; set text [read $fh]; close $fh
    switch -- $tool {
        klayout {
            if {![string match "*strict port mode*" $text]} { error "$report: not in strict port mode" }
            if {![regexp {run_lvs.py exit status (\d+)\s*$} $text -> rc]} { error "$report: no exit status" }
            set mismatch [regexp {Comparison mode: FAIL} $text]
            set match [expr {[regexp {Comparison mode: PASS} $text] && $rc == 0}]
        }
        netgen {
            set mismatch [regexp {Netlists do not match|Property errors|failed pin matching} $text]
            set match [regexp {Circuits match uniquely\.} $text]
        }
    }
    if {$mismatch} { return mismatch }
    if {$match} { return match }
    puts [string range $text end-2000 end]
    error "$report: neither a match nor a mismatch"
}
set usage "usage: tclsh tests/lvs_result.tcl klayout|netgen REPORT match|mismatch ?-ports LAYOUT.mag NETLIST CELL?"
lassign $argv tool report want opt mag netlist cell
if {!([llength $argv] == 3 || ([llength $argv] == 7 && $opt eq "-ports")) || $tool ni {klayout netgen} || $want ni {match mismatch}} {
    puts stderr $usage
    exit 2
}
if {[catch {outcome $tool $report} got]} { puts "$tool: no result (want $want): $got"; exit 2 }
if {$opt eq "-ports"} {
    puts "$tool report: $got"
    if {[catch {port_order::compare $mag $netlist $cell} ports]} { puts "$tool: no result (want $want): port order: $ports"; exit 2 }
    lassign $ports order text
    puts $text
    if {$order ne "same"} { set got mismatch }
}
puts "$tool: $got (want $want)"
exit [expr {$got ne $want}]
