# Test robust.renamed_copy: a cell copied under another name, the name
# changed inside its two files and nothing else edited, gets every view.
#
#   tclsh tests/renamed_copy.tcl RUN_DIR CELLDIR CELL
#
# Run from the repository root. RUN_DIR/tree is a copy of the repository
# whose cell folder holds only the renamed copy; make builds there its
# GDS, the kit's DRC and both LVS runs, the typical Liberty, the LEF and
# the Verilog, and each must hold the new cell.
lassign $argv run celldir cell
set new vsrenamed_1
file delete -force $run
set tree [file normalize [file join $run tree]]
file mkdir $tree
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# the repository as git sees it (committed and new files), less the cells
foreach f [split [exec git ls-files -co --exclude-standard] \n] {
    if {[string match cells/* $f] || ![file isfile $f]} continue
    file mkdir [file join $tree [file dirname $f]]
    file copy $f [file join $tree $f]
}
foreach ext {tcl cdl} {
    set text [slurp [file join $celldir $cell $cell.$ext]]
    spit [file join $tree cells $new $new.$ext] [regsub -all "\\m$cell\\M" $text $new]
}

set build [file normalize [file join $run build]]
set results [lmap t {drc_klayout lvs_klayout lvs_netgen} { format %s/tests/%s.%s.result $build $new $t }]
set lib lib/vulpes_shift_typ_1p20V_25C.lib
set targets [list $build/$new/$new.gds {*}$results $lib lef/vulpes_shift.lef verilog/vulpes_shift.v]
foreach v {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain ::env($v) }
set rc [catch {exec make -C $tree -j2 BUILD=$build {*}$targets 2>@1} out]
puts [string range $out end-3000 end]
set faults {}
if {$rc} { lappend faults "make failed" }
foreach r $results {
    if {![file exists $r] || [string trim [slurp $r]] ne "PASS"} { lappend faults "[file rootname [file tail $r]] did not pass" }
}
foreach {f re what} [list $lib "cell \\($new\\)" "a Liberty cell" lef/vulpes_shift.lef "\nMACRO $new\n" "a LEF macro" \
        verilog/vulpes_shift.v "\nmodule $new " "a Verilog module"] {
    set p [file join $tree $f]
    if {![file exists $p] || ![regexp $re [slurp $p]]} { lappend faults "$f has no $what $new" }
}
if {[llength $faults]} { puts "FAIL: [join $faults {; }]"; exit 1 }
puts "$cell copied as $new: GDS, kit DRC, both LVS, Liberty cell, LEF macro and Verilog module, no other edit"
