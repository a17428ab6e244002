# The library's Verilog says what its Liberty says (flow/verilog.tcl
# writes one from the other; this reads both and compares them).
#
#   tclsh tests/verilog_liberty.tcl RUN_DIR LIB.v LIB.lib SLEW_NS LOAD_PF
#
# For every cell of LIB.lib, its module in LIB.v has:
#   - the Liberty's signal pins as ports, in its order, same directions;
#   - one specify path per timing arc and no other: same pins, condition
#     (when -> if, the arc without when beside conditional ones -> ifnone),
#     edge (rising_edge posedge, falling_edge negedge, clear/preset the
#     edge the sense gives), polarity (timing_sense; an edge arc: the data
#     source is the ff's next_state, + for IQ, - for IQN) and delays
#     (cell_rise, cell_fall) at SLEW_NS and LOAD_PF within 0.5 ps;
#   - a $setuphold per setup/hold pair and constrained edge (rise_constraint
#     posedge, fall_constraint negedge), a $recrem per recovery/removal
#     pair, a $width per min_pulse_width table, limits at SLEW_NS within
#     0.5 ps, each with a notifier, and no other check;
#   - the Liberty's function, simulated in Icarus: combinational outputs on
#     every input combination and with each input X in turn (X exactly
#     where the function depends on it); a flip-flop's every combination
#     of its other inputs set with the clock inactive (the state holds,
#     clear and preset act) and then clocked in, its data inputs also X.
# Then the self-test: copies of LIB.v with a delay halved, a rise/fall
# pair swapped, a path removed and a gate of a function changed must
# each fail these checks.
# Exit 0: all met; 1: a check failed; 2: could not run.

source [file join [file dirname [info script]] .. char common.tcl]

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tests/verilog_liberty.tcl RUN_DIR LIB.v LIB.lib SLEW_NS LOAD_PF"
    exit 2
}
lassign $argv run vfile libfile slew load
file mkdir $run
set tol 0.0005
foreach f [list $vfile $libfile] {
    if {![file readable $f]} { puts stderr "$f: cannot read"; exit 2 }
}
set fh [open $libfile]; set lib [liberty::parse [read $fh] $libfile]; close $fh
set fh [open $vfile]; set vtext [read $fh]; close $fh
set templates {}
foreach g [lindex $lib 3] {
    if {[lindex $g 0] in {lu_table_template power_lut_template}} { dict set templates [lindex $g 1 0] $g }
}

# --- the Liberty: what each module must hold
# Value of table group G at SLEW and LOAD (variables from its template)
proc lib_value {g} {
    global templates slew load
    lassign [liberty::table $g] i1 i2 rows
    if {[llength $rows] == 1 && [llength [lindex $rows 0]] == 1} { return [lindex $rows 0 0] }
    set t [dict get $templates [lindex $g 1 0]]
    lassign [liberty::table $t] t1 t2
    if {![llength $i1]} { set i1 $t1 }
    if {![llength $i2]} { set i2 $t2 }
    set at [lmap v {variable_1 variable_2} {
        set n [liberty::attr $t $v]
        if {$n eq ""} continue
        expr {$n eq "total_output_net_capacitance" ? $load : $slew}
    }]
    if {[llength $at] == 1} { return [char::interp1 $i1 [lindex $rows 0] [lindex $at 0]] }
    char::interp2 $i1 $i2 $rows {*}$at
}

proc signal_pins {c} { lmap p [liberty::groups $c pin] { lindex $p 1 0 } }
proc inputs {c} {
    lmap p [liberty::groups $c pin] { expr {[liberty::attr $p direction] eq "input" ? [lindex $p 1 0] : [continue]} }
}

# Truth table of a condition over the cell's inputs: EVAL is a command
# prefix called with a dict pin -> 0|1
proc truth {ins eval} {
    set out {}
    for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
        set v {}
        set i 0
        foreach p $ins { dict set v $p [expr {($k >> $i) & 1}]; incr i }
        lappend out [{*}$eval $v]
    }
    return $out
}

