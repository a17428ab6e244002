# Read an LVS report and require the expected outcome: "match" or, for a
# planted fault, "mismatch" (the comparison ran and found a difference).
#   tclsh tests/lvs_result.tcl klayout|netgen REPORT match|mismatch
# klayout: REPORT is run_lvs.py's log, ending with its exit status (the
# make rule appends it); the top cell's ports are always compared.
lassign $argv tool report want
set fh [open $report]; set text [read $fh]; close $fh
switch -- $tool {
    klayout {
        if {![string match "*strict port mode*" $text]} { puts "FAIL: not in strict port mode"; exit 1 }
        if {![regexp {run_lvs.py exit status (\d+)\s*$} $text -> rc]} { puts "FAIL: $report: no exit status"; exit 1 }
        set match    [expr {[regexp {Comparison mode: PASS} $text] && $rc == 0}]
        set mismatch [regexp {Comparison mode: FAIL} $text]
    }
    netgen {
        set match [expr {[regexp {Circuits match uniquely\.} $text] && ![regexp {Property errors} $text]}]
        set mismatch [regexp {Netlists do not match|Property errors|failed pin matching} $text]
    }
}
puts "$tool: [expr {$match ? "match" : $mismatch ? "mismatch" : "no result"}] (want $want)"
if {!$match && !$mismatch} { puts [string range $text end-2000 end] }
exit [expr {!($want eq "match" ? $match : $mismatch)}]
