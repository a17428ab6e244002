# Shared by the ngspice benches in sim/ and char/: corners, run folders,
# deck text, running ngspice, reading waveforms, measuring them.
#   source sim/bench.tcl
# Every waveform is written by ngspice with wrdata and measured here, so a
# measurement that cannot be made is an error, never a silent default.

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # ngspice runs side by side (one thread each)
    variable jobs 2
    if {[info exists ::env(CHAR_JOBS)]} { set jobs $::env(CHAR_JOBS) }
    # the driving cell of every timed input edge (KIT-NOTES: a linear ramp
    # misses the kit's tables by up to 12 %); inv_4 is too weak for a
    # 0.0186 ns edge into a 15 fF clock pin (a sense amplifier's) at the
    # slow corner
    variable driver sg13g2_inv_8
    # the largest .tran step (s)
    variable tmax 50e-12
    # the table point of the datasheets' figures, the Verilog model's
    # delays and the direct benches: input slew (ns), load (pF), as
    # mk/corners.mk states them for make
    set fh [open [file join $root mk corners.mk]]; set text [read $fh]; close $fh
    foreach what {slew load} {
        if {![regexp -line "^point_$what\\s*:=\\s*(\\S+)\\s*$" $text -> point_$what]} {
            error "mk/corners.mk: no point_$what"
        }
    }
    unset fh text what
}

proc bench::fail {msg} {
    puts stderr "error: $msg"
    exit 2
}

proc bench::kit {} {
    if {![info exists ::env(PDK_ROOT)]} { fail "nokit: PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file exists [file join $kit libs.tech ngspice .spiceinit]]} {
        fail "nokit: the IHP SG13G2 kit is not at $kit"
    }
    return $kit
}

