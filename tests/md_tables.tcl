# The tables of a Markdown page (tests/datasheet_check.tcl,
# tests/datasheet_agree.tcl): md::tables LINES -> list of
# {FIRST-LINE-NUMBER HEAD ROWS}, ROWS a list of {LINE-NUMBER CELLS}.
namespace eval md {}
proc md::cells {l} { lmap c [split [string range [string trim $l] 1 end-1] |] { string trim $c } }
proc md::tables {lines} {
    set tables {}; set in 0; set n 0
    foreach l $lines {
        incr n
        if {[string index $l 0] ne "|"} { set in 0; continue }
        if {!$in} { lappend tables [list $n [cells $l] {}]; set in 1; continue }
        if {[regexp {^\|(---\|)+$} $l]} continue
        lset tables end 2 [concat [lindex $tables end 2] [list [list $n [cells $l]]]]
    }
    return $tables
}
