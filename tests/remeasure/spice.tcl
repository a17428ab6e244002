# The re-measurement bench's own ngspice layer (tests/remeasure.tcl): the
# corner, run folders, decks of cell copies, a pool of ngspice runs and
# the measures of their waveforms. It shares no code with char/ or sim/:
# it is the independent side of tests/liberty_agree.tcl.
#
# A copy is a dict: k (its index in the deck), inputs (pin -> source),
# load (F on every output), tend (s), and optionally inner (inner nodes
# to write) and ic (initial node voltages: inner {NODE V...} pins
# {OUTPUT V...}). A source is {dc V}, {wave V0 EVENTS}
# (an ideal source) or {drive C V0 EVENTS} (the kit inverter into C, its
# input the inverse of the wave); EVENTS {t V ...}: from t the level
# moves to V in one ramp. Each copy has its own supply sources, so its
# energy is read from its own currents.

namespace eval rm {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # ngspice runs side by side, one thread each
    variable jobs 2
    if {[info exists ::env(REMEASURE_JOBS)]} { set jobs $::env(REMEASURE_JOBS) }
    variable driver sg13g2_inv_8
    # ramp of every ideal edge (an ideal source, a driving cell's input)
    variable ramp 20e-12
    # copies per deck at most
    variable per_deck 4
    # the cell: name ports dir (pin -> I|O|B) supply (pin -> supply pin)
    # gnd powers (supply pins but the ground) func (output -> function)
    variable cell {}
}

proc rm::fail {msg} {
    puts stderr "error: $msg"
    exit 2
}

proc rm::kit {} {
    if {![info exists ::env(PDK_ROOT)]} { fail "nokit: PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file exists [file join $kit libs.tech ngspice .spiceinit]]} { fail "nokit: no IHP SG13G2 kit at $kit" }
    return $kit
}

# Corner NAME of mk/corners.mk: dict mos temp and a voltage per supply
# (vdd, vddh; lower case).
proc rm::corner {name} {
    variable root
    set f [file join $root mk corners.mk]
    if {[catch {open $f} fh]} { fail "$f: cannot read" }
    set c {}
    foreach l [split [read $fh] \n] {
        if {[regexp {^corner_(\w+)\.(\w+)\s*:=\s*(\S+)} $l -> key cn v] && $cn eq $name} { dict set c $key $v }
    }
    close $fh
    foreach k {mos temp vdd} { if {![dict exists $c $k]} { fail "$f: corner '$name' has no corner_$k" } }
    return $c
}

# Voltage of supply pin P at CORNER (the ground is 0)
proc rm::volts {corner p} {
    variable cell
    if {$p eq [dict get $cell gnd]} { return 0 }
    set k [string tolower $p]
    if {![dict exists $corner $k]} { fail "corner has no voltage for supply $p" }
    dict get $corner $k
}
# Supply voltage of signal pin P
proc rm::pinv {corner p} { variable cell; volts $corner [dict get $cell supply $p] }

# DIR as a run folder: ngspice reads its .spiceinit (one thread, the
# kit's models and OSDI devices).
proc rm::rundir {dir} {
    set kit [kit]
    file mkdir $dir
    set fh [open [file join $kit libs.tech ngspice .spiceinit]]
    set osdi [lsearch -all -inline -regexp [split [read $fh] \n] {^osdi\s}]
    close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "setcs PDK=ihp-sg13g2"
    puts $fh "setcs sourcepath = ( \$sourcepath [file join $kit libs.tech ngspice models] )"
    puts $fh [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} ihp-sg13g2] [join $osdi \n]]
    close $fh
}

proc rm::num {x} { format %.15g $x }
proc rm::node {p k} { return [string tolower $p]_$k }

# pwl() of a level V0 moving through EVENTS
proc rm::pwl {v0 events} {
    variable ramp
    set pts [list 0 [num $v0]]
    set v $v0
    foreach {t nv} $events {
        lappend pts [num $t] [num $v] [num [expr {$t + $ramp}]] [num $nv]
        set v $nv
    }
    return "pwl([join $pts])"
}

