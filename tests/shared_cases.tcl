# The user's shared cases are there: DIR (../shared/cases/c-1 from the
# clone) holds netlists, each named <cell>.<what>.cdl after one of CELLS.
#   tclsh tests/shared_cases.tcl DIR CELL...
# Each file is then run through both LVS runners by its own test
# (mk/shared_cases.mk, c-1.<cell>.<what>). Exit 0: every file has its
# cell; 1: DIR absent or empty, or a file of no cell.
set dir [lindex $argv 0]
set cells [lrange $argv 1 end]
if {![file isdirectory $dir]} {
    puts "FAIL: $dir is absent: the shared cases cannot run (.ci/run needs ../shared beside the clone; make SHARED=DIR names another)"
    exit 1
}
set files [lsort [glob -nocomplain -directory $dir *.cdl]]
if {![llength $files]} { puts "FAIL: $dir holds no netlist (*.cdl)"; exit 1 }
set bad 0
foreach f $files {
    set cell [lindex [split [file tail $f] .] 0]
    if {$cell in $cells} {
        puts "$f: cell $cell: test c-1.[file rootname [file tail $f]], both LVS runners must mismatch"
    } else {
        puts "FAIL: $f: no cell $cell in cells/ (the cell of a file is the name before its first dot)"
        set bad 1
    }
}
exit $bad
