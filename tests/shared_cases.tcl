# The issues' cases are there: DIR (../shared/cases from the clone) holds
# c-1 (netlists, <cell>.<what>.cdl) and c-2 (Liberty files *.lib and cell
# sources <cell>.<what>.tcl), each named after one of CELLS where it is a
# cell's file. Each file is run by its own test (mk/shared_cases.mk,
# case.c-N.<file>).
#   tclsh tests/shared_cases.tcl DIR CELL...
# Exit 0: every folder holds its files, each of a cell; 1: a folder
# absent or empty, or a file of no cell.
set dir [lindex $argv 0]
set cells [lrange $argv 1 end]
set bad 0
foreach {c patterns} {c-1 {*.cdl} c-2 {*.lib *.tcl}} {
    set d [file join $dir $c]
    if {![file isdirectory $d]} {
        puts "FAIL: $d is absent: the issues' cases cannot run (.ci/run needs ../shared beside the clone; make SHARED=DIR names another)"
        set bad 1; continue
    }
    set files [lsort [glob -nocomplain -directory $d {*}$patterns]]
    if {![llength $files]} { puts "FAIL: $d holds none of $patterns"; set bad 1; continue }
    foreach f $files {
        if {[file extension $f] eq ".lib"} { puts "$f: test case.$c.[file tail $f]"; continue }
        set cell [lindex [split [file tail $f] .] 0]
        if {$cell in $cells} {
            puts "$f: cell $cell: test case.$c.[expr {$c eq "c-1" ? [file rootname [file tail $f]] : [file tail $f]}]"
        } else {
            puts "FAIL: $f: no cell $cell in cells/ (the cell of a file is the name before its first dot)"
            set bad 1
        }
    }
}
exit $bad