# Netlist lines of COPY at CORNER
proc rm::copy_text {corner copy} {
    variable cell; variable driver
    set k [dict get $copy k]
    set nodes {}; set lines {}
    foreach p [dict get $cell ports] {
        if {$p eq [dict get $cell gnd]} { lappend nodes 0; continue }
        lappend nodes [node $p $k]
        if {$p in [dict get $cell powers]} { lappend lines "v[node $p $k] [node $p $k] 0 [volts $corner $p]" }
    }
    lappend lines "x$k $nodes [dict get $cell name]"
    if {[dict exists $copy ic]} {
        set ic {}
        dict for {n v} [dict get $copy ic inner] { lappend ic "v(x$k.$n)=[num $v]" }
        dict for {p v} [dict get $copy ic pins] { lappend ic "v([node $p $k])=[num $v]" }
        lappend lines ".ic [join $ic]"
    }
    foreach p [dict get $cell ports] {
        set n [node $p $k]
        switch [dict get $cell dir $p] {
            O { lappend lines "c$n $n 0 [num [dict get $copy load]]" }
            I {
                if {![dict exists $copy inputs $p]} { fail "copy $k: no source for $p" }
                set src [dict get $copy inputs $p]
                switch [lindex $src 0] {
                    dc { lappend lines "v$n $n 0 [num [lindex $src 1]]" }
                    wave { lappend lines "v$n $n 0 [pwl [lindex $src 1] [lindex $src 2]]" }
                    drive {
                        lassign $src - c v0 events
                        set v [pinv $corner $p]
                        if {$v != [dict get $corner vdd]} { fail "$p swings to [dict get $cell supply $p]: no driving cell for it (the kit's inverters are 1.2 V cells)" }
                        set inv {}
                        foreach {t l} $events { lappend inv $t [expr {$v - $l}] }
                        lappend lines "v${n}i ${n}i 0 [pwl [expr {$v - $v0}] $inv]" \
                            "x${n}d $n ${n}i vdrv 0 $driver" "c${n}d $n 0 [num $c]"
                    }
                    default { fail "copy $k: bad source $src" }
                }
            }
        }
    }
    return [join $lines \n]
}

# Vectors copy COPY writes: each signal pin, each supply current, the
# current of each ideal input source, its inner nodes (key inner)
proc rm::probes {copy} {
    variable cell
    set k [dict get $copy k]
    set out {}
    foreach p [dict get $cell ports] {
        if {[dict get $cell dir $p] in {I O}} { lappend out v([node $p $k]) }
        if {$p in [dict get $cell powers]} { lappend out i(v[node $p $k]) }
        if {[dict exists $copy inputs $p] && [lindex [dict get $copy inputs $p] 0] ne "drive"} { lappend out i(v[node $p $k]) }
    }
    if {[dict exists $copy inner]} { foreach n [dict get $copy inner] { lappend out v(x$k.$n) } }
    return $out
}

# Write deck NAME of COPIES; TMAX the largest time step (s), OPTS more
# .options. The steps are bounded by TMAX and by tight truncation-error
# control (trtol 1, reltol 1e-4): with TMAX 50 ps a CLK->Q delay is
# within 0.1 ps of a run in 2 ps steps, at a third of its time.
proc rm::deck {dir name corner netlist copies tmax {opts ""}} {
    variable cell
    set kit [kit]
    if {[catch {open $netlist} fh]} { fail "$netlist: cannot read the netlist" }
    set text [read $fh]; close $fh
    set tstop 0; set body {}; set probes {}
    foreach c $copies {
        lappend body [copy_text $corner $c]
        lappend probes {*}[probes $c]
        set tstop [expr {max($tstop, [dict get $c tend])}]
    }
    set fh [open [file join $dir $name.sp] w]
    puts $fh "* $name: [dict get $cell name], re-measured (tests/remeasure.tcl)"
    puts $fh ".lib cornerMOSlv.lib [dict get $corner mos]"
    if {[string match -nocase *sg13_hv_* $text]} { puts $fh ".lib cornerMOShv.lib [dict get $corner mos]" }
    puts $fh ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    puts $fh ".include [file normalize $netlist]"
    puts $fh ".temp [dict get $corner temp]"
    puts $fh "vdrv vdrv 0 [dict get $corner vdd]"
    puts $fh [join $body \n]
    puts $fh ".options trtol=1 reltol=1e-4 $opts"
    puts $fh ".tran 5p [num $tstop] 0 [num $tmax]"
    puts $fh ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=15\nrun"
    puts $fh "wrdata $name.txt [join $probes]"
    puts $fh ".endc\n.end"
    close $fh
}

# Simulate COPIES, at most per_deck to a deck, in the order given (their
# k set there), decks TAG_0, TAG_1 ... (TMAX, OPTS: deck) run jobs at a
# time. Returns, per copy in
# order, {WAVES K WHERE}.
proc rm::simulate {dir tag corner netlist copies tmax {opts ""}} {
    variable per_deck
    set n [llength $copies]
    # decks of equal size (how many run side by side changes no result)
    set decks [expr {($n + $per_deck - 1) / $per_deck}]
    set size [expr {$decks ? ($n + $decks - 1) / $decks : 1}]
    set names {}; set where {}
    for {set i 0} {$i < $n} {incr i $size} {
        set name ${tag}_[expr {$i / $size}]
        set part {}
        foreach c [lrange $copies $i [expr {$i + $size - 1}]] {
            lappend where [list $name [llength $part]]
            lappend part [dict replace $c k [llength $part]]
        }
        deck $dir $name $corner $netlist $part $tmax $opts
        lappend names $name
    }
    set waves [run $dir $names]
    lmap o $where {
        lassign $o name k
        list [dict get $waves $name] $k "[file join $dir $name.sp] copy $k"
    }
}

