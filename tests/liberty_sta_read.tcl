# OpenSTA reads each Liberty file with no warning and finds the cells.
#
#   tclsh tests/liberty_sta_read.tcl RUNDIR LIB...
#
# Every line OpenSTA prints is shown; any 'Warning' or 'Error' fails.

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tests/liberty_sta_read.tcl RUNDIR LIB..."
    exit 2
}
set libs [lassign $argv dir]
file mkdir $dir
set script [file join $dir read.sta]
set fh [open $script w]
foreach lib $libs {
    set name [file rootname [file tail $lib]]
    puts $fh "read_liberty [file normalize $lib]"
    puts $fh "puts \"cells of $name: \[llength \[get_lib_cells $name/*\]\] (dtsaff_1: \[llength \[get_lib_cells -quiet $name/dtsaff_1\]\])\""
}
close $fh
set rc [catch {exec sta -no_init -no_splash -exit $script 2>@1} out]
puts $out
set ok [expr {$rc == 0}]
if {!$ok} { puts "FAIL: sta exited with an error" }
foreach l [split $out \n] {
    if {[regexp -nocase {warning|error} $l]} { puts "FAIL: $l"; set ok 0 }
}
foreach lib $libs {
    set name [file rootname [file tail $lib]]
    if {![regexp "cells of $name: \\d+ \\(dtsaff_1: 1\\)" $out]} { puts "FAIL: $name has no dtsaff_1"; set ok 0 }
}
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
