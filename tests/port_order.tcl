# The port order of a cell's layout against a netlist's .SUBCKT line: a
# cell is instantiated by position (SPICE benches, a block's netlist), so
# a netlist whose ports are in another order is another cell, even where
# both LVS runners, which match ports by name, find it equal.
#
#   tclsh tests/port_order.tcl LAYOUT.mag NETLIST CELL
#
# The layout's port order is read from the cell as Magic built it,
# build/<cell>/layout/<cell>.mag: each port label there carries its
# number ("port N" after the label; tcl/vulpes/layout.tcl vs::finish
# numbers them in the order of the source's vs::pin calls, then VDD and
# VSS), and Magic's extraction, its LEF and its GDS are all written from
# that file. The GDS itself holds no port numbers (its text labels merely
# come out in the order Magic made them), so a damaged GDS copy is judged
# against its cell's .mag. NETLIST is the netlist LVS compared with: its
# .SUBCKT CELL line (continuation lines joined), names compared without
# case as SPICE does.
# Exit 0: the same ports in the same order; 1: another order, a port
# missing or one more; 2: no result (a file unreadable, a layout without
# numbered ports, a port numbered twice, no .SUBCKT CELL).
# tests/lvs_result.tcl sources this file for port_order::compare.
namespace eval port_order {}

proc port_order::slurp {f} {
    if {[catch {open $f} fh]} { error "$f: cannot read" }
    set t [read $fh]; close $fh; return $t
}

# the layout's ports in the order of their numbers
proc port_order::layout {mag} {
    set label ""; set n 0; set byname {}; set bynum {}
    foreach l [split [slurp $mag] \n] {
        incr n
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            rlabel - flabel - label { set label [lindex $w end]; set at $n }
            port {
                set k [lindex $w 1]
                if {$label eq "" || ![string is digit -strict $k]} { error "$mag:$n: a port line without a label before it" }
                if {[dict exists $bynum $k] && [dict get $bynum $k] ne $label} {
                    error "$mag:$n: port $k is both [dict get $bynum $k] and $label"
                }
                if {[dict exists $byname $label] && [dict get $byname $label] != $k} {
                    error "$mag:$n: $label is both port [dict get $byname $label] and port $k"
                }
                dict set bynum $k $label
                dict set byname $label $k
                set label ""
            }
            default { set label "" }
        }
    }
    if {![dict size $bynum]} { error "$mag: no numbered port (no \"port N\" line after a label)" }
    lmap k [lsort -integer [dict keys $bynum]] { dict get $bynum $k }
}

# the ports of NETLIST's .SUBCKT CELL line
proc port_order::netlist {file cell} {
    set lines {}; set n 0
    foreach raw [split [slurp $file] \n] {
        incr n
        set l [string trim $raw]
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $l 1 end]"
        } else {
            lappend lines [list $n $l]
        }
    }
    set found {}
    foreach item $lines {
        lassign $item n l
        set w [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] $cell]} {
            if {$found ne ""} { error "$file:$n: a second .SUBCKT $cell (the first at line [lindex $found 0])" }
            # the ports end where the parameters begin
            set ports {}
            foreach p [lrange $w 2 end] {
                if {[string first = $p] >= 0 || [string equal -nocase $p params:]} break
                lappend ports $p
            }
            set found [list $n $ports]
        }
    }
    if {$found eq ""} { error "$file: no .SUBCKT $cell" }
    if {![llength [lindex $found 1]]} { error "$file:[lindex $found 0]: .SUBCKT $cell has no port" }
    return $found
}

# {same|differs TEXT}: NETLIST's .SUBCKT CELL against the layout's order
proc port_order::compare {mag netlist cell} {
    set lay [layout $mag]
    lassign [netlist $netlist $cell] line net
    set where "$netlist:$line .SUBCKT $cell"
    set up [lmap p $net { string toupper $p }]
    set lup [lmap p $lay { string toupper $p }]
    if {$up eq $lup} {
        return [list same "port order: $where has ($net), as the layout ($mag, its port numbers)"]
    }
    set why {}
    set missing {}; set extra {}
    foreach p $lay { if {[string toupper $p] ni $up} { lappend missing $p } }
    foreach p $net { if {[string toupper $p] ni $lup} { lappend extra $p } }
    if {[llength $missing]} { lappend why "missing from the netlist: [join $missing]" }
    if {[llength $extra]} { lappend why "not a port of the layout: [join $extra]" }
    if {![llength $why]} {
        set i 0
        foreach a $net b $lay {
            incr i
            if {![string equal -nocase $a $b]} { lappend why "position $i: $a where the layout has $b" }
        }
    }
    list differs "port order differs: $where has ($net); the layout ($mag, its port numbers) has ($lay): [join $why {; }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} { puts stderr "usage: tclsh tests/port_order.tcl LAYOUT.mag NETLIST CELL"; exit 2 }
    if {[catch {port_order::compare {*}$argv} got]} { puts "port order: no result: $got"; exit 2 }
    lassign $got verdict text
    puts [expr {$verdict eq "same" ? $text : "FAIL: $text"}]
    exit [expr {$verdict ne "same"}]
}
