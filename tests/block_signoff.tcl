# Test block.signoff_values: the block's sign-off as its files and the STA
# runs use it equals the table "Block sign-off values" of SPEC.md.
#
#   tclsh tests/block_signoff.tcl SPEC CONFIG_MK ROUTE_LOG CORNER=FACTS=READBACK=EXTRACT_LOG...
#
# SPEC: ../shared/SPEC.md, read at test time. CONFIG_MK: the block's ORFS
# config (OR_SEED); ROUTE_LOG: the detailed router's log (the seed it ran
# with). Per corner: block/sta_facts.tcl's facts, the constraints OpenSTA
# wrote back after reading them (clock, uncertainty, IO delays, input
# transition, load, derates, voltages; any other constraint is one the
# table does not state) and block/extract_spef.tcl's log (the OpenRCX
# rules read, the SPEF written). Exit 1 naming each item that differs;
# 2 when SPEC.md or an input cannot be read, or the table holds an item
# this test does not compare.
source [file join [file dirname [info script]] block_facts.tcl]
if {[llength $argv] < 4} { cannot_judge "usage: block_signoff.tcl SPEC CONFIG_MK ROUTE_LOG CORNER=FACTS=READBACK=EXTRACT_LOG..." }
set corner_args [lassign $argv spec config route_log]
set table "Block sign-off values"
proc slurp {f} {
    if {[catch {open $f} fh]} { cannot_judge "cannot read $f" }
    set t [read $fh]; close $fh; return $t
}
proc same {a b} { expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= 1e-9} }
set faults {}
proc fault {msg} { if {$msg ni $::faults} { lappend ::faults $msg } }

# --- the constraints OpenSTA wrote back, read by stand-ins of the commands
# it writes. rec: constraint -> value; set_voltage: net -> {max min}.
proc objects {kind args} { return [list $kind {*}[concat {*}$args]] }
# the value at KEYS of dict D, or "" (as written: no number is rewritten)
proc get {d args} {
    if {[dict exists $d {*}$args]} { return [dict get $d {*}$args] }
    return ""
}
proc sdc_parse {cmd argl keyed flags} {
    set opts {}; set pos {}
    for {set i 0} {$i < [llength $argl]} {incr i} {
        set a [lindex $argl $i]
        if {[string match -* $a] && ![string is double -strict $a]} {
            if {$a in $keyed} { dict set opts $a [lindex $argl [incr i]]; continue }
            if {$a in $flags} { dict set opts $a 1; continue }
            fault "$::sdc_at: $cmd $a, which SPEC.md does not state"
            continue
        }
        lappend pos $a
    }
    return [list $opts $pos]
}
# the values of an option pair (-max/-min, -rise/-fall...): those given, or both
proc either {opts a b} {
    set v [lmap x [list $a $b] { expr {[dict exists $opts -$x] ? $x : [continue]} }]
    expr {[llength $v] ? $v : [list $a $b]}
}
proc ports {what obj} {
    if {[lindex $obj 0] ne "ports"} { fault "$::sdc_at: $what on [lindex $obj 0], not on ports"; return {} }
    return [lrange $obj 1 end]
}
proc sdc_create_clock {args} {
    lassign [sdc_parse create_clock $args {-name -period -waveform -comment} {-add}] o pos
    set name [get $o -name]
    if {$name eq ""} { set name [lindex $pos 0 1] }
    dict set ::rec clock $name [list [get $o -period] [get $o -waveform] [lrange [lindex $pos 0] 1 end]]
}
proc sdc_set_clock_uncertainty {args} {
    lassign [sdc_parse set_clock_uncertainty $args {} {-setup -hold}] o pos
    lassign $pos v obj
    set c [lindex $obj end]
    if {$c eq ""} { set c * }
    foreach sh [either $o setup hold] { dict set ::rec uncertainty $c $sh $v }
}
proc sdc_io_delay {dir args} {
    lassign [sdc_parse set_${dir}_delay $args {-clock} {-add_delay -max -min -rise -fall}] o pos
    lassign $pos v obj
    set c [lindex [get $o -clock] end]
    foreach p [ports "set_${dir}_delay" $obj] {
        foreach mm [either $o max min] { foreach rf [either $o rise fall] { dict set ::rec ${dir}_delay $p $mm $rf [list $v $c] } }
    }
}
proc sdc_set_input_transition {args} {
    lassign [sdc_parse set_input_transition $args {} {-max -min -rise -fall}] o pos
    lassign $pos v obj
    foreach p [ports set_input_transition $obj] {
        foreach mm [either $o max min] { foreach rf [either $o rise fall] { dict set ::rec transition $p $mm $rf $v } }
    }
}
proc sdc_set_load {args} {
    lassign [sdc_parse set_load $args {} {-pin_load -max -min}] o pos
    lassign $pos v obj
    foreach p [ports set_load $obj] { foreach mm [either $o max min] { dict set ::rec load $p $mm $v } }
}
proc sdc_set_timing_derate {args} {
    lassign [sdc_parse set_timing_derate $args {} {-early -late -rise -fall -clock -data -cell_delay -net_delay -cell_check}] o pos
    lassign $pos v obj
    if {$obj ne ""} { fault "$::sdc_at: a derate on [lindex $obj 0] [lrange $obj 1 end], SPEC.md states one for the design"; return }
    set types [lmap t {cell_delay net_delay cell_check} { expr {[dict exists $o -$t] ? $t : [continue]} }]
    if {![llength $types]} { set types {cell_delay net_delay} }
    foreach el [either $o early late] { foreach t $types { foreach cd [either $o clock data] { foreach rf [either $o rise fall] {
        dict set ::rec derate $el $t $cd $rf $v
    } } } }
}
proc sdc_set_voltage {args} {
    lassign [sdc_parse set_voltage $args {-object_list -min} {}] o pos
    set max [lindex $pos 0]
    set min [get $o -min]
    if {$min eq ""} { set min $max }
    foreach net [get $o -object_list] { dict set ::rec voltage $net [list $max $min] }
}
proc sdc_other {args} { fault "$::sdc_at: [lindex $args 0], which SPEC.md does not state" }
proc read_back {file} {
    set ::rec {}
    set i [interp create -safe]
    foreach cmd [$i eval {info commands}] { $i hide $cmd }
    foreach {cmd target} {create_clock sdc_create_clock set_clock_uncertainty sdc_set_clock_uncertainty
        set_input_transition sdc_set_input_transition set_load sdc_set_load
        set_timing_derate sdc_set_timing_derate set_voltage sdc_set_voltage} {
        $i alias $cmd $target
    }
    $i alias set_input_delay sdc_io_delay input
    $i alias set_output_delay sdc_io_delay output
    foreach {cmd kind} {get_ports ports get_clocks clocks get_pins pins get_nets nets get_cells cells} { $i alias $cmd objects $kind }
    foreach cmd {current_design set_propagated_clock} { $i alias $cmd list }
    $i alias unknown sdc_other
    set chunk ""; set n 0; set first 1
    foreach line [split [slurp $file] \n] {
        incr n
        if {$chunk eq ""} { set first $n }
        append chunk $line \n
        if {![info complete $chunk]} continue
        set ::sdc_at $file:$first
        if {[catch {$i eval $chunk} msg]} { cannot_judge "$file:$first: $msg" }
        set chunk ""
    }
    interp delete $i
    return $::rec
}

