# Every figure of a cell's datasheet against what it claims to be, and
# the cell's rows of unmet.tsv that state a measured value, likewise.
#
#   tclsh tests/datasheet_agree.tcl -celldir CELLDIR -cell CELL
#       -page PAGE.md ... -corner "NAME lib=LIB kitlib=KITLIB ?bench=FIG.tsv? ?kitbench=FIG.tsv?" ...
#       ?-unmet UNMET.tsv?
#
# The page's table "Figures beside KIT" and "Other measured figures"; each
# row's label names its figure, read against the cell's declaration (its
# pins, its ff, complement and compare map); a label this judge does not
# know fails. Per corner the page must have a column, and each figure's
# source is:
#   ours, a Liberty entry (area, leakage = cell_leakage_power, an input
#     capacitance, FROM->TO delays: cell_rise/cell_fall read at the
#     page's stated slew and load, bilinearly): LIB, the corner's built
#     Liberty (tests/liberty_agree.tcl judges it against its own
#     re-measurement)
#   ours, not a Liberty entry (a flip-flop's setup, hold, setup + hold,
#     energy per cycle toggling and holding): bench, the corner's table of
#     tests/remeasure_figures.tcl, measured at the point the page states
#   "KIT (Liberty)": KITLIB, the kit's Liberty, read here: area,
#     cell_leakage_power, the mapped pin's capacitance, the mapped arc's
#     cell_rise/cell_fall; a flip-flop's setup and hold the larger of the
#     mapped next_state pin's rise and fall constraint, its energy per
#     cycle from internal power with clear and preset inactive (toggling:
#     the mean of rise_power and fall_power of every output's clock arc at
#     the energy load, plus the clock pin's rise_power with the data unlike
#     the state and fall_power with it equal, plus C * V^2 / 2 per output;
#     holding: the clock pin's rise_power and fall_power with the data
#     equal to the state)
#   "KIT (our bench)": kitbench, tests/remeasure_figures.tcl -kit on the
#     kit's netlist, in the kit's pin names; its area the kit Liberty's
# Limits:
#   a value read from a Liberty: the page's number is that value rounded:
#     within 0.6 of a unit in its last printed digit (of an integer: its
#     last non-zero digit, at most the third; 0 is exact), which allows
#     one finer rounding on the way (a figures file's) and nothing more
#   a measured value: within, beyond half a unit in the last printed
#     digit, what two independent benches give apart (this bench and
#     char/'s, measured at every corner; README): a time 3 ps; an energy
#     3 %; the kit bench's delays, capacitances and leakage 1 %
# The page's stated conditions must be the point the bench measured at,
# and its corner lines the corners of mk/corners.mk.
# unmet.tsv: a row "CELL FIGURE ..." whose measured column holds numbers
# ("0.104 pJ typ", "124 ps typ, 127 ps slow", "15.3 fF typ", "70.76 um2")
# is judged as the page's figure of that corner (no corner: every one
# given must agree): FIGURE "area", "leakage CORNER", "energy per cycle"
# (toggling), "energy per cycle, holding", "setup", "hold", "setup + hold
# window", "PIN pin capacitance" or "PIN input capacitance"; and
# "FROM->TO delay CORNER" rows of tests/targets.tcl ("worst cell_rise (X
# ns, Y pF): A against B ns"): A against the Liberty's table at that
# point, B against the kit Liberty's. A row of another figure with
# numbers is listed as not judged here.
# Exit 0: every figure agrees; 1: one does not (a line DISAGREE each);
# 2: the check could not be made (a file missing or malformed: FILE:LINE).

source [file join [file dirname [info script]] .. char liberty_read.tcl]
source [file join [file dirname [info script]] md_tables.tcl]
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl

proc stop {msg} { puts stderr "error: $msg"; exit 2 }
proc slurp {f} {
    if {[catch {open $f} fh]} { stop "$f: cannot read" }
    fconfigure $fh -encoding utf-8
    set t [read $fh]; close $fh; return $t
}
# the larger of a constraint's RISE and FALL values (the kit Liberty's
# setup or hold of a page)
proc larger_edge {rise fall} { expr {max($rise, $fall)} }

