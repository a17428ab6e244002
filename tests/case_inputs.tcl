# A gate case's inputs, made in its run folder from committed or built
# files, then the check run on them (tests/gate_case.tcl runs this as a
# case's command).
#
#   tclsh tests/case_inputs.tcl STEP... -- COMMAND...
#
# STEP, in order:
#   -copy SRC DST ?EDIT...?  SRC's text with each EDIT applied in turn (a
#                            file without EDIT is copied byte for byte)
#   -git PATH DST ?EDIT...?  the same from the committed (HEAD) PATH
#   -size SRC DST BYTES      SRC's first BYTES bytes, padded with zero bytes
#   -gds SRC DST CELL EDIT...  tests/gds_edit.py on a copy of a GDS
# EDIT is {RE SUB ?first?}: regsub in line mode (^ $ at every line, . not
# across lines) of every match of RE, or of the first only; it must match.
# In paths, EDITs and COMMAND, @python is $PYTHON_EXE and @kit the kit's
# folder ($PDK_ROOT/ihp-sg13g2).
# Exit: COMMAND's exit status; 2 when a step cannot be made (the case did
# not run).

proc fail {msg} { puts stderr "case_inputs: $msg"; exit 2 }
proc slurp {f} {
    if {[catch {open $f rb} fh]} { fail "$f: cannot read" }
    set t [read $fh]; close $fh; return $t
}
proc spit {f data} {
    file mkdir [file dirname $f]
    set fh [open $f wb]; puts -nonewline $fh $data; close $fh
}
proc edit {text edits where} {
    foreach e $edits {
        lassign $e re sub first
        if {$first ni {"" first}} { fail "$where: edit {$e}: want {RE SUB ?first?}" }
        set all [expr {$first eq "" ? "-all" : ""}]
        if {[catch {regsub -line {*}$all -- $re $text $sub text} k]} { fail "$where: edit {$e}: $k" }
        if {!$k} { fail "$where: edit {$e} matches nothing" }
        puts "case_inputs: $where: {$re} -> {$sub}, $k time(s)"
    }
    return $text
}
# the EDITs after a step's fixed arguments, up to the next step
proc edits {stepsvar} {
    upvar $stepsvar steps
    set edits {}
    while {[llength $steps] && [lindex $steps 0] ni {-copy -git -size -gds}} {
        set steps [lassign $steps e]
        lappend edits $e
    }
    return $edits
}

set sep [lsearch -exact $argv --]
if {$sep < 0} { fail "usage: tclsh tests/case_inputs.tcl STEP... -- COMMAND..." }
set kit ""
if {[info exists env(PDK_ROOT)]} { set kit [file join $env(PDK_ROOT) ihp-sg13g2] }
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
set at [list @python $python @kit $kit]
set steps [string map $at [lrange $argv 0 $sep-1]]
set cmd [string map $at [lrange $argv $sep+1 end]]
if {[string match *@kit* [lrange $argv 0 end]] && ![file isdirectory $kit]} { fail "nokit: no kit at '$kit' (PDK_ROOT)" }
if {[string match *@python* [lrange $argv 0 end]] && $python eq ""} { fail "PYTHON_EXE is not set" }

while {[llength $steps]} {
    set steps [lassign $steps step]
    switch -- $step {
        -copy - -git {
            set steps [lassign $steps src dst]
            set edits [edits steps]
            if {$step eq "-git"} {
                if {[catch {open "|git cat-file blob HEAD:$src 2>@1" rb} fh]} { fail "git: $fh" }
                set text [read $fh]
                if {[catch {close $fh}]} { fail "$src: not committed" }
                set src "HEAD:$src"
            } else {
                set text [slurp $src]
            }
            if {[llength $edits]} {
                set text [encoding convertto utf-8 [edit [encoding convertfrom utf-8 $text] $edits $src]]
            }
            spit $dst $text
        }
        -size {
            set steps [lassign $steps src dst bytes]
            if {![string is integer -strict $bytes] || $bytes < 0} { fail "-size $src: '$bytes' is not a byte count" }
            set b [string range [slurp $src] 0 $bytes-1]
            spit $dst [append b [string repeat \0 [expr {$bytes - [string length $b]}]]]
            puts "case_inputs: $dst: $bytes bytes of $src"
        }
        -gds {
            set steps [lassign $steps src dst cell]
            set edits [edits steps]
            if {$python eq ""} { fail "PYTHON_EXE is not set" }
            file mkdir [file dirname $dst]
            set gds_edit [file join [file dirname [info script]] gds_edit.py]
            if {[catch {exec $python $gds_edit $src $dst $cell {*}$edits 2>@1} out]} { fail "-gds $src: $out" }
            puts $out
        }
        default { fail "unknown step '$step'" }
    }
}
set rc [catch {exec {*}$cmd >@stdout 2>@stderr} err opts]
if {!$rc} { exit 0 }
set code [dict get $opts -errorcode]
if {[lindex $code 0] eq "CHILDSTATUS"} { exit [lindex $code 2] }
fail "[join $cmd]: $err"
