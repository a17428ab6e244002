# Write a cell's one-page datasheet (Markdown) from its declaration, the
# LEF and measured figures.
#
#   tclsh doc/datasheet.tcl -celldir CELLDIR -cell C -lef LIB.lef
#       -reflef KIT.lef -png PNG -out OUT.md
#       -corner "NAME OURS.tsv KITREF.tsv ?KITBENCH.tsv?" ...
#
# Words (title, description, truth table, pin descriptions, supplies) come
# from the declaration (tcl/vulpes/decl.tcl); a truth table not declared
# is derived from the output functions over every input state. Size, pins
# and site come from the LEF macros; process, temperature and supply
# voltages of corner NAME from mk/corners.mk. Per corner, three figure
# files (name<TAB>value<TAB>unit): ours (char/cell_lib.tcl), the compare
# cell's from the kit's Liberty in our names (char/kitref.tcl) and,
# optionally (for every corner or none), the compare cell's from our
# benches in its own pin names (char/cell_lib.tcl on char/char.tcl -kit).
# The figure table holds every figure ours and KITREF share; the rest of
# ours follow. A missing or malformed input stops the script with
# FILE:LINE; no number is ever made up. The output is written only when
# all is well, and holds no date, host or path.

set here [file dirname [info script]]
source [file join $here .. sim bench.tcl]
source [file join $here .. flow lef_read.tcl]
lappend auto_path [file join $here .. tcl]
package require vulpes_decl

proc fail {msg} { puts stderr "datasheet.tcl: $msg"; exit 1 }
proc slurp {f} {
    if {![file readable $f]} { fail "$f: cannot read" }
    set fh [open $f]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh; return $t
}

# Three significant digits, fixed notation: the same figures give the
# same text on any machine. Areas to 0.01 um2, as the LEF gives them.
proc fmt {v {name ""}} {
    if {$name eq "area"} { return [format %.2f $v] }
    if {$v == 0} { return 0 }
    set d [expr {2 - int(floor(log10(abs($v))))}]
    if {$d >= 0} { return [format %.${d}f $v] }
    # a large value to three significant digits too: 16709587 -> 16700000
    set p [expr {10 ** -$d}]
    return [format %.0f [expr {round($v / double($p)) * $p}]]
}
proc unit {u} { string map {um2 um\u00b2} $u }

# name -> {value unit}, in file order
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

# SIZE, SITE and pins {name dir use} of MACRO cell in a LEF
proc read_macro {lef cell} {
    if {[catch {lef::macro $lef $cell} m]} { fail $m }
    if {![llength [dict get $m pins]]} { fail "$lef: MACRO $cell has no PIN" }
    set site ""
    regexp {\n\s*SITE\s+(\S+)\s*;} "\n[dict get $m body]" -> site
    return [list [dict get $m w] [dict get $m h] $site [dict get $m pins]]
}

# --- arguments
set corners {}
foreach {k v} $argv {
    switch -- $k {
        -celldir - -cell - -lef - -reflef - -png - -out { set opt($k) $v }
        -corner { lappend corners $v }
        default { fail "unknown option $k" }
    }
}
foreach k {-celldir -cell -lef -reflef -png -out} {
    if {![info exists opt($k)]} { fail "missing option $k" }
}
if {![llength $corners]} { fail "no -corner given" }
set cell $opt(-cell)
if {[catch {decl::load $opt(-celldir) $cell} d]} { fail $d }
set src [dict get $d src]
set where $src:[lindex [decl::block $src] 1]
lassign [dict get $d compare] kit map
set kind [dict get $d kind]
if {![file exists $opt(-png)]} { fail "$opt(-png): no layout picture" }

