# Write doc/kit-findings.md: the checks our cells get, run on the kit's
# own cells (mk/kit_findings.mk), and the kit's Liberty against our
# characterisation of them, point by point.
#
#   tclsh doc/kit_findings.tcl OUT.md CELLDIR "CORNER..." KITDIR KITCELL...
#
# Reads, per kit cell K: KITDIR/K/findings/{drc,abut,lvs_klayout,
# lvs_netgen}.tcl (flow/kit_record.tcl) and KITDIR/K/compare_<corner>.tsv
# (char/kit_compare.tcl); the declarations of CELLDIR for the cells that
# compare with K. The page names no build path: the same records give the
# same bytes. A missing or malformed input stops the script naming it.

lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl
source [file join [file dirname [info script]] .. sim bench.tcl]

proc fail {msg} { puts stderr "kit_findings.tcl: $msg"; exit 2 }
if {[llength $argv] < 5} {
    puts stderr "usage: tclsh doc/kit_findings.tcl OUT.md CELLDIR \"CORNER...\" KITDIR KITCELL..."
    exit 2
}
set kitcells [lassign $argv out celldir corners kitdir]
proc slurp {f} {
    if {[catch {open $f} fh]} { fail "$f: cannot read" }
    set t [read $fh]; close $fh; return $t
}

# --- the records: one cell of the checks table each
proc record {k check} {
    global kitdir
    set f [file join $kitdir $k findings $check.tcl]
    set r [slurp $f]
    if {[catch {dict get $r check}]} { fail "$f: not a record of flow/kit_record.tcl" }
    return $r
}
# the words of a record, and the details of a DRC that found violations
proc verdict {r} {
    if {[dict get $r check] eq "drc"} {
        if {![dict get $r completed] || [dict get $r extra] eq "" || [dict get $r databases] != 1} { return "did not run" }
        if {[dict get $r status] == 0} { return "clean" }
        set rules [dict get $r rules]
        set n [tcl::mathop::+ 0 {*}[dict values $rules]]
        set out "**not clean**: $n violations"
        if {$n} { append out " ([join [lmap {rule c} [lsort -stride 2 -index 0 $rules] { format "%s %d" $rule $c }] {, }])" }
        return "$out, [dict get $r extra] errors in the extra rules"
    }
    switch -- [dict get $r result] {
        match { return "match" }
        mismatch { return "**mismatch**" }
        default { return "did not run" }
    }
}

# --- the comparisons
# rows of KITDIR/K/compare_CORNER.tsv, each a dict of the header's names
proc compare_rows {k corner} {
    global kitdir
    set f [file join $kitdir $k compare_$corner.tsv]
    set lines [split [string trimright [slurp $f] \n] \n]
    set head [split [lindex $lines 0] \t]
    if {$head ne {type entry index_1 index_2 kit ours diff pct}} { fail "$f: not a comparison of char/kit_compare.tcl" }
    set n 1
    lmap l [lrange $lines 1 end] {
        incr n
        set f2 [split $l \t]
        if {[llength $f2] != 8} { fail "$f:$n: [llength $f2] fields, want 8" }
        set d {}
        foreach h $head v $f2 { dict set d $h $v }
        set d
    }
}
# the unit of a type's differences, and the factor from the file's unit
set units {delay {ps 1000} transition {ps 1000} setup {ps 1000} hold {ps 1000} pulse_width {ps 1000}
    power {fJ 1000} capacitance {fF 1000} leakage {pW 1}}
set types {delay transition power setup hold pulse_width capacitance leakage}
proc num {x} { format %.2f $x }
# three significant digits, no exponent
proc sig {x} {
    if {$x == 0} { return 0 }
    format [expr {abs($x) >= 1000 ? "%.0f" : "%.3g"}] $x
}

