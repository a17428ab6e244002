# Test CELL.datasheet, second half (tests/same_as_committed.tcl compares
# the page and the picture with the committed ones): the page of any cell
# is complete and shows a small PNG picture.
#
#   tclsh tests/datasheet_check.tcl PAGE.md PICTURE.png
#
# Complete: every section; every table's rows as wide as its head; a
# number in every figure cell of the table beside the kit cell, an area
# row among them; in "Other measured figures" a number or "not measured".
# The picture: a PNG of at most 150000 bytes, shown by the page.
# Exit 0: met; 1: not met; 2: the page or the picture missing, or any
# error of this script.
if {[llength $argv] != 2} { puts stderr "usage: tclsh tests/datasheet_check.tcl PAGE.md PICTURE.png"; exit 2 }
lassign $argv page png
set errors 0
proc bad {msg} { global errors; puts "FAIL: $msg"; incr errors }
proc slurp {f {binary 0}} {
    if {![file exists $f]} { puts "could not run: $f: missing"; exit 2 }
    set fh [open $f]
    if {$binary} { fconfigure $fh -translation binary } else { fconfigure $fh -encoding utf-8 }
    set t [read $fh]; close $fh; return $t
}
source [file join [file dirname [info script]] md_tables.tcl]

if {[catch {
    set md [slurp $page]
    if {$md eq ""} { bad "$page: empty" }
    set lines [split $md \n]

    foreach h {"## Function" "## Pins" "## Size" "## Figures beside "} {
        if {[lsearch -glob $lines "$h*"] < 0} { bad "no section '$h'" }
    }

    # the tables: {first-line-number head rows}
    set tables [md::tables $lines]
    foreach t $tables {
        lassign $t at head rows
        if {![llength $rows]} { bad "$page:$at: a table without rows" }
        foreach r $rows {
            if {[llength [lindex $r 1]] != [llength $head]} { bad "$page:[lindex $r 0]: [llength [lindex $r 1]] cells, the head has [llength $head]" }
        }
    }

    # the figure tables: the first after "## Figures beside", and the one
    # after "Other measured figures" (if any)
    proc table_after {pattern} {
        global lines tables
        set i [lsearch -glob $lines $pattern]
        if {$i < 0} { return "" }
        foreach t $tables { if {[lindex $t 0] > $i + 1} { return $t } }
        return ""
    }
    proc figure_cells {t allow} {
        global page
        set labels {}
        foreach r [lindex $t 2] {
            lassign $r n c
            lappend labels [lindex $c 0]
            foreach v [lrange $c 1 end-1] {
                if {![string is double -strict $v] && $v ni $allow} { bad "$page:$n: '[lindex $c 0]': '$v' is not a number" }
            }
        }
        return $labels
    }
    set main [table_after "## Figures beside *"]
    if {$main eq ""} {
        bad "no figure table beside the kit cell"
    } else {
        if {[lindex $main 1 0] ne "Figure" || [lindex $main 1 end] ne "Unit" || [llength [lindex $main 1]] < 4} {
            bad "$page:[lindex $main 0]: figure table head '[lindex $main 1]'"
        }
        if {"area" ni [figure_cells $main {}]} { bad "figure table: no area row" }
    }
    set other [table_after "Other measured figures*"]
    if {$other ne ""} { figure_cells $other {{not measured}} }

    # the picture: linked by the name it is committed under, a PNG, small
    set name [file rootname [file tail $page]].png
    if {[string first "]($name)" $md] < 0} { bad "the page does not show $name" }
    set p [slurp $png 1]
    if {[string range $p 0 7] ne "\x89PNG\r\n\x1a\n"} { bad "$png: not a PNG" }
    if {[string length $p] > 150000} { bad "$png: [string length $p] bytes, more than 150 kB to commit" }
} err]} { puts "could not run: $err"; exit 2 }

if {$errors} { puts "$errors fault(s)"; exit 1 }
puts "$page: complete ([string length $p] byte picture)"
