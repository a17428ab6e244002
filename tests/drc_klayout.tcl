# The kit's KLayout DRC (main and extra rules, no density) on a GDS: the
# runner exited 0, said it passed, and its result database has no item.
#   tclsh tests/drc_klayout.tcl RUN_DIR
lassign $argv dir
set fh [open [file join $dir exit_code]]; set rc [string trim [read $fh]]; close $fh
set fh [open [file join $dir run_drc.log]]; set log [read $fh]; close $fh
set dbs [glob -nocomplain -directory $dir *.lyrdb]
set items 0
foreach db $dbs {
    set fh [open $db]; set items [expr {$items + [regexp -all {<item>} [read $fh]]}]; close $fh
}
puts "exit code $rc, [llength $dbs] result database(s), $items violation(s)"
if {$rc ne "0" || ![llength $dbs] || $items || ![string match "*DRC Check Passed*" $log]} {
    puts [join [lrange [split $log \n] end-25 end] \n]
    exit 1
}