# any error of this script: the check could not be made
if {[catch {

# --- limits (README, tests/cases/datasheet_agree/)
set lim_lib 0.6
set lim_bench {time 0.003 energy 0.03}
set lim_kitbench {time 0.01 cap 0.01 leakage 0.01}

# --- arguments
set pages {}; set corners {}; set unmet ""
foreach {k v} $argv {
    switch -- $k {
        -celldir { set celldir $v }
        -cell { set cell $v }
        -page { lappend pages $v }
        -unmet { set unmet $v }
        -corner {
            set name [lindex $v 0]
            set c [dict create name $name]
            foreach kv [lrange $v 1 end] {
                if {![regexp {^(lib|kitlib|bench|kitbench)=(.+)$} $kv -> key path]} { stop "-corner '$v': '$kv' is not lib=, kitlib=, bench= or kitbench=" }
                dict set c $key $path
            }
            foreach key {lib kitlib} { if {![dict exists $c $key]} { stop "-corner '$v': no $key=" } }
            dict set corners $name $c
        }
        default { stop "unknown option $k" }
    }
}
if {![info exists celldir] || ![info exists cell] || ![llength $pages] || ![dict size $corners]} {
    stop "usage: tclsh tests/datasheet_agree.tcl -celldir CELLDIR -cell CELL -page PAGE.md... -corner \"NAME lib=LIB kitlib=KITLIB ?bench=TSV? ?kitbench=TSV?\"... ?-unmet UNMET.tsv?"
}
if {[catch {decl::load $celldir $cell} d]} { stop $d }
lassign [dict get $d compare] kit map
set ins [decl::inputs $d]; set outs [decl::outputs $d]
set isff [expr {[dict get $d kind] eq "flipflop"}]
if {$isff} {
    set ffd [dict get $d ff]
    set clk [dict get $ffd clocked_on]
    set dpin [dict get $ffd next_state]
    set datap [list $dpin]
    if {[dict exists $d complement]} { dict for {a b} [dict get $d complement] { if {$b eq $dpin} { lappend datap $a } } }
    set q ""
    foreach o $outs { if {[string trim [dict get $d function $o]] eq [lindex $ffd 0]} { set q $o; break } }
    if {$q eq ""} { stop "[dict get $d src]: no output's function is the state [lindex $ffd 0]" }
}
proc kitpin {p} {
    global map kit
    if {![dict exists $map $p]} { return "" }
    dict get $map $p
}
# pin P of the column being judged: ours, or the kit's through the map
set mapped 0
proc pin {p} { expr {$::mapped ? [kitpin $p] : $p} }

# --- the corners of mk/corners.mk
set cfile [file join [file dirname [info script]] .. mk corners.mk]
set ck {}
foreach l [split [slurp $cfile] \n] {
    if {[regexp {^corner_(\w+)\.(\w+)\s*:=\s*(\S+)} $l -> key cn v]} { dict set ck $cn $key $v }
}

# --- a figures table (name value unit)
proc read_table {f} {
    set out {}; set n 0
    foreach l [split [string trimright [slurp $f] \n] \n] {
        incr n
        set w [split $l \t]
        if {$n == 1} {
            if {$w ne {name value unit}} { stop "$f:1: not a table name<TAB>value<TAB>unit" }
            continue
        }
        if {[llength $w] != 3 || ![string is double -strict [lindex $w 1]]} { stop "$f:$n: want name<TAB>number<TAB>unit: $l" }
        dict set out [lindex $w 0] [lrange $w 1 2]
    }
    return $out
}

# --- Liberty
set libs {}; set tpls {}
proc lib_cell {f name} {
    global libs
    if {![dict exists $libs $f $name]} {
        if {![file readable $f]} { stop "$f: cannot read" }
        set head [slurp $f]
        if {[catch {liberty::parse [liberty::cell_text $f $name] $f} g]} { stop $g }
        if {![regexp -indices {\n\s*cell\s*\(} $head at]} { stop "$f: no cell" }
        if {[catch {liberty::parse "[string range $head 0 [lindex $at 0]]\n\}" $f} h]} { stop $h }
        # units: time in ns, capacitance in pF, leakage in pW, energy in pJ
        set u {}
        foreach {attr table key} {time_unit {1ps 1e-3 1ns 1 1us 1e3} ns leakage_power_unit {1nw 1e3 1pw 1 1uw 1e6 1mw 1e9} pW voltage_unit {1mv 1e-3 1v 1} V} {
            set a [string tolower [string map {" " "" \" ""} [liberty::attr $h $attr]]]
            if {![dict exists $table $a]} { stop "$f: $attr '$a' not known here" }
            dict set u $key [dict get $table $a]
        }
        set cl [string tolower [join [liberty::attr $h capacitive_load_unit] ""]]
        if {![regexp {^([0-9.]+),?(ff|pf)$} [string map {" " ""} $cl] -> x cu]} { stop "$f: capacitive_load_unit '$cl' not known here" }
        dict set u pF [expr {$x * ($cu eq "ff" ? 1e-3 : 1)}]
        dict set u pJ [expr {[dict get $u pF] * [dict get $u V] ** 2}]
        # area: square microns by the Liberty's convention
        dict set u um2 1
        dict set libs $f $name [list $g $u]
        foreach t [concat [liberty::groups $h lu_table_template] [liberty::groups $h power_lut_template]] {
            lassign [liberty::table $t] i1 i2
            dict set ::tpls $f [lindex $t 1 0] [list $i1 $i2]
        }
    }
    dict get $libs $f $name
}
# a number or "" (the group or attribute missing)
proc lib_attr {f name attr unit} {
    lassign [lib_cell $f $name] g u
    set v [liberty::attr $g $attr]
    if {![string is double -strict $v]} { return "" }
    expr {$v * [dict get $u $unit]}
}
proc lib_pin {f name pin} {
    lassign [lib_cell $f $name] g u
    liberty::group $g pin $pin
}
proc lib_cap {f name pin} {
    lassign [lib_cell $f $name] g u
    set p [lib_pin $f $name $pin]
    if {$p eq ""} { return "" }
    set v [liberty::attr $p capacitance]
    if {![string is double -strict $v]} { return "" }
    expr {$v * [dict get $u pF]}
}
# the one timing group of PIN to RELATED whose timing_type is one of TYPES
proc lib_timing {f name pin related types} {
    set p [lib_pin $f $name $pin]
    if {$p eq ""} { return "" }
    set hit {}
    foreach t [liberty::groups $p timing] {
        if {[liberty::attr $t related_pin] eq $related && [liberty::attr $t timing_type combinational] in $types} { lappend hit $t }
    }
    if {[llength $hit] != 1} { return "" }
    lindex $hit 0
}
# table group TG at X (index_1) and Y (index_2): bilinear between the
# index points around them; the point must lie within the index
proc at {f tg x {y ""}} {
    global tpls
    lassign [liberty::table $tg] i1 i2 rows
    # a table without its own index takes its template's
    set tn [lindex $tg 1 0]
    if {![llength $i1] && [dict exists $tpls $f $tn]} { lassign [dict get $tpls $f $tn] i1 i2 }
    if {![llength $i1]} { return [lindex $rows 0 0] }
    set out {}
    foreach idx [list $i1 $i2] v [list $x $y] {
        if {![llength $idx]} break
        if {$v < [lindex $idx 0] - 1e-9 || $v > [lindex $idx end] + 1e-9} { return "" }
        set i 0
        while {$i < [llength $idx] - 2 && $v > [lindex $idx $i+1]} { incr i }
        lappend out $i [expr {($v - [lindex $idx $i]) / double([lindex $idx $i+1] - [lindex $idx $i])}]
    }
    lassign $out i fi j fj
    if {![llength $i2]} {
        set r [lindex $rows 0]
        return [expr {(1 - $fi) * [lindex $r $i] + $fi * [lindex $r $i+1]}]
    }
    set a [lindex $rows $i]; set b [lindex $rows $i+1]
    expr {(1 - $fi) * ((1 - $fj) * [lindex $a $j] + $fj * [lindex $a $j+1]) + $fi * ((1 - $fj) * [lindex $b $j] + $fj * [lindex $b $j+1])}
}
proc lib_table_at {f name tg tab unit x {y ""}} {
    lassign [lib_cell $f $name] g u
    set t [liberty::groups $tg $tab]
    if {[llength $t] != 1} { return "" }
    set v [at $f [lindex $t 0] $x $y]
    if {$v eq ""} { return "" }
    expr {$v * [dict get $u $unit]}
}
# cell_rise|cell_fall of the arc FROM -> TO at SLEW, LOAD
proc lib_delay {f name from to e slew load} {
    set t [lib_timing $f $name $to $from {combinational rising_edge falling_edge}]
    if {$t eq ""} { return "" }
    lib_table_at $f $name $t cell_$e ns $slew $load
}
# setup or hold of a flip-flop's data pin: the larger of its two edges
proc lib_cons {f name pin clock kind slew} {
    set t [lib_timing $f $name $pin $clock ${kind}_rising]
    if {$t eq ""} { return "" }
    set vs {}
    foreach e {rise fall} {
        set v [lib_table_at $f $name $t ${e}_constraint ns $slew $slew]
        if {$v eq ""} { return "" }
        lappend vs $v
    }
    larger_edge {*}$vs
}
# a flip-flop's energy per clock cycle from the kit's internal power
# (header), toggling (MOVE 1) or holding; CLOCK and DATA kit pins, the
# output whose function is the state is STATEPIN
proc lib_energy {f name clock data statepin slew load vdd move} {
    lassign [lib_cell $f $name] g u
    set ffs [liberty::groups $g ff]
    if {[llength $ffs] != 1} { return "" }
    set ff [lindex $ffs 0]
    lassign [lindex $ff 1] iq iqn
    # clear and preset held inactive: the first assignment of their pins
    # (counting up) under which both are false
    set fs [lmap k {clear preset} { expr {[liberty::attr $ff $k] ne "" ? [liberty::attr $ff $k] : [continue]} }]
    set held {}
    if {[llength $fs]} {
        set ps [decl::support [join $fs " "]]
        set held ""
        for {set n 0} {$n < (1 << [llength $ps])} {incr n} {
            set v {}; set b [llength $ps]
            foreach p $ps { dict set v $p [expr {($n >> [incr b -1]) & 1}] }
            set any 0
            foreach e $fs { set any [expr {$any || [decl::eval_fn $e $v]}] }
            if {!$any} { set held $v; break }
        }
        if {$held eq ""} { return "" }
    }
    set arcs 0.0; set nout 0
    set levels {}
    foreach pg [liberty::groups $g pin] {
        set fn [string trim [liberty::attr $pg function]]
        if {$fn ne $iq && $fn ne $iqn} continue
        lappend levels [lindex $pg 1 0] [expr {$fn eq $iq}]
        set ig [lmap i [liberty::groups $pg internal_power] { expr {[liberty::attr $i related_pin] eq $clock ? $i : [continue]} }]
        if {[llength $ig] != 1} { return "" }
        set s 0.0
        foreach e {rise fall} {
            set t [liberty::groups [lindex $ig 0] ${e}_power]
            if {[llength $t] != 1} { return "" }
            set s [expr {$s + [at $f [lindex $t 0] $slew $load]}]
        }
        set arcs [expr {$arcs + $s / 2}]
        incr nout
    }
    if {![dict exists $levels $statepin]} { return "" }
    # the clock pin's power per class: data equal to the state (same) or not
    set cp [lib_pin $f $name $clock]
    foreach k {same diff} { foreach e {rise fall} { set sum($k,$e) 0.0; set cnt($k,$e) 0 } }
    # each state's groups: those whose "when" holds in it, else those
    # without a "when" (Liberty's default)
    set igs [liberty::groups $cp internal_power]
    foreach dv {0 1} {
        foreach qv {0 1} {
            set a $held
            dict set a $data $dv
            dict for {o l} $levels { dict set a $o [expr {$l ? $qv : !$qv}] }
            set hit {}; set dflt {}
            foreach ig $igs {
                set when [liberty::attr $ig when]
                if {$when eq ""} { lappend dflt $ig; continue }
                set ok 1
                foreach p [decl::support $when] { if {![dict exists $a $p]} { set ok 0 } }
                if {$ok && [decl::eval_fn $when $a]} { lappend hit $ig }
            }
            if {![llength $hit]} { set hit $dflt }
            set k [expr {$dv == $qv ? "same" : "diff"}]
            foreach ig $hit {
                foreach e {rise fall} {
                    set t [liberty::groups $ig ${e}_power]
                    if {[llength $t] != 1} continue
                    set sum($k,$e) [expr {$sum($k,$e) + [at $f [lindex $t 0] $slew]}]
                    incr cnt($k,$e)
                }
            }
        }
    }
    foreach k {same,rise same,fall diff,rise} { if {!$cnt($k)} { return "" } }
    set fall [expr {$sum(same,fall) / $cnt(same,fall)}]
    if {$move} {
        set e [expr {$arcs + $sum(diff,rise) / $cnt(diff,rise) + $fall + $nout * $load * $vdd * $vdd / 2 / [dict get $u pJ]}]
    } else {
        set e [expr {$sum(same,rise) / $cnt(same,rise) + $fall}]
    }
    expr {$e * [dict get $u pJ]}
}

# --- numbers as printed: the unit of the last digit
proc ulp {s} {
    set s [string trim $s]
    if {[regexp {^[-+]?[0-9]*\.([0-9]+)$} $s -> frac]} { return [expr {10.0 ** -[string length $frac]}] }
    # an integer: its trailing zeros are not significant, nor digits past
    # the third (numbers carry three significant digits at least)
    if {[regexp {^[-+]?([0-9]*[1-9])(0*)$} $s -> digits zeros]} {
        return [expr {10.0 ** min([string length $zeros], max(0, [string length $digits$zeros] - 3))}]
    }
    return 0.0
}

# --- the figure a label names, a list: area, leakage, {cap PIN},
# {arc FROM TO rise|fall} (the output's edge), setup, hold, window,
# energy, energy_idle; "" for a label that names none
proc figure_of {label} {
    global ins outs isff clk q datap
    if {$label eq "area"} { return area }
    if {$label eq "leakage"} { return leakage }
    if {[regexp {^(\S+) input capacitance$} $label -> p] && $p in $ins} { return [list cap $p] }
    if {[regexp {^(\S+)->(\S+), (\S+) (rising|falling)$} $label -> a b c e] && $b eq $c && $b in $outs && $a in $ins} {
        # a flip-flop's clock arc: of the output of its state
        if {$isff && $a eq $clk && $b ne $q} { return "" }
        return [list arc $a $b [expr {$e eq "rising" ? "rise" : "fall"}]]
    }
    if {!$isff} { return "" }
    foreach kind {setup hold} {
        if {$label eq "$kind ([join $datap /] to $clk)"} { return $kind }
    }
    if {$label eq "setup + hold"} { return window }
    if {$label eq "energy per $clk cycle, $q toggling"} { return energy }
    if {$label eq "energy per $clk cycle, $q holding"} { return energy_idle }
    return ""
}

# The value a figure KEY should have in column SOURCE (ours, kitlib,
# kitbench) at corner C with the page's point PT (slew load energy_load):
# {value unit kind} (kind lib or a limit of the bench), or an error text
# "!..." when the source has none
proc expected {key source c pt} {
    global cell kit isff clk q dpin ck
    set name [dict get $c name]
    set slew [dict get $pt slew]; set load [dict get $pt load]
    set lib [expr {$source eq "ours" ? [dict get $c lib] : [dict get $c kitlib]}]
    set lname [expr {$source eq "ours" ? $cell : $kit}]
    set bench [expr {$source eq "ours" ? "bench" : "kitbench"}]
    set ::mapped [expr {$source ne "ours"}]
    if {$key eq "area"} {
        set v [lib_attr $lib $lname area um2]
        if {$v eq ""} { return "!$lib: $lname has no area" }
        return [list $v um2 lib]
    }
    if {$source eq "kitbench" || ($source eq "ours" && $key in {setup hold window energy energy_idle})} {
        if {![dict exists $c $bench]} { return "!no $bench= table for corner $name" }
        set t [dict get $c ${bench}_figs]
        # the bench's figure names: the page's; the kit bench's in the
        # kit's pins, an arc FROM_TO_EDGE
        switch [lindex $key 0] {
            cap { set k cap_[pin [lindex $key 1]] }
            arc { set k [pin [lindex $key 1]]_[pin [lindex $key 2]]_[lindex $key 3] }
            default { set k $key }
        }
        if {![dict exists $t $k]} { return "![dict get $c $bench]: no figure $k" }
        lassign [dict get $t $k] v u
        set kind [expr {$source eq "ours" ? ($u eq "ns" ? "time" : "energy") : ($u eq "ns" ? "time" : ($u eq "pF" ? "cap" : "leakage"))}]
        return [list $v $u $kind]
    }
    switch -- [lindex $key 0] {
        leakage {
            set v [lib_attr $lib $lname cell_leakage_power pW]
            if {$v eq ""} { return "!$lib: $lname has no cell_leakage_power" }
            return [list $v pW lib]
        }
        cap {
            set p [pin [lindex $key 1]]
            set v [lib_cap $lib $lname $p]
            if {$v eq ""} { return "!$lib: $lname has no capacitance of pin '$p'" }
            return [list $v pF lib]
        }
        setup - hold {
            set v [lib_cons $lib $lname [pin $dpin] [pin $clk] $key $slew]
            if {$v eq ""} { return "!$lib: $lname has no ${key}_rising of [pin $dpin] readable at $slew ns" }
            return [list $v ns lib]
        }
        window {
            set s [lib_cons $lib $lname [pin $dpin] [pin $clk] setup $slew]
            set h [lib_cons $lib $lname [pin $dpin] [pin $clk] hold $slew]
            if {$s eq "" || $h eq ""} { return "!$lib: $lname has no setup and hold of [pin $dpin] readable at $slew ns" }
            return [list [expr {$s + $h}] ns lib]
        }
        energy - energy_idle {
            set vdd [dict get $ck $name vdd]
            set v [lib_energy $lib $lname [pin $clk] [pin $dpin] [pin $q] $slew [dict get $pt energy_load] $vdd [expr {$key eq "energy"}]]
            if {$v eq ""} { return "!$lib: $lname: no energy per cycle from its internal power" }
            return [list $v pJ lib]
        }
        arc {
            lassign $key - a b e
            set v [lib_delay $lib $lname [pin $a] [pin $b] $e $slew $load]
            if {$v eq ""} { return "!$lib: $lname has no arc [pin $a]->[pin $b] readable at $slew ns, $load pF" }
            return [list $v ns lib]
        }
    }
    return "!no source for $key"
}

# the limit (in the source's unit) of a printed number S, SCALE times
# that unit, against value V of limit kind KIND
proc limit {s scale v kind source} {
    global lim_lib lim_bench lim_kitbench
    set u [expr {[ulp $s] * $scale}]
    if {$kind eq "lib"} { return [expr {$lim_lib * $u}] }
    set l [dict get [expr {$source eq "kitbench" ? $lim_kitbench : $lim_bench}] $kind]
    expr {0.5 * $u + ($kind eq "time" && $source ne "kitbench" ? $l : $l * abs($v))}
}
proc limit_text {kind source} {
    global lim_lib lim_bench lim_kitbench
    if {$kind eq "lib"} { return "$lim_lib of its last digit" }
    set l [dict get [expr {$source eq "kitbench" ? $lim_kitbench : $lim_bench}] $kind]
    if {$kind eq "time" && $source ne "kitbench"} { return "[expr {$l * 1000}] ps + half its last digit" }
    return "[expr {$l * 100}] % + half its last digit"
}

set bad 0; set judged 0
proc disagree {msg} { global bad; incr bad; puts "DISAGREE $msg" }
# judge printed S (unit U) against KEY of SOURCE at corner C
proc judge {where label s u key source c pt} {
    compare $where $label $s $u [expected $key $source $c $pt] $source
}
# judge printed S (unit U) against E, expected's answer
proc compare {where label s u e source} {
    global judged
    incr judged
    if {[string index $e 0] eq "!"} { disagree "$where: $label: [string range $e 1 end]"; return }
    lassign $e v vu kind
    set scale [dict create pF {pF 1 fF 1e-3} ns {ns 1 ps 1e-3} pJ {pJ 1 fJ 1e-3} pW {pW 1 nW 1e3 uW 1e6} um2 {um2 1 um² 1}]
    if {![dict exists $scale $vu $u]} { disagree "$where: $label: unit $u, the source's is $vu"; return }
    set x [expr {$s * [dict get $scale $vu $u]}]
    set lim [limit $s [dict get $scale $vu $u] $v $kind $source]
    set src [expr {$source eq "ours" ? ($kind eq "lib" ? "Liberty" : "bench") : ($kind eq "lib" ? "kit Liberty" : "kit bench")}]
    set line [format "%s: %s: %s %s, %s %.6g %s, off %.3g (limit %.3g: %s)" $where $label $s $u $src $v $vu [expr {$x - $v}] $lim [limit_text $kind $source]]
    if {abs($x - $v) > $lim * (1 + 1e-9)} { disagree $line } else { puts "agree    $line" }
}

# --- the bench tables
dict for {name c} $corners {
    foreach b {bench kitbench} {
        if {[dict exists $c $b]} { dict set corners $name ${b}_figs [read_table [dict get $c $b]] }
    }
    if {![dict exists $ck $name]} { stop "$cfile: no corner '$name'" }
}

# --- each page
foreach page $pages {
    set lines [split [slurp $page] \n]
    # tables: first line number, head, rows {n cells}
    set tables [md::tables $lines]
    proc table_after {pat} {
        upvar lines lines tables tables
        set i [lsearch -glob $lines $pat]
        if {$i < 0} { return "" }
        foreach t $tables { if {[lindex $t 0] > $i + 1} { return $t } }
        return ""
    }
    set main [table_after "## Figures beside $kit"]
    if {$main eq ""} { disagree "$page: no table 'Figures beside $kit'"; continue }
    # the stated conditions of each corner
    set pts {}
    foreach l $lines {
        if {![regexp {^- (\w+): (\S+), (\S+) C, (.*)$} $l -> cn mos temp rest]} continue
        if {![dict exists $ck $cn]} continue
        if {$mos ne [dict get $ck $cn mos] || $temp != [dict get $ck $cn temp]} { disagree "$page: corner $cn is stated as $mos, $temp C; mk/corners.mk has [dict get $ck $cn mos], [dict get $ck $cn temp] C" }
        lassign [split $rest ";"] sup cond
        foreach {- p v} [regexp -all -inline {(\w+) ([0-9.]+) V} $sup] {
            set k [string tolower $p]
            if {![dict exists $ck $cn $k] || $v != [dict get $ck $cn $k]} { disagree "$page: corner $cn states $p $v V; mk/corners.mk has '[expr {[dict exists $ck $cn $k] ? [dict get $ck $cn $k] : "none"}]'" }
        }
        set pt {}
        foreach part [split $cond ,] {
            set part [string trim $part]
            if {[regexp {^(?:\S+ )?slew ([0-9.eE+-]+) ns$} $part -> v]} { dict set pt slew $v }
            if {[regexp {^output load ([0-9.eE+-]+) pF$} $part -> v]} { dict set pt load $v }
            if {[regexp {^output load of the energy figures ([0-9.eE+-]+) pF$} $part -> v]} { dict set pt energy_load $v }
        }
        dict set pts $cn $pt
    }
    if {![info exists firstpts]} { set firstpts $pts }
    # columns
    set head [lindex $main 1]
    set cols {}
    for {set i 1} {$i < [llength $head] - 1} {incr i} {
        set h [lindex $head $i]
        if {[regexp "^(\\w+) [string map {. \\.} $cell]\$" $h -> cn]} { lappend cols $i [list $cn ours]
        } elseif {[regexp "^(\\w+) [string map {. \\.} $kit] \\(Liberty\\)\$" $h -> cn]} { lappend cols $i [list $cn kitlib]
        } elseif {[regexp "^(\\w+) [string map {. \\.} $kit] \\(our bench\\)\$" $h -> cn]} { lappend cols $i [list $cn kitbench]
        } else { disagree "$page:[lindex $main 0]: column '$h' is no column this judge knows" }
    }
    dict for {cn c} $corners {
        foreach s {ours kitlib} {
            if {[list $cn $s] ni [dict values $cols]} { disagree "$page:[lindex $main 0]: no column of corner $cn ([expr {$s eq "ours" ? $cell : "$kit (Liberty)"}])" }
        }
        if {[dict exists $c kitbench] && [list $cn kitbench] ni [dict values $cols]} { disagree "$page:[lindex $main 0]: no column '$cn $kit (our bench)'" }
    }
    foreach {i col} $cols {
        lassign $col cn s
        if {![dict exists $corners $cn]} { disagree "$page: a column of corner $cn, which this check was not given"; continue }
        if {$s eq "kitbench" && ![dict exists $corners $cn kitbench]} { disagree "$page: column '$cn $kit (our bench)' but no kitbench= table for $cn"; continue }
        if {![dict exists $pts $cn]} { disagree "$page: no line stating corner $cn's conditions"; continue }
        set pt [dict get $pts $cn]
        foreach k {slew load} { if {![dict exists $pt $k]} { disagree "$page: corner $cn states no $k"; continue } }
        if {$isff && ![dict exists $pt energy_load]} { disagree "$page: corner $cn states no load of the energy figures" }
        # the bench measured at the stated point
        foreach b {bench kitbench} {
            if {![dict exists $corners $cn ${b}_figs] || ($b eq "bench" && $s ne "ours") || ($b eq "kitbench" && $s ne "kitbench")} continue
            set t [dict get $corners $cn ${b}_figs]
            foreach {pk tk} {slew clk_slew slew slew load load energy_load energy_load} {
                if {![dict exists $t $tk] || ![dict exists $pt $pk]} continue
                set v [lindex [dict get $t $tk] 0]
                if {abs($v - [dict get $pt $pk]) > 1e-6 * abs($v)} {
                    disagree "$page: corner $cn states $pk [dict get $pt $pk], [dict get $corners $cn $b] was measured at $v"
                }
            }
        }
    }
    # rows: the main table's and the other figures'
    set rows {}
    foreach r [lindex $main 2] { lappend rows [list {*}$r $cols] }
    set other [table_after "Other measured figures of $cell:"]
    if {$other ne ""} {
        set ocols {}
        set oh [lindex $other 1]
        for {set i 1} {$i < [llength $oh] - 1} {incr i} { lappend ocols $i [list [lindex $oh $i] ours] }
        foreach r [lindex $other 2] { lappend rows [list {*}$r $ocols] }
    }
    foreach r $rows {
        lassign $r n cs cc
        set label [lindex $cs 0]; set u [lindex $cs end]
        set u [string map {um² um2} $u]
        set key [figure_of $label]
        if {$key eq ""} { disagree "$page:$n: '$label': a figure this judge does not know"; continue }
        foreach {i col} $cc {
            lassign $col cn s
            if {![dict exists $corners $cn] || ![dict exists $pts $cn]} continue
            if {$s eq "kitbench" && ![dict exists $corners $cn kitbench]} continue
            set txt [lindex $cs $i]
            if {$txt eq "not measured"} { disagree "$page:$n: '$label' $cn: not measured"; continue }
            if {![string is double -strict $txt]} { disagree "$page:$n: '$label' $cn: '$txt' is not a number"; continue }
            judge "$page:$n [format %-9s "$cn [dict get {ours ours kitlib kit/lib kitbench kit/bench} $s]"]" $label $txt $u $key $s [dict get $corners $cn] [dict get $pts $cn]
        }
    }
}

# --- unmet.tsv
if {$unmet ne ""} {
    set n 0
    # the point of the rows: the page's (every page was checked against it)
    foreach l [split [slurp $unmet] \n] {
        incr n
        set f [split $l \t]
        if {$n == 1 || [llength $f] != 4} continue
        lassign $f figure target measured
        if {![string match "$cell *" $figure]} continue
        set what [string range $figure [string length $cell]+1 end]
        # a delay row of tests/targets.tcl: the worst table point, ours
        # against the kit cell's, both read from the Liberty files
        if {[regexp {^(\S+)->(\S+) delay (\w+)$} $what -> from to cn]} {
            set num {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
            if {![regexp "^worst (cell_rise|cell_fall) \\(($num) ns, ($num) pF\\): ($num) against ($num) ns\$" $measured -> tab x y a b]} {
                if {[regexp {[0-9]} $measured]} { puts "not judged here: $unmet:$n: $figure: $measured" }
                continue
            }
            if {![dict exists $corners $cn]} { disagree "$unmet:$n: $figure: corner '$cn' was not given to this check"; continue }
            set e [string range $tab 5 end]
            foreach s {ours kitlib} v [list $a $b] {
                set ::mapped [expr {$s ne "ours"}]
                set lib [dict get $corners $cn [expr {$s eq "ours" ? "lib" : "kitlib"}]]
                set lname [expr {$s eq "ours" ? $cell : $kit}]
                set r [lib_delay $lib $lname [pin $from] [pin $to] $e $x $y]
                set r [expr {$r eq "" ? "!$lib: $lname has no arc [pin $from]->[pin $to] readable at $x ns, $y pF" : [list $r ns lib]}]
                compare "$unmet:$n $cn" "$figure, $tab at $x ns, $y pF" $v ns $r $s
            }
            continue
        }
        set cw [join [dict keys $ck] |]
        set nums [regexp -all -inline "\[-+\]?\[0-9\]*\\.?\[0-9\]+(?:\[eE\]\[-+\]?\[0-9\]+)?\\s+(?:ns|ps|pF|fF|pJ|fJ|pW|nW|uW|um2)(?:\\s+(?:$cw)\\M)?" $measured]
        if {![llength $nums]} continue
        set corner ""
        set key ""
        switch -regexp -matchvar mv -- $what {
            {^area$} { set key area }
            {^leakage (\w+)$} { set key leakage; set corner [lindex $mv 1] }
            {^energy per cycle$} { set key energy }
            {^energy per cycle, holding$} { set key energy_idle }
            {^setup$} { set key setup }
            {^hold$} { set key hold }
            {^setup \+ hold window$} { set key window }
            {^(\S+) (?:pin|input) capacitance$} { if {[lindex $mv 1] in $ins} { set key [list cap [lindex $mv 1]] } }
        }
        if {$key eq "" || ($key in {setup hold window energy energy_idle} && !$isff)} {
            puts "not judged here: $unmet:$n: $figure: $measured"
            continue
        }
        foreach m $nums {
            lassign $m v u cn
            if {$cn eq ""} { set cn $corner }
            set cns [expr {$cn eq "" ? [dict keys $corners] : [list $cn]}]
            foreach cn $cns {
                if {![dict exists $corners $cn]} { disagree "$unmet:$n: $figure: corner '$cn' was not given to this check"; continue }
                set pt [expr {[info exists firstpts] && [dict exists $firstpts $cn] ? [dict get $firstpts $cn] : ""}]
                if {$pt eq ""} { disagree "$unmet:$n: no page states corner $cn's point"; continue }
                judge "$unmet:$n $cn" $figure $v $u $key ours [dict get $corners $cn] $pt
            }
        }
    }
}

} err]} { puts stderr "error: $err"; exit 2 }

puts "$cell: $judged figures judged, $bad disagree"
exit [expr {$bad > 0}]
