# Write a cell's one-page datasheet (Markdown) from measured figures.
#
#   tclsh doc/datasheet.tcl -cell C -about doc/C.about.tcl -lef LIB.lef
#       -ref REFCELL -reflef KIT.lef -png PNG -out OUT.md
#       -corner "NAME MOS VDD TEMP FIGURES.tsv REF_FIGURES.tsv" ...
#
# FIGURES.tsv lines are "name<TAB>value<TAB>unit"; the table needs
# clk_q_rise clk_q_fall setup hold energy leakage for the cell and for the
# reference cell, in the same units. Size and pins come from the LEF
# macros; words from the about file. A missing or malformed input stops
# the script with FILE:LINE; no number is ever made up. The output is
# written only when all is well, and holds no date, host or path.

source [file join [file dirname [info script]] .. flow lef_read.tcl]

proc fail {msg} { puts stderr "datasheet.tcl: $msg"; exit 1 }
proc slurp {f} {
    if {![file readable $f]} { fail "$f: cannot read" }
    set fh [open $f]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh; return $t
}

# the figure table, in order; "window" is computed here from setup and hold
set table_rows {
    clk_q_rise "CLK->Q, Q rising"
    clk_q_fall "CLK->Q, Q falling"
    setup      "setup (INP/INN to CLK)"
    hold       "hold (INP/INN to CLK)"
    window     "setup + hold"
    energy     "energy per cycle"
    leakage    "leakage"
}

# Three significant digits, fixed notation: the same figures give the
# same text on any machine.
proc fmt {v} {
    if {$v == 0} { return 0 }
    set d [expr {2 - int(floor(log10(abs($v))))}]
    if {$d < 0} { set d 0 }
    return [format %.${d}f $v]
}

# name -> {value unit}
proc read_figures {f} {
    set figs {}
    set n 0
    foreach l [split [slurp $f] \n] {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set w [split $l \t]
        if {[llength $w] != 3} { fail "$f:$n: want name<TAB>value<TAB>unit, got '$l'" }
        lassign $w name value unit
        if {$n == 1 && $w eq {name value unit}} continue
        if {![string is double -strict $value]} { fail "$f:$n: $name: '$value' is not a number" }
        if {[dict exists $figs $name]} { fail "$f:$n: $name given twice" }
        dict set figs $name [list $value $unit]
    }
    return $figs
}

proc figure {figs f name} {
    if {![dict exists $figs $name]} { fail "$f: no figure '$name'" }
    return [dict get $figs $name]
}

# SIZE and pins {name dir use} of MACRO cell in a LEF
proc read_macro {lef cell} {
    if {[catch {lef::macro $lef $cell} m]} { fail $m }
    if {![llength [dict get $m pins]]} { fail "$lef: MACRO $cell has no PIN" }
    return [list [dict get $m w] [dict get $m h] [dict get $m pins]]
}

# --- arguments
set corners {}
foreach {k v} $argv {
    switch -- $k {
        -cell - -about - -lef - -ref - -reflef - -png - -out { set opt($k) $v }
        -corner { lappend corners $v }
        default { fail "unknown option $k" }
    }
}
foreach k {-cell -about -lef -ref -reflef -png -out} {
    if {![info exists opt($k)]} { fail "missing option $k" }
}
if {![llength $corners]} { fail "no -corner given" }
set cell $opt(-cell); set ref $opt(-ref)

