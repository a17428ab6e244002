# Write the library LEF from Magic's per-cell LEF abstracts.
#
#   tclsh flow/lef_lib.tcl OUT.lef CELL.lef...
#
# Pins keep their Metal1 shapes only, as sg13g2_stdcell's do: the router
# reaches a pin on Metal1, and the same net's Metal2/Metal3 inside the
# cell becomes an obstruction. Poly is dropped (not a routing layer).
# Defines SITE CoreSite, so that a tool reading the kit's tech LEF and
# this file alone has the site.

proc fail {file line msg} { puts stderr "$file:$line: $msg"; exit 1 }

# Parse one Magic LEF into a dict: name header pins {name {attrs rects}} obs
proc read_macro {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set macro ""; set header {}; set pins {}; set obs {}
    set state top; set pin ""; set layer ""; set n 0
    foreach raw $lines {
        incr n
        set l [string trim $raw]
        if {$l eq ""} continue
        set w [lindex $l 0]
        switch -- $state {
            top {
                if {$w eq "MACRO"} { set macro [lindex $l 1]; set state macro }
            }
            macro {
                if {$w eq "PIN"} {
                    set pin [lindex $l 1]
                    dict set pins $pin [dict create attrs {} rects {}]
                    set state pin
                } elseif {$w eq "OBS"} {
                    set state obs
                } elseif {$w eq "END"} {
                    set state done
                } elseif {$w ni {FOREIGN ORIGIN}} {
                    lappend header $l
                }
            }
            pin {
                if {$w eq "PORT"} { set state port
                } elseif {$w eq "END"} { set state macro
                } else { dict with pins $pin { lappend attrs $l } }
            }
            port {
                if {$w eq "LAYER"} { set layer [lindex $l 1]
                } elseif {$w eq "RECT"} {
                    set r [lrange $l 1 4]
                    if {$layer eq "Metal1"} {
                        dict with pins $pin { lappend rects $r }
                    } elseif {$layer ne "GatPoly"} {
                        lappend obs $layer $r
                    }
                } elseif {$w eq "END"} { set state pin
                } else { fail $file $n "unexpected line in PORT: $l" }
            }
            obs {
                if {$w eq "LAYER"} { set layer [lindex $l 1]
                } elseif {$w eq "RECT"} {
                    if {$layer ne "GatPoly"} { lappend obs $layer [lrange $l 1 4] }
                } elseif {$w eq "END"} { set state macro
                } else { fail $file $n "unexpected line in OBS: $l" }
            }
        }
    }
    if {$macro eq ""} { fail $file 0 "no MACRO" }
    if {$state ne "done"} { fail $file $n "MACRO $macro not closed" }
    dict for {p v} $pins {
        if {![llength [dict get $v rects]]} { fail $file 0 "pin $p has no Metal1 shape" }
    }
    return [dict create name $macro header $header pins $pins obs $obs]
}

proc rects {out indent layer rs} {
    puts $out "$indent LAYER $layer ;"
    foreach r [lsort -unique $rs] { puts $out "$indent   RECT [join $r] ;" }
}

lassign $argv outfile
if {$outfile eq "" || [llength $argv] < 2} {
    puts stderr "usage: tclsh flow/lef_lib.tcl OUT.lef CELL.lef..."
    exit 2
}
set macros {}
foreach f [lrange $argv 1 end] { lappend macros [read_macro $f] }

set tmp $outfile.tmp[pid]
set out [open $tmp w]
puts $out "# vulpes-shift cell abstracts, written by flow/lef_lib.tcl from Magic's LEF"
puts $out "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
puts $out "SITE CoreSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n"
foreach m $macros {
    set name [dict get $m name]
    puts $out "MACRO $name"
    set head [dict get $m header]
    puts $out "  [lindex $head 0]"
    puts $out "  ORIGIN 0 0 ;\n  FOREIGN $name 0 0 ;"
    foreach l [lrange $head 1 end] { puts $out "  $l" }
    dict for {p v} [dict get $m pins] {
        puts $out "  PIN $p"
        foreach a [dict get $v attrs] { puts $out "    $a" }
        puts $out "    PORT"
        rects $out "    " Metal1 [dict get $v rects]
        puts $out "    END\n  END $p"
    }
    puts $out "  OBS"
    set bylayer {}
    foreach {layer r} [dict get $m obs] { dict lappend bylayer $layer $r }
    foreach layer [lsort [dict keys $bylayer]] { rects $out "  " $layer [dict get $bylayer $layer] }
    puts $out "  END\nEND $name\n"
}
puts $out "END LIBRARY"
close $out
file rename -force $tmp $outfile
