# Run a command and require its exit status: a check that must find a
# planted fault exits 1 ("the check ran and is not met"); 0 (passed) or
# anything else (did not run) fails.
#   tclsh tests/expect_exit.tcl STATUS COMMAND...
set want [lindex $argv 0]
set rc [catch {exec {*}[lrange $argv 1 end] >@stdout 2>@stderr} err opts]
set got [expr {$rc == 0 ? 0 : [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : "none ($err)"}]
puts "exit status $got, want $want"
exit [expr {$got ne $want}]