# Run decks NAMES of DIR, jobs at a time; dict name -> waves
proc rm::run {dir names} {
    variable jobs; variable pending; variable running; variable done
    set pending $names; set running 0; set done {}
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $jobs} {
            set name [lindex $pending 0]
            set pending [lrange $pending 1 end]
            file delete [file join $dir $name.txt]
            set p [open |[list sh -c "cd '$dir' && exec ngspice -b -o '$name.log' '$name.sp' </dev/null 2>&1"] r]
            fconfigure $p -blocking 0
            fileevent $p readable [list rm::finished $p $dir $name]
            incr running
        }
        vwait rm::running
    }
    return $done
}
proc rm::finished {p dir name} {
    variable running; variable done
    read $p
    if {![eof $p]} return
    fconfigure $p -blocking 1
    if {[catch {close $p} err]} { fail "ngspice failed on [file join $dir $name.sp] (see $name.log): $err" }
    dict set done $name [waves [file join $dir $name.txt]]
    incr running -1
}

# The vectors of a wrdata file: dict name -> list (time first)
proc rm::waves {f} {
    if {[catch {open $f} fh]} { fail "$f: ngspice wrote no waveforms" }
    set lines [split [string trim [read $fh]] \n]; close $fh
    set head [string tolower [lindex $lines 0]]
    set cols [lrepeat [llength $head] {}]
    foreach l [lrange $lines 1 end] {
        set i 0
        foreach x $l { lset cols $i end+1 $x; incr i }
    }
    set w {}
    foreach v $head c $cols { dict set w $v $c }
    return $w
}
proc rm::vec {w v} {
    set v [string tolower $v]
    if {![dict exists $w $v]} { fail "no waveform $v" }
    dict get $w $v
}

# First time at or after FROM that V crosses LEVEL going DIR (rise|fall);
# "" when it does not.
proc rm::cross {w v level dir from} {
    set t [vec $w time]; set y [vec $w $v]
    set n [llength $t]
    set up [expr {$dir eq "rise"}]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 < $from} continue
        set y0 [lindex $y $i-1]; set y1 [lindex $y $i]
        if {$up ? ($y0 < $level && $y1 >= $level) : ($y0 > $level && $y1 <= $level)} {
            set t0 [lindex $t $i-1]
            set tx [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
            if {$tx >= $from} { return $tx }
        }
    }
    return ""
}
# 20 % to 80 % time of the first DIR edge of V (swing 0..VS) after FROM
proc rm::slew {w v vs dir from} {
    lassign [expr {$dir eq "rise" ? {0.2 0.8} : {0.8 0.2}}] a b
    set ta [cross $w $v [expr {$a * $vs}] $dir $from]
    if {$ta eq ""} { return "" }
    set tb [cross $w $v [expr {$b * $vs}] $dir $ta]
    if {$tb eq ""} { return "" }
    expr {$tb - $ta}
}
# Least and largest value of V over [T0, T1] (sample points, T1 included)
proc rm::span {w v t0 t1} {
    set lo Inf; set hi -Inf
    foreach t [vec $w time] y [vec $w $v] {
        if {$t < $t0} continue
        if {$t > $t1} break
        set lo [expr {min($lo, $y)}]; set hi [expr {max($hi, $y)}]
    }
    if {$lo == Inf} { fail "no sample of $v in \[$t0, $t1\]" }
    list $lo $hi
}
# V at time T (linear between samples)
proc rm::at {w v t} {
    set ts [vec $w time]; set y [vec $w $v]
    for {set i 1} {$i < [llength $ts]} {incr i} {
        if {[lindex $ts $i] >= $t && [lindex $ts $i] > [lindex $ts $i-1]} {
            set t0 [lindex $ts $i-1]; set t1 [lindex $ts $i]
            return [expr {[lindex $y $i-1] + ([lindex $y $i] - [lindex $y $i-1]) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    fail "no sample of $v at $t"
}
# Integral of V over [T0, T1] (trapezoids)
proc rm::integ {w v t0 t1} {
    set ts [vec $w time]; set y [vec $w $v]
    set sum 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set a [lindex $ts $i-1]; set b [lindex $ts $i]
        if {$b <= $t0 || $b <= $a} continue
        if {$a >= $t1} break
        set ya [lindex $y $i-1]; set yb [lindex $y $i]
        set lo [expr {max($a, $t0)}]; set hi [expr {min($b, $t1)}]
        set ylo [expr {$ya + ($yb - $ya) * ($lo - $a) / ($b - $a)}]
        set yhi [expr {$ya + ($yb - $ya) * ($hi - $a) / ($b - $a)}]
        set sum [expr {$sum + 0.5 * ($ylo + $yhi) * ($hi - $lo)}]
    }
    return $sum
}
# Energy (J) copy K draws from its supplies over [T0, T1] (a source's
# current is negative when it delivers)
proc rm::energy {w k corner t0 t1} {
    variable cell
    set e 0.0
    foreach p [dict get $cell powers] {
        set e [expr {$e - [volts $corner $p] * [integ $w i(v[node $p $k]) $t0 $t1]}]
    }
    return $e
}
