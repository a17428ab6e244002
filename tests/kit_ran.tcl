# A check of the kit findings ran on a kit cell and its result is
# recorded. What the check found (a DRC violation, an LVS mismatch, a
# figure far from the kit's Liberty) is a finding for doc/kit-findings.md,
# not a failure here.
#
#   tclsh tests/kit_ran.tcl record RECORD.tcl
#   tclsh tests/kit_ran.tcl compare COMPARE.tsv
#
# record (flow/kit_record.tcl): a DRC ran when run_drc.py's log says the
#   main rules completed and counts the extra rules' errors, and the run
#   left exactly one report database; an LVS ran when its judge found a
#   match or a mismatch.
# compare (char/kit_compare.tcl): the header, and at least one compared
#   point (a number in pct) of each entry type the file holds.
# Exit 1: the check did not run (or compared nothing); 2: unreadable input.
lassign $argv mode file
if {[catch {open $file} fh]} { puts "$file: cannot read"; exit 2 }
set text [read $fh]; close $fh
proc no {msg} { puts "FAIL: $msg"; exit 1 }
switch -- $mode {
    record {
        if {[catch {dict get $text check} check]} { puts "$file: not a record of flow/kit_record.tcl"; exit 2 }
        switch -- $check {
            drc {
                foreach k {completed extra databases rules} {
                    if {![dict exists $text $k]} { puts "$file: no '$k'"; exit 2 }
                }
                if {![dict get $text completed]} { no "$file: the kit DRC's main rules did not complete" }
                if {![string is integer -strict [dict get $text extra]]} { no "$file: the kit DRC gave no error count for the extra rules" }
                if {[dict get $text databases] != 1} { no "$file: [dict get $text databases] report databases, want one" }
                set n [tcl::mathop::+ 0 {*}[dict values [dict get $text rules]]]
                puts "kit DRC ran: $n violations ([dict get $text rules]), [dict get $text extra] errors in the extra rules, judge's exit status [dict get $text status]"
            }
            lvs_klayout - lvs_netgen {
                if {![dict exists $text result]} { puts "$file: no 'result'"; exit 2 }
                set r [dict get $text result]
                if {$r ni {match mismatch}} { no "$file: $check gave no result" }
                puts "$check ran: $r"
            }
            default { puts "$file: unknown check '$check'"; exit 2 }
        }
    }
    compare {
        set lines [split [string trimright $text \n] \n]
        if {[lindex $lines 0] ne [join {type entry index_1 index_2 kit ours diff pct} \t]} {
            puts "$file: not a comparison of char/kit_compare.tcl"; exit 2
        }
        set n {}; set got {}
        foreach l [lrange $lines 1 end] {
            set f [split $l \t]
            set type [lindex $f 0]
            if {$type eq "kit_only"} continue
            dict incr n $type 0
            if {[string is double -strict [lindex $f 7]]} { dict incr n $type }
        }
        if {![dict size $n]} { no "$file: no point compared" }
        dict for {type k} $n {
            if {!$k} { no "$file: no $type point with a figure in %" }
            puts "$type: $k points"
        }
    }
    default { puts "usage: tclsh tests/kit_ran.tcl record RECORD.tcl | compare COMPARE.tsv"; exit 2 }
}