lassign [read_macro $opt(-lef) $cell] w h lefsite pins
if {$lefsite ne [dict get $d site]} { fail "$opt(-lef): MACRO $cell is on SITE '$lefsite', $src declares [dict get $d site]" }
if {[catch {lef::site $opt(-lef) $lefsite} site]} { fail $site }
set sites [expr {$w / [lindex $site 0]}]
if {abs($sites - round($sites)) > 1e-6} { fail "$opt(-lef): MACRO $cell is $w um wide, not a whole number of $lefsite sites" }
if {![file exists $opt(-reflef)]} { fail "nokit: no kit LEF at $opt(-reflef)" }
lassign [read_macro $opt(-reflef) $kit] rw rh - -
set lefpins [lmap p $pins {lindex $p 0}]
foreach p [dict get $d ports] {
    if {$p ni $lefpins} { fail "$opt(-lef): MACRO $cell has no PIN $p (a port of [dict get $d cdl])" }
}
foreach p $lefpins {
    if {$p ni [dict get $d ports]} { fail "$opt(-lef): PIN $p of $cell is not a port of [dict get $d cdl]" }
}

# --- names: a readable label per figure (a name without one shows as
# itself); the figure conditions, which head no row; the compare cell's
# bench figures are in its own pin names (kitname)
proc kitpin {p} { global map; expr {[dict exists $map $p] ? [dict get $map $p] : ""} }
set labels [dict create area "area" leakage "leakage" window "setup + hold"]
set conditions [dict create slew "input slew" load "output load"]
set kitname {}
foreach o [decl::outputs $d] {
    foreach p [decl::inputs $d] {
        foreach e {rise fall} {
            dict set labels ${p}_${o}_$e "$p->$o, $o [expr {$e eq "rise" ? "rising" : "falling"}]"
            if {[kitpin $p] ne "" && [kitpin $o] ne ""} { dict set kitname ${p}_${o}_$e [kitpin $p]_[kitpin $o]_$e }
        }
    }
}
foreach p [decl::inputs $d] {
    dict set labels cap_$p "$p input capacitance"
    if {[kitpin $p] ne ""} { dict set kitname cap_$p cap_[kitpin $p] }
}
if {$kind eq "flipflop"} {
    set ff [dict get $d ff]
    set clk [dict get $ff clocked_on]
    set q ""
    foreach o [decl::outputs $d] { if {[dict get $d function $o] eq [lindex $ff 0]} { set q $o } }
    if {$q eq ""} { fail "$where: no output's function is the ff state [lindex $ff 0]" }
    set data [list [dict get $ff next_state]]
    if {[dict exists $d complement]} {
        dict for {a b} [dict get $d complement] { if {$b eq [lindex $data 0]} { lappend data $a } }
    }
    set data [join $data /]
    dict set labels clk_q_rise "$clk->$q, $q rising"
    dict set labels clk_q_fall "$clk->$q, $q falling"
    dict set labels setup "setup ($data to $clk)"
    dict set labels hold "hold ($data to $clk)"
    dict set labels energy "energy per $clk cycle, $q toggling"
    dict set labels energy_idle "energy per $clk cycle, $q holding"
    dict set conditions clk_slew "$clk slew"
    dict set conditions energy_load "output load of the energy figures"
}
proc label {name} { global labels; expr {[dict exists $labels $name] ? [dict get $labels $name] : $name} }

