# A tool run whose log ends with the tool's exit status, so that a judge
# (run then, or later on a committed log) knows the tool finished:
#   logged::run LOG TOOL CMD...   CMD's output into LOG, then the line
#                                 "TOOL exit status N" ("none (why)" when
#                                 it did not run)
#   logged::status TEXT TOOL      N from such a log's text, "" when absent
namespace eval logged {}

proc logged::run {log tool args} {
    set rc [catch {exec {*}$args > $log 2>@1} err opts]
    set code [expr {$rc ? [dict get $opts -errorcode] : {}}]
    set status [expr {!$rc ? 0 : [lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "none ($err)"}]
    set fh [open $log a]; puts $fh "$tool exit status $status"; close $fh
}

proc logged::status {text tool} {
    if {[regexp "[string map {. \\.} $tool] exit status (\\S+)\\s*\$" $text -> rc]} { return $rc }
    return ""
}