# Corner NAME as mk/corners.mk defines it: dict mos vdd vddh temp lib.
proc bench::corner {name} {
    variable root
    set file [file join $root mk corners.mk]
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set n 0; set c {}
    foreach l $lines {
        incr n
        if {[regexp {^\s*(#.*)?$} $l] || [regexp {^point_(slew|load)\s*:=} $l]} continue
        if {![regexp {^corner_(mos|vdd|vddh|temp|lib)\.(\w+)\s*:=\s*(\S+)\s*$} $l -> key cn value]} {
            fail "$file:$n: not a corner line: $l"
        }
        if {$cn eq $name} { dict set c $key $value }
    }
    foreach key {mos vdd vddh temp lib} {
        if {![dict exists $c $key]} { fail "$file: corner '$name' has no corner_$key" }
    }
    return $c
}

# Voltage of supply pin PIN (VDD, VDDH; a ground is 0) at CORNER.
proc bench::supply {corner pin} {
    set k [string tolower $pin]
    if {![dict exists $corner $k]} { fail "no voltage for supply $pin in corner $corner" }
    dict get $corner $k
}

# Make DIR a run folder: ngspice reads ./.spiceinit (one thread, the kit's
# models and OSDI devices).
proc bench::rundir {dir} {
    set kit [kit]
    file mkdir $dir
    set fh [open [file join $kit libs.tech ngspice .spiceinit]]
    set osdi [lsearch -all -inline -regexp [split [read $fh] \n] {^osdi\s}]
    close $fh
    set osdi [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} ihp-sg13g2] [join $osdi \n]]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "setcs PDK=ihp-sg13g2"
    puts $fh "setcs sourcepath = ( \$sourcepath [file join $kit libs.tech ngspice models] )"
    puts $fh $osdi
    close $fh
}

# Deck text: models of the corner, the kit's cells, NETLIST, supplies.
# BODY holds the instances and sources; PROBES the vectors to write to
# NAME.txt. TSTOP is the end of a .tran, or "op" for an operating point.
# The .tran's steps are bounded by tmax and by tight truncation-error
# control (trtol 1, reltol 1e-4), not by a fixed 5 ps step: measured on
# the sense-amplifier flip-flop's decks, a crossing moves by 0.6 ps at most, and a run takes
# 40 % (constraint runs) to 75 % (long arc runs) less time. The DUT supplies are the caller's (one source per
# copy, so each copy's energy can be read); the driving cells have their
# own (vdrv). NETLIST may be the kit's own cell netlist, included once.
proc bench::deck {dir name corner netlist body tstop probes} {
    variable tmax
    set kit [kit]
    if {![file readable $netlist]} { fail "$netlist: cannot read the netlist" }
    set kitcells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set fh [open [file join $dir $name.sp] w]
    puts $fh "* $name"
    puts $fh ".lib cornerMOSlv.lib [dict get $corner mos]"
    puts $fh ".include $kitcells"
    if {[file normalize $netlist] ne [file normalize $kitcells]} { puts $fh ".include [file normalize $netlist]" }
    puts $fh ".temp [dict get $corner temp]"
    puts $fh "vdrv vdrv 0 [dict get $corner vdd]"
    puts $fh "vss vss 0 0"
    puts $fh $body
    if {$tstop ne "op"} { puts $fh ".options trtol=1 reltol=1e-4\n.tran 5p $tstop 0 $tmax" }
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "option numdgt=8"
    puts $fh [expr {$tstop eq "op" ? "op" : "run"}]
    puts $fh "wrdata $name.txt [join $probes]"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    return $name
}

# Run the decks NAMES in DIR, at most $jobs at a time, and return a dict
# name -> waves (see bench::read_waves).
proc bench::run {dir names} {
    variable jobs
    set pending $names
    set result {}
    while {[llength $pending]} {
        set batch [lrange $pending 0 [expr {$jobs - 1}]]
        set pending [lrange $pending $jobs end]
        set pipes {}
        foreach name $batch {
            file delete [file join $dir $name.txt]
            set cmd [list sh -c "cd '$dir' && exec ngspice -b -o '$name.log' '$name.sp' </dev/null"]
            lappend pipes $name [open |[concat $cmd [list 2>@1]] r]
        }
        foreach {name p} $pipes {
            set out [read $p]
            if {[catch {close $p} err]} {
                fail "ngspice failed on [file join $dir $name.sp] (see $name.log): [string trim $out]"
            }
            dict set result $name [read_waves $dir $name]
        }
    }
    return $result
}

# Waves of deck NAME: dict time -> list, vector name -> list (an
# operating point gives one value per vector).
proc bench::read_waves {dir name} {
    set f [file join $dir $name.txt]
    if {![file exists $f]} { fail "[file join $dir $name.log]: ngspice wrote no waveforms" }
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    set head [lindex $lines 0]
    set cols [lrepeat [llength $head] {}]
    foreach l [lrange $lines 1 end] {
        set i 0
        foreach x $l { lset cols $i end+1 $x; incr i }
    }
    set w {}
    foreach v $head c $cols { dict set w [string tolower $v] $c }
    return $w
}

proc bench::vec {w name} {
    set name [string tolower $name]
    if {![dict exists $w $name]} { fail "no waveform $name" }
    return [dict get $w $name]
}

# Time of the first crossing of LEVEL by vector V in direction DIR
# (rise|fall) at or after FROM; "" when there is none.
proc bench::cross {w v level dir {from 0}} {
    set t [vec $w time]; set y [vec $w $v]
    set len [llength $t]
    for {set i 1} {$i < $len} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 < $from} continue
        set y0 [lindex $y [expr {$i - 1}]]; set y1 [lindex $y $i]
        if {$dir eq "rise" ? ($y0 < $level && $y1 >= $level) : ($y0 > $level && $y1 <= $level)} {
            set t0 [lindex $t [expr {$i - 1}]]
            return [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
        }
    }
    return ""
}

# 20-80 % transition time of the first DIR edge of V after FROM.
proc bench::slew {w v vdd dir {from 0}} {
    if {$dir eq "rise"} {
        set a [cross $w $v [expr {0.2 * $vdd}] rise $from]
        if {$a eq ""} { return "" }
        set b [cross $w $v [expr {0.8 * $vdd}] rise $a]
    } else {
        set a [cross $w $v [expr {0.8 * $vdd}] fall $from]
        if {$a eq ""} { return "" }
        set b [cross $w $v [expr {0.2 * $vdd}] fall $a]
    }
    if {$b eq ""} { return "" }
    return [expr {$b - $a}]
}

# Minimum and maximum of V over [T0, T1]: its samples there and its
# values at T0 and T1, linear between samples (the steps are not fixed: a
# short window may hold no sample of its own).
proc bench::range {w v t0 t1} {
    set t [vec $w time]; set y [vec $w $v]
    set lo Inf; set hi -Inf
    set n [llength $t]
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti < $t0} continue
        if {$ti > $t1} break
        set yi [lindex $y $i]
        if {$yi < $lo} { set lo $yi }
        if {$yi > $hi} { set hi $yi }
    }
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex $t [expr {$i - 1}]]; set b [lindex $t $i]
        foreach te [list $t0 $t1] {
            if {$te <= $a || $te >= $b} continue
            set ya [lindex $y [expr {$i - 1}]]
            set ye [expr {$ya + ([lindex $y $i] - $ya) * ($te - $a) / ($b - $a)}]
            if {$ye < $lo} { set lo $ye }
            if {$ye > $hi} { set hi $ye }
        }
    }
    if {$lo == Inf} { fail "no samples of $v in \[$t0, $t1\]" }
    return [list $lo $hi]
}

