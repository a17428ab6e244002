# The cell declaration: what every step reads about a cell, from its two
# files. Pure Tcl, for tclsh, Magic, OpenROAD and sta alike.
#
# A cell source cells/<cell>/<cell>.tcl opens with one block
#
#   vs::cell isolo_1 {
#       title     "Isolation cell, output clamped to 0"
#       kind      isolation       ;# combinational flipflop isolation level_shifter
#       release   1               ;# 1 the first release (central: checked first), 2 (the default), 3 option
#       site      CoreSite        ;# a site of decl::sites
#       supplies  {VDD primary_power VSS primary_ground}
#       pins      {A {VDD "data"} ISO {VDD "enable"} X {VDD "output"}}
#       function  {X "(A&!ISO)"}
#       isolation {enable ISO data A}
#       compare   {sg13g2_and2_1 {A A ISO A X X}}
#       footprint isolo
#       description {words of the datasheet}
#   }
#
# and the CDL's *.PININFO gives the pins' order and directions. Further keys:
#   ff         {IQ IQN clocked_on CLK next_state INP}  flip-flops
#   complement {INN INP}    INN is driven as the inverse of INP in digital use
#   sense      {INP INN}    a sense amplifier: the analog decision bench runs
#   truth      {{head...} {row...}...}  datasheet truth table (derived from
#              the function when absent)
# pins: every signal pin, with the supply it swings to and its description;
# supplies: every supply pin and its Liberty pg_type (its voltage_name is
# its own name: the corner gives VDD, VDDH; VSS is 0).
#
#   decl::parse SRC         -> the block as a dict, plus name
#   decl::load CELLDIR CELL -> decl::parse of the source, checked against the
#                              CDL, plus ports (CDL order) and dir (pin -> I O B)
# A fault is an error "FILE:LINE: what".

package provide vulpes_decl 1.0

namespace eval decl {
    variable sites {CoreSite {0.48 3.78}}
    variable kinds {combinational flipflop isolation level_shifter}
    # the mission's parts: 1 the five cells that come first (make test
    # checks them in its first stage), 2 the next release, 3 the option
    variable releases {1 2 3}
    variable pg_types {primary_power primary_ground}
    variable keys {title kind release site supplies pins function ff complement sense
        isolation compare footprint description truth}
    variable required {title kind site supplies pins function compare footprint description}
}

proc decl::fail {file line msg} { error "$file:$line: $msg" {} [list DECL $file $line] }

# The text and first line of the vs::cell command of SRC.
proc decl::block {src} {
    if {![file readable $src]} { fail $src 0 "cannot read the cell source" }
    set fh [open $src]; set lines [split [read $fh] \n]; close $fh
    set cmd ""; set start 0; set n 0
    foreach l $lines {
        incr n
        if {$cmd eq ""} {
            if {![regexp {^\s*vs::cell\s} $l]} continue
            set start $n
        }
        append cmd $l \n
        if {[info complete $cmd]} { return [list $cmd $start] }
    }
    if {$start} { fail $src $start "vs::cell block is not closed" }
    fail $src 0 "no vs::cell declaration"
}