# the captures of VALUE_RE in the value of the one row whose item matches ITEM_RE
proc spec_get {what item_re value_re} {
    global rows spec used
    set hits [lsearch -all -regexp -index 0 $rows $item_re]
    if {[llength $hits] != 1} { cannot_judge "$spec: want one row for the $what in \"$::table\", found [llength $hits]" }
    lassign [lindex $rows [lindex $hits 0]] item value line
    lappend used [lindex $hits 0]
    set caps [regexp -inline -- $value_re $value]
    if {![llength $caps]} { cannot_judge "$spec:$line: cannot read the $what from \"$value\"" }
    return [concat [lrange [regexp -inline -- $item_re $item] 1 end] [lrange $caps 1 end]]
}

# a slip of this script is not a difference: it could not judge
try {
    # --- the table: rows "| item | value |" after its heading
    if {![file readable $spec]} {
        cannot_judge "$spec: missing; the table \"$table\" is read from it at test time (CI keeps ../shared beside the clone)"
    }
    set rows {}
    set n 0; set in 0
    foreach line [split [slurp $spec] \n] {
        incr n
        if {[regexp "^#+\\s+$table" $line]} { set in 1; continue }
        if {!$in} continue
        if {[string match #* $line]} break
        if {![string match |* $line]} { if {[llength $rows] || $in > 1} break; continue }
        set in 2
        lassign [lmap c [lrange [split $line |] 1 end-1] { string trim $c }] item value
        if {$item eq "item" || [regexp {^[-: ]+$} $item]} continue
        lappend rows [list $item $value $n]
    }
    if {![llength $rows]} { cannot_judge "$spec: no table \"$table\"" }
    set used {}
    set num {(-?[0-9]+(?:\.[0-9]+)?)}
    lassign [spec_get clock {^clock `([^`]+)`$} "period $num ns"] clk period
    lassign [spec_get "clock uncertainty" {^clock uncertainty$} "^$num ns setup, $num ns hold"] unc(setup) unc(hold)
    lassign [spec_get "IO delays" {^input / output delay$} "^$num ns / $num ns against `(\[^`\]+)`"] io(input) io(output) io_clk
    lassign [spec_get "input transition and load" {^input transition / output load$} "^$num ns / $num pF"] slew load
    lassign [spec_get derates {^derates \(cells and nets\)$} "^early $num, late $num"] derate(early) derate(late)
    lassign [spec_get limits {^limits$} "^no (.+) violation against the Liberty's own limits; setup and hold slack >= $num"] limit_text min_slack
    set limits [regexp -all -inline {[a-z]+_[a-z_]+} $limit_text]
    lassign [spec_get "corners and RC" {^corners and RC$} {^(.*)$}] corner_text
    lassign [spec_get seed {^seed$} {^`OR_SEED` fixed}]
    set spec_corners {}
    foreach part [split $corner_text ";"] {
        if {![regexp "^\\s*(\\w+): `\\*_(\\w+)`\[^,\]*, VDDH $num V, `(\[^`\]+)`" $part - k lib vddh rules]} {
            cannot_judge "$spec: cannot read a corner from \"[string trim $part]\""
        }
        dict set spec_corners $k [dict create lib $lib vddh $vddh rules $rules]
    }
    for {set i 0} {$i < [llength $rows]} {incr i} {
        if {$i ni $used} { cannot_judge "$spec:[lindex $rows $i 2]: \"[lindex $rows $i 0]\" is not compared by this test" }
    }

    # --- seed: stated in config.mk, used by the router
    if {![regexp -line {^\s*(?:export\s+)?OR_SEED\s*[:?]?=\s*(\S*)\s*$} [slurp $config] - seed] || ![string is integer -strict $seed]} {
        fault "OR_SEED: not set to a fixed number in $config"
    } elseif {![regexp {detailed_route .*-or_seed (\S+)} [slurp $route_log] - used_seed]} {
        fault "OR_SEED: the detailed router ran without -or_seed ($route_log)"
    } elseif {$used_seed ne $seed} {
        fault "OR_SEED: $config states $seed, the router used $used_seed"
    }

    # --- limits: those SPEC.md names are the ones the sign-off checks
    foreach l $limits {
        if {![dict exists $block_limit_facts $l]} { fault "limits: SPEC.md's $l is not checked by the sign-off" }
    }
    dict for {l key} $block_limit_facts {
        if {$l ni $limits} { fault "limits: the sign-off checks $l, which SPEC.md does not name" }
    }
    if {![same $min_slack $block_min_slack]} { fault "limits: slack >= $block_min_slack ns checked, SPEC.md states >= $min_slack" }

    # --- each corner: its Liberty, VDDH, RC rules and the constraints in force
    set given {}
    foreach arg $corner_args {
        if {[llength [set parts [split $arg =]]] != 4} { cannot_judge "want CORNER=FACTS=READBACK=EXTRACT_LOG, got $arg" }
        lassign $parts k facts_file readback extract_log
        lappend given $k
        if {![dict exists $spec_corners $k]} { fault "corner $k: signed off, not in SPEC.md"; continue }
        set want [dict get $spec_corners $k]
        set facts [read_facts $facts_file]

        set libs [get $facts liberty]
        if {![llength $libs]} { fault "$k: no Liberty read" }
        foreach lib $libs {
            if {![string match "*_[dict get $want lib].lib" [file tail [lindex $lib 0]]]} {
                fault "$k: Liberty [lindex $lib 0] is not *_[dict get $want lib].lib"
            }
        }
        lassign [fact $facts vddh] vddh how
        if {![same $vddh [dict get $want vddh]]} { fault "$k: VDDH $vddh V, SPEC.md [dict get $want vddh] V" }
        set maps [lsearch -all -inline -index 1 [get $facts voltage_map] VDDH]
        if {![llength $maps]} { fault "$k: no Liberty read declares VDDH" }
        foreach m $maps {
            lassign $m lib - v
            if {![same $v [dict get $want vddh]]} { fault "$k: $lib maps VDDH to $v V, SPEC.md [dict get $want vddh] V" }
        }

        set log [slurp $extract_log]
        if {![regexp {Reading extraction model file (\S+)} $log - rules]} {
            fault "$k: $extract_log names no OpenRCX rules file"
        } elseif {![string match "*/libs.tech/librelane/openrcx/[dict get $want rules]" $rules]} {
            fault "$k: extracted with $rules, SPEC.md the kit's [dict get $want rules]"
        }
        if {![regexp -line {^spef (\S+)} $log - spef] || [file normalize $spef] ne [file normalize [fact $facts spef]]} {
            fault "$k: the STA read [fact $facts spef], not the SPEF of $extract_log"
        }
        foreach key [concat {setup_wns hold_wns} [dict values $block_limit_facts]] {
            if {![dict exists $facts $key]} { fault "$k: the sign-off did not check $key" }
        }

        set rec [read_back $readback]
        set clocks [get $rec clock]
        if {[dict size $clocks] != 1 || ![dict exists $clocks $clk]} {
            fault "$readback: clocks [dict keys $clocks], SPEC.md one, $clk"
        } else {
            lassign [dict get $clocks $clk] p wave srcs
            if {![same $p $period]} { fault "$readback: clock $clk period $p ns, SPEC.md $period ns" }
            if {$wave ne "" && (![same [lindex $wave 0] 0] || ![same [lindex $wave 1] [expr {$period / 2.0}]])} {
                fault "$readback: clock $clk waveform {$wave}, not SPEC.md's plain one"
            }
        }
        set clock_ports [concat {*}[lmap c [dict values $clocks] { lindex $c 2 }]]
        foreach sh {setup hold} {
            set v [get $rec uncertainty $clk $sh]
            if {$v eq ""} { set v [get $rec uncertainty * $sh] }
            if {![same $v $unc($sh)]} { fault "$readback: clock $clk $sh uncertainty '$v' ns, SPEC.md $unc($sh) ns" }
        }
        dict for {c -} [get $rec uncertainty] {
            if {$c ni [list $clk *]} { fault "$readback: uncertainty on clock $c, not in SPEC.md" }
        }
        set ports {input {} output {}}
        foreach p [get $facts port] { dict lappend ports {*}$p }
        foreach dir {input output} {
            foreach p [dict get $ports $dir] {
                set d [get $rec ${dir}_delay $p]
                if {$p in $clock_ports} {
                    if {$d ne ""} { fault "$readback: input delay on the clock port $p" }
                    continue
                }
                foreach mm {max min} { foreach rf {rise fall} {
                    lassign [get $d $mm $rf] v c
                    if {![same $v $io($dir)] || $c ne $io_clk} {
                        fault "$readback: $dir delay of $p ($mm $rf) '$v' ns against '$c', SPEC.md $io($dir) ns against $io_clk"
                    }
                } }
            }
        }
        # every input takes the transition, the clock's too; every output the load
        foreach p [dict get $ports input] { foreach mm {max min} { foreach rf {rise fall} {
            set v [get $rec transition $p $mm $rf]
            if {![same $v $slew]} { fault "$readback: input transition of $p ($mm $rf) '$v' ns, SPEC.md $slew ns" }
        } } }
        foreach p [dict get $ports output] { foreach mm {max min} {
            set v [get $rec load $p $mm]
            if {![same $v $load]} { fault "$readback: load on $p ($mm) '$v' pF, SPEC.md $load pF" }
        } }
        foreach el {early late} { foreach t {cell_delay net_delay} { foreach cd {clock data} { foreach rf {rise fall} {
            set v [get $rec derate $el $t $cd $rf]
            if {![same $v $derate($el)]} { fault "$readback: $el derate on $t ($cd $rf) '$v', SPEC.md $derate($el)" }
        } } } }
        foreach el [dict keys [get $rec derate]] {
            if {[dict exists $rec derate $el cell_check]} { fault "$readback: a $el derate on timing checks, not in SPEC.md" }
        }
        dict for {net v} [get $rec voltage] {
            if {$net ne "VDDH"} { fault "$readback: voltage set on net $net, SPEC.md states VDDH only"; continue }
            foreach x $v { if {![same $x [dict get $want vddh]]} { fault "$k: VDDH set to $x V, SPEC.md [dict get $want vddh] V" } }
        }
        if {$how eq "set" && ![dict exists $rec voltage VDDH]} { fault "$k: VDDH said set, but not in force" }
    }
    foreach k [dict keys $spec_corners] {
        if {$k ni $given} { fault "corner $k of SPEC.md: not signed off" }
    }

    if {[llength $faults]} { puts "FAIL: [llength $faults] difference(s) from SPEC.md's \"$table\":"; puts [join $faults \n]; exit 1 }
    puts "SPEC.md's \"$table\" in force at [join $given {, }]: clock $clk $period ns, uncertainty $unc(setup)/$unc(hold) ns,\
        IO delays $io(input)/$io(output) ns, transition $slew ns, load $load pF, derates $derate(early)/$derate(late),\
        limits [join $limits {, }] and slack >= $min_slack, OR_SEED $seed"
} on error {msg opts} { cannot_judge [dict get $opts -errorinfo] }
