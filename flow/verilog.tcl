# Verilog models of every cell of a Liberty file, written from the Liberty
# alone, in the style of the kit's sg13g2_stdcell.v.
#
#   tclsh flow/verilog.tcl OUT.v LIB.lib SLEW_NS LOAD_PF
#
# Per cell one module, its ports the Liberty's signal pins in the
# Liberty's order (pg_pins are not ports). The function: each output's
# Liberty function as gate primitives, X exactly where the function's
# value depends on an X input (fn::exact); an ff (IQ,IQN) group through the
# sequential primitive vulpes_dff (clocked_on, next_state, clear, preset)
# with a notifier that makes the state X. specify: one path per timing
# arc, its (rise, fall) delays the arc's cell_rise and cell_fall at input
# transition SLEW_NS and output load LOAD_PF; $setuphold, $recrem and
# $width from setup/hold, recovery/removal and min_pulse_width arcs at
# transition SLEW_NS. Numbers in ns with four decimals, no date: the same
# Liberty gives the same bytes. A Liberty construct this writer does not
# model stops it with "LIB:LINE: ...".

source [file join [file dirname [info script]] .. char liberty_read.tcl]

proc fail {msg} {
    puts stderr $msg
    exit 1
}

# --- Liberty boolean functions: ! ' & * space | + ^ ( ) 0 1 and names.
# Tree: {v NAME} {c 0|1} {not T} {and T T...} {or T...} {xor T...};
# precedence as the Liberty defines it: inversion, XOR, AND, OR.
namespace eval fn {}

