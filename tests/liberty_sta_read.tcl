# OpenSTA reads each Liberty file with no warning and finds every cell of
# CELLDIR in it.
#
#   tclsh tests/liberty_sta_read.tcl RUNDIR CELLDIR LIB...
#
# Every line OpenSTA prints is shown; any 'Warning' or 'Error', or a
# nonzero exit of sta, fails. Exit 0: met; 1: not met; 2: could not run.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh tests/liberty_sta_read.tcl RUNDIR CELLDIR LIB..."
    exit 2
}
set libs [lassign $argv dir celldir]

# sta's output and exit status reading LIBS, asked for CELLS
proc read_libs {dir libs cells} {
    file mkdir $dir
    set script [file join $dir read.sta]
    set fh [open $script w]
    foreach lib $libs {
        set name [file rootname [file tail $lib]]
        puts $fh "read_liberty [file normalize $lib]"
        foreach c $cells {
            puts $fh "puts \"$name/$c: \[llength \[get_lib_cells -quiet $name/$c\]\]\""
        }
    }
    close $fh
    set rc [catch {exec sta -no_init -no_splash -exit $script 2>@1} out opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { error "sta: $out" }
    list $rc $out
}

if {[catch {
    set cells [decl::cells $celldir]
    if {![llength $cells]} { error "$celldir: no cells" }
    read_libs $dir $libs $cells
} got]} { puts "could not run: $got"; exit 2 }
lassign $got rc out
puts $out
set ok [expr {$rc == 0}]
if {!$ok} { puts "FAIL: sta exited with an error" }
foreach l [split $out \n] {
    if {[regexp -nocase {warning|error} $l]} { puts "FAIL: $l"; set ok 0 }
}
foreach lib $libs {
    set name [file rootname [file tail $lib]]
    foreach c $cells {
        if {![regexp -line "^$name/$c: 1$" $out]} { puts "FAIL: OpenSTA finds no $c in $name"; set ok 0 }
    }
}
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
