# Read a hand-written CDL netlist, check it, and write it out again.
#
#   tclsh flow/cdl.tcl check CELL IN.cdl OUT.cdl    checked copy (for LVS)
#   tclsh flow/cdl.tcl spice CELL IN.cdl OUT.spice  ngspice subcircuit
#
# Any fault is reported as "IN.cdl:LINE: what" and exits 1. OUT is written
# to a temporary file and renamed only when all is well, so a bad netlist
# never replaces what was built before.

set models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

proc fail {file line msg} {
    puts stderr "$file:$line: $msg"
    exit 1
}

# A number with an optional SPICE scale suffix, e.g. 740.00n, 1.12u, 0.5;
# returns its value, or "" if it is not one.
proc spice_value {s} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[+-]?[0-9]+)?)(f|p|n|u|m|k|meg|g)?$} $s -> num - - unit]} {
        return ""
    }
    if {$unit eq ""} { return [expr {double($num)}] }
    return [expr {$num * [dict get $scale [string tolower $unit]]}]
}
# transistor parameters this library writes
set params {w l m ng}

# Returns a list of {line text} logical lines, continuation lines joined.
proc logical_lines {file} {
    if {![file readable $file]} { fail $file 0 "cannot read the netlist" }
    set fh [open $file]; set text [read $fh]; close $fh
    set out {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set l [string trim $raw]
        if {[string index $l 0] eq "+"} {
            if {![llength $out]} { fail $file $n "continuation line with nothing to continue" }
            lset out end 1 "[lindex $out end 1] [string range $l 1 end]"
        } else {
            lappend out [list $n $l]
        }
    }
    return $out
}

# Parses FILE and returns a dict: pins, pininfo, devices {name line nodes model params}.
proc parse {file cell} {
    global models params
    set in 0; set found 0
    set pins {}; set pininfo {}; set devices {}; set start 0
    foreach item [logical_lines $file] {
        lassign $item n l
        if {$l eq ""} continue
        set words [regexp -all -inline {\S+} $l]
        set key [string toupper [lindex $words 0]]
        if {$key eq ".SUBCKT"} {
            if {$in} { fail $file $n ".SUBCKT inside .SUBCKT (missing .ENDS)" }
            if {[llength $words] < 2} { fail $file $n ".SUBCKT without a name" }
            set in 1; set start $n
            set name [lindex $words 1]
            if {$name eq $cell} {
                if {$found} { fail $file $n "cell $cell defined twice" }
                set found 1
                set pins [lrange $words 2 end]
                if {![llength $pins]} { fail $file $n "cell $cell has no pins" }
                if {[llength [lsort -unique $pins]] != [llength $pins]} {
                    fail $file $n "a pin of $cell is named twice"
                }
            }
            continue
        }
        if {$key eq ".ENDS"} {
            if {!$in} { fail $file $n ".ENDS without .SUBCKT" }
            set in 0; continue
        }
        if {$key eq "*.PININFO"} {
            if {!$in} { fail $file $n "*.PININFO outside a .SUBCKT" }
            if {$name ne $cell} continue
            foreach p [lrange $words 1 end] {
                if {![regexp {^([^:]+):([IOB])$} $p -> pin dir]} {
                    fail $file $n "bad *.PININFO entry '$p' (want PIN:I, PIN:O or PIN:B)"
                }
                if {[dict exists $pininfo $pin] && [dict get $pininfo $pin] ne $dir} {
                    fail $file $n "pin $pin given two directions in *.PININFO"
                }
                dict set pininfo $pin $dir
            }
            continue
        }
        if {[string index $l 0] eq "*"} continue
        if {[string index $key 0] eq "."} { fail $file $n "unknown control line $key" }
        if {!$in} { fail $file $n "element outside a .SUBCKT" }
        if {$name ne $cell} continue
        switch -- [string index $key 0] {
            M {
                set nodes [lrange $words 1 4]
                set model [lindex $words 5]
                if {[llength $words] < 6 || [string first = "$nodes $model"] >= 0} {
                    fail $file $n "transistor [lindex $words 0] needs drain gate source bulk and a model"
                }
                if {$model ni $models} {
                    fail $file $n "unknown device model '$model' (known: $models)"
                }
                set pd {}
                foreach p [lrange $words 6 end] {
                    if {![regexp {^([A-Za-z]+)=(.+)$} $p -> k v] || [set x [spice_value $v]] eq ""} {
                        fail $file $n "bad parameter '$p' of [lindex $words 0]"
                    }
                    set k [string tolower $k]
                    if {$k ni $params} { fail $file $n "unknown parameter '$k' of [lindex $words 0] (known: $params)" }
                    if {$x <= 0} { fail $file $n "parameter $k of [lindex $words 0] must be positive" }
                    dict set pd $k $v
                }
                foreach k {w l} {
                    if {![dict exists $pd $k]} { fail $file $n "transistor [lindex $words 0] has no $k=" }
                }
                if {[dict exists $devices [lindex $words 0]]} {
                    fail $file $n "device [lindex $words 0] named twice"
                }
                dict set devices [lindex $words 0] [list $n $nodes $model $pd]
            }
            default { fail $file $n "unsupported element '[lindex $words 0]' (this library's cells hold transistors only)" }
        }
    }
    if {$in} { fail $file $start ".SUBCKT without .ENDS" }
    if {!$found} { fail $file 0 "no .SUBCKT $cell in this file" }
    if {![dict size $devices]} { fail $file $start "cell $cell holds no devices" }
    foreach p $pins {
        if {![dict exists $pininfo $p]} { fail $file $start "pin $p has no *.PININFO direction" }
    }
    foreach p [dict keys $pininfo] {
        if {$p ni $pins} { fail $file $start "*.PININFO names $p, which is not a pin of $cell" }
    }
    # every pin must reach a device terminal; SPICE names are case-blind,
    # so no two nets may differ by case alone (an internal qn is pin QN)
    set used {}
    dict for {d v} $devices {
        foreach x [lindex $v 1] {
            set k [string tolower $x]
            if {[dict exists $used $k] && [dict get $used $k] ne $x} {
                fail $file [lindex $v 0] "net $x and net [dict get $used $k] differ only by case"
            }
            dict set used $k $x
        }
    }
    foreach p $pins {
        if {![dict exists $used [string tolower $p]]} { fail $file $start "pin $p is connected to no device" }
        if {[dict get $used [string tolower $p]] ne $p} {
            fail $file $start "pin $p and net [dict get $used [string tolower $p]] differ only by case"
        }
    }
    return [dict create pins $pins pininfo $pininfo devices $devices]
}

proc write_atomic {out text} {
    file mkdir [file dirname $out]
    set tmp $out.tmp[pid]
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $tmp $out
}

lassign $argv mode cell in out
if {$mode ni {check spice} || $out eq ""} {
    puts stderr "usage: tclsh flow/cdl.tcl check|spice CELL IN.cdl OUT"
    exit 2
}
set net [parse $in $cell]
if {$mode eq "check"} {
    set fh [open $in]; set text [read $fh]; close $fh
    write_atomic $out $text
} else {
    set text "* $cell from $in (schematic, no parasitics)\n"
    append text ".subckt $cell [dict get $net pins]\n"
    dict for {d v} [dict get $net devices] {
        lassign $v n nodes model pd
        set ps {}
        dict for {k val} $pd { lappend ps $k=$val }
        append text "X$d $nodes $model [join $ps]\n"
    }
    append text ".ends $cell\n"
    write_atomic $out $text
}