# Expected paths of cell C: list of {key edge pol data delays what}
proc lib_paths {c} {
    set ins [inputs $c]
    set ff [lindex [liberty::groups $c ff] 0]
    set out {}
    foreach p [liberty::groups $c pin] {
        set pn [lindex $p 1 0]
        set ts [liberty::groups $p timing]
        foreach t $ts {
            set type [liberty::attr $t timing_type combinational]
            if {$type ni {combinational rising_edge falling_edge clear preset}} continue
            set sense [liberty::attr $t timing_sense non_unate]
            set pol [dict get {positive_unate + negative_unate - non_unate ""} $sense]
            foreach rel [liberty::attr $t related_pin] {
                set what "pin $pn, $type arc from $rel"
                set when [liberty::attr $t when]
                set cond ""
                if {$when ne ""} {
                    set cond [truth $ins [list decl::eval_fn $when]]
                    append what " when $when"
                } elseif {$type eq "combinational"} {
                    foreach u $ts {
                        if {$rel in [liberty::attr $u related_pin] && [liberty::attr $u when] ne ""} { set cond ifnone }
                    }
                }
                set delays {}
                foreach tbl {cell_rise cell_fall} {
                    set g [lindex [liberty::groups $t $tbl] 0]
                    if {$g ne ""} { lappend delays [lib_value $g] }
                }
                set edge ""; set data ""
                switch $type {
                    rising_edge - falling_edge {
                        set edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                        lassign [lindex $ff 1] iq iqn
                        set f [string map {( "" ) "" " " ""} [liberty::attr $p function]]
                        set next [string map {" " ""} [liberty::attr $ff next_state]]
                        set sign [expr {$f eq $iq ? 1 : $f eq $iqn ? -1 : 0}]
                        if {[regexp {^!(\w+)$} $next -> n]} { set next $n; set sign [expr {-$sign}] }
                        set pol [dict get {1 + -1 - 0 ""} $sign]
                        set data [decl::support $next]
                    }
                    clear - preset {
                        set to [expr {$type eq "clear" ? 0 : 1}]
                        set edge [expr {($pol eq "+") == $to ? "posedge" : "negedge"}]
                        set pol ""
                        set data "1'b$to"
                    }
                }
                lappend out [list [list $rel $pn $cond] $edge $pol $data $delays $what]
            }
        }
    }
    return $out
}

# Expected checks of cell C: dict "task event1 event2" -> {limits what}
proc lib_checks {c} {
    set out {}
    set by {}
    foreach p [liberty::groups $c pin] {
        set pn [lindex $p 1 0]
        foreach t [liberty::groups $p timing] {
            set type [liberty::attr $t timing_type]
            if {$type eq "min_pulse_width"} {
                foreach {tbl e} {rise_constraint posedge fall_constraint negedge} {
                    foreach g [liberty::groups $t $tbl] {
                        dict set out "width $e $pn" [list [list [lib_value $g]] "pin $pn min_pulse_width $tbl"]
                    }
                }
            } elseif {[regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $type -> kind redge]} {
                set re [expr {$redge eq "rising" ? "posedge" : "negedge"}]
                foreach rel [liberty::attr $t related_pin] {
                    foreach {tbl e} {rise_constraint posedge fall_constraint negedge} {
                        foreach g [liberty::groups $t $tbl] {
                            dict set by [list $pn $rel $re $e] $kind [lib_value $g]
                        }
                    }
                }
            }
        }
    }
    dict for {k v} $by {
        lassign $k pn rel re e
        foreach {a b task ev} [list setup hold setuphold "$re $rel $e $pn" recovery removal recrem "$e $pn $re $rel"] {
            if {[dict exists $v $a] || [dict exists $v $b]} {
                set lim [lmap x [list $a $b] { expr {[dict exists $v $x] ? [dict get $v $x] : "none"} }]
                dict set out "$task $ev" [list $lim "pin $pn $a/$b, $e $pn to $re $rel"]
            }
        }
    }
    return $out
}