proc fn::parse {text} {
    variable toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|\S} $text]
    variable pos 0
    set t [or_]
    if {$pos < [llength $toks]} { error "function \"$text\": unexpected '[lindex $toks $pos]'" }
    return $t
}
proc fn::peek {} { variable toks; variable pos; lindex $toks $pos }
proc fn::take {} { variable toks; variable pos; incr pos; lindex $toks $pos-1 }
proc fn::chain {op terms} {
    if {[llength $terms] == 1} { return [lindex $terms 0] }
    list $op {*}$terms
}
proc fn::or_ {} {
    set terms [list [and_]]
    while {[peek] in {| +}} { take; lappend terms [and_] }
    chain or $terms
}
# a term that follows another without an operator is ANDed to it
proc fn::and_ {} {
    set terms [list [xor_]]
    while {[peek] in {& *} || [regexp {^([A-Za-z_(!]|[01]$)} [peek]]} {
        if {[peek] in {& *}} take
        lappend terms [xor_]
    }
    chain and $terms
}
proc fn::xor_ {} {
    set terms [list [unary]]
    while {[peek] eq "^"} { take; lappend terms [unary] }
    chain xor $terms
}
proc fn::unary {} {
    if {[peek] eq "!"} { take; return [list not [unary]] }
    set t [primary]
    while {[peek] eq "'"} { take; set t [list not $t] }
    return $t
}
proc fn::primary {} {
    set t [take]
    if {$t eq "("} {
        set e [or_]
        if {[take] ne ")"} { error "unbalanced parentheses" }
        return $e
    }
    if {$t in {0 1}} { return [list c $t] }
    if {[regexp {^[A-Za-z_]} $t]} { return [list v $t] }
    error "unexpected '$t'"
}
# every name of tree T, once per occurrence
proc fn::leaves {t} {
    switch [lindex $t 0] {
        v { return [list [lindex $t 1]] }
        c { return {} }
        default { concat {*}[lmap s [lrange $t 1 end] { leaves $s }] }
    }
}

# Value of tree T with its names from dict V (0|1)
proc fn::value {t v} {
    switch [lindex $t 0] {
        v { return [dict get $v [lindex $t 1]] }
        c { return [lindex $t 1] }
        not { return [expr {![value [lindex $t 1] $v]}] }
    }
    set r [lmap s [lrange $t 1 end] { value $s $v }]
    switch [lindex $t 0] {
        and { expr {0 ni $r} }
        or { expr {1 in $r} }
        xor { expr {[llength [lsearch -all $r 1]] % 2} }
    }
}

# Tree T in a form whose gates give X exactly where the function does
# (no more often): T itself when every name occurs once in it, else the
# sum of all its prime implicants (a product of a prime is 1 on any input
# cube inside the function, and some literal of every product is 0 on a
# cube outside it). Cubes: one of 0 1 - per name.
proc fn::exact {t} {
    set names [lsort -unique [leaves $t]]
    if {[llength $names] == [llength [leaves $t]]} { return $t }
    set n [llength $names]
    set sum {}
    for {set k 0} {$k < 3 ** $n} {incr k} {
        set cube {}
        for {set i 0; set r $k} {$i < $n} {incr i; set r [expr {$r / 3}]} { lappend cube [lindex {0 1 -} [expr {$r % 3}]] }
        if {![implicant $t $names $cube]} continue
        # prime: no literal can be dropped
        set prime 1
        for {set i 0} {$i < $n && $prime} {incr i} {
            if {[lindex $cube $i] ne "-" && [implicant $t $names [lreplace $cube $i $i -]]} { set prime 0 }
        }
        if {!$prime} continue
        set lits {}
        foreach p $names b $cube {
            if {$b eq "1"} { lappend lits [list v $p] } elseif {$b eq "0"} { lappend lits [list not [list v $p]] }
        }
        if {![llength $lits]} { return {c 1} }
        if {[llength $lits] == 1} { lappend sum [lindex $lits 0] } else { lappend sum [list and {*}$lits] }
    }
    if {![llength $sum]} { return {c 0} }
    if {[llength $sum] == 1} { return [lindex $sum 0] }
    list or {*}$sum
}
# whether T is 1 on every point of CUBE (values of NAMES)
proc fn::implicant {t names cube} {
    set free [lsearch -all $cube -]
    for {set m 0} {$m < (1 << [llength $free])} {incr m} {
        set v {}
        foreach p $names b $cube { dict set v $p $b }
        set i 0
        foreach f $free { dict set v [lindex $names $f] [expr {($m >> $i) & 1}]; incr i }
        if {![value $t $v]} { return 0 }
    }
    return 1
}

# Verilog expression of tree T (names as they are)
proc fn::verilog {t} {
    switch [lindex $t 0] {
        v { return [lindex $t 1] }
        c { return 1'b[lindex $t 1] }
        not { return "~[verilog [lindex $t 1]]" }
        default {
            set op [dict get {and " & " or " | " xor " ^ "} [lindex $t 0]]
            return "([join [lmap s [lrange $t 1 end] { verilog $s }] $op])"
        }
    }
}

# Gate primitives of a module body. NET maps a name of a function to its net.
namespace eval gates {
    variable lines {}; variable wires {}; variable net {}
}
proc gates::reset {netmap} {
    variable lines {}; variable wires {}; variable net $netmap
}
proc gates::wire {} {
    variable wires
    lappend wires int_fwire_[llength $wires]
    lindex $wires end
}
# the net carrying tree T: a name's net, a constant, or a new wire
proc gates::operand {t} {
    variable net
    switch [lindex $t 0] {
        v {
            if {![dict exists $net [lindex $t 1]]} { error "a function names [lindex $t 1]: not a pin nor a state" }
            return [dict get $net [lindex $t 1]]
        }
        c { return 1'b[lindex $t 1] }
    }
    set w [wire]
    drive $t $w
    return $w
}
# primitives that drive net OUT with tree T
proc gates::drive {t out} {
    variable lines
    set op [lindex $t 0]
    set sub [lindex $t 1]
    if {$op in {v c}} {
        lappend lines "buf ($out, [operand $t]);"
    } elseif {$op eq "not" && [lindex $sub 0] in {and or xor}} {
        set nop [dict get {and nand or nor xor xnor} [lindex $sub 0]]
        lappend lines "$nop ($out, [join [lmap s [lrange $sub 1 end] { operand $s }] {, }]);"
    } elseif {$op eq "not"} {
        lappend lines "not ($out, [operand $sub]);"
    } else {
        lappend lines "$op ($out, [join [lmap s [lrange $t 1 end] { operand $s }] {, }]);"
    }
}

# --- Liberty tables, read at the stated transition and load
# Table of group G as {variables index1 index2 rows}, the template's
# variables and indexes where the table gives none.
proc table {g templates} {
    lassign [liberty::table $g] i1 i2 rows
    set vars {}
    set tpl [lindex $g 1 0]
    if {[dict exists $templates $tpl]} {
        set t [dict get $templates $tpl]
        set vars [lmap k {variable_1 variable_2} { expr {[liberty::attr $t $k] eq "" ? [continue] : [liberty::attr $t $k]} }]
        lassign [liberty::table $t] t1 t2
        if {![llength $i1]} { set i1 $t1 }
        if {![llength $i2]} { set i2 $t2 }
    }
    list $vars $i1 $i2 $rows
}

# Linear interpolation between the two index points around X (outside the
# index: along the end segment), as STA tools read a table.
proc lookup1 {idx vals x} {
    set i 0
    while {$i < [llength $idx] - 2 && $x > [lindex $idx $i+1]} { incr i }
    set a [lindex $idx $i]; set b [lindex $idx $i+1]
    set f [expr {($x - $a) / double($b - $a)}]
    expr {(1 - $f) * [lindex $vals $i] + $f * [lindex $vals $i+1]}
}

# Value of table group G at slew SLEW and load LOAD
proc value {g templates slew load} {
    lassign [table $g $templates] vars i1 i2 rows
    set at {}
    foreach v $vars {
        switch $v {
            total_output_net_capacitance { lappend at $load }
            input_net_transition - constrained_pin_transition - related_pin_transition { lappend at $slew }
            default { error "table [lindex $g 0] ([lindex $g 1 0]): variable $v is not modelled" }
        }
    }
    if {[llength $rows] == 1 && [llength [lindex $rows 0]] == 1} { return [lindex $rows 0 0] }
    if {[llength $vars] == 1} { return [lookup1 $i1 [lindex $rows 0] [lindex $at 0]] }
    if {[llength $vars] != 2} { error "table [lindex $g 0] ([lindex $g 1]) has no known template" }
    # along index_2 in every row, then along index_1
    set col [lmap r $rows { lookup1 $i2 $r [lindex $at 1] }]
    lookup1 $i1 $col [lindex $at 0]
}

proc num {x} {
    set s [format %.4f $x]
    if {$s eq "-0.0000"} { return 0.0000 }
    return $s
}

# --- one cell
# Edges: the Liberty's rise/fall of a pin as Verilog edges
set edge {rise posedge fall negedge rising posedge falling negedge}

# Module text of cell group C, and whether it is sequential
proc module {c templates slew load} {
    global edge
    set name [lindex $c 1 0]
    set ports {}; set dirs {}; set pins {}
    foreach p [liberty::groups $c pin] {
        if {[llength [lindex $p 1]] != 1} { error "pin group ([lindex $p 1]): one pin per group" }
        set pn [lindex $p 1 0]
        set d [liberty::attr $p direction]
        if {$d ni {input output inout}} { error "pin $pn: direction '$d'" }
        lappend ports $pn
        dict set dirs $pn $d
        dict set pins $pn $p
    }
    foreach g [lindex $c 3] {
        if {[lindex $g 0] in {bus bundle latch statetable}} { error "[lindex $g 0] groups are not modelled" }
    }
    set ffs [liberty::groups $c ff]
    if {[llength $ffs] > 1} { error "more than one ff group" }
    set ff [lindex $ffs 0]

    # timing arcs: paths (delays) and checks (limits)
    set paths {}; set widths {}; set cons {}
    dict for {pn p} $pins {
        foreach t [liberty::groups $p timing] {
            set type [liberty::attr $t timing_type combinational]
            if {$type eq "min_pulse_width"} {
                foreach {tbl e} {rise_constraint posedge fall_constraint negedge} {
                    set g [lindex [liberty::groups $t $tbl] 0]
                    if {$g eq ""} continue
                    lappend widths "\$width ($e $pn, [num [value $g $templates $slew $load]], 0, notifier);"
                }
                continue
            }
            set rels [liberty::attr $t related_pin]
            if {![llength $rels]} { error "pin $pn: a $type arc without related_pin" }
            foreach rel $rels {
                if {![dict exists $pins $rel]} { error "pin $pn: related_pin $rel is not a pin" }
                switch -regexp -matchvar m -- $type {
                    {^(combinational|rising_edge|falling_edge|clear|preset)$} {
                        lappend paths [list $pn $rel $t]
                    }
                    {^(setup|hold|recovery|removal)_(rising|falling)$} {
                        if {[liberty::attr $t when] ne ""} { error "pin $pn: a $type arc with a condition" }
                        dict set cons [list $pn $rel [lindex $m 2]] [lindex $m 1] $t
                    }
                    default { error "pin $pn: timing_type $type is not modelled" }
                }
            }
        }
    }
    # setup with hold, recovery with removal, per constrained edge
    set checks {}; set delayed {}
    dict for {key byk} $cons {
        lassign $key pn rel redge
        foreach {a b task} {setup hold setuphold recovery removal recrem} {
            if {![dict exists $byk $a] && ![dict exists $byk $b]} continue
            if {![dict exists $byk $a] || ![dict exists $byk $b]} {
                error "pin $pn: ${a}/${b}_$redge to $rel: one without the other"
            }
            foreach tbl {rise_constraint fall_constraint} {
                set ga [lindex [liberty::groups [dict get $byk $a] $tbl] 0]
                set gb [lindex [liberty::groups [dict get $byk $b] $tbl] 0]
                if {$ga eq "" && $gb eq ""} continue
                if {$ga eq "" || $gb eq ""} { error "pin $pn: $tbl of ${a}_$redge and ${b}_$redge to $rel: one without the other" }
                set la [num [value $ga $templates $slew $load]]
                set lb [num [value $gb $templates $slew $load]]
                set de [dict get $edge [lindex [split $tbl _] 0]]
                set re [dict get $edge $redge]
                # $setuphold (clock, data ...); $recrem (control, clock ...)
                if {$task eq "setuphold"} {
                    lappend checks "\$setuphold ($re $rel, $de $pn, $la, $lb, notifier,,, delayed_$rel, delayed_$pn);"
                } else {
                    lappend checks "\$recrem ($de $pn, $re $rel, $la, $lb, notifier,,, delayed_$pn, delayed_$rel);"
                }
                dict set delayed $rel 1
                dict set delayed $pn 1
            }
        }
    }

    lappend checks {*}$widths

    # the nets of the function: a pin checked against another is read
    # through its delayed copy (negative limits)
    set net {}
    foreach pn $ports {
        dict set net $pn [expr {[dict exists $delayed $pn] ? "delayed_$pn" : $pn}]
    }
    if {$ff ne ""} {
        lassign [lindex $ff 1] iq iqn
        dict set net $iq int_fwire_$iq
        dict set net $iqn int_fwire_$iqn
        foreach a {clear_preset_var1 clear_preset_var2} {
            if {[liberty::attr $ff $a] ne ""} { error "ff: $a is not modelled" }
        }
    }
    gates::reset $net
    if {$ff ne ""} {
        set in {}
        foreach a {clocked_on next_state clear preset} {
            set f [liberty::attr $ff $a]
            if {$f eq ""} {
                if {$a in {clocked_on next_state}} { error "ff: no $a" }
                set f 0
            }
            lappend in [gates::operand [fn::exact [fn::parse $f]]]
        }
        lappend gates::lines "vulpes_dff (int_fwire_$iq, notifier, [join $in {, }]);"
        lappend gates::lines "not (int_fwire_$iqn, int_fwire_$iq);"
    }
    foreach pn $ports {
        set f [liberty::attr [dict get $pins $pn] function]
        if {[dict get $dirs $pn] eq "input"} continue
        if {$f eq ""} { error "output $pn has no function" }
        gates::drive [fn::exact [fn::parse $f]] $pn
    }

    # path statements, in the Liberty's order
    set spec {}
    foreach arc $paths {
        lassign $arc pn rel t
        set type [liberty::attr $t timing_type combinational]
        set sense [liberty::attr $t timing_sense non_unate]
        set pol [dict get {positive_unate + negative_unate - non_unate ""} $sense]
        set ds {}
        foreach tbl {cell_rise cell_fall} {
            set g [lindex [liberty::groups $t $tbl] 0]
            if {$g ne ""} { lappend ds [num [value $g $templates $slew $load]] }
        }
        if {![llength $ds]} { error "pin $pn: arc from $rel has no cell_rise or cell_fall" }
        set delay ([join $ds {, }])
        if {[llength $ds] == 1} { set delay [lindex $ds 0] }
        # a condition; a combinational arc without one beside conditional
        # ones is the default (ifnone: Verilog has none for edge paths)
        set when [liberty::attr $t when]
        set cond ""
        if {$when ne ""} {
            set cond "if ([fn::verilog [fn::parse $when]]) "
        } elseif {$type eq "combinational" && [llength [lmap a $paths { expr {[lindex $a 0] eq $pn
                && [lindex $a 1] eq $rel && [liberty::attr [lindex $a 2] when] ne "" ? 1 : [continue]} }]]} {
            set cond "ifnone "
        }
        switch $type {
            combinational {
                lappend spec "$cond\($rel $pol=> $pn) = $delay;"
            }
            rising_edge - falling_edge {
                if {$ff eq ""} { error "pin $pn: $type arc without an ff group" }
                lassign [source_of [liberty::attr $ff next_state] [liberty::attr [dict get $pins $pn] function] $iq $iqn] data dpol
                set e [dict get $edge [lindex [split $type _] 0]]
                lappend spec "$cond\($e $rel => ($pn $dpol: $data)) = $delay;"
            }
            clear - preset {
                # a clear arc takes the output to 0, a preset arc to 1; the
                # related pin's edge that does it follows from the sense
                set to [expr {$type eq "clear" ? 0 : 1}]
                if {$pol eq ""} { error "pin $pn: $type arc from $rel is non_unate" }
                set e [expr {($pol eq "+") == $to ? "posedge" : "negedge"}]
                lappend spec "$cond\($e $rel => ($pn : 1'b$to)) = $delay;"
            }
        }
    }

    set ins [lmap p $ports { expr {[dict get $dirs $p] eq "input" ? $p : [continue]} }]
    set outs [lmap p $ports { expr {[dict get $dirs $p] eq "output" ? $p : [continue]} }]
    set ios [lmap p $ports { expr {[dict get $dirs $p] eq "inout" ? $p : [continue]} }]
    set txt "`celldefine\nmodule $name ([join $ports {, }]);\n\n"
    foreach {kw l} [list output $outs input $ins inout $ios] {
        if {[llength $l]} { append txt "\t$kw [join $l {, }];\n" }
    }
    if {$ff ne "" || [llength $checks]} { append txt "\treg notifier;\n" }
    set dw [lmap p $ports { expr {[dict exists $delayed $p] ? "delayed_$p" : [continue]} }]
    if {[llength $dw]} { append txt "\twire [join $dw {, }];\n" }
    append txt "\n\t// Function\n"
    set fw {}
    if {$ff ne ""} { lappend fw int_fwire_$iq int_fwire_$iqn }
    lappend fw {*}$gates::wires
    if {[llength $fw]} { append txt "\twire [join $fw {, }];\n" }
    foreach l $gates::lines { append txt "\t$l\n" }
    append txt "\n\t// Timing\n\tspecify\n"
    foreach l [concat $spec $checks] { append txt "\t\t$l\n" }
    append txt "\tendspecify\nendmodule\n`endcelldefine\n"
    return [list $txt [expr {$ff ne ""}]]
}

# Data source and polarity of an edge arc to an output of function FN
# (of the ff's IQ/IQN), the ff's next state NEXT: a single pin with its
# sense when NEXT is one literal, else NEXT itself.
proc source_of {next fn iq iqn} {
    set n [fn::parse $next]
    set f [fn::parse $fn]
    set inv 0
    if {$f eq [list v $iqn]} { set inv 1 } elseif {$f ne [list v $iq]} { return [list [fn::verilog $n] ""] }
    if {[lindex $n 0] eq "not" && [lindex $n 1 0] eq "v"} { set n [lindex $n 1]; set inv [expr {!$inv}] }
    list [fn::verilog $n] [expr {$inv ? "-" : "+"}]
}

# Positive-edge register with active-high clear and preset (both: X); any
# change of the notifier v (a timing check failed) makes the state X.
# A clock or control edge that leaves the state in doubt gives X.
set udp {`ifdef _udp_def_vulpes_dff_
`else
`define _udp_def_vulpes_dff_
primitive vulpes_dff (q, v, c, d, r, s);
	output q;
	reg q;
	input v, c, d, r, s;

	table
	//	v  c    d  r    s    : q : q+
		*  ?    ?  ?    ?    : ? : x;
		?  ?    ?  1    0    : ? : 0;
		?  ?    ?  0    1    : ? : 1;
		?  ?    ?  1    1    : ? : x;
		?  ?    ? (?0)  0    : ? : -;
		?  ?    ?  0   (?0)  : ? : -;
		?  ?    ? (?x)  0    : 0 : -;
		?  ?    ?  0   (?x)  : 1 : -;
		? (01)  0  0    0    : ? : 0;
		? (01)  1  0    0    : ? : 1;
		? (0x)  0  0    0    : 0 : -;
		? (0x)  1  0    0    : 1 : -;
		? (x1)  0  0    0    : 0 : -;
		? (x1)  1  0    0    : 1 : -;
		? (?0)  ?  0    0    : ? : -;
		? (1x)  ?  0    0    : ? : -;
		?  ?    *  ?    ?    : ? : -;
	endtable
endprimitive
`endif
}

# --- main
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh flow/verilog.tcl OUT.v LIB.lib SLEW_NS LOAD_PF"
    exit 2
}
lassign $argv out libfile slew load
foreach {what x} [list SLEW_NS $slew LOAD_PF $load] {
    if {![string is double -strict $x] || $x <= 0} { fail "$what: '$x' is not a positive number" }
}
if {![file readable $libfile]} { fail "$libfile: cannot read" }
set fh [open $libfile]; set text [read $fh]; close $fh
set lib [liberty::parse $text $libfile]
set templates {}
foreach g [lindex $lib 3] {
    if {[lindex $g 0] in {lu_table_template power_lut_template}} { dict set templates [lindex $g 1 0] $g }
}
set head "// Verilog models of the cells of Liberty library [lindex $lib 1 0], written by
// flow/verilog.tcl from that Liberty: do not edit. Path delays and
// timing-check limits are the Liberty's at input transition [num $slew] ns
// and output load [num $load] pF.

`timescale 1ns/1ps
"
set mods {}
set seq 0
foreach c [liberty::groups $lib cell] {
    set name [lindex $c 1 0]
    set line [expr {[regexp -indices "cell\\s*\\(\\s*\"?[string map {. \\.} $name]\"?\\s*\\)" $text m]
        ? [regexp -all \n [string range $text 0 [lindex $m 0]]] + 1 : 0}]
    if {[catch {module $c $templates $slew $load} r]} { fail "$libfile:$line: cell $name: $r" }
    lassign $r txt isff
    lappend mods $txt
    set seq [expr {$seq || $isff}]
}
if {![llength $mods]} { fail "$libfile: no cell" }
if {[catch {open $out.tmp w} fh]} { fail "$out: cannot write: $fh" }
puts -nonewline $fh $head
if {$seq} { puts -nonewline $fh "\n$udp" }
foreach m $mods { puts -nonewline $fh "\n$m" }
close $fh
file rename -force $out.tmp $out