proc decl::parse {src} {
    variable keys; variable required; variable kinds; variable sites; variable pg_types; variable releases
    lassign [block $src] cmd line
    if {[catch {lindex $cmd 0} w] || [llength $cmd] != 3} {
        fail $src $line "want: vs::cell NAME {key value ...}"
    }
    lassign $cmd - name body
    # the body: key value pairs, # comments allowed on lines of their own
    set clean [join [lmap l [split $body \n] { expr {[regexp {^\s*#} $l] ? "" : $l} }] \n]
    if {[catch {dict size $clean}]} { fail $src $line "the body of vs::cell $name is not key value pairs" }
    set d [dict create name $name]
    dict for {k v} $clean {
        if {$k ni $keys} { fail $src $line "unknown key '$k' (known: $keys)" }
        dict set d $k $v
    }
    foreach k $required {
        if {![dict exists $d $k]} { fail $src $line "vs::cell $name: no '$k'" }
    }
    if {[dict get $d kind] ni $kinds} { fail $src $line "kind '[dict get $d kind]' (known: $kinds)" }
    if {![dict exists $d release]} { dict set d release 2 }
    if {[dict get $d release] ni $releases} { fail $src $line "release '[dict get $d release]' (known: $releases)" }
    if {![dict exists $sites [dict get $d site]]} { fail $src $line "site '[dict get $d site]' (known: [dict keys $sites])" }
    if {[catch {dict size [dict get $d supplies]}]} { fail $src $line "supplies: want PIN PG_TYPE pairs" }
    dict for {p t} [dict get $d supplies] {
        if {$t ni $pg_types} { fail $src $line "supply $p: pg_type '$t' (known: $pg_types)" }
    }
    foreach k {pins function ff isolation} {
        if {[dict exists $d $k] && [catch {dict size [dict get $d $k]}]} { fail $src $line "$k: want key value pairs" }
    }
    dict for {p v} [dict get $d pins] {
        if {[llength $v] != 2 || ![dict exists [dict get $d supplies] [lindex $v 0]]} {
            fail $src $line "pin $p: want {SUPPLY \"description\"} with a declared supply"
        }
    }
    if {[dict get $d kind] eq "flipflop" && ![dict exists $d ff]} { fail $src $line "a flipflop needs 'ff'" }
    if {[dict get $d kind] eq "isolation" && ![dict exists $d isolation]} { fail $src $line "an isolation cell needs 'isolation'" }
    if {[llength [dict get $d compare]] != 2 || [catch {dict size [lindex [dict get $d compare] 1]}]} {
        fail $src $line "compare: want {KITCELL {OURPIN KITPIN ...}}"
    }
    return $d
}

# *.PININFO of CELL in CDL: {ports {P...} dir {P I|O|B ...} line N}
proc decl::pininfo {cdl cell} {
    if {![file readable $cdl]} { fail $cdl 0 "cannot read the netlist" }
    set fh [open $cdl]; set lines [split [read $fh] \n]; close $fh
    set n 0; set ports {}; set dir {}; set in 0; set at 0
    foreach l $lines {
        incr n
        set w [regexp -all -inline {\S+} $l]
        set k [string toupper [lindex $w 0]]
        if {$k eq ".SUBCKT"} { set in [expr {[lindex $w 1] eq $cell}]; if {$in} { set ports [lrange $w 2 end]; set at $n } }
        if {$in && $k eq "*.PININFO"} {
            foreach e [lrange $w 1 end] { lassign [split $e :] p io; dict set dir $p $io }
        }
        if {$k eq ".ENDS"} { set in 0 }
    }
    if {!$at} { fail $cdl 0 "no .SUBCKT $cell" }
    return [dict create ports $ports dir $dir line $at]
}

proc decl::load {celldir cell} {
    set src [file join $celldir $cell $cell.tcl]
    set cdl [file join $celldir $cell $cell.cdl]
    set d [parse $src]
    lassign [block $src] - line
    if {[dict get $d name] ne $cell} { fail $src $line "declares [dict get $d name], not $cell" }
    set pi [pininfo $cdl $cell]
    set cl [dict get $pi line]
    dict set d ports [dict get $pi ports]
    dict set d dir [dict get $pi dir]
    dict set d src $src
    dict set d cdl $cdl
    foreach p [dict get $pi ports] {
        if {![dict exists $pi dir $p]} { fail $cdl $cl "pin $p has no *.PININFO direction" }
        set sup [dict exists [dict get $d supplies] $p]
        set sig [dict exists [dict get $d pins] $p]
        if {!$sup && !$sig} { fail $src $line "pin $p of $cdl is neither in 'pins' nor in 'supplies'" }
    }
    foreach p [concat [dict keys [dict get $d pins]] [dict keys [dict get $d supplies]]] {
        if {$p ni [dict get $pi ports]} { fail $src $line "declared pin $p is not a pin of $cdl" }
    }
    foreach o [outputs $d] {
        if {![dict exists $d function $o]} { fail $src $line "output $o has no function" }
    }
    dict for {o f} [dict get $d function] {
        if {[dict get $d dir $o] ne "O"} { fail $src $line "function given for $o, which is not an output" }
    }
    return $d
}

# signal pins by direction, in port order
proc decl::inputs {d} {
    lmap p [dict get $d ports] { expr {[dict exists $d pins $p] && [dict get $d dir $p] eq "I" ? $p : [continue]} }
}
proc decl::outputs {d} {
    lmap p [dict get $d ports] { expr {[dict exists $d pins $p] && [dict get $d dir $p] eq "O" ? $p : [continue]} }
}
# the supply a signal pin swings to; ground pin
proc decl::supply {d pin} { lindex [dict get $d pins $pin] 0 }
proc decl::ground {d} {
    dict for {p t} [dict get $d supplies] { if {$t eq "primary_ground"} { return $p } }
    error "[dict get $d name]: no primary_ground supply"
}
proc decl::site {name} { variable sites; dict get $sites $name }

# Every cell of CELLDIR (a folder per cell holding <cell>.tcl and <cell>.cdl)
proc decl::cells {celldir} {
    lsort [lmap f [glob -nocomplain -directory $celldir */*.cdl] {
        set c [file tail [file dirname $f]]
        expr {[file rootname [file tail $f]] eq $c && [file exists [file join $celldir $c $c.tcl]] ? $c : [continue]}
    }]
}

# --- Liberty boolean functions: ! & * | + ^ ( ), 0, 1 and names
# A Tcl expression of a Liberty function with its pins read from array VAR
proc decl::expr_of {f var} {
    set out ""
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+^()]|\s+|.} $f]
    foreach t $toks {
        switch -regexp -- $t {
            {^\s+$} {}
            {^[A-Za-z_]} { append out "\$${var}($t)" }
            {^[01]$} { append out $t }
            {^[&*]$} { append out " && " }
            {^[|+]$} { append out " || " }
            {^\^$} { append out " ^ " }
            {^!$} { append out "!" }
            {^[()]$} { append out $t }
            default { error "function '$f': unexpected '$t'" }
        }
    }
    return $out
}
# Value (0 or 1) of function F with pin values VALUES (dict pin -> 0|1)
proc decl::eval_fn {f values} {
    array set v $values
    expr {[expr [expr_of $f v]] ? 1 : 0}
}
# Pins a Liberty function names
proc decl::support {f} {
    lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $f]
}
