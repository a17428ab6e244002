# Write the cell table of README.md from the cells' datasheets.
#
#   tclsh doc/readme.tcl ?-check? -readme README.md -celldir CELLDIR -doc DOCDIR -corners "typ slow"
#
# Rewrites the lines between the marker lines
#   <!-- cells: written by doc/readme.tcl -->
#   <!-- end cells -->
# with one table: per cell of CELLDIR a row read from DOCDIR/<cell>.md
# (doc/datasheet.tcl: size, area, delays, leakage at each corner of
# CORNERS) and beneath it its kit compare cell's row (the datasheet's
# "(Liberty)" columns), then each cell's picture DOCDIR/<cell>.png. Links
# are DOCDIR/..., so DOCDIR is given relative to the README. With -check
# nothing is written: exit 1 if README.md is not what it would write.
# A datasheet that does not read as doc/datasheet.tcl writes it, or a
# file missing, stops the script with FILE:LINE (exit 2: could not run).

lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl

set begin "<!-- cells: written by doc/readme.tcl -->"
set end "<!-- end cells -->"

proc fail {msg} { puts stderr "readme.tcl: $msg"; exit 2 }
proc slurp {f} {
    if {![file readable $f]} { fail "$f: cannot read" }
    set fh [open $f]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh; return $t
}
proc cells {l} { lmap c [split [string range [string trim $l] 1 end-1] |] { string trim $c } }

set check 0
if {[lindex $argv 0] eq "-check"} { set check 1; set argv [lrange $argv 1 end] }
foreach {k v} $argv {
    switch -- $k {
        -readme - -celldir - -doc - -corners { set opt($k) $v }
        default { fail "unknown option $k" }
    }
}
foreach k {-readme -celldir -doc -corners} {
    if {![info exists opt($k)]} {
        puts stderr "usage: tclsh doc/readme.tcl ?-check? -readme README.md -celldir CELLDIR -doc DOCDIR -corners \"CORNER...\""
        exit 2
    }
}
set corners $opt(-corners)

