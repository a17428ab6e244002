# Shared by the block tests: "key value..." lines written by a tool script
# (block/*_facts.tcl), read as key -> list of rests. A judge exits 1 when
# the check is not met, 2 when it cannot judge (no facts, a fact missing).
proc cannot_judge {msg} { puts "ERROR: $msg"; exit 2 }
proc read_facts {log} {
    if {[catch {open $log} fh]} { cannot_judge "no facts file $log" }
    set text [read $fh]; close $fh
    set facts {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words]} { dict lappend facts [lindex $words 0] [lrange $words 1 end] }
    }
    return $facts
}
# the single value of KEY
proc fact {facts key} {
    if {![dict exists $facts $key]} { cannot_judge "no \"$key\" line in the facts" }
    return [lindex [dict get $facts $key] 0]
}

# The sign-off limits: tests/block_sta.tcl applies them, tests/block_signoff.tcl
# compares them with SPEC.md. Setup and hold worst slack at least
# block_min_slack (ns); no violation of each Liberty limit, counted by its fact.
set block_min_slack 0
set block_limit_facts {max_transition max_slew_violations max_capacitance max_cap_violations max_fanout max_fanout_violations}