# Integral of V over [T0, T1] (trapezoids, ends interpolated).
proc bench::integ {w v t0 t1} {
    set t [vec $w time]; set y [vec $w $v]
    set sum 0.0
    set len [llength $t]
    for {set i 1} {$i < $len} {incr i} {
        set a [lindex $t [expr {$i - 1}]]; set b [lindex $t $i]
        if {$b <= $t0} continue
        if {$a >= $t1} break
        set ya [lindex $y [expr {$i - 1}]]; set yb [lindex $y $i]
        set lo [expr {max($a, $t0)}]; set hi [expr {min($b, $t1)}]
        set ylo [expr {$ya + ($yb - $ya) * ($lo - $a) / ($b - $a)}]
        set yhi [expr {$ya + ($yb - $ya) * ($hi - $a) / ($b - $a)}]
        set sum [expr {$sum + 0.5 * ($ylo + $yhi) * ($hi - $lo)}]
    }
    return $sum
}

# Driving cell: the kit inverter from node IN to OUT, with a tuned
# capacitance C (farad) on OUT; on the driver supply, so its current
# never counts as the DUT's. The kit's inverters are 1.2 V cells: they
# drive pins that swing to VDD only.
proc bench::driver {name in out c {supply VDD}} {
    variable driver
    if {$supply ne "VDD"} { fail "no driving cell for a pin on $supply" }
    return "x$name $out $in vdrv vss $driver\nc$name $out vss $c"
}

# Tune capacitances so that edges hit their 20-80 % slew targets.
# TARGETS: dict key -> target slew (s); MEASURE: command prefix called with
# a dict key -> capacitance (F), returning dict key -> slew (s). Fixed
# number of secant steps; slew is close to linear in C.
proc bench::tune {targets measure {steps 4}} {
    # first guesses: about 60 ps per 100 fF on rise and fall
    dict for {k s} $targets {
        dict set c0 $k 0.0
        dict set c1 $k [expr {max(1e-15, $s / 0.6e-12 * 1e-15)}]
    }
    set s0 [{*}$measure $c0]
    set s1 [{*}$measure $c1]
    for {set i 2} {$i < $steps} {incr i} {
        set c2 {}
        dict for {k s} $targets {
            set x0 [dict get $c0 $k]; set x1 [dict get $c1 $k]
            set y0 [dict get $s0 $k]; set y1 [dict get $s1 $k]
            if {$y1 == $y0} { set x $x1 } else {
                set x [expr {$x1 + ($s - $y1) * ($x1 - $x0) / ($y1 - $y0)}]
            }
            if {$x < 0} {
                if {[dict get $s0 $k] > $s && $x0 == 0.0} {
                    fail "slew target [expr {$s * 1e9}] ns is faster than $bench::driver gives unloaded"
                }
                set x 0.0
            }
            dict set c2 $k $x
        }
        set c0 $c1; set s0 $s1
        set c1 $c2; set s1 [{*}$measure $c1]
    }
    dict for {k s} $targets {
        set err [expr {abs([dict get $s1 $k] / $s - 1)}]
        if {$err > 0.02} {
            fail "slew $k: [dict get $s1 $k] s after $steps steps, target $s s"
        }
    }
    return $c1
}

# Number formats of the reports: fixed, so the same runs give the same bytes.
proc bench::ps {t} { format %.1f [expr {$t * 1e12}] }
