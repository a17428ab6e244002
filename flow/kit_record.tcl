# Run one of the project's sign-off judges on a kit cell and record what
# it found, for the kit findings. A kit cell that fails a check is a
# finding, not a fault of ours: the record is written whatever the judge
# decides, with the facts that show whether the check ran at all
# (tests/kit_ran.tcl judges those).
#
#   tclsh flow/kit_record.tcl OUT.tcl drc RUN_DIR GDS TOPCELL RUN_DRC...
#   tclsh flow/kit_record.tcl OUT.tcl lvs klayout|netgen REPORT
#
# drc: tests/kit_drc.tcl in mode cell (main and extra rules, no density)
# lvs: tests/lvs_result.tcl on the report, wanting a match
# OUT.tcl is a dict:
#   check     drc | lvs_klayout | lvs_netgen
#   status    the judge's exit status (0: met)
#   output    the judge's output
#   drc:  completed  1 when run_drc.py's log says the main rules completed
#         extra      the error count of the extra rules the log gives ("" none)
#         databases  how many report databases (*_full.lyrdb) the run left
#         rules      rule -> violations in the database, as the judge lists them
#   lvs:  result     match | mismatch | no result, the judge's word
set here [file dirname [info script]]
set root [file dirname $here]
lassign $argv out what
if {[llength $argv] < 4 || $what ni {drc lvs}} {
    puts stderr "usage: tclsh flow/kit_record.tcl OUT.tcl drc RUN_DIR GDS TOPCELL RUN_DRC... | OUT.tcl lvs klayout|netgen REPORT"
    exit 2
}
proc judge {args} {
    set rc [catch {exec tclsh {*}$args 2>@1} text opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} {
        set rc [lindex [dict get $opts -errorcode] 2]
    } elseif {$rc} {
        set rc "none"
    }
    list $rc $text
}
if {$what eq "drc"} {
    lassign $argv - - run gds top
    lassign [judge [file join $root tests kit_drc.tcl] $run $gds $top cell {*}[lrange $argv 5 end]] rc text
    set log ""
    if {![catch {open [file join $run run_drc.log]} fh]} { set log [read $fh]; close $fh }
    set rules {}
    foreach {- rule n} [regexp -all -inline -line {^  (\S+): (\d+)$} $text] { dict set rules $rule $n }
    set extra ""
    regexp {Number of DRC errors for maximum rule set: (\d+)} $log -> extra
    set rec [dict create check drc status $rc output $text \
        completed [regexp {KLayout DRC run for tables 'main' completed} $log] extra $extra \
        databases [llength [glob -nocomplain -directory $run *_full.lyrdb]] rules $rules]
} else {
    lassign $argv - - tool report
    if {$tool ni {klayout netgen}} { puts stderr "kit_record.tcl: lvs klayout|netgen, not '$tool'"; exit 2 }
    lassign [judge [file join $root tests lvs_result.tcl] $tool $report match] rc text
    set result "no result"
    regexp -line "^$tool: (match|mismatch|no result) " $text -> result
    set rec [dict create check lvs_$tool status $rc output $text result $result]
}
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts $fh $rec; close $fh
file rename -force $out.tmp $out
