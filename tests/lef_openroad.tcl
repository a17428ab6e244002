# Test lef.openroad: OpenROAD reads the library LEF beside the kit's tech
# LEF (alone, and after the kit's stdcell LEF as the flow reads them) with
# no warning, and every cell's macro is a core cell on its declared site
# with the pins of its CDL, power pins SHAPE ABUTMENT, and obstructions.
#
#   tclsh tests/lef_openroad.tcl RUN_DIR TECH.lef STDCELL.lef LIB.lef CELLDIR
#
# Pin directions come from the CDL's *.PININFO (I O B), uses from the
# declaration: its supplies POWER or GROUND by pg_type, the rest SIGNAL.
# Exit 0: met; 1: not met; 2: could not run (an input missing, a
# declaration in error, any error of this script).
if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tests/lef_openroad.tcl RUN_DIR TECH.lef STDCELL.lef LIB.lef CELLDIR"
    exit 2
}
lassign $argv run tech stdcell lef celldir
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require vulpes_decl
set cells [decl::cells $celldir]
set errors 0
proc bad {msg} { global errors; puts "FAIL: $msg"; incr errors }

source [file join [file dirname [info script]] .. flow lef_read.tcl]

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# expected pins: name -> {io sig}
proc expected_pins {d} {
    set pins {}
    dict for {pin io} [dict get $d dir] {
        set sig SIGNAL
        if {[dict exists $d supplies $pin]} {
            set sig [expr {[dict get $d supplies $pin] eq "primary_ground" ? "GROUND" : "POWER"}]
        }
        dict set pins $pin [list [dict get {I INPUT O OUTPUT B INOUT} $io] $sig]
    }
    return $pins
}

if {[catch {
    foreach f [list $tech $stdcell $lef] { if {![file readable $f]} { error "$f: cannot read" } }
    file mkdir $run
    set or_cmd [list openroad -no_init -no_splash]

    # 1. no warning in either reading order
    foreach {tag files} [list alone [list $tech $lef] after_kit [list $tech $stdcell $lef]] {
        set script ""
        foreach f $files { append script "read_lef [file normalize $f]\n" }
        append script "exit\n"
        set log [file join $run read_$tag.log]
        catch {exec {*}$or_cmd << $script > $log 2>@1}
        set out [slurp $log]
        puts "--- read $tag\n$out"
        foreach l [split $out \n] {
            if {[regexp {\[(WARNING|ERROR)|^Error} $l]} { bad "read $tag: $l" }
        }
        if {![regexp "LEF file: [file normalize $lef], created" $out]} { bad "read $tag: $lef was not read" }
    }

    # 2. what OpenROAD made of each macro
    set script "read_lef [file normalize $tech]\nread_lef [file normalize $lef]\n"
    foreach cell $cells {
        append script [string map [list @C $cell] {
            set m [[ord::get_db] findMaster @C]
            if {$m eq "NULL" || $m eq ""} { puts "MACRO @C missing" } else {
                set s [$m getSite]
                if {$s eq "NULL"} { set site "none 0 0" } else { set site "[$s getName] [$s getWidth] [$s getHeight]" }
                lassign $site sn sw sh
                puts "MACRO @C [$m getType] $sn [$m getWidth] [$m getHeight] $sw $sh [llength [$m getObstructions]]"
                foreach t [$m getMTerms] { puts "PIN @C [$t getName] [$t getIoType] [$t getSigType] [$t getShape] [llength [$t getMPins]]" }
            }
        }]
    }
    append script "exit\n"
    set log [file join $run macros.log]
    catch {exec {*}$or_cmd << $script > $log 2>@1}
    set facts [slurp $log]

    foreach cell $cells {
        set d [decl::load $celldir $cell]
        set want [expected_pins $d]
        lassign [decl::site [dict get $d site]] site_w site_h
        if {![regexp -line "^MACRO $cell (\\S+) (\\S+) (\\d+) (\\d+) (\\d+) (\\d+) (\\d+)$" $facts -> type site w h sw sh obs]} {
            bad "$cell: OpenROAD has no macro $cell"; continue
        }
        puts "$cell: $type $site [expr {$w/1000.0}] x [expr {$h/1000.0}] um, site [expr {$sw/1000.0}] x [expr {$sh/1000.0}], $obs obstructions"
        if {$type ne "CORE"} { bad "$cell: class $type, not CORE" }
        if {$site ne [dict get $d site]} { bad "$cell: site $site, not [dict get $d site]" }
        if {abs($sw / 1000.0 - $site_w) > 1e-6 || abs($sh / 1000.0 - $site_h) > 1e-6} { bad "$cell: site $sw x $sh nm, declared $site_w x $site_h um" }
        if {$site eq "none" || $w <= 0 || $w % $sw} { bad "$cell: width $w nm is not a multiple of the site's $sw" }
        if {$h != $sh} { bad "$cell: height $h nm is not the site's $sh" }
        if {$obs == 0} { bad "$cell: no obstructions" }
        set seen {}
        foreach {- name io sig shape n} [regexp -all -inline -line "^PIN $cell (\\S+) (\\S+) (\\S+) (\\S+) (\\d+)$" $facts] {
            dict set seen $name 1
            if {![dict exists $want $name]} { bad "$cell: pin $name is not in the CDL"; continue }
            lassign [dict get $want $name] wio wsig
            if {$io ne $wio} { bad "$cell: pin $name DIRECTION $io, want $wio" }
            if {$sig ne $wsig} { bad "$cell: pin $name USE $sig, want $wsig" }
            if {$n == 0} { bad "$cell: pin $name has no PORT" }
            if {$sig in {POWER GROUND} && $shape ne "ABUTMENT"} { bad "$cell: pin $name SHAPE $shape, want ABUTMENT" }
        }
        dict for {name -} $want { if {![dict exists $seen $name]} { bad "$cell: pin $name missing" } }

        # the macro's text, for what the database does not keep as written
        if {[catch {dict get [lef::macro $lef $cell] body} body]} { bad "$cell: $body"; continue }
        if {![regexp {\n\s*CLASS CORE ;} "\n$body"]} { bad "$cell: no CLASS CORE ; line" }
        if {![regexp {\n\s*OBS\s*\n(.*?)\n\s*END\s*(\n|$)} $body -> obsbody] ||
            ![regexp {LAYER \S+ ;} $obsbody] || ![regexp {RECT|POLYGON} $obsbody]} {
            bad "$cell: no OBS block with a layer and a shape"
        }
    }
} err]} { puts "could not run: $err"; exit 2 }
if {$errors} { puts "$errors fault(s)"; exit 1 }
puts "LEF checks met for [llength $cells] cell(s)"
