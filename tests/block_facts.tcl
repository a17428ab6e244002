# Shared by the block tests: run a tool script that prints "key value..."
# lines (block/*_facts.tcl) with BLOCK_* variables in its environment,
# keep its output in the run folder, and return the lines as key -> rest.
proc block_facts {run name env cmd} {
    foreach {k v} $env { set ::env($k) $v }
    set log [file join $run $name.log]
    set rc [catch {exec {*}$cmd > $log 2>@1}]
    set fh [open $log]; set text [read $fh]; close $fh
    if {$rc} { puts "FAIL: [lindex $cmd 0] exited nonzero, see $log"; puts $text; exit 1 }
    set facts {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words]} { dict lappend facts [lindex $words 0] [lrange $words 1 end] }
    }
    return $facts
}
# the single value of KEY, or a failure naming the log
proc fact {facts key} {
    if {![dict exists $facts $key]} { puts "FAIL: no \"$key\" line in the tool output"; exit 1 }
    return [lindex [dict get $facts $key] 0]
}