# the row of ROWS whose KEY is largest in magnitude, the first on a tie;
# rows whose KEY is "-" do not count ("" when none does)
proc largest_abs {rows key} {
    set worst ""
    foreach r $rows {
        set v [dict get $r $key]
        if {$v eq "-"} continue
        if {$worst eq "" || abs($v) > abs([dict get $worst $key])} { set worst $r }
    }
    return $worst
}
# summary line of ROWS (one type): points, mean %, mean |%|, worst % and
# where, worst difference in the type's unit
proc summary {type rows} {
    global units
    lassign [dict get $units $type] unit f
    set n 0; set sum 0.0; set asum 0.0
    foreach r $rows {
        set p [dict get $r pct]
        if {$p eq "-"} continue
        incr n
        set sum [expr {$sum + $p}]; set asum [expr {$asum + abs($p)}]
    }
    set wabs [expr {[dict get [largest_abs $rows diff] diff] * $f}]
    if {!$n} { return [list $type [llength $rows] - - - - "[sig $wabs] $unit"] }
    set worst [largest_abs $rows pct]
    set at [dict get $worst entry]
    set idx [lmap i {index_1 index_2} { expr {[dict get $worst $i] eq "-" ? [continue] : [dict get $worst $i]} }]
    if {[llength $idx]} { append at " at ([join $idx {, }])" }
    list $type $n [num [expr {$sum / $n}]] [num [expr {$asum / $n}]] [dict get $worst pct] $at "[sig $wabs] $unit"
}
# least-squares slope of kit - ours against the load (index_2) over ROWS:
# an energy that grows with it holds part of the load's C*V^2
proc load_slope {rows} {
    set n [llength $rows]; set sx 0.0; set sy 0.0
    foreach r $rows { set sx [expr {$sx + [dict get $r index_2]}]; set sy [expr {$sy - [dict get $r diff]}] }
    set mx [expr {$sx / $n}]; set my [expr {$sy / $n}]
    set num 0.0; set den 0.0
    foreach r $rows {
        set dx [expr {[dict get $r index_2] - $mx}]
        set num [expr {$num + $dx * (-[dict get $r diff] - $my)}]; set den [expr {$den + $dx * $dx}]
    }
    expr {$num / $den}
}
proc table_row {cells} { return "| [join $cells { | }] |" }

# --- the page
set decls [lmap c [decl::cells $celldir] {
    if {[catch {decl::load $celldir $c} d]} { fail $d }
    set d
}]
proc compared_by {k} {
    global decls
    lmap d $decls { expr {[lindex [dict get $d compare] 0] eq $k ? [dict get $d name] : [continue]} }
}
set cnames [lmap k $corners {
    set c [bench::corner $k]
    format "%s (%s, %s V, %s C)" $k [dict get $c mos] [dict get $c vdd] [dict get $c temp]
}]

set L {}
lappend L "# Findings on the kit's own cells" ""
lappend L "Written by \`doc/kit_findings.tcl\` from the records of \`make findings\`" \
    "(\`mk/kit_findings.mk\`): do not edit by hand. The checks our cells get," \
    "run on the kit's cells our cells compare with and on the kit's reference" \
    "inverter. A finding is reported here, never fixed in the kit." ""
foreach k $kitcells {
    set by [compared_by $k]
    lappend L "- \`$k\`: [expr {[llength $by] ? "compared with [join [lmap c $by { format "\[%s\](%s.md)" $c $c }] {, }]" : "the kit's reference inverter"}]"
}
lappend L "" "## Checks" ""
lappend L "Each cell is copied out of the kit's \`sg13g2_stdcell.gds\` into a GDS of" \
    "its own. DRC: the kit's KLayout deck (\`run_drc.py\`, main and extra rules," \
    "no density) on the cell alone and on its abutment array (\`flow/abut.py\`:" \
    "the cell beside itself, \`sg13g2_inv_1\` and \`sg13g2_dfrbp_1\`, rows R0 and" \
    "MX, mirrored both ways). LVS against the kit's \`sg13g2_stdcell.cdl\`: the" \
    "kit's KLayout deck on the GDS (strict port mode), and netgen on Magic's" \
    "extraction of the GDS (\`flow/magic_extract_gds.tcl\`, as our cells')." ""
set checks {drc abut lvs_klayout lvs_netgen}
lappend L [table_row {"Kit cell" "Kit DRC, cell" "Kit DRC, abutment array" "LVS, KLayout" "LVS, netgen on Magic's extraction"}]
lappend L [table_row [lrepeat 5 ---]]
foreach k $kitcells {
    lappend L [table_row [concat [list "`$k`"] [lmap c $checks { verdict [record $k $c] }]]]
}

lappend L "" "## The kit's Liberty against our characterisation" ""
lappend L "Our benches (\`char/char.tcl -kit\`, the same code that characterises our" \
    "cells) on Magic's extraction of the kit's layout, with its parasitic" \
    "capacitance, at [join $cnames { and }]; the kit's figures are its" \
    "\`sg13g2_stdcell_<corner>.lib\`. Each figure is (ours - kit) / |kit|, in %," \
    "at every index point both tables have (\`char/kit_compare.tcl\`). Where the" \
    "methods differ, by design:" ""