# --- the Verilog: modules, ports, specify statements
# dict name -> {line N ports {P...} dirs {P dir...} stmts {{line text}...}};
# one statement per specify line, as flow/verilog.tcl writes them
proc read_verilog {text} {
    set mods {}; set name ""; set spec 0; set n 0
    foreach l [split $text \n] {
        incr n
        set t [string trim $l]
        if {[regexp {^module\s+(\w+)\s*\(([^)]*)\)\s*;$} $t -> name ports]} {
            dict set mods $name [dict create line $n ports [lmap p [split $ports ,] { string trim $p }] dirs {} stmts {}]
            continue
        }
        if {$name eq ""} continue
        switch -regexp -matchvar m -- $t {
            {^endmodule$} { set name "" }
            {^specify$} { set spec 1 }
            {^endspecify$} { set spec 0 }
            {^(input|output|inout)\s+([^;]*);$} {
                foreach p [split [lindex $m 2] ,] { dict set mods $name dirs [string trim $p] [lindex $m 1] }
            }
            {^(.*\S)\s*;$} {
                if {$spec} { dict update mods $name d { dict lappend d stmts [list $n [lindex $m 1]] } }
            }
        }
    }
    return $mods
}

# A path statement: {cond edge src pol dst data delays} or "" if not one;
# cond "", ifnone or {if EXPR}
proc parse_path {s} {
    set cond ""
    if {[regexp {^ifnone\s+(.*)$} $s -> s]} {
        set cond ifnone
    } elseif {[regexp {^if\s*(\(.*)$} $s -> s]} {
        lassign [paren $s] e s
        set cond [list if $e]
    }
    lassign [paren $s] path rest
    if {![regexp {^=\s*(.+)$} $rest -> delays]} { return "" }
    if {![regexp {^(?:(posedge|negedge)\s+)?(\w+)\s*([+-]?)=>\s*(.+)$} $path -> edge src pol dst]} { return "" }
    set data ""
    if {[regexp {^\(\s*(\w+)\s*([+-]?):(.*)\)$} $dst -> dst dpol data]} { set pol $dpol }
    if {![regexp {^\w+$} $dst]} { return "" }
    if {[regexp {^\((.*)\)$} $delays -> d]} { set delays [split [string map {" " ""} $d] ,] }
    list $cond $edge $src $pol $dst [string trim $data] $delays
}
# The text inside the parenthesis S opens, and what follows it
proc paren {s} {
    set depth 0
    for {set i 0} {$i < [string length $s]} {incr i} {
        switch -- [string index $s $i] {
            ( { incr depth }
            ) { if {[incr depth -1] == 0} break }
        }
    }
    list [string trim [string range $s 1 $i-1]] [string trim [string range $s $i+1 end]]
}

# Value of a Verilog path condition with pins from dict V: its operators
# ~ ! & | ^ == && || read as Tcl's (same precedence on single bits)
proc v_eval {e v} {
    set t [regsub -all {([A-Za-z_]\w*)} [string map {~ ! 1'b0 0 1'b1 1} $e] {[dict get $v \1]}]
    expr [subst -novariables $t] ? 1 : 0
}

# Faults of module M (from read_verilog) against cell group C
proc check_module {c m vfile} {
    set faults {}
    set name [lindex $c 1 0]
    dict with m {}
    set at "$vfile:$line: module $name"
    if {$ports ne [signal_pins $c]} { lappend faults "$at: ports ($ports), Liberty pins ([signal_pins $c])" }
    foreach p [liberty::groups $c pin] {
        set pn [lindex $p 1 0]
        set d [liberty::attr $p direction]
        if {![dict exists $dirs $pn] || [dict get $dirs $pn] ne $d} { lappend faults "$at: $pn is not an $d" }
    }
    set ins [inputs $c]
    set paths {}; set checks {}
    foreach st $stmts {
        lassign $st line s
        if {[regexp {^\$(setuphold|recrem|width)\s*\((.*)\)$} $s -> task args]} {
            set a [lmap x [split $args ,] { string trim $x }]
            if {$task eq "width"} {
                dict set checks "width [lindex $a 0]" [list $line [lrange $a 1 1] [lindex $a 3]]
            } else {
                dict set checks "$task [lindex $a 0] [lindex $a 1]" [list $line [lrange $a 2 3] [lindex $a 4]]
            }
            continue
        }
        set pp [parse_path $s]
        if {$pp eq ""} { lappend faults "$vfile:$line: not a path or check this test reads: $s"; continue }
        lassign $pp cond edge src pol dst data delays
        if {[lindex $cond 0] eq "if"} {
            if {[catch {truth $ins [list v_eval [lindex $cond 1]]} cond]} {
                lappend faults "$vfile:$line: condition of a path not read: $cond"; continue
            }
        }
        lappend paths [list [list $src $dst $cond] $edge $pol $data $delays $line]
    }
    # every arc: one path
    set used {}
    foreach arc [lib_paths $c] {
        lassign $arc key edge pol data delays what
        set hits [lsearch -all -exact -index 0 $paths $key]
        if {![llength $hits]} { lappend faults "$at: no path for the $what"; continue }
        if {[llength $hits] > 1} { lappend faults "$at: [llength $hits] paths for the $what" }
        lappend used {*}$hits
        lassign [lindex $paths [lindex $hits 0]] - vedge vpol vdata vdelays line
        set at2 "$vfile:$line: $name, $what"
        if {$vedge ne $edge} { lappend faults "$at2: edge '$vedge', want '$edge'" }
        if {$vpol ne $pol} { lappend faults "$at2: polarity '$vpol', want '$pol'" }
        if {[lsort -unique [regexp -all -inline {[A-Za-z_]\w*|1'b[01]} $vdata]] ne [lsort $data]} {
            lappend faults "$at2: data source '$vdata', want one of ($data)"
        }
        if {[llength $vdelays] != [llength $delays]} {
            lappend faults "$at2: delays ([join $vdelays {, }]), want [llength $delays] ([join [lmap d $delays { format %.4f $d }] {, }])"
            continue
        }
        set names [expr {[llength $delays] == 1 ? "delay" : "rise fall"}]
        foreach v $vdelays d $delays w $names {
            if {![string is double -strict $v] || abs($v - $d) > $::tol} {
                lappend faults "$at2: $w delay $v ns, Liberty [format %.4f $d] ns at $::slew ns, $::load pF"
            }
        }
    }
    for {set i 0} {$i < [llength $paths]} {incr i} {
        if {$i ni $used} { lappend faults "$vfile:[lindex $paths $i 5]: $name: a path the Liberty has no arc for" }
    }
    # every check
    set want [lib_checks $c]
    dict for {k v} $want {
        lassign $v lims what
        if {![dict exists $checks $k]} { lappend faults "$at: no \$[lindex $k 0] ([lrange $k 1 end]) for $what"; continue }
        lassign [dict get $checks $k] line vl notifier
        if {"none" in $lims} { lappend faults "$at: $what: one limit without the other"; continue }
        foreach x $vl l $lims {
            if {![string is double -strict $x] || abs($x - $l) > $::tol} {
                lappend faults "$vfile:$line: $name, $what: limit $x ns, Liberty [format %.4f $l] ns"
            }
        }
        if {$notifier eq ""} { lappend faults "$vfile:$line: $name, $what: no notifier" }
    }
    dict for {k v} $checks {
        if {![dict exists $want $k]} { lappend faults "$vfile:[lindex $v 0]: $name: \$$k has no Liberty arc" }
    }
    return $faults
}

# --- the function, simulated
# Value of Liberty function F with pins from dict V whose values may be
# x: the one value every 0/1 choice of the x pins gives, else x
proc eval3 {f v} {
    set xs [lmap p [decl::support $f] { expr {[dict exists $v $p] && [dict get $v $p] eq "x" ? $p : [continue]} }]
    set seen {}
    for {set k 0} {$k < (1 << [llength $xs])} {incr k} {
        set w $v
        set i 0
        foreach p $xs { dict set w $p [expr {($k >> $i) & 1}]; incr i }
        dict set seen [decl::eval_fn $f $w] 1
    }
    expr {[dict size $seen] == 1 ? [dict keys $seen] : "x"}
}
# every combination of PINS with values VALS... (lists of dicts)
proc combos {pins} {
    set out [list {}]
    foreach p $pins { set out [concat {*}[lmap c $out { list [dict set c $p 0] [dict set c $p 1] }]] }
    return $out
}
# the same with each of XPINS x in turn, the others 0/1
proc x_combos {pins xpins} {
    set out {}
    foreach x $xpins {
        foreach c [combos [lsearch -all -inline -not -exact $pins $x]] { lappend out [dict set c $x x] }
    }
    return $out
}

# Steps of cell C: list of {inputs expected-outputs what}
proc steps {c} {
    set ins [inputs $c]
    set outs [lmap p [signal_pins $c] { expr {$p in $ins ? [continue] : $p} }]
    set fns [lmap p $outs { liberty::attr [liberty::group $c pin $p] function }]
    set ff [lindex [liberty::groups $c ff] 0]
    set steps {}
    if {$ff eq ""} {
        foreach v [concat [combos $ins] [x_combos $ins $ins]] {
            lappend steps [list $v [lmap f $fns { eval3 $f $v }] ""]
        }
        return $steps
    }
    lassign [lindex $ff 1] iq iqn
    set clk [decl::support [liberty::attr $ff clocked_on]]
    if {[llength $clk] != 1} { error "clocked_on [liberty::attr $ff clocked_on]: one clock pin only" }
    # clock level -> the pin's value
    foreach b {0 1} { set level([decl::eval_fn [liberty::attr $ff clocked_on] [dict create $clk $b]]) $b }
    set others [lsearch -all -inline -not -exact $ins $clk]
    set ctl [decl::support "[liberty::attr $ff clear] [liberty::attr $ff preset]"]
    set data [lmap p $others { expr {$p in $ctl ? [continue] : $p} }]
    set state x
    foreach v [concat [combos $others] [x_combos $others $data]] {
        foreach edge {0 1} {
            dict set v $clk $level($edge)
            set state [ff_state $ff $v $state $edge]
            lappend steps [list $v [lmap f $fns { with_state $f $v $state $iq $iqn }] \
                [expr {$edge ? "clocked in" : "clock inactive"}]]
        }
    }
    return $steps
}

# The state of flip-flop FF after inputs V, STATE before, at its clock
# edge if EDGE: clear and preset act at any time (both: x), the edge
# loads next_state; an x leaves the state x unless every choice agrees
proc ff_state {ff v state edge} {
    set cl [eval3 [liberty::attr $ff clear 0] $v]
    set pr [eval3 [liberty::attr $ff preset 0] $v]
    if {$cl eq "1" && $pr eq "1"} { return x }
    set cand {}
    if {$cl ne "1" && $pr ne "1"} {
        lappend cand [expr {$edge ? [eval3 [liberty::attr $ff next_state] $v] : $state}]
    }
    if {$cl ne "0"} { lappend cand 0 }
    if {$pr ne "0"} { lappend cand 1 }
    set u [lsort -unique $cand]
    if {[llength $u] != 1} { return x }
    return $u
}
# Output function F with inputs V and the state: IQ STATE, IQN its inverse
proc with_state {f v state iq iqn} {
    set r {}
    foreach b [expr {$state eq "x" ? {0 1} : $state}] {
        lappend r [eval3 $f [dict merge $v [dict create $iq $b $iqn [expr {!$b}]]]]
    }
    set u [lsort -unique $r]
    if {[llength $u] != 1} { return x }
    return $u
}

# Function faults of all cells CELLS (name -> group) simulated from VFILE
# with a testbench in the run folder; TAG names the files
proc check_functions {cells vfile tag} {
    global run
    set faults {}
    set tb "`timescale 1ns/1ps\nmodule verilog_liberty_tb;\n"
    set want {}
    set k 0
    dict for {name c} $cells {
        set ins [inputs $c]
        set outs [lmap p [signal_pins $c] { expr {$p in $ins ? [continue] : $p} }]
        if {![llength $outs]} continue
        if {[llength $ins]} { append tb "\treg [join [lmap p $ins { string cat c${k}_$p }] {, }];\n" }
        append tb "\twire [join [lmap p $outs { string cat c${k}_$p }] {, }];\n"
        append tb "\t$name c$k ([join [lmap p [concat $ins $outs] { string cat .$p (c${k}_$p) }] {, }]);\n"
        append tb "\tinitial begin\n"
        set n 0
        foreach s [steps $c] {
            lassign $s v exp what
            append tb "\t\t[join [lmap p $ins { string cat "c${k}_$p = 1'b[dict get $v $p];" }]]\n"
            append tb "\t\t#10 \$display(\"c$k $n %b\", {[join [lmap p $outs { string cat c${k}_$p }] {, }]});\n"
            dict set want "c$k $n" [list $name [join [lmap p $ins { string cat $p=[dict get $v $p] }]] [join $exp ""] $what $outs]
            incr n
        }
        append tb "\tend\n"
        incr k
    }
    append tb "endmodule\n"
    set tbf [file join $run $tag.tb.v]
    set fh [open $tbf w]; puts -nonewline $fh $tb; close $fh
    set vvp [file join $run $tag.vvp]
    if {[catch {exec iverilog -gspecify -o $vvp $vfile $tbf 2>@1} out]} {
        return [list "$vfile: Icarus does not compile it with $tbf: $out"]
    }
    if {[catch {exec vvp -n $vvp} out]} { return [list "$vvp: vvp failed: $out"] }
    set got {}
    foreach l [split $out \n] {
        if {[regexp {^(c\d+ \d+) (\S+)$} $l -> key bits]} { dict set got $key $bits }
    }
    dict for {key w} $want {
        lassign $w name v exp what outs
        set bits none
        if {[dict exists $got $key]} { set bits [dict get $got $key] }
        if {$bits ne $exp} {
            lappend faults "$vfile: module $name: ($v) [expr {$what eq "" ? "" : "$what "}]gives ([join $outs { }]) = $bits, the Liberty function $exp"
        }
    }
    return $faults
}

# All faults of Verilog text TEXT against the Liberty; TAG names files
proc check_all {text tag} {
    global lib run
    set vf [file join $run $tag.v]
    set fh [open $vf w]; puts -nonewline $fh $text; close $fh
    set mods [read_verilog $text]
    set faults {}
    set cells {}
    foreach c [liberty::groups $lib cell] {
        set name [lindex $c 1 0]
        if {![dict exists $mods $name]} { lappend faults "$vf: no module $name"; continue }
        if {[catch {check_module $c [dict get $mods $name] $vf} f]} { puts stderr "$::libfile: cell $name: $f"; exit 2 }
        lappend faults {*}$f
        dict set cells $name $c
    }
    if {[catch {check_functions $cells $vf $tag} f]} { puts stderr "$::libfile: $f"; exit 2 }
    concat $faults $f
}

# any error of this script: could not run (2), never a fault found (1)
if {[catch {
    set faults [check_all $vtext lib]
    foreach f $faults { puts "FAIL: [string map [list [file join $run lib.v] $vfile] $f]" }
    if {[llength $faults]} { puts "[llength $faults] fault(s)"; exit 1 }
    puts "[llength [liberty::groups $lib cell]] cell(s): ports, paths, checks and functions agree with $libfile"

    # --- self-test: damaged copies must fail
    # a path statement with (rise, fall) delays, from the newline before it
    set path {\n[ \t]*(?:if[ \t]*\([^\n]*\)[ \t]*|ifnone[ \t]+)?\([^\n]*=>[^\n]*\)[ \t]*=[ \t]*\(([-\d.]+),[ \t]*([-\d.]+)\);}
    set damages {}
    foreach {m r f} [regexp -all -inline -indices $path $vtext] {
        set rv [string range $vtext {*}$r]; set fv [string range $vtext {*}$f]
        if {![dict exists $damages "a path removed"]} { dict set damages "a path removed" [string replace $vtext {*}$m ""] }
        if {![dict exists $damages "a delay halved"] && $rv > 4 * $tol} {
            dict set damages "a delay halved" [string replace $vtext {*}$r [format %.4f [expr {$rv / 2.0}]]]
        }
        if {![dict exists $damages "rise and fall swapped"] && abs($rv - $fv) > 2 * $tol} {
            dict set damages "rise and fall swapped" [string replace $vtext [lindex $r 0] [lindex $f 1] "$fv, $rv"]
        }
    }
    set swap {and or or and nand nor nor nand buf not not buf xor xnor xnor xor}
    if {[regexp -indices {\n\t(and|or|nand|nor|buf|not|xor|xnor) \(} $vtext - g]} {
        dict set damages "a gate changed" [string replace $vtext {*}$g [dict get $swap [string range $vtext {*}$g]]]
    }
    set selfok 1
    set k 0
    foreach what {"a delay halved" "rise and fall swapped" "a path removed" "a gate changed"} {
        if {![dict exists $damages $what]} { puts "self-test: $what: no such change can be made in $vfile"; continue }
        set f [check_all [dict get $damages $what] damaged[incr k]]
        if {[llength $f]} {
            puts "self-test: $what: caught ([llength $f]): [lindex $f 0]"
        } else {
            puts "FAIL: self-test: $what ([file join $run damaged$k.v]) passes these checks"
            set selfok 0
        }
    }
    exit [expr {!$selfok}]
} err]} { puts stderr "verilog_liberty: $err"; exit 2 }
