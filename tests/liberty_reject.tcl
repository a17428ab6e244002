# A changed file that must make a Liberty disagree with what its cells
# were measured to do (tests/liberty_agree.tcl), such as the inputs of
# ../shared/cases/c-2:
#
#   tclsh tests/liberty_reject.tcl FILE CELLDIR BUILD LEF RUNDIR
#
# FILE a Liberty file (*.lib): each cell of CELLDIR it holds is judged
#   against BUILD/<cell>/remeasure_<corner>/measured.tsv, the corner its
#   library's name gives (mk/corners.mk's corner_lib);
# FILE a cell source <cell>.<name>.tcl: the Liberty make would write from
#   it at typ, on the landed characterisation (BUILD/<cell>/char_typ/
#   measured.tcl, whose declaration is replaced by the source's: a copy
#   of the cell's folder in RUNDIR with FILE as its source, read by
#   decl::load), by char/cell_lib.tcl (the cell's size from LEF) and
#   char/library.tcl in RUNDIR, judged the same way.
# Exit 0 when the file is rejected (a judge disagrees, none failed to
# run), 1 when every cell agrees, 2 when it could not be judged.
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require vulpes_decl
proc stop {msg} { puts stderr "error: $msg"; exit 2 }
if {[llength $argv] != 5} { stop "usage: tclsh tests/liberty_reject.tcl FILE CELLDIR BUILD LEF RUNDIR" }
lassign $argv file celldir build lef dir
if {![file readable $file]} { stop "$file: cannot read" }
file delete -force $dir
file mkdir $dir

# corner name -> Liberty suffix, from mk/corners.mk
set suffix {}
set fh [open [file join $root mk corners.mk]]
foreach l [split [read $fh] \n] { if {[regexp {^corner_lib\.(\w+)\s*:=\s*(\S+)} $l -> c s]} { dict set suffix $c $s } }
close $fh
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    regsub {\nchild process exited abnormally$} $out "" out
    list [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}] $out
}

switch -glob -- [file tail $file] {
    *.lib {
        set fh [open $file]; set text [read $fh]; close $fh
        if {![regexp {library\s*\(\s*(\w+)\s*\)} $text -> lname]} { stop "$file: no library group" }
        set corner ""
        dict for {c s} $suffix { if {[string match *_$s $lname]} { set corner $c } }
        if {$corner eq ""} { stop "$file: library $lname names no corner of mk/corners.mk" }
        set lib $file
        set cells [lmap c [decl::cells $celldir] { expr {[regexp "cell\\s*\\(\\s*$c\\s*\\)" $text] ? $c : [continue]} }]
    }
    *.tcl {
        set cell [lindex [split [file tail $file] .] 0]
        if {$cell ni [decl::cells $celldir]} { stop "$file: $cell is not a cell of $celldir" }
        set corner typ
        set copy [file join $dir cells $cell]
        file mkdir $copy
        file copy $file [file join $copy $cell.tcl]
        file copy [file join $celldir $cell $cell.cdl] [file join $copy $cell.cdl]
        if {[catch {decl::load [file join $dir cells] $cell} d]} { stop $d }
        set m [file join $build $cell char_$corner measured.tcl]
        if {[catch {open $m} fh]} { stop "$m: cannot read (make $m)" }
        set meas [read $fh]; close $fh
        file mkdir [file join $dir char]
        set fh [open [file join $dir char measured.tcl] w]; puts $fh [dict replace $meas cell $d]; close $fh
        set lib [file join $dir [file rootname [file tail $file]].lib]
        foreach cmd [list \
            [list tclsh [file join $root char cell_lib.tcl] [file join $dir char] $lef] \
            [list tclsh [file join $root char library.tcl] $corner $lib [file join $dir char $cell.libcell]]] {
            lassign [run {*}$cmd] rc out
            if {$rc} { stop "[join $cmd]: exit $rc\n$out" }
        }
        set cells [list $cell]
    }
    default { stop "$file: neither a Liberty file (.lib) nor a cell source (<cell>.<name>.tcl)" }
}
if {![llength $cells]} { stop "$file: holds no cell of $celldir" }
set rejected 0
foreach c $cells {
    set mt [file join $build $c remeasure_$corner measured.tsv]
    lassign [run tclsh [file join $root tests liberty_agree.tcl] $lib $c $mt] rc out
    puts "$c ($corner): [lindex [split $out \n] end]"
    foreach l [split $out \n] { if {[string match DISAGREE* $l]} { puts "    $l" } }
    if {$rc == 2} { stop "$c: the judge could not run:\n$out" }
    if {$rc == 1} { set rejected 1 }
}
puts [expr {$rejected ? "rejected: $file" : "NOT REJECTED: $file: every cell agrees with its measurement"}]
exit [expr {!$rejected}]
