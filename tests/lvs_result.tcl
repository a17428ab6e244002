# Read an LVS report and require the expected outcome: "match" or, for a
# planted fault, "mismatch" (the comparison ran and found a difference).
#   tclsh tests/lvs_result.tcl klayout|netgen REPORT match|mismatch
# klayout: REPORT is run_lvs.py's log, ending with its exit status (the
# make rule appends it); the top cell's ports are always compared (strict
# port mode). Matched: "Comparison mode: PASS" and exit status 0;
# mismatched: "Comparison mode: FAIL".
# netgen: matched: "Circuits match uniquely." and no property error;
# mismatched: "Netlists do not match", "Property errors" or "failed pin
# matching". A report that says both is a mismatch.
# Exit 0: the outcome wanted; 1: the other one; 2: no outcome (no report,
# a comparison not in strict port mode, neither match nor mismatch).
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
lassign $argv tool report want
if {[llength $argv] != 3 || $tool ni {klayout netgen} || $want ni {match mismatch}} {
    puts stderr "usage: tclsh tests/lvs_result.tcl klayout|netgen REPORT match|mismatch"
    exit 2
}
if {[catch {outcome $tool $report} got]} { puts "$tool: no result (want $want): $got"; exit 2 }
puts "$tool: $got (want $want)"
exit [expr {$got ne $want}]