# --- figures, per corner
set cols {}
set bench_cols 0
foreach c $corners {
    if {[llength $c] ni {3 4}} { fail "-corner '$c': want NAME OURS.tsv KITREF.tsv ?KITBENCH.tsv?" }
    lassign $c name ftsv rtsv btsv
    set cn [bench::corner $name]
    set figs [read_figures $ftsv]
    set rfigs [read_figures $rtsv]
    set bfigs {}
    if {$btsv ne ""} {
        incr bench_cols
        # the compare cell's figures in our names: pin figures through the
        # map, the others as they are
        set kfigs [read_figures $btsv]
        dict for {o t} $kitname { if {[dict exists $kfigs $t]} { dict set bfigs $o [dict get $kfigs $t] } }
        dict for {k vu} $kfigs { if {![dict exists $kitname $k]} { dict set bfigs $k $vu } }
    }
    set sources [list $ftsv $figs $rtsv $rfigs]
    if {$btsv ne ""} { lappend sources $btsv $bfigs }
    # conditions: every source at the same point
    set cond {}
    dict for {k vu} $figs {
        if {![dict exists $conditions $k]} continue
        set label [dict get $conditions $k]
        lassign $vu v u
        foreach {f fg} $sources {
            if {![dict exists $fg $k]} { fail "$f: no '$k' (the $label of $ftsv)" }
            lassign [dict get $fg $k] fv fu
            if {$fv != $v || $fu ne $u} { fail "$f: $k $fv $fu, but $ftsv has $v $u: not the same point" }
        }
        lappend cond "$label [format %g $v] [unit $u]"
    }
    set vals {}
    dict for {k vu} $figs {
        if {[dict exists $conditions $k] || ![dict exists $rfigs $k]} continue
        lassign $vu v u
        set row [list $v]
        if {$btsv ne ""} {
            if {![dict exists $bfigs $k]} { fail "$btsv: no figure for $k of $ftsv" }
            lappend row [lindex [dict get $bfigs $k] 0]
            if {[lindex [dict get $bfigs $k] 1] ne $u} { fail "$k: unit '$u' in $ftsv but '[lindex [dict get $bfigs $k] 1]' in $btsv" }
        }
        lappend row [lindex [dict get $rfigs $k] 0]
        if {[lindex [dict get $rfigs $k] 1] ne $u} { fail "$k: unit '$u' in $ftsv but '[lindex [dict get $rfigs $k] 1]' in $rtsv" }
        dict set vals $k [list $row $u]
    }
    if {[dict exists $vals setup] && [dict exists $vals hold]} {
        lassign [dict get $vals setup] s u
        lassign [dict get $vals hold] hd hu
        if {$hu ne $u} { fail "$ftsv: setup and hold in different units" }
        dict set vals window [list [lmap a $s b $hd { expr {$a + $b} }] $u]
    }
    set other {}
    dict for {k vu} $figs {
        if {![dict exists $conditions $k] && ![dict exists $vals $k]} { dict set other $k $vu }
    }
    set supplies {}
    dict for {p t} [dict get $d supplies] {
        if {$t eq "primary_power"} { lappend supplies "$p [bench::supply $cn $p] V" }
    }
    lappend cols [dict create name $name files "$ftsv or $rtsv" corner $cn supplies $supplies cond $cond vals $vals other $other]
}
if {$bench_cols && $bench_cols != [llength $corners]} { fail "give KITBENCH.tsv for every corner or for none" }

# table rows: area first, then in the order of our figures; setup + hold
# after the later of the two
set order {}
foreach c $cols {
    foreach k [dict keys [dict get $c vals]] { if {$k ni $order && $k ne "window"} { lappend order $k } }
}
set order [concat [lsearch -all -inline -exact $order area] [lsearch -all -inline -not -exact $order area]]
if {"window" in [dict keys [dict get [lindex $cols 0] vals]]} {
    set i [expr {max([lsearch $order setup], [lsearch $order hold]) + 1}]
    set order [linsert $order $i window]
}
foreach c $cols {
    foreach k $order {
        if {![dict exists $c vals $k]} { fail "corner [dict get $c name]: $k is missing from [dict get $c files] (both have it at another corner)" }
    }
}

# --- the page
set md ""
proc line {args} { global md; append md [join $args ""] \n }
proc row {cells} { line "| [join $cells { | }] |" }
proc rule {n} { line "|[string repeat {---|} $n]" }

