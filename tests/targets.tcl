# The cells against the kit cells they are compared with (the
# declaration's compare), and unmet.tsv against what is measured.
#
#   tclsh tests/targets.tcl CELLDIR UNMET.tsv CORNER=OURLIB=KITLIB...
#
# Targets of each cell, its pins mapped to the kit cell's:
#   "CELL area"                    area <= the kit cell's
#   "CELL FROM->TO delay CORNER"   cell_rise and cell_fall at every table
#                                  point <= the mapped kit arc's there
#   "CELL leakage CORNER"          cell_leakage_power <= the kit cell's
# A missed target must have its row in unmet.tsv (figure, target,
# measured, issue); a met one must not. Rows of other figures are left
# alone. Prints every target with its measure.
# Exit 0: met; 1: not met; 2: could not run (a file missing, a
# declaration in error, any error of this script).
source [file join [file dirname [info script]] .. char liberty_read.tcl]
source [file join [file dirname [info script]] .. char common.tcl]
if {[llength $argv] < 3} { puts stderr "usage: tclsh tests/targets.tcl CELLDIR UNMET.tsv CORNER=OURLIB=KITLIB..."; exit 2 }
set corners [lassign $argv celldir unmet]
set ok 1
proc bad {msg} { global ok; puts "FAIL: $msg"; set ok 0 }
proc cannot {msg} { puts "could not run: $msg"; exit 2 }
if {![file readable $unmet]} { cannot "$unmet: cannot read" }
if {![llength [decl::cells $celldir]]} { cannot "$celldir: no cells" }

set rows {}
set fh [open $unmet]; set n 0
foreach l [split [string trim [read $fh]] \n] {
    incr n
    if {$n == 1} {
        if {$l ne "figure\ttarget\tmeasured\tissue"} { bad "$unmet:1: header is not figure<TAB>target<TAB>measured<TAB>issue" }
        continue
    }
    set f [split $l \t]
    if {[llength $f] != 4 || [lindex $f 0] eq ""} { bad "$unmet:$n: want four fields"; continue }
    dict set rows [lindex $f 0] $n
}
close $fh

proc cell_group {lib name} { liberty::parse [liberty::cell_text $lib $name] $lib }
proc arc_table {cell to from tab} {
    set p [liberty::group $cell pin $to]
    foreach t [liberty::groups $p timing] {
        if {[liberty::attr $t related_pin] eq $from && [liberty::attr $t timing_type] in {combinational rising_edge}} {
            return [liberty::table [lindex [liberty::groups $t $tab] 0]]
        }
    }
    return ""
}
# The worst table point of an arc against the kit's: TABS a list of
# {TAB OURS KITS}, each table {index_1 index_2 rows} (liberty::table),
# the kit's read at our points by bilinear interpolation. Returns
# {worst at}: the largest of ours - kit's (ns; -Inf for no point) and
# where, the first such point on a tie.
proc worst_point {tabs} {
    set worst -Inf; set at ""
    foreach tt $tabs {
        lassign $tt tab ours kits
        lassign $ours i1 i2 rows_o
        lassign $kits k1 k2 rows_k
        foreach x $i1 ro $rows_o {
            foreach y $i2 v $ro {
                set kv [char::interp2 $k1 $k2 $rows_k $x $y]
                if {$v - $kv > $worst} { set worst [expr {$v - $kv}]; set at "$tab ($x ns, $y pF): $v against $kv ns" }
            }
        }
    }
    list $worst $at
}
# target NAME: met or not, with the words for the report
set targets {}
proc target {name met target measured} {
    global targets
    dict set targets $name [list $met $target $measured]
}

if {[catch {
    foreach cell [decl::cells $celldir] {
        set d [decl::load $celldir $cell]
        lassign [dict get $d compare] kit map
        set first 1
        foreach c $corners {
            lassign [split $c =] corner lib kitlib
            set ours [cell_group $lib $cell]; set theirs [cell_group $kitlib $kit]
            if {$first} {
                set a [liberty::attr $ours area]; set b [liberty::attr $theirs area]
                target "$cell area" [expr {$a <= $b}] "<= $kit's $b um2" "$a um2"
                set first 0
            }
            set a [liberty::attr $ours cell_leakage_power]; set b [liberty::attr $theirs cell_leakage_power]
            target "$cell leakage $corner" [expr {$a <= $b}] "<= $kit's $b pW" "$a pW"
            foreach to [decl::outputs $d] {
                if {![dict exists $map $to]} continue
                foreach t [liberty::groups [liberty::group $ours pin $to] timing] {
                    set from [liberty::attr $t related_pin]
                    if {[liberty::attr $t timing_type] ni {combinational rising_edge} || ![dict exists $map $from]} continue
                    set tabs {}
                    foreach tab {cell_rise cell_fall} {
                        set kt [arc_table $theirs [dict get $map $to] [dict get $map $from] $tab]
                        if {$kt eq ""} { bad "$kit has no arc [dict get $map $from]->[dict get $map $to]"; continue }
                        lappend tabs [list $tab [liberty::table [lindex [liberty::groups $t $tab] 0]] $kt]
                    }
                    lassign [worst_point $tabs] worst at
                    target "$cell $from->$to delay $corner" [expr {$worst <= 0}] \
                        "<= $kit's [dict get $map $from]->[dict get $map $to] at every table point" "worst $at"
                }
            }
        }
    }
} err]} { cannot $err }
dict for {name v} $targets {
    lassign $v met target measured
    puts "[expr {$met ? "met  " : "UNMET"}] $name: $measured (target $target)"
    if {!$met && ![dict exists $rows $name]} { bad "$name is not met and has no row in $unmet" }
    if {$met && [dict exists $rows $name]} { bad "$name is met: remove its row ([dict get $rows $name]) from $unmet" }
}
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
