# Shared by the block tests: "key value..." lines written by a tool script
# (block/*_facts.tcl), read as key -> list of rests.
proc read_facts {log} {
    if {![file readable $log]} { puts "FAIL: no facts file $log"; exit 1 }
    set fh [open $log]; set text [read $fh]; close $fh
    set facts {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words]} { dict lappend facts [lindex $words 0] [lrange $words 1 end] }
    }
    return $facts
}
# Run CMD with BLOCK_* variables ENV in its environment, keep its output
# in RUN/NAME.log, and return its facts.
proc block_facts {run name env cmd} {
    foreach {k v} $env { set ::env($k) $v }
    set log [file join $run $name.log]
    if {[catch {exec {*}$cmd > $log 2>@1}]} {
        set fh [open $log]; set text [read $fh]; close $fh
        puts "FAIL: [lindex $cmd 0] exited nonzero, see $log"; puts $text; exit 1
    }
    return [read_facts $log]
}
# the single value of KEY, or a failure naming the log
proc fact {facts key} {
    if {![dict exists $facts $key]} { puts "FAIL: no \"$key\" line in the tool output"; exit 1 }
    return [lindex [dict get $facts $key] 0]
}