# the about file is a dict; lines starting with # are comments
set about [join [lsearch -all -inline -not -regexp [split [slurp $opt(-about)] \n] {^\s*#}] \n]
if {[catch {dict size $about}]} { fail "$opt(-about): not a Tcl dict of key value pairs" }
foreach k {title function truth pins} {
    if {![dict exists $about $k]} { fail "$opt(-about): no '$k'" }
}
if {![file exists $opt(-png)]} { fail "$opt(-png): no layout picture" }

lassign [read_macro $opt(-lef) $cell] w h pins
if {![file exists $opt(-reflef)]} { fail "nokit: no kit LEF at $opt(-reflef)" }
lassign [read_macro $opt(-reflef) $ref] rw rh -
if {[catch {lef::site $opt(-lef) CoreSite} site]} { fail $site }
set area [expr {$w * $h}]
set rarea [expr {$rw * $rh}]

# --- figures, per corner: cell and reference, same units
set cols {}
foreach c $corners {
    if {[llength $c] != 6} { fail "-corner '$c': want NAME MOS VDD TEMP FIGURES REF_FIGURES" }
    lassign $c name mos vdd temp ftsv rtsv
    set figs [read_figures $ftsv]
    set rfigs [read_figures $rtsv]
    set vals {}
    foreach {key -} [dict remove $table_rows window] {
        lassign [figure $figs $ftsv $key] v u
        lassign [figure $rfigs $rtsv $key] rv ru
        if {$u ne $ru} { fail "$key: unit '$u' in $ftsv but '$ru' in $rtsv" }
        dict set vals $key [list $v $rv $u]
    }
    lassign [dict get $vals setup] s rs u
    lassign [dict get $vals hold] hh rh2 hu
    if {$hu ne $u} { fail "$ftsv: setup and hold in different units" }
    dict set vals window [list [expr {$s + $hh}] [expr {$rs + $rh2}] $u]
    set other {}
    dict for {k vu} $figs { if {![dict exists $table_rows $k]} { dict set other $k $vu } }
    lappend cols [list $name "$mos, $vdd V, $temp C" $vals $other]
}

# --- the page
set md ""
proc line {args} { global md; append md [join $args ""] \n }
proc row {cells} { line "| [join $cells { | }] |" }
proc rule {n} { line "|[string repeat {---|} $n]" }

line "# $cell: [dict get $about title]"
line ""
line "vulpes-shift library, IHP SG13G2 (1.2 V core devices). Written by"
line "`doc/datasheet.tcl` from measured figures: do not edit by hand."
line ""
line "## Function"
line ""
line [string trim [dict get $about function]]
line ""
set truth [dict get $about truth]
row [lindex $truth 0]; rule [llength [lindex $truth 0]]
foreach r [lrange $truth 1 end] { row $r }
line ""
line "## Pins"
line ""
set desc [dict get $about pins]
row {Pin Direction Use Description}; rule 4
foreach p $pins {
    lassign $p name dir use
    if {![dict exists $desc $name]} { fail "$opt(-about): no description of pin $name" }
    row [list $name [string tolower $dir] [string tolower $use] [dict get $desc $name]]
}
foreach name [dict keys $desc] {
    if {$name ni [lmap p $pins {lindex $p 0}]} { fail "$opt(-about): pin $name is not in the LEF" }
}
line ""
line "## Size"
line ""
line "$w um x $h um = [format %.2f $area] um\u00b2, [expr {round($w / [lindex $site 0])}] sites of CoreSite;"
line "$ref is $rw um x $rh um = [format %.2f $rarea] um\u00b2."
line ""
line "!\[layout of $cell\]([file tail $opt(-png)])"
line ""
line "## Figures beside $ref"
line ""
set head {Figure}
foreach c $cols { lappend head "[lindex $c 0] $cell" "[lindex $c 0] $ref" }
lappend head Unit
row $head; rule [llength $head]
set cells {area}; foreach c $cols { lappend cells [format %.2f $area] [format %.2f $rarea] }; lappend cells um\u00b2; row $cells
foreach {key label} $table_rows {
    set cells [list $label]
    foreach c $cols {
        lassign [dict get [lindex $c 2] $key] v rv u
        lappend cells [fmt $v] [fmt $rv]
    }
    lappend cells $u
    row $cells
}
line ""
foreach c $cols { line "- [lindex $c 0]: [lindex $c 1]" }
line ""
line "$ref figures are read from the kit's Liberty; $cell figures come from"
line "ngspice runs on the extracted netlist."
set names {}
foreach c $cols { foreach k [dict keys [lindex $c 3]] { if {$k ni $names} { lappend names $k } } }
if {[llength $names]} {
    line ""
    line "Other measured figures of $cell:"
    line ""
    set head {Figure}; foreach c $cols { lappend head [lindex $c 0] }; lappend head Unit
    row $head; rule [llength $head]
    foreach k $names {
        set cells [list $k]; set unit ""
        foreach c $cols {
            if {[dict exists [lindex $c 3] $k]} {
                lassign [dict get [lindex $c 3] $k] v u
                lappend cells [fmt $v]
                if {$unit ne "" && $u ne $unit} { fail "$k: unit differs between corners" }
                set unit $u
            } else { lappend cells "not measured" }
        }
        lappend cells $unit
        row $cells
    }
}

file mkdir [file dirname $opt(-out)]
set tmp $opt(-out).tmp[pid]
set fh [open $tmp w]; fconfigure $fh -encoding utf-8 -translation lf; puts -nonewline $fh $md; close $fh
file rename -force $tmp $opt(-out)