# What the table needs of a datasheet: dict size kitsize kitcell, and
# ours and theirs (the kit cell's), each a dict area, leak {corner v} and
# delays {corner {arc {rising v falling v}}}: the figures as the page
# prints them.
proc page {f cell} {
    global corners
    set lines [split [slurp $f] \n]
    set n 0; set kit ""; set head ""; set p {}
    foreach l $lines {
        incr n
        if {[regexp {^(\S+) um x (\S+) um = (\S+) um\u00b2, \d+ sites of \S+;$} $l -> w h a]} {
            dict set p size "[format %g $w] x [format %g $h]"
        } elseif {[regexp {^(\S+) is (\S+) um x (\S+) um = (\S+) um\u00b2\.$} $l -> k w h a]} {
            dict set p kitsize "[format %g $w] x [format %g $h]"
        } elseif {[regexp {^## Figures beside (\S+)$} $l -> kit]} {
            set head ""
        } elseif {$kit ne "" && [string index $l 0] eq "|"} {
            if {$head eq ""} { set head [cells $l]; set at $n; continue }
            if {[regexp {^\|(---\|)+$} $l]} continue
            set c [cells $l]
            set label [lindex $c 0]; set u [lindex $c end]
            foreach corner $corners {
                foreach who {ours theirs} col [list "$corner $cell" "$corner $kit (Liberty)"] {
                    set i [lsearch -exact $head $col]
                    if {$i < 0} { fail "$f:$at: no column '$col'" }
                    set v [lindex $c $i]
                    if {$label eq "area"} {
                        set want um\u00b2
                        if {$corner eq [lindex $corners 0]} { dict set p $who area $v }
                    } elseif {$label eq "leakage"} {
                        set want pW
                        dict set p $who leak $corner $v
                    } elseif {[regexp {^(\S+->\S+), \S+ (rising|falling)$} $label -> arc e]} {
                        set want ns
                        dict set p $who delays $corner $arc $e $v
                    } else { continue }
                    if {$u ne $want} { fail "$f:$n: $label in '$u', want $want" }
                }
            }
        } elseif {$head ne ""} {
            break
        }
    }
    foreach k {size kitsize} { if {![dict exists $p $k]} { fail "$f: no size line of doc/datasheet.tcl" } }
    if {$head eq ""} { fail "$f: no figure table beside a kit cell" }
    foreach who {ours theirs} {
        foreach k {area leak delays} { if {![dict exists $p $who $k]} { fail "$f:$at: no $k figures" } }
    }
    dict set p kitcell $kit
    return $p
}

# "CLK->Q 0.624 / 0.461", arcs joined by "; "
proc delays {d} {
    join [lmap {arc rf} $d {
        foreach e {rising falling} { if {![dict exists $rf $e]} { fail "$arc: no $e delay" } }
        format "%s %s / %s" $arc [dict get $rf rising] [dict get $rf falling]
    }] "; "
}

# any error: could not run (2), never "the table differs" (1)
if {[catch {
    set rows {}
    set pictures {}
    foreach cell [decl::cells $opt(-celldir)] {
        set md [file join $opt(-doc) $cell.md]
        set png [file join $opt(-doc) $cell.png]
        if {![file exists [file join [file dirname $opt(-readme)] $png]]} { fail "[file join [file dirname $opt(-readme)] $png]: no picture" }
        set p [page [file join [file dirname $opt(-readme)] $md] $cell]
        foreach who {ours theirs} name [list "\[$cell\]($md)" "[dict get $p kitcell] (kit)"] size [list [dict get $p size] [dict get $p kitsize]] {
            set r [list $name $size [dict get $p $who area]]
            foreach corner $corners { lappend r [delays [dict get $p $who delays $corner]] }
            lappend r [join [lmap corner $corners { dict get $p $who leak $corner }] " / "]
            lappend rows "| [join $r { | }] |"
        }
        if {[llength $pictures]} { lappend pictures "" }
        lappend pictures "!\[$cell layout\]($png)"
    }
    if {![llength $rows]} { fail "$opt(-celldir): no cells" }

    set head [list Cell "Size (um)" "Area (um\u00b2)"]
    foreach corner $corners { lappend head "Delays rise / fall, $corner (ns)" }
    lappend head "Leakage, [join $corners { / }] (pW)"
    set block [list $begin \
        "Figures from each cell's datasheet, at the table point it states: ours from" \
        "ngspice on the Magic-extracted netlist, the kit cell's beneath it from the" \
        "kit's Liberty, its pins named as our cell's." \
        "" \
        "| [join $head { | }] |" \
        "|[string repeat {---|} [llength $head]]" \
        {*}$rows "" {*}$pictures $end]

    set text [slurp $opt(-readme)]
    set lines [split $text \n]
    set b [lsearch -all -exact $lines $begin]
    set e [lsearch -all -exact $lines $end]
    if {[llength $b] != 1 || [llength $e] != 1 || $e < $b} { fail "$opt(-readme): want one line '$begin' and, after it, one '$end'" }
    set new [join [lreplace $lines $b $e {*}[split [join $block \n] \n]] \n]
    if {$check} {
        if {$new eq $text} { puts "$opt(-readme): cell table up to date"; exit 0 }
        set a [split $text \n]; set n [split $new \n]
        set i 0
        while {[lindex $a $i] eq [lindex $n $i]} { incr i }
        puts "FAIL $opt(-readme):[expr {$i + 1}]: not what doc/readme.tcl writes:"
        puts "  README     '[lindex $a $i]'\n  datasheets '[lindex $n $i]'"
        exit 1
    }
    set fh [open $opt(-readme).tmp w]; fconfigure $fh -encoding utf-8 -translation lf; puts -nonewline $fh $new; close $fh
    file rename -force $opt(-readme).tmp $opt(-readme)
} err]} { fail $err }