lappend L "- inputs are driven by a kit inverter tuned to the index slew (20-80 %)," \
    "  delays 50 % to 50 %, as the kit's tables state;" \
    "- internal power: the energy the cell's supply delivers over the edge" \
    "  less C*V^2 of a rising output; ours puts a flip-flop's on its Q" \
    "  output, so the kit's Q and Q_N entries of one edge are added;" \
    "- setup and hold: bisected to 1 ps on a 10 % CLK->Q push-out, and" \
    "  raised by a guard band where the constraint bends between index points;" \
    "- input capacitance: the charge an ideal 30 ps ramp delivers into the" \
    "  pin over 1 ns, over the swing;" \
    "- leakage: per input state both list; a clear or preset pin is held" \
    "  inactive, so the kit's states with it active are not compared." ""
lappend L "### Summary" ""
lappend L "Per kit cell, corner and entry type: points compared, the mean and mean" \
    "absolute difference in %, the worst point, and the largest difference in" \
    "the entry's own unit (for figures near zero, where % says little)." ""
lappend L [table_row {"Kit cell" Corner Entries Points "Mean %" "Mean abs %" "Worst %" "Worst at" "Largest difference"}]
lappend L [table_row [lrepeat 9 ---]]
foreach k $kitcells {
    foreach corner $corners {
        set rows [compare_rows $k $corner]
        foreach type $types {
            set tr [lmap r $rows { expr {[dict get $r type] eq $type ? $r : [continue]} }]
            if {![llength $tr]} continue
            lappend L [table_row [concat [list "`$k`" $corner] [summary $type $tr]]]
        }
    }
}

# point by point: a grid per 2-D entry, a row per 1-D entry, one table of
# the single figures; the axes of a type's tables
proc axes {type} {
    expr {$type in {setup hold} ? {{data slew (ns)} {clock slew (ns)}} : {{input slew (ns)} {load (pF)}}}
}
proc grid {type rows} {
    set i1 {}; set i2 {}
    foreach r $rows {
        if {[dict get $r index_1] ni $i1} { lappend i1 [dict get $r index_1] }
        if {[dict get $r index_2] ni $i2} { lappend i2 [dict get $r index_2] }
        set v([dict get $r index_1],[dict get $r index_2]) [dict get $r pct]
    }
    set out {}
    if {$i2 eq "-"} {
        lappend out [table_row [concat [list [lindex [axes $type] 0]] $i1]] [table_row [lrepeat [expr {[llength $i1] + 1}] ---]]
        lappend out [table_row [concat [list "%"] [lmap x $i1 { set v($x,-) }]]]
        return $out
    }
    lappend out [table_row [concat [list [join [axes $type] " / "]] $i2]] [table_row [lrepeat [expr {[llength $i2] + 1}] ---]]
    foreach x $i1 {
        lappend out [table_row [concat [list $x] [lmap y $i2 { if {[info exists v($x,$y)]} { set v($x,$y) } else { list } }]]]
    }
    return $out
}
foreach k $kitcells {
    foreach corner $corners {
        set rows [compare_rows $k $corner]
        lappend L "" "### `$k`, $corner" ""
        set entries {}
        foreach r $rows {
            if {[dict get $r type] eq "kit_only"} continue
            dict lappend entries [dict get $r entry] $r
        }
        set single {}
        dict for {e rs} $entries {
            if {[llength $rs] == 1 && [dict get [lindex $rs 0] index_1] eq "-"} { lappend single [lindex $rs 0]; continue }
            set r0 [lindex $rs 0]
            lappend L "[dict get $r0 type], $e, %:" ""
            lappend L {*}[grid [dict get $r0 type] $rs] ""
            if {[dict get $r0 type] eq "power" && [dict get $r0 index_2] ne "-"} {
                lappend L "kit - ours against the load: [sig [load_slope $rs]] pJ per pF (a fit over every" \
                    "point; V^2 at this corner is [sig [expr {[dict get [bench::corner $corner] vdd] ** 2}]] V^2: a slope of V^2 means the" \
                    "kit's entry holds the load's C*V^2, which ours leaves out)." ""
            }
        }
        if {[llength $single]} {
            lappend L [table_row {Type Entry Kit Ours %}] [table_row [lrepeat 5 ---]]
            foreach r $single {
                lappend L [table_row [lmap h {type entry kit ours pct} { dict get $r $h }]]
            }
        }
    }
}
lappend L "" "### What the kit lists and our benches do not measure" ""
foreach k $kitcells {
    set only [lsort -unique [lmap r [compare_rows $k [lindex $corners 0]] {
        expr {[dict get $r type] eq "kit_only" ? [dict get $r entry] : [continue]}
    }]]
    lappend L "- \`$k\`: [expr {[llength $only] ? [join [lmap e $only { format "`%s`" $e }] {; }] : "nothing"}]"
}

file mkdir [file dirname $out]
set fh [open $out.tmp w]
fconfigure $fh -encoding utf-8 -translation lf
puts $fh [join $L \n]
close $fh
file rename -force $out.tmp $out