line "# $cell: [dict get $d title]"
line ""
line "vulpes-shift library for the IHP SG13G2 open PDK. Written by"
line "`doc/datasheet.tcl` from the cell's declaration and measured figures:"
line "do not edit by hand."
line ""
line "## Function"
line ""
line [string trim [dict get $d description]]
line ""
if {[dict exists $d truth]} {
    set truth [dict get $d truth]
} elseif {$kind eq "flipflop"} {
    fail "$where: a flip-flop's datasheet needs a declared 'truth'"
} else {
    set ins [decl::inputs $d]; set outs [decl::outputs $d]
    set truth [list [concat $ins $outs]]
    for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
        set v {}; set j [llength $ins]
        foreach p $ins { dict set v $p [expr {($k >> [incr j -1]) & 1}] }
        lappend truth [concat [dict values $v] [lmap o $outs { decl::eval_fn [dict get $d function $o] $v }]]
    }
}
row [lindex $truth 0]; rule [llength [lindex $truth 0]]
foreach r [lrange $truth 1 end] {
    if {[llength $r] != [llength [lindex $truth 0]]} { fail "$where: truth row '$r' does not match its head" }
    row $r
}
line ""
line "## Pins"
line ""
row {Pin Direction Use Supply Description}; rule 5
foreach p $pins {
    lassign $p name dir use
    if {[dict exists $d pins $name]} {
        lassign [dict get $d pins $name] sup desc
    } else {
        set t [dict get $d supplies $name]
        set desc [string map {_ " "} $t]
        if {$t eq "primary_ground"} {
            set sup "0 V"
        } else {
            set sup [join [lmap c $cols { format "%s V %s" [bench::supply [dict get $c corner] $name] [dict get $c name] }] ", "]
        }
    }
    row [list $name [string tolower $dir] [string tolower $use] $sup $desc]
}
line ""
line "## Size"
line ""
line "$w um x $h um = [format %.2f [expr {$w * $h}]] um\u00b2, [expr {round($sites)}] sites of $lefsite;"
line "$kit is $rw um x $rh um = [format %.2f [expr {$rw * $rh}]] um\u00b2."
line ""
line "!\[layout of $cell\]([file tail $opt(-png)])"
line ""
line "## Figures beside $kit"
line ""
set head {Figure}
foreach c $cols {
    set n [dict get $c name]
    lappend head "$n $cell"
    if {$bench_cols} { lappend head "$n $kit (our bench)" }
    lappend head "$n $kit (Liberty)"
}
lappend head Unit
row $head; rule [llength $head]
foreach k $order {
    set cells [list [label $k]]; set unit ""
    foreach c $cols {
        lassign [dict get $c vals $k] vs u
        if {$unit ne "" && $u ne $unit} { fail "$k: unit differs between corners" }
        set unit $u
        foreach v $vs { lappend cells [fmt $v $k] }
    }
    lappend cells [unit $unit]
    row $cells
}
line ""
foreach c $cols {
    set cn [dict get $c corner]
    set s "- [dict get $c name]: [dict get $cn mos], [dict get $cn temp] C, [join [dict get $c supplies] {, }]"
    if {[llength [dict get $c cond]]} { append s "; [join [dict get $c cond] {, }]" }
    line $s
}
line ""
line "$cell: ngspice on the extracted netlist."
if {$bench_cols} { line "$kit (our bench): the kit's netlist of the cell through the same benches." }
line "$kit (Liberty): the kit's Liberty, interpolated at the same point."
line "Pins compared, ours = the kit cell's: [join [lmap {a b} $map { expr {"$a = $b"} }] {, }]."
set names {}
foreach c $cols { foreach k [dict keys [dict get $c other]] { if {$k ni $names} { lappend names $k } } }
if {[llength $names]} {
    line ""
    line "Other measured figures of $cell:"
    line ""
    set head {Figure}; foreach c $cols { lappend head [dict get $c name] }; lappend head Unit
    row $head; rule [llength $head]
    foreach k $names {
        set cells [list [label $k]]; set unit ""
        foreach c $cols {
            if {[dict exists $c other $k]} {
                lassign [dict get $c other $k] v u
                lappend cells [fmt $v $k]
                if {$unit ne "" && $u ne $unit} { fail "$k: unit differs between corners" }
                set unit $u
            } else { lappend cells "not measured" }
        }
        lappend cells [unit $unit]
        row $cells
    }
}

file mkdir [file dirname $opt(-out)]
set tmp $opt(-out).tmp[pid]
set fh [open $tmp w]; fconfigure $fh -encoding utf-8 -translation lf; puts -nonewline $fh $md; close $fh
file rename -force $tmp $opt(-out)
